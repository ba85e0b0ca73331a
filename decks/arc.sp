* zulu arc batch {{batch}}
{{models}}
.include {{netlist}}

.param transition=10p load=1f settle={{settle}}
{{input_parameters}}

vpwr vpwr 0 {{vdd}}
vgnd vgnd 0 0
{{input_sources}}
xdut {{ports}} {{cell}}
cload {{output}} 0 'load'

.control
set num_threads=1
{{points}}
.endc
.end
