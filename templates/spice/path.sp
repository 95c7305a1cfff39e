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

* Switching ports (each through the pre-driver chain from a source ramp, with a
* capacitor on its net tuned below), case values, output load.
{{SOURCES}}

.control
set num_threads=1
set rndseed={{SEED}}
* The ports' capacitors, tuned one port after the other (a port's tuning runs
* hold the ports tuned before it at their tuned values). One record a line:
* RES port=K stage=0 (the bracket's ends) and stage=1 (the tuned capacitor).
{{TUNING}}
tran {{TSTEP}} {{TSTOP}} 0 {{TMAX}}
* One measurement a line: RES key=value, a voltage as echoed (six digits), a
* crossing time as key_wps=whole picoseconds key_fps=the fraction left (so it
* resolves to 1e-18 s at any time of the run); a failed meas leaves the
* values empty.
{{MEASURES}}
quit
.endc
.end
