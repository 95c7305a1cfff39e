* Eclat verification: input capacitance of the pins of {{CELL}} by RC time
* Independent of the characterization deck: each input is driven from an ideal
* step through a series resistor of {{RES}} ohm; for pin k the step source
* sits at the supply at DC and falls at T0 (the history step, not measured),
* so that each measured step follows a real opposite step of the pin, never
* the DC state; it rises at T1 and falls at T2 while the other inputs sit at
* the side levels of row k. C = (t50 - t_step) / (R ln 2): the pin's
* half-supply crossing t50 measured with `when`, then again as the offset
* from that time echoed to six digits (trig at= / targ), and the two summed
* (a meas result keeps seven significant digits only); t50 - t_step (from
* the step's middle) printed at fine resolution (NAME_wps whole picoseconds,
* NAME_fps the fraction left). One session loops over the pins.
.lib "{{MODELS}}" {{SECTION}}
.include "{{NETLIST}}"
.temp {{TEMP}}
vpwr vpwr 0 {{SUPPLY}}
vgnd vgnd 0 0
{{SOURCES}}
xdut {{PORTS}} {{CELL}}
cl out 0 {{LOAD}}
.control
set num_threads=1
setplot const
{{VECTORS}}
foreach k {{INDICES}}
  setplot const
{{ALTERS}}
  tran {{STEP}} {{TSTOP}} 0 {{STEP}}
{{MEASURES}}
  echo "RES pt=$k {{ECHO}}" >> {{RESULTS}}
  destroy all
end
quit
.endc
.end
