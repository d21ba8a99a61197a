* Child cell
.subckt child in out vdd vss
Xn out in vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1
.ends child
