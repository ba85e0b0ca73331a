* zulu model load {{batch}}
{{models}}
.include {{netlist}}

.control
set num_threads=1
.endc
.end
