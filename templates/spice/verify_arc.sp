* Eclat verification: combinational arc {{CELL}} {{INPUT}} -> {{OUTPUT}}
* Independent of the characterization decks: a PWL input that sits high at
* DC and falls at T1 (the history edge, not measured), rises at T2, falls at
* T3 and rises again at T4, so that each measured edge (T2, T3) follows a
* real opposite edge of the input, never the DC state; side inputs altered as
* DC levels, a fixed maximum step, and every output crossing measured after
* the start of each measured edge, in both output directions (the far one met
* at the next edge). Every crossing (MEASURES: the input's, tin1 and tin2,
* and the output's) is measured with `when`, then again as the offset from
* that time echoed to six digits (trig at= / targ), and the two summed (a
* meas result keeps seven significant digits only: 1 fs from 1 ns, 10 fs
* from 10 ns); delays and times between the slew thresholds are differences
* of those crossings, printed with the absolute crossing times at fine
* resolution (NAME_wps whole picoseconds, NAME_fps the fraction left).
* One session loops over the rows (point x side state).
.lib "{{MODELS}}" {{SECTION}}
.include "{{NETLIST}}"
.temp {{TEMP}}
vpwr vpwr 0 {{SUPPLY}}
vgnd vgnd 0 0
vin in 0 pwl(0 0 1n 0)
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
  alter @vin[pwl] = [ 0 {{SUPPLY}} $t1 {{SUPPLY}} $t1f 0 $t2 0 $t2r {{SUPPLY}} $t3 {{SUPPLY}} $t3f 0 $t4 0 $t4r {{SUPPLY}} ]
{{SIDE_ALTERS}}
  alter cl = $cload
  tran $st $tst 0 $st
  meas tran vd find v(out) at=$t1
  meas tran v1 find v(out) at=$t2
  meas tran v2 find v(out) at=$t3
  meas tran v3 find v(out) at=$t4
  meas tran v4 find v(out) at=$tnd
{{MEASURES}}
  echo "RES pt=$k step=$st settle=$hold vd=$&vd v1=$&v1 v2=$&v2 v3=$&v3 v4=$&v4 {{ECHO}}" >> {{RESULTS}}
  destroy all
end
quit
.endc
.end
