* Eclat verification: flip-flop clock arc {{CELL}} {{CLOCK}} -> {{OUTPUT}}
* Independent of the characterization decks: PWL clock with four rises (E1..E4)
* and PWL data (low at E1, high at E2, low at E3, high at E4), a fixed maximum
* step, and every Q crossing measured as an absolute time after the start of
* each clock rise E2 and E3, in both directions. One session loops over the points.
* MEASURES: the clock's second and third rises (tin1, tin2) and each Q
* crossing, measured with `when` and again as the offset from that time echoed
* to six digits (a meas result keeps seven significant digits only: 10 fs at
* 10 ns); every time, delay and transition is echoed as whole picoseconds and
* the fraction left (NAME_wps, NAME_fps), as echo prints six digits.
.lib "{{MODELS}}" {{SECTION}}
.include "{{NETLIST}}"
.temp {{TEMP}}
vpwr vpwr 0 {{SUPPLY}}
vgnd vgnd 0 0
vclk clk 0 pwl(0 0 1n 0)
vd d 0 pwl(0 0 1n 0)
xdut {{PORTS}} {{CELL}}
cl out 0 1f
.control
set num_threads=1
setplot const
{{VECTORS}}
foreach k {{INDICES}}
  setplot const
{{LOADS}}
  alter @vclk[pwl] = [ 0 0 $e1 0 $e1r {{SUPPLY}} $e1h {{SUPPLY}} $e1f 0 $e2 0 $e2r {{SUPPLY}} $e2h {{SUPPLY}} $e2f 0 $e3 0 $e3r {{SUPPLY}} $e3h {{SUPPLY}} $e3f 0 $e4 0 $e4r {{SUPPLY}} ]
  alter @vd[pwl] = [ 0 0 $d1 0 $d1r {{SUPPLY}} $d2 {{SUPPLY}} $d2f 0 $d3 0 $d3r {{SUPPLY}} ]
  alter cl = $cload
  tran $st $tst 0 $st
  meas tran v1 find v(out) at=$e2
  meas tran v2 find v(out) at=$e3
  meas tran v3 find v(out) at=$e4
  meas tran v4 find v(out) at=$tnd
{{MEASURES}}
  echo "RES pt=$k step=$st v1=$&v1 v2=$&v2 v3=$&v3 v4=$&v4 {{ECHO}}" >> {{RESULTS}}
  destroy all
end
quit
.endc
.end
