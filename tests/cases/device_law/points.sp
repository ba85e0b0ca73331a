* zulu device law check points {{kind}}
{{models}}

* source and bulk at the rail, gate and drain set from it at each point
vrail rail 0 {{rail}}
vgate gate rail 0
vdrain drain rail 0
xdev drain gate rail rail {{model}} w={{width}} l={{length}}

.control
set num_threads=1
{{points}}
.endc
.end
