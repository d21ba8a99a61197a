* One inverter and pass gate of the 6T cell
.subckt bitcell_half in out wl bl vdd vss
Xpd out in vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.3315p ad=0.057p ps=2.36u pd=0.715u   ; cell ratio 2 against the pass gate for read SNM, shortest length leaks least
Xpg bl wl out vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.057p ad=0.0555p ps=0.715u pd=0.74u    ; minimum device, sets the read current; bitline contact shared with the mirrored cell
Xpu out in vdd vdd sg13_lv_pmos w=0.15u l=0.20u ng=1 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u    ; minimum width, 0.2u long for leakage in standby and a pull-up ratio of 0.65, so the pass gate wins a write
.ends bitcell_half
