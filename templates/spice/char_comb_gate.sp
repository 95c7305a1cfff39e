* Eclat characterization, gate-driven input: combinational arc {{CELL}} {{INPUT}} -> {{OUTPUT}}, side inputs {{SIDE}}
* The pin's net (node in) is driven by the pre-driver chain {{PREDRIVER}}, its
* first stage fed by a source ramp of {{SRC_RAMP}} s (0-100%); a capacitor cx
* sits on the net beside the cell's own pin.
* Tuning: for each tuning row j (a slew target and an edge at the pin), cx is
* run at both ends of the bracket first ({{CMIN}} F must give a 20-80% time at
* the pin below tgt[j], {{CMAX}} F one above it; an edge that has not passed
* its upper threshold by the window's end counts as 1 s, slower than any
* target); the bracket record is written and the session stops at a miss.
* Then the bracket is halved in log scale ({{HALVINGS}}), and a final run at
* its geometric middle gives the tuned cx, its measured time and the pin's
* crossings of the waveform levels (w0, w1, ...). Rows of the pin's rise:
* {{TUNE_RISE}}; of its fall: {{TUNE_FALL}}.
* Points: one session loops over them, in load columns (loads ascending,
* slews ascending within a load). An attempt of a point runs two transients,
* each measuring one edge of the pin after a real opposite edge of it, never
* from the DC state: the first with the rise row's cx, its operating point
* with the pin high (source at the second level of {{SRC_RISE}}), the pin
* falling at 0.2 ns (the history edge), held low for hw and rising (the
* measured edge, source {{SRC_RISE}}) at tm; the second with the fall row's
* cx, the pin low at DC, rising at 0.2 ns, held high for hw and falling
* (source {{SRC_FALL}}) at tm. The history edge is driven through the
* measured edge's cx: its slew is what that capacitor gives, not an index_1
* value. hw holds the pin's edge (twice the ramp of the slew, and the source
* ramp) and the settle time, printed (settle) for the caller's check against
* the output transitions. The tunings above run the measured edge alone from
* DC; the pin's 20-80% times at the measured edges (pr, pf) are measured
* again at every point and checked against index_1. Delays run from the
* pin's crossing. The pin's crossings (tinr, tinf), the delays (da, db), the
* output's times between the slew thresholds (sa, sb) and the pin's (pr, pf),
* and the tuning's time (ts) and level crossings (w0, ...) are printed at fine
* resolution: NAME_wps the whole picoseconds, NAME_fps the fraction left.
* Every crossing (MEASURE_A, MEASURE_B, TS_MEAS_*, WAVE_MEAS_*) is measured
* with `when`, then again as the offset from that time echoed to six digits
* (trig at= / targ), and the two summed: a meas result keeps seven
* significant digits only (1 fs from 1 ns, 10 fs from 10 ns), the sum well
* below 1 fs at any time; each delay and time between thresholds is a
* difference of two such crossings.
* A point's first maximum step is {{AHEAD}} x
* {{FRAC}} of the fastest of its pin's edges as linear ramps, {{EDGE}} s (the
* faster of the internal edge and the source ramp) and the fastest output
* transition measured at the point before it (at the first point of the
* previous column, for the first point of a column; the session's first
* point takes STEP0), floored at {{MIN_STEP}} s; the attempt is repeated with
* a smaller step while that step exceeds {{FRAC}} of the fastest edge counted,
* a bounded count of times.
.lib "{{MODELS}}" {{SECTION}}
{{INCLUDES}}
.temp {{TEMP}}
vpwr vpwr 0 {{SUPPLY}}
vgnd vgnd 0 0
vsrc src 0 pulse({{SRC_RISE}} 0.2n {{SRC_RAMP}} {{SRC_RAMP}} 1 2)
{{CHAIN}}
cx in 0 1f
{{SIDE_SOURCES}}
xdut {{PORTS}} {{CELL}}
cl out 0 1f
.control
set num_threads=1
setplot const
{{VECTORS}}
{{TUNE_VECTORS}}
foreach j {{TUNE_RISE}}
  setplot const
  let x = tgt[$j]
  set tg = "$&x"
  let x = tload[$j]
  set tl = "$&x"
  let x = tv1[$j]
  set v1 = "$&x"
  let x = tv2[$j]
  set v2 = "$&x"
  let x = tw[$j]
  set tww = "$&x"
  let x = twm[$j]
  set twm = "$&x"
  let x = twf[$j]
  set twwf = "$&x"
  let x = tst[$j]
  set ts = "$&x"
  alter cl = $tl
  alter @vsrc[pulse] = [ $v1 $v2 0.2n {{SRC_RAMP}} {{SRC_RAMP}} 1 2 ]
  set lo = {{CMIN}}
  set hi = {{CMAX}}
  alter cx = $lo
  tran $ts $tww 0 $ts
  meas tran vend find v(in) at=$twm
  let pass = vend - {{HI_RISE}}
  let sl = 1
  if pass gt 0
    meas tran t1 when v(in)={{LO_RISE}} rise=1
    meas tran t2 when v(in)={{HI_RISE}} rise=1
    let sl = t2 - t1
  end
  set slo = "$&sl"
  destroy all
  alter cx = $hi
  tran $ts $tww 0 $ts
  meas tran vend find v(in) at=$twm
  let pass = vend - {{HI_RISE}}
  let sl = 1
  if pass gt 0
    meas tran t1 when v(in)={{LO_RISE}} rise=1
    meas tran t2 when v(in)={{HI_RISE}} rise=1
    let sl = t2 - t1
  end
  set shi = "$&sl"
  destroy all
  echo "RES tune=$j stage=0 tgt=$tg slo=$slo shi=$shi" >> {{TUNE_RESULTS}}
  set bad = 0
  if $slo ge $tg
    set bad = 1
  end
  if $shi le $tg
    set bad = 1
  end
  if $bad > 0
    quit
  end
  foreach h {{HALVINGS}}
    let mid = sqrt($lo * $hi)
    set cm = "$&mid"
    alter cx = $cm
    tran $ts $tww 0 $ts
    meas tran vend find v(in) at=$twm
    let pass = vend - {{HI_RISE}}
    let sl = 1
    if pass gt 0
      meas tran t1 when v(in)={{LO_RISE}} rise=1
      meas tran t2 when v(in)={{HI_RISE}} rise=1
      let sl = t2 - t1
    end
    if sl lt $tg
      set lo = $cm
    else
      set hi = $cm
    end
    destroy all
  end
  let mid = sqrt($lo * $hi)
  set cm = "$&mid"
  alter cx = $cm
  tran $ts $twwf 0 $ts
{{TS_MEAS_RISE}}
  let sl_w = floor(sl*1e12)
  let sl_f = sl*1e12 - sl_w
{{WAVE_MEAS_RISE}}
  echo "RES tune=$j stage=1 cx=$cm ts_wps=$&sl_w ts_fps=$&sl_f {{WAVE_ECHO}}" >> {{TUNE_RESULTS}}
  setplot const
  let cxt[$j] = $cm
  destroy all
