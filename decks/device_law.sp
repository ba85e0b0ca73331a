* zulu device law sweep {{kind}}
{{models}}

* source and bulk at the rail, gate and drain swept from it
vrail rail 0 {{rail}}
vgate gate rail 0
vdrain drain rail 0
xdev drain gate rail rail {{model}} w={{width}} l={{length}}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* BSIM4's channel current, without the drain junction that holds gmin
save v(gate) v(drain) @m.xdev.m{{model}}[id]
dc vdrain 0 {{stop}} {{step}} vgate 0 {{stop}} {{step}}
wrdata {{data}} v(gate) v(drain) @m.xdev.m{{model}}[id]

* the finger's size as ngspice took it
print @m.xdev.m{{model}}[w]
print @m.xdev.m{{model}}[l]
.endc
.end
