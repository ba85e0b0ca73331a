* point {{index}}: {{arc}} at transition {{transition}} load {{load}}
alterparam transition={{transition}}
{{load_values}}
{{drive}}
reset
tran {{step}} {{stop}} 0 {{max_step}}
wrdata {{data}} {{probes}}
destroy all
