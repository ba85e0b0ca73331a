* Models of the corner reader cases
.model case_resistor r
