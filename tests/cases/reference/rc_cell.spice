* Resistor ladder standing in for a buffer cell
.subckt rc_cell A VGND VPWR Y
r1 A mid 2k
r2 mid Y 2k
c1 mid VGND 2f
.ends
