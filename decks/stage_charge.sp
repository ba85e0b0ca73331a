* zulu stage charges of {{cell}} {{arc}}
{{models}}
.include {{netlist}}

vpwr vpwr 0 {{vdd}}
vgnd vgnd 0 0

* free copies: start and end states with Y at its rails, the middle state
* with the pin and Y halfway, the start state with Y halfway
{{start_free}}
{{end_free}}
{{mid_free}}
{{channel_free}}

* start and end states with Y stepped and every inner node held at its free level
{{start}}
{{end}}

* middle state with the pin stepped, Y halfway and every inner node held
{{mid}}

* start state with the pin swept, Y at its start rail or halfway, every inner node held
{{channel_rail}}
{{channel_mid}}

.control
set num_threads=1
tran {{time_step}} {{stop}} 0 {{time_step}}

* charge through Y's source over each step, and its current either side
meas tran start_charge integ i(v_{{output}}_start) from={{before}} to={{after}}
meas tran start_before find i(v_{{output}}_start) at={{before}}
meas tran start_after find i(v_{{output}}_start) at={{after}}
meas tran end_charge integ i(v_{{output}}_end) from={{before}} to={{after}}
meas tran end_before find i(v_{{output}}_end) at={{before}}
meas tran end_after find i(v_{{output}}_end) at={{after}}
meas tran mid_charge integ i(v_{{output}}_mid) from={{before}} to={{after}}
meas tran mid_before find i(v_{{output}}_mid) at={{before}}
meas tran mid_after find i(v_{{output}}_mid) at={{after}}
echo "VALUE 0 start_charge $&start_charge"
echo "VALUE 0 start_before $&start_before"
echo "VALUE 0 start_after $&start_after"
echo "VALUE 0 end_charge $&end_charge"
echo "VALUE 0 end_before $&end_before"
echo "VALUE 0 end_after $&end_after"
echo "VALUE 0 mid_charge $&mid_charge"
echo "VALUE 0 mid_before $&mid_before"
echo "VALUE 0 mid_after $&mid_after"

* free levels of the inner nodes
{{levels}}

* drain charge, overlap and overdrive of each lone finger over the pin's sweep
save {{saved}}
{{sweeps}}
.endc
.end
