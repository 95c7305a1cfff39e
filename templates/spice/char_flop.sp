* Eclat characterization: flip-flop clock arc {{CELL}} {{CLOCK}} -> {{OUTPUT}} (rising_edge)
* One session loops over the points. A point: three clock rises (full ramp RR,
* fall ramp RF, period PER). The first, with D low, sets Q low (known state);
* D then rises SETUP before the second rise (Q rises) and falls SETUP before the
* third (Q falls). D's full ramp is {{DATA_RAMP}} s. The load capacitor is
* altered a point. The points come in load columns (loads ascending, slews
* ascending within a load). A point's first maximum step is {{AHEAD}} x
* {{FRAC}} of the fastest of its clock ramps, {{EDGE}} s (a stand-in for the
* cell's internal edges) and the fastest Q transition measured at the point
* before it (at the first point of the previous column, for the first point of
* a column; the session's first point takes STEP0), floored at {{MIN_STEP}} s.
* The run of a point is repeated with a smaller maximum step while that step
* exceeds {{FRAC}} of the fastest edge counted (clock ramp, Q transition or
* {{EDGE}} s; the next attempt takes 0.9 of that), a bounded count of times.
* Crossings (CROSSINGS): each measured with `when`, then again as the offset
* from that time echoed to six digits (trig at= / targ), so that it holds every
* digit (a meas result keeps seven significant digits only: 10 fs at 10 ns).
* Times (s): tc2, tc3 are the clock's second and third rises at its delay
* threshold, toa, tob Q's crossings of its delay thresholds; da, db (delays)
* and sa, sb (times between the slew thresholds) are differences taken inside
* ngspice; each is echoed as whole picoseconds and the fraction left
* (NAME_wps, NAME_fps), as echo prints six digits.
.lib "{{MODELS}}" {{SECTION}}
.include "{{NETLIST}}"
.temp {{TEMP}}
vpwr vpwr 0 {{SUPPLY}}
vgnd vgnd 0 0
vclk clk 0 pulse(0 {{SUPPLY}} 0.2n 10p 10p 1n 3n)
vd d 0 pulse(0 {{SUPPLY}} 1n 10p 10p 1n 3n)
xdut {{PORTS}} {{CELL}}
cl out 0 1f
.control
set num_threads=1
setplot const
{{VECTORS}}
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
  let x = pw[$k]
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
      alter @vclk[pulse] = [ 0 {{SUPPLY}} 0.2n $r1 $r2 $ppw $pper ]
      alter @vd[pulse] = [ 0 {{SUPPLY}} $dtd {{DATA_RAMP}} {{DATA_RAMP}} $pper $dpper ]
      alter cl = $pload
      tran $st $tst 0 $st
{{CROSSINGS}}
      meas tran v2 find v(out) at=$te2
      meas tran v3 find v(out) at=$te3
      meas tran vl find v(out) at=$tnd
      let da = toa - tc2
      let db = tob - tc3
      let sa = ta2 - ta1
      let sb = tb2 - tb1
{{FINE_LETS}}
      echo "RES pt=$k att=$att step=$st slew=$pslew load=$pload rr=$r1 rf=$r2 v2=$&v2 v3=$&v3 vl=$&vl {{FINE_ECHO}}" >> {{RESULTS}}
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
