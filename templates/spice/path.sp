* Eclat spine path deck: {{TITLE}}
* Corner {{CORNER}}, RC corner {{RC_CORNER}}. Written by Eclat; node names: inst__pin, net_nK.
.lib {{MODELS}} {{SECTION}}
.temp {{TEMP}}
{{INCLUDES}}

* Supplies (VNB tied to VGND = node 0, VPB to VPWR).
Vpwr vpwr 0 {{VDD}}

* Cell instances, ports in each subcircuit's order.
{{INSTANCES}}

* Wires: pi sections of the path's RC.
{{RC}}

* Clock ramp, data input, case values, output load.
{{SOURCES}}

.control
set num_threads=1
set rndseed={{SEED}}
option numdgt=7
tran {{TSTEP}} {{TSTOP}} 0 {{TMAX}}
* One measurement a line: RES <key> <value>; a failed meas leaves no value.
{{MEASURES}}
quit
.endc
.end
