* Sheet resistance of the fake diffusions
.param fake_rsh=500
