.subckt case vdd vss
Xntap vdd well ntap1 R=196.0 w=1u
.ends case
