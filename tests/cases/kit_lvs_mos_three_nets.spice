.subckt case in out vss
Xn out in vss sg13_lv_nmos w=0.60u l=0.13u ng=1
.ends case
