* Eclat characterization: combinational arc {{CELL}} {{INPUT}} -> {{OUTPUT}}, side inputs {{SIDE}}
* One session loops over the points. A point is one transient whose two
* measured edges each follow a real opposite edge of the input, never the DC
* state: the operating point has the input high (the measured rise's end
* level); at 0.2 ns the input falls (the history edge, full ramp RF) and
* stays low for the settle time; it rises (full ramp RR, measured: edge A),
* stays high for the settle time, falls (full ramp RF, measured: edge B) and
* stays low for the settle time again. The settle time is printed (settle);
* the caller checks it against the output transitions measured. The load
* capacitor is altered a point. The points come in load columns (loads
* ascending, slews ascending within a load). A point's first maximum step is
* {{AHEAD}} x {{FRAC}} of the fastest of its input ramps, {{EDGE}} s (a
* stand-in for the cell's internal edges) and the fastest output transition
* measured at the point before it (at the first point of the previous column,
* for the first point of a column; the session's first point takes STEP0),
* floored at {{MIN_STEP}} s. The run of a point is repeated with a smaller
* maximum step while that step exceeds {{FRAC}} of the fastest edge counted
* (input ramp, output transition or {{EDGE}} s), a bounded count of times.
* Every crossing (MEASURES: the input's delay-threshold crossings tinr, tinf;
* the output's delay- and slew-threshold crossings after each) is measured
* with `when`, then again as the offset from that time echoed to six digits
* (trig at= / targ), and the two summed: a meas result keeps seven
* significant digits only (1 fs from 1 ns, 10 fs from 10 ns), the sum well
* below 1 fs at any time. The delays (da, db) and the times between the slew
* thresholds (sa, sb) are differences of those crossings; they and the
* input's crossings are printed at fine resolution: NAME_wps the whole
* picoseconds, NAME_fps the fraction left (echo prints six digits).
.lib "{{MODELS}}" {{SECTION}}
.include "{{NETLIST}}"
.temp {{TEMP}}
vpwr vpwr 0 {{SUPPLY}}
vgnd vgnd 0 0
vin in 0 pwl(0 {{SUPPLY}} 1n {{SUPPLY}})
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
  let x = th1[$k]
  set th1 = "$&x"
  let x = trise[$k]
  set tr0 = "$&x"
  let x = trise1[$k]
  set tr1 = "$&x"
  let x = tfall[$k]
  set tf0 = "$&x"
  let x = tfall1[$k]
  set tf1 = "$&x"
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
      alter @vin[pwl] = [ 0 {{SUPPLY}} 0.2n {{SUPPLY}} $th1 0 $tr0 0 $tr1 {{SUPPLY}} $tf0 {{SUPPLY}} $tf1 0 ]
      alter cl = $pload
      tran $st $tst 0 $st
      meas tran vd find v(out) at=0.2n
      meas tran v0 find v(out) at=$tr0
      meas tran vh find v(out) at=$tf0
      meas tran vl find v(out) at=$tnd
{{MEASURES}}
      echo "RES pt=$k att=$att step=$st slew=$pslew load=$pload rr=$r1 rf=$r2 settle=$ppw vd=$&vd v0=$&v0 vh=$&vh vl=$&vl tinr_wps=$&tinr_w tinr_fps=$&tinr_f tinf_wps=$&tinf_w tinf_fps=$&tinf_f da_wps=$&da_w da_fps=$&da_f db_wps=$&db_w db_fps=$&db_f sa_wps=$&sa_w sa_fps=$&sa_f sb_wps=$&sb_w sb_fps=$&sb_f" >> {{RESULTS}}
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
