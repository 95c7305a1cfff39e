* Eclat verification: combinational arc {{CELL}} {{INPUT}} -> {{OUTPUT}}
* Independent of the characterization decks: a PWL input (rise at T1, fall at
* T2, rise again at T3), side inputs altered as DC levels, a fixed maximum
* step, and every output crossing measured as an absolute time after the start
* of each input edge, in both output directions. One session loops over the
* rows (point x side state).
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
  alter @vin[pwl] = [ 0 0 $t1 0 $t1r {{SUPPLY}} $t2 {{SUPPLY}} $t2f 0 $t3 0 $t3r {{SUPPLY}} ]
{{SIDE_ALTERS}}
  alter cl = $cload
  tran $st $tst 0 $st
  meas tran tin1 when v(in)={{IN_RISE}} rise=1
  meas tran tin2 when v(in)={{IN_FALL}} fall=1
  meas tran v1 find v(out) at=$t1
  meas tran v2 find v(out) at=$t2
  meas tran v3 find v(out) at=$t3
  meas tran v4 find v(out) at=$tnd
{{MEASURES}}
  echo "RES pt=$k step=$st tin1=$&tin1 tin2=$&tin2 v1=$&v1 v2=$&v2 v3=$&v3 v4=$&v4 {{ECHO}}" >> {{RESULTS}}
  destroy all
end
quit
.endc
.end
