* zulu stack node charge {{node}} of {{cell}} {{arc}}
{{models}}
.include {{netlist}}

vpwr vpwr 0 {{vdd}}
vgnd vgnd 0 0

* the arc's start state, for the operating point of each finger at the node
{{input_sources}}
xdut {{ports}} {{cell}}

* start and end states with the stack node free
{{start_free}}
{{end_free}}

* start and end states with the stack node held at its free level, then stepped
{{start}}
e_start hold_start 0 xstart_free.{{node}} 0 1
v_x_start xstart.{{node}} hold_start pwl(0 0 {{ramp_start}} 0 {{ramp_end}} {{step}})

{{end}}
e_end hold_end 0 xend_free.{{node}} 0 1
v_x_end xend.{{node}} hold_end pwl(0 0 {{ramp_start}} 0 {{ramp_end}} {{step}})

* mid-edge state with the stack node held halfway between its free levels
{{mid}}
e_mid_start hold_mid_start 0 xstart_free.{{node}} 0 0.5
e_mid hold_mid hold_mid_start xend_free.{{node}} 0 0.5
v_x_mid xmid.{{node}} hold_mid 0

.control
set num_threads=1
tran {{time_step}} {{stop}} 0 {{time_step}}

* free levels of the stack node
meas tran start_level find v(xstart_free.{{node}}) at={{before}}
meas tran end_level find v(xend_free.{{node}}) at={{before}}

* charge through each holding source over the step, and its current either side
meas tran start_charge integ i(v_x_start) from={{before}} to={{after}}
meas tran start_before find i(v_x_start) at={{before}}
meas tran start_after find i(v_x_start) at={{after}}
meas tran end_charge integ i(v_x_end) from={{before}} to={{after}}
meas tran end_before find i(v_x_end) at={{before}}
meas tran end_after find i(v_x_end) at={{after}}
meas tran mid_charge integ i(v_x_mid) from={{before}} to={{after}}
meas tran mid_before find i(v_x_mid) at={{before}}
meas tran mid_after find i(v_x_mid) at={{after}}

echo "VALUE 0 start_level $&start_level"
echo "VALUE 0 end_level $&end_level"
echo "VALUE 0 start_charge $&start_charge"
echo "VALUE 0 start_before $&start_before"
echo "VALUE 0 start_after $&start_after"
echo "VALUE 0 end_charge $&end_charge"
echo "VALUE 0 end_before $&end_before"
echo "VALUE 0 end_after $&end_after"
echo "VALUE 0 mid_charge $&mid_charge"
echo "VALUE 0 mid_before $&mid_before"
echo "VALUE 0 mid_after $&mid_after"

* junction and overlap capacitance of each finger at the node, both sides,
* after the charge run so that it starts from the same netlist alone
op
{{echoes}}
.endc
.end
