* Second file, which includes the child again
.include kit_lvs_include_child.spice
.subckt middle a vdd vss
Xp a a vdd vdd sg13_lv_pmos w=0.15u l=0.20u ng=1
.ends middle
