* point {{index}}: {{arc}} at transition {{transition}} load {{load}}
alterparam transition={{transition}}
alterparam load={{load}}
{{drive}}
reset
tran {{step}} {{stop}} 0 {{max_step}}
meas tran input_cross when v({{pin}})={{input_level}} {{input_edge}}=1
{{crossings}}
meas tran early_level find v({{output}}) at={{early}}
meas tran start_level find v({{output}}) at={{settle}}
{{inner_levels}}
meas tran end_level find v({{output}}) at={{end}}
meas tran peak {{peak_kind}} v({{output}}) from={{settle}} to={{stop}}
meas tran overshoot_cross when v({{output}})={{start_rail}} {{output_edge}}=1 td={{settle}}
echo "POINT {{index}}"
{{echoes}}
destroy all
