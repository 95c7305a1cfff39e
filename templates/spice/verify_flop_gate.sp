* Eclat verification, gate-shaped input: flip-flop clock arc {{CELL}} {{CLOCK}} -> {{OUTPUT}}
* Independent of the characterization decks. The clock pin (node clk) is
* driven by the pre-driver chain {{CHAIN}}, the first cell fed by a source
* ramp of {{SRC_RAMP}} ns (0-100%), the last driving the pin, with a capacitor
* cx on the pin's net. For each point, cx is tuned to the clock's rise inside
* this session: short runs of that edge alone, first at both ends of the
* bracket [{{CMIN}}, {{CMAX}}] F, then regula falsi (Illinois) on cx in linear
* scale, at most {{COUNT}} runs, stopping once the pin's 20-80% time lies
* within {{AIM}} of its target. The record gives both ends' pin slews, the runs
* taken and the tuned cx; the caller checks the reach and the pin slews
* measured at the two clock rises of the point's run against the tolerance.
* The point's run: four clock rises (E1..E4) and PWL data (low at E1, high at
* E2, low at E3, high at E4); every Q crossing is measured in both directions
* after the start of clock rises E2 and E3, delays from the pin's crossing of
* its delay threshold. MEASURES: the clock's second and third rises at the pin
* (tin1, tin2) and each Q crossing, measured with `when` and again as the
* offset from that time echoed to six digits (a meas result keeps seven
* significant digits only: 10 fs at 10 ns); every time, delay and transition
* of them is echoed as whole picoseconds and the fraction left (NAME_wps,
* NAME_fps), as echo prints six digits.
* Step: one fixed maximum step a point, direct_step_fraction of the fastest of
* the input edges and 10 ps: the input edges are the clock pin's tuned rise
* (counted as the ramp of its target slew) and the source ramp; the tuning
* runs take their own fixed step (sq: direct_tune_step_fraction of the same
* edges), which the step check does not divide.
.lib "{{MODELS}}" {{SECTION}}
.include "{{NETLIST}}"
{{PD_INCLUDES}}
.temp {{TEMP}}
vpwr vpwr 0 {{SUPPLY}}
vgnd vgnd 0 0
vsrc src 0 pwl(0 {{SRC_LOW}} 1n {{SRC_LOW}})
{{PREDRIVER}}
cx clk 0 1f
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
  alter @vd[pwl] = [ 0 0 $d1 0 $d1r {{SUPPLY}} $d2 {{SUPPLY}} $d2f 0 $d3 0 $d3r {{SUPPLY}} ]
  alter cl = $cload
{{TUNE_1}}
  alter @vsrc[pwl] = {{SRC_PWL}}
  alter cx = $cx1
  tran $st $tst 0 $st
  meas tran v1 find v(out) at=$e2
  meas tran v2 find v(out) at=$e3
  meas tran v3 find v(out) at=$e4
  meas tran v4 find v(out) at=$tnd
{{PIN_1}}
{{PIN_2}}
{{MEASURES}}
  echo "RES pt=$k step=$st cx1=$cx1 lo1=$lo1 hi1=$hi1 nt1=$nt1 v1=$&v1 v2=$&v2 v3=$&v3 v4=$&v4 {{ECHO}}" >> {{RESULTS}}
  destroy all
end
quit
.endc
.end
