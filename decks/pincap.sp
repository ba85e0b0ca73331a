* zulu pin capacitance {{cell}} {{pin}}
{{models}}
.include {{netlist}}

vpwr vpwr 0 {{vdd}}
vgnd vgnd 0 0
v_{{pin}} {{pin}} 0 pwl(0 0 {{rise_start}} 0 {{rise_end}} {{vdd}} {{fall_start}} {{vdd}} {{fall_end}} 0)
{{side_sources}}
xdut {{ports}} {{cell}}
cload {{output}} 0 {{load}}

.control
set num_threads=1
tran {{step}} {{stop}} 0 {{max_step}}
* charge into the pin over each swing, from the edge start to the next plateau's end
meas tran charge_rise integ i(v_{{pin}}) from={{rise_start}} to={{fall_start}}
meas tran charge_fall integ i(v_{{pin}}) from={{fall_start}} to={{stop}}
echo "VALUE 0 charge_rise $&charge_rise"
echo "VALUE 0 charge_fall $&charge_fall"
.endc
.end
