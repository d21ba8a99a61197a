* Library leaf
.subckt leaf a y vdd vss
Xn y a vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends leaf
