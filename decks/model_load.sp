* zulu model load {{batch}}
{{models}}
.include {{netlist}}

vpwr vpwr 0 {{vdd}}
vgnd vgnd 0 0
{{input_sources}}
xdut {{ports}} {{cell}}

.control
set num_threads=1
op
.endc
.end