end
foreach j {{TUNE_FALL}}
  setplot const
  let x = tgt[$j]
  set tg = "$&x"
  let x = tload[$j]
  set tl = "$&x"
  let x = tv1[$j]
  set v1 = "$&x"
  let x = tv2[$j]
  set v2 = "$&x"
  let x = tw[$j]
  set tww = "$&x"
  let x = twm[$j]
  set twm = "$&x"
  let x = twf[$j]
  set twwf = "$&x"
  let x = tst[$j]
  set ts = "$&x"
  alter cl = $tl
  alter @vsrc[pulse] = [ $v1 $v2 0.2n {{SRC_RAMP}} {{SRC_RAMP}} 1 2 ]
  set lo = {{CMIN}}
  set hi = {{CMAX}}
  alter cx = $lo
  tran $ts $tww 0 $ts
  meas tran vend find v(in) at=$twm
  let pass = {{LO_FALL}} - vend
  let sl = 1
  if pass gt 0
    meas tran t1 when v(in)={{HI_FALL}} fall=1
    meas tran t2 when v(in)={{LO_FALL}} fall=1
    let sl = t2 - t1
  end
  set slo = "$&sl"
  destroy all
  alter cx = $hi
  tran $ts $tww 0 $ts
  meas tran vend find v(in) at=$twm
  let pass = {{LO_FALL}} - vend
  let sl = 1
  if pass gt 0
    meas tran t1 when v(in)={{HI_FALL}} fall=1
    meas tran t2 when v(in)={{LO_FALL}} fall=1
    let sl = t2 - t1
  end
  set shi = "$&sl"
  destroy all
  echo "RES tune=$j stage=0 tgt=$tg slo=$slo shi=$shi" >> {{TUNE_RESULTS}}
  set bad = 0
  if $slo ge $tg
    set bad = 1
  end
  if $shi le $tg
    set bad = 1
  end
  if $bad > 0
    quit
  end
  foreach h {{HALVINGS}}
    let mid = sqrt($lo * $hi)
    set cm = "$&mid"
    alter cx = $cm
    tran $ts $tww 0 $ts
    meas tran vend find v(in) at=$twm
    let pass = {{LO_FALL}} - vend
    let sl = 1
    if pass gt 0
      meas tran t1 when v(in)={{HI_FALL}} fall=1
      meas tran t2 when v(in)={{LO_FALL}} fall=1
      let sl = t2 - t1
    end
    if sl lt $tg
      set lo = $cm
    else
      set hi = $cm
    end
    destroy all
  end
  let mid = sqrt($lo * $hi)
  set cm = "$&mid"
  alter cx = $cm
  tran $ts $twwf 0 $ts
{{TS_MEAS_FALL}}
  let sl_w = floor(sl*1e12)
  let sl_f = sl*1e12 - sl_w
{{WAVE_MEAS_FALL}}
  echo "RES tune=$j stage=1 cx=$cm ts_wps=$&sl_w ts_fps=$&sl_f {{WAVE_ECHO}}" >> {{TUNE_RESULTS}}
  setplot const
  let cxt[$j] = $cm
  destroy all
