* Eclat verification, gate-shaped input: combinational arc {{CELL}} {{INPUT}} -> {{OUTPUT}}
* Independent of the characterization decks. The input pin (node in) is driven
* by the pre-driver chain {{CHAIN}}, the first cell fed by a source ramp of
* {{SRC_RAMP}} ns (0-100%), the last driving the pin, with a capacitor cx on the
* pin's net. For each row (point x side state) and each pin edge, cx is tuned
* inside this session: short runs of that edge alone, first at both ends of
* the bracket [{{CMIN}}, {{CMAX}}] F, then regula falsi (Illinois) on cx in
* linear scale, at most {{COUNT}} runs, stopping once the pin's 20-80% time
* lies within {{AIM}} of its target. The record gives both ends' pin slews, the
* runs taken and the tuned cx; the caller checks the reach and the pin slew
* measured in the row's own run against the tolerance.
* Each row then runs twice over the same source pulse (pin rise at T1, fall at
* T2, rise again at T3): with the rise's cx (line half=1: the rise's values)
* and with the fall's cx (half=2: the fall's values). Delays are from the
* pin's crossing of its delay threshold; every output crossing is measured in
* both directions after the start of each edge. Side inputs are DC levels.
* Step: one fixed maximum step a row, direct_step_fraction of the fastest of
* the input edges and 10 ps: the input edges are the pin's two tuned edges
* (each counted as the ramp of its target slew) and the source ramp; the
* tuning runs take their own fixed step (sq: direct_tune_step_fraction of the
* same edges), which the step check does not divide.
.lib "{{MODELS}}" {{SECTION}}
.include "{{NETLIST}}"
{{PD_INCLUDES}}
.temp {{TEMP}}
vpwr vpwr 0 {{SUPPLY}}
vgnd vgnd 0 0
vsrc src 0 pwl(0 {{SRC_LOW}} 1n {{SRC_LOW}})
{{PREDRIVER}}
cx in 0 1f
{{SIDE_SOURCES}}
xdut {{PORTS}} {{CELL}}
cl out 0 1f
.control
set num_threads=1
setplot const
{{VECTORS}}
foreach k {{INDICES}}
  setplot const
{{LOADS}}
{{SIDE_ALTERS}}
  alter cl = $cload
{{TUNE_1}}
{{TUNE_2}}
  alter @vsrc[pwl] = {{SRC_PWL}}
  alter cx = $cx1
  tran $st $tst 0 $st
  meas tran tin1 when v(in)={{IN_RISE}} rise=1
  meas tran v1 find v(out) at=$t1
{{PIN_1}}
{{MEASURES_1}}
  echo "RES pt=$k half=1 step=$st cx1=$cx1 lo1=$lo1 hi1=$hi1 nt1=$nt1 tin1=$&tin1 v1=$&v1 {{ECHO_1}}" >> {{RESULTS}}
  destroy all
  setplot const
  alter cx = $cx2
  tran $st $tst 0 $st
  meas tran tin2 when v(in)={{IN_FALL}} fall=1
  meas tran v2 find v(out) at=$t2
  meas tran v3 find v(out) at=$t3
  meas tran v4 find v(out) at=$tnd
{{PIN_2}}
{{MEASURES_2}}
  echo "RES pt=$k half=2 step=$st cx2=$cx2 lo2=$lo2 hi2=$hi2 nt2=$nt2 tin2=$&tin2 v2=$&v2 v3=$&v3 v4=$&v4 {{ECHO_2}}" >> {{RESULTS}}
  destroy all
end
quit
.endc
.end
