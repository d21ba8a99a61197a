.subckt case vdd vss
Xptap vss sub ptap1 R=435.6 w=0.5x l=0.5u
.ends case
