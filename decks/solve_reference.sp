* zulu solver reference {{batch}}
{{models}}
.include {{netlist}}

.param transition=10p load=1f settle={{settle}}
{{load_parameters}}
{{input_parameters}}

vpwr vpwr 0 {{vdd}}
vgnd vgnd 0 0
{{input_sources}}
xdut {{ports}} {{cell}}
{{load}}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
{{points}}
.endc
.end
