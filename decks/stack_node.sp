* zulu stack node {{node}} of {{cell}} {{arc}}
{{models}}
.include {{netlist}}

vpwr vpwr 0 {{vdd}}
vgnd vgnd 0 0
{{input_sources}}
xdut {{ports}} {{cell}}

.control
set num_threads=1
op
* junction and overlap capacitance of each finger at the node, both sides
{{echoes}}
.endc
.end