end
set prevfast = 0
set colfast = 0
foreach k {{INDICES}}
  setplot const
  let x = slew[$k]
  set pslew = "$&x"
  let x = load[$k]
  set pload = "$&x"
  let x = rr[$k]
  set r1 = "$&x"
  let x = rf[$k]
  set r2 = "$&x"
  let x = hw[$k]
  set phw = "$&x"
  let x = hset[$k]
  set hst = "$&x"
  let x = tm[$k]
  set tmm = "$&x"
  let x = tend[$k]
  set tnd = "$&x"
  let x = tstop[$k]
  set tst = "$&x"
  let x = step0[$k]
  set st = "$&x"
  let x = newcol[$k]
  set nc = "$&x"
  let x = cxt[jr[$k]]
  set cr = "$&x"
  let x = cxt[jf[$k]]
  set cf = "$&x"
  if $k > 0
    if $nc > 0
      let est = $colfast
    else
      let est = $prevfast
    end
    let want = {{EDGE}}
    if $r1 < want
      let want = $r1
    end
    if $r2 < want
      let want = $r2
    end
    if est < want
      let want = est
    end
    let want = {{AHEAD}} * {{FRAC}} * want
    if want < {{MIN_STEP}}
      let want = {{MIN_STEP}}
    end
    set st = "$&want"
  end
  set done = 0
  foreach att 1 2 3 4 5 6
    if $done = 0
      alter cl = $pload
      alter cx = $cr
      alter @vsrc[pulse] = [ {{SRC_FALL}} 0.2n {{SRC_RAMP}} {{SRC_RAMP}} $phw 1 ]
      tran $st $tst 0 $st
      meas tran vd find v(out) at=0.2n
      meas tran v0 find v(out) at=$tmm
      meas tran vh find v(out) at=$tnd
{{MEASURE_A}}
      set xvd = "$&vd"
      set xv0 = "$&v0"
      set xvh = "$&vh"
      set xsa = "$&sa"
      set xtinr_w = "$&tinr_w"
      set xtinr_f = "$&tinr_f"
      set xda_w = "$&da_w"
      set xda_f = "$&da_f"
      set xsa_w = "$&sa_w"
      set xsa_f = "$&sa_f"
      set xpr_w = "$&pr_w"
      set xpr_f = "$&pr_f"
      destroy all
      alter cx = $cf
      alter @vsrc[pulse] = [ {{SRC_RISE}} 0.2n {{SRC_RAMP}} {{SRC_RAMP}} $phw 1 ]
      tran $st $tst 0 $st
      meas tran vu find v(out) at=0.2n
      meas tran vb find v(out) at=$tmm
      meas tran vl find v(out) at=$tnd
{{MEASURE_B}}
      echo "RES pt=$k att=$att step=$st slew=$pslew load=$pload rr=$r1 rf=$r2 cxr=$cr cxf=$cf settle=$hst vd=$xvd v0=$xv0 vh=$xvh vu=$&vu vb=$&vb vl=$&vl tinr_wps=$xtinr_w tinr_fps=$xtinr_f da_wps=$xda_w da_fps=$xda_f sa_wps=$xsa_w sa_fps=$xsa_f pr_wps=$xpr_w pr_fps=$xpr_f tinf_wps=$&tinf_w tinf_fps=$&tinf_f db_wps=$&db_w db_fps=$&db_f sb_wps=$&sb_w sb_fps=$&sb_f pf_wps=$&pf_w pf_fps=$&pf_f" >> {{RESULTS}}
      let fast = {{EDGE}}
      if $r1 < fast
        let fast = $r1
      end
      if $r2 < fast
        let fast = $r2
      end
      let ta = abs($xsa)
      let tb = abs(sb)
      let ofast = ta
      if tb < ofast
        let ofast = tb
      end
      set lastfast = "$&ofast"
      if ofast < fast
        let fast = ofast
      end
      let want = {{FRAC}} * fast
      if want < {{MIN_STEP}}
        let want = {{MIN_STEP}}
      end
      if want < 0.99 * $st
        let want = 0.9 * want
        set st = "$&want"
      else
        set done = 1
      end
      destroy all
    end
  end
  set prevfast = $lastfast
  if $nc > 0
    set colfast = $lastfast
  end
end
quit
.endc
.end
