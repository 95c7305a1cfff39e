* Eclat characterization, gate-driven clock: flip-flop clock arc {{CELL}} {{CLOCK}} -> {{OUTPUT}} (rising_edge)
* The clock pin's net (node clk) is driven by the pre-driver chain
* {{PREDRIVER}}, its first stage fed by a source ramp of {{SRC_RAMP}} s
* (0-100%; levels {{SRC_CLOCK}} before and after a rise at the pin); a
* capacitor cx sits on the net beside the cell's own pin. Only rising clock
* edges are timed, so only the pin's rise is tuned (rows {{TUNE_RISE}}); the
* falls between them run with the same cx. D keeps its ramp drive (full ramp
* {{DATA_RAMP}} s) and stays low while cx is tuned.
* Tuning: for each row j, cx is run at both ends of the bracket first
* ({{CMIN}} F must give a 20-80% time at the pin below tgt[j], {{CMAX}} F one
* above it; an edge that has not passed its upper threshold by the window's
* end counts as 1 s); the bracket record is written and the session stops at
* a miss. Then the bracket is halved in log scale ({{HALVINGS}}), and a final
* run at its geometric middle gives the tuned cx, its measured time (ts, the
* difference of two crossings TS_MEAS_RISE measured as below, echoed as
* whole picoseconds and the fraction left) and the pin's crossings of the
* waveform levels (w0, w1, ...).
* Points: three clock rises at the pin a point (source high for its ramp + PWC,
* period PER). The first, with D low, sets Q low (known state); D then rises
* (at TD) before the second rise (Q rises) and falls before the third (Q
* falls). The pin's 20-80% times of the second and third rises (pr2, pr3) are
* measured again; delays run from the pin's crossing. The load capacitor is
* altered a point. The points come in load columns (loads ascending, slews
* ascending within a load). A point's first maximum step is {{AHEAD}} x
* {{FRAC}} of the fastest of its pin's edges as linear ramps, {{EDGE}} s (the
* faster of the internal edge and the source ramp) and the fastest Q
* transition measured at the point before it (at the first point of the
* previous column, for the first point of a column; the session's first point
* takes STEP0), floored at {{MIN_STEP}} s. The run of a point is repeated with
* a smaller maximum step while that step exceeds {{FRAC}} of the fastest edge
* counted (the next attempt takes 0.9 of that), a bounded count of times.
* Crossings (CROSSINGS) are measured with `when`, then again as the offset
* from that time echoed to six digits (trig at= / targ), so that they hold
* every digit (a meas result keeps seven significant digits only: 10 fs at
* 10 ns); the times and differences of the point's record (tc2, tc3, toa,
* tob, da, db, sa, sb, pr2, pr3) are each echoed as whole picoseconds and the
* fraction left (NAME_wps, NAME_fps), as echo prints six digits.
.lib "{{MODELS}}" {{SECTION}}
{{INCLUDES}}
.temp {{TEMP}}
vpwr vpwr 0 {{SUPPLY}}
vgnd vgnd 0 0
vsrc src 0 pulse({{SRC_CLOCK}} 0.2n {{SRC_RAMP}} {{SRC_RAMP}} 1 2)
{{CHAIN}}
cx clk 0 1f
vd d 0 pulse(0 0 1 1p 1p 1 2)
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
  meas tran vend find v(clk) at=$twm
  let pass = vend - {{HI_RISE}}
  let sl = 1
  if pass gt 0
    meas tran t1 when v(clk)={{LO_RISE}} rise=1
    meas tran t2 when v(clk)={{HI_RISE}} rise=1
    let sl = t2 - t1
  end
  set slo = "$&sl"
  destroy all
  alter cx = $hi
  tran $ts $tww 0 $ts
  meas tran vend find v(clk) at=$twm
  let pass = vend - {{HI_RISE}}
  let sl = 1
  if pass gt 0
    meas tran t1 when v(clk)={{LO_RISE}} rise=1
    meas tran t2 when v(clk)={{HI_RISE}} rise=1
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
    meas tran vend find v(clk) at=$twm
    let pass = vend - {{HI_RISE}}
    let sl = 1
    if pass gt 0
      meas tran t1 when v(clk)={{LO_RISE}} rise=1
      meas tran t2 when v(clk)={{HI_RISE}} rise=1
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
  let x = pwc[$k]
  set ppw = "$&x"
  let x = per[$k]
  set pper = "$&x"
  let x = dper[$k]
  set dpper = "$&x"
  let x = td[$k]
  set dtd = "$&x"
  let x = e2[$k]
  set te2 = "$&x"
  let x = e3[$k]
  set te3 = "$&x"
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
      alter @vsrc[pulse] = [ {{SRC_CLOCK}} 0.2n {{SRC_RAMP}} {{SRC_RAMP}} $ppw $pper ]
      alter @vd[pulse] = [ 0 {{SUPPLY}} $dtd {{DATA_RAMP}} {{DATA_RAMP}} $pper $dpper ]
      alter cl = $pload
      alter cx = $cr
      tran $st $tst 0 $st
{{CROSSINGS}}
      meas tran v2 find v(out) at=$te2
      meas tran v3 find v(out) at=$te3
      meas tran vl find v(out) at=$tnd
      let da = toa - tc2
      let db = tob - tc3
      let sa = ta2 - ta1
      let sb = tb2 - tb1
      let pr2 = p22 - p21
      let pr3 = p32 - p31
{{FINE_LETS}}
      echo "RES pt=$k att=$att step=$st slew=$pslew load=$pload rr=$r1 rf=$r2 cxr=$cr v2=$&v2 v3=$&v3 vl=$&vl {{FINE_ECHO}}" >> {{RESULTS}}
      let fast = {{EDGE}}
      if $r1 < fast
        let fast = $r1
      end
      if $r2 < fast
        let fast = $r2
      end
      let ta = abs(sa)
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
