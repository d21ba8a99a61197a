* Two taps, a device pair and a child cell
.subckt case in out vdd vss
Xn out in vss sub sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; comment goes
Xp out in vdd well sg13_lv_pmos w=2.40u l=0.13u ng=1
+ as=0.816p ad=0.816p ps=5.48u pd=5.48u
Xchild in out vdd vss child
Xptap vss sub ptap1 R=435.6 w=0.5u l=0.5u
Xntap vdd well ntap1 R=104.5 w=2u l=1u
.ends case
