* Eclat characterization: input capacitance of the pins of {{CELL}}
* One session loops over the pins. For pin k its source sits at the supply at
* DC and ramps down at T0 (the history ramp, full ramp RF, not measured), so
* that each measured ramp follows a real opposite ramp of the pin, never the
* DC state; it ramps 0 -> supply at T1 (full ramp RR) and back at T2 (full
* ramp RF), each a settle time after the ramp before; the other inputs sit
* at the side levels of row k. The charge each source delivers over its
* measured ramps is printed (integral of the source current, C; charges, not
* times, so six digits suffice); the caller divides by the swing. Each
* record gives the run's fixed maximum step (step, s).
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
  echo "RES pt=$k step={{STEP}} {{ECHO}}" >> {{RESULTS}}
  destroy all
end
quit
.endc
.end
