* Parameters of the corner reader cases
.param case_parameter=1
