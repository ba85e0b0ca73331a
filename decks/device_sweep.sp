* zulu device sweep {{batch}}
{{models}}

* sweep sources that every device shares, and the bulk rails
vsweep_d sweep_d 0 0
vsweep_g sweep_g 0 0
vsweep_s sweep_s 0 0
vrail_n rail_n 0 0
vrail_p rail_p 0 {{vdd}}

* one finger of each kind, each terminal behind its own source
{{devices}}

.control
set num_threads=1
set filetype=binary
set appendwrite

* terminal currents, intrinsic charges and internal voltages
save {{grid_vectors}}
{{grid_runs}}

* gate overlap with drain and source at ground
alter vsweep_d dc = 0
alter vsweep_s dc = 0
save {{overlap_vectors}}
dc vsweep_g {{overlap_start}} {{overlap_stop}} {{curve_step}}
write {{overlap_file}} {{overlap_vectors}}

* junctions of each probe geometry with the channel held off
save {{junction_vectors}}
{{junction_runs}}

* instance sizes as ngspice took them
{{sizes}}
.endc
.end
