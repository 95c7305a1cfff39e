* Eclat characterization: combinational arc {{CELL}} {{INPUT}} -> {{OUTPUT}}, side inputs {{SIDE}}
* One session loops over the points. A point: the input rises (full ramp RR),
* stays high until the output has settled, falls (full ramp RF) and stays low
* until it has settled again; the load capacitor is altered a point. The
* points come in load columns (loads ascending, slews ascending within a
* load). A point's first maximum step is {{AHEAD}} x {{FRAC}} of the fastest of
* its input ramps, {{EDGE}} s (a stand-in for the cell's internal edges) and
* the fastest output transition measured at the point before it (at the first
* point of the previous column, for the first point of a column; the session's
* first point takes STEP0), floored at {{MIN_STEP}} s. The run of a point is
* repeated with a smaller maximum step while that step exceeds {{FRAC}} of the
* fastest edge counted (input ramp, output transition or {{EDGE}} s), a bounded
* count of times. Times printed are absolute (s); da, db (delays) and sa, sb (times between the
* slew thresholds) are differences taken inside ngspice at full precision.
.lib "{{MODELS}}" {{SECTION}}
.include "{{NETLIST}}"
.temp {{TEMP}}
vpwr vpwr 0 {{SUPPLY}}
vgnd vgnd 0 0
vin in 0 pulse(0 {{SUPPLY}} 0.2n 10p 10p 1n 3n)
{{SIDE_SOURCES}}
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
  let x = tfall[$k]
  set tf0 = "$&x"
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
      alter @vin[pulse] = [ 0 {{SUPPLY}} 0.2n $r1 $r2 $ppw 1 ]
      alter cl = $pload
      tran $st $tst 0 $st
      meas tran tinr when v(in)={{IN_RISE}} rise=1
      meas tran tinf when v(in)={{IN_FALL}} fall=1
      meas tran v0 find v(out) at=0.2n
      meas tran vh find v(out) at=$tf0
      meas tran vl find v(out) at=$tnd
      meas tran toa when v(out)={{OUT_A}} {{DIR_A}}=1 td=0.2n
      meas tran ta1 when v(out)={{LO_A}} {{DIR_A}}=1 td=0.2n
      meas tran ta2 when v(out)={{HI_A}} {{DIR_A}}=1 td=0.2n
      meas tran tob when v(out)={{OUT_B}} {{DIR_B}}=1 td=$tf0
      meas tran tb1 when v(out)={{LO_B}} {{DIR_B}}=1 td=$tf0
      meas tran tb2 when v(out)={{HI_B}} {{DIR_B}}=1 td=$tf0
      let da = toa - tinr
      let db = tob - tinf
      let sa = ta2 - ta1
      let sb = tb2 - tb1
      echo "RES pt=$k att=$att step=$st slew=$pslew load=$pload rr=$r1 rf=$r2 tinr=$&tinr tinf=$&tinf v0=$&v0 vh=$&vh vl=$&vl toa=$&toa ta1=$&ta1 ta2=$&ta2 tob=$&tob tb1=$&tb1 tb2=$&tb2 da=$&da db=$&db sa=$&sa sb=$&sb" >> {{RESULTS}}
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
