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
* Each row then runs twice over the same source waveform, the pin high at DC
* and falling at T1 (the history edge, not measured), rising at T2, falling
* at T3 and rising again at T4, so that each measured edge follows a real
* opposite edge of the pin, never the DC state: with the rise's cx (line
* half=1: the rise at T2) and with the fall's cx (half=2: the fall at T3).
* The edges before a measured one are driven through that run's cx, so their
* slews are what that capacitor gives; the tunings run the edge alone from
* DC, and the pin's slew at the measured edge (ps1, ps2) is measured in the
* row's own run and checked against the tolerance. Delays are from the pin's
* crossing of its delay threshold; every output crossing is measured in both
* directions after the start of each measured edge (the far one met at the
* next edge). Every crossing (PIN_n: the pin's slew thresholds; MEASURES_n:
* the pin's delay threshold, tin1 and tin2, and the output's) is measured
* with `when`, then again as the offset from that time echoed to six digits
* (trig at= / targ), and the two summed (a meas result keeps seven
* significant digits only: 1 fs from 1 ns, 10 fs from 10 ns); delays and
* times between thresholds are differences of those crossings, printed with
* the absolute crossing times at fine resolution (NAME_wps whole
* picoseconds, NAME_fps the fraction left). Side inputs are DC levels.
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
  meas tran vd find v(out) at=$t1
  meas tran v1 find v(out) at=$t2
{{PIN_1}}
{{MEASURES_1}}
  echo "RES pt=$k half=1 step=$st settle=$hold cx1=$cx1 lo1=$lo1 hi1=$hi1 nt1=$nt1 vd=$&vd v1=$&v1 {{ECHO_1}}" >> {{RESULTS}}
  destroy all
  setplot const
  alter cx = $cx2
  tran $st $tst 0 $st
  meas tran v2 find v(out) at=$t3
  meas tran v3 find v(out) at=$t4
  meas tran v4 find v(out) at=$tnd
{{PIN_2}}
{{MEASURES_2}}
  echo "RES pt=$k half=2 step=$st cx2=$cx2 lo2=$lo2 hi2=$hi2 nt2=$nt2 v2=$&v2 v3=$&v3 v4=$&v4 {{ECHO_2}}" >> {{RESULTS}}
  destroy all
end
quit
.endc
.end
