* Stress parameter read-back: one annotated cell at its operating point (all
* inputs low), with instance parameters of named devices as ngspice holds them
* after the models' .option scale. Filled by tests/stress.rs.
.lib {{MODELS}} {{SECTION}}
.include {{NETLIST}}
.temp {{TEMP}}
.option numdgt=7

vdd vpwr 0 {{VDD}}
vss vgnd 0 0
vin in 0 0
x1 {{PORTS}} {{CELL}}

.control
set num_threads=1
op
{{LETS}}
echo "RES {{ECHO}}" >> {{RESULTS}}
quit
.endc
.end
