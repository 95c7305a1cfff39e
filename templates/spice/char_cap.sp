* Eclat characterization: input capacitance of the pins of {{CELL}}
* One session loops over the pins. For pin k its source ramps 0 -> supply at
* T1 (full ramp RR) and back at T2 (full ramp RF); the other inputs sit at the
* side levels of row k. The charge each source delivers over its ramps is
* printed (integral of the source current, C); the caller divides by the swing.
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
