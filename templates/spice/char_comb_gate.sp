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
* slews ascending within a load). An attempt of a point runs two transients:
* the pin rises (source {{SRC_RISE}}) with the rise row's cx, then falls
* (source {{SRC_FALL}}) with the fall row's cx; each starts from the DC state
* before its edge. The pin's 20-80% times (pr, pf) are measured again; delays
* run from the pin's crossing. A point's first maximum step is {{AHEAD}} x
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
  meas tran t1 when v(in)={{LO_RISE}} rise=1
  meas tran t2 when v(in)={{HI_RISE}} rise=1
  let sl = t2 - t1
{{WAVE_MEAS_RISE}}
  echo "RES tune=$j stage=1 cx=$cm ts=$&sl {{WAVE_ECHO}}" >> {{TUNE_RESULTS}}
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
  meas tran t1 when v(in)={{HI_FALL}} fall=1
  meas tran t2 when v(in)={{LO_FALL}} fall=1
  let sl = t2 - t1
{{WAVE_MEAS_FALL}}
  echo "RES tune=$j stage=1 cx=$cm ts=$&sl {{WAVE_ECHO}}" >> {{TUNE_RESULTS}}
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
      alter @vsrc[pulse] = [ {{SRC_RISE}} 0.2n {{SRC_RAMP}} {{SRC_RAMP}} 1 2 ]
      tran $st $tst 0 $st
      meas tran v0 find v(out) at=0.2n
      meas tran vh find v(out) at=$tnd
      meas tran tinr when v(in)={{IN_RISE}} rise=1
      meas tran pr1 when v(in)={{LO_RISE}} rise=1
      meas tran pr2 when v(in)={{HI_RISE}} rise=1
      meas tran toa when v(out)={{OUT_A}} {{DIR_A}}=1 td=0.2n
      meas tran ta1 when v(out)={{LO_A}} {{DIR_A}}=1 td=0.2n
      meas tran ta2 when v(out)={{HI_A}} {{DIR_A}}=1 td=0.2n
      let da = toa - tinr
      let sa = ta2 - ta1
      let pr = pr2 - pr1
      set xv0 = "$&v0"
      set xvh = "$&vh"
      set xtinr = "$&tinr"
      set xda = "$&da"
      set xsa = "$&sa"
      set xpr = "$&pr"
      destroy all
      alter cx = $cf
      alter @vsrc[pulse] = [ {{SRC_FALL}} 0.2n {{SRC_RAMP}} {{SRC_RAMP}} 1 2 ]
      tran $st $tst 0 $st
      meas tran vb find v(out) at=0.2n
      meas tran vl find v(out) at=$tnd
      meas tran tinf when v(in)={{IN_FALL}} fall=1
      meas tran pf1 when v(in)={{HI_FALL}} fall=1
      meas tran pf2 when v(in)={{LO_FALL}} fall=1
      meas tran tob when v(out)={{OUT_B}} {{DIR_B}}=1 td=0.2n
      meas tran tb1 when v(out)={{LO_B}} {{DIR_B}}=1 td=0.2n
      meas tran tb2 when v(out)={{HI_B}} {{DIR_B}}=1 td=0.2n
      let db = tob - tinf
      let sb = tb2 - tb1
      let pf = pf2 - pf1
      echo "RES pt=$k att=$att step=$st slew=$pslew load=$pload rr=$r1 rf=$r2 cxr=$cr cxf=$cf v0=$xv0 vh=$xvh vb=$&vb vl=$&vl tinr=$xtinr tinf=$&tinf da=$xda db=$&db sa=$xsa sb=$&sb pr=$xpr pf=$&pf" >> {{RESULTS}}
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
