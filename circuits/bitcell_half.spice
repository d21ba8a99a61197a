* One inverter and pass gate of the 6T cell
.subckt bitcell_half in out wl bl vdd vss
* shortest channels, for leakage and area; the sg13_lv nMOS leaks more at long channel
Xpd out in vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.64u pd=0.64u   ; cell ratio 2 against the pass gate
Xpg bl wl out vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.026p ad=0.026p ps=0.49u pd=0.49u    ; bitline contact shared with the mirrored cell
Xpu out in vdd vdd sg13_lv_pmos w=0.15u l=0.15u ng=1 as=0.026p ad=0.026p ps=0.49u pd=0.49u    ; pull-up ratio 0.87, 0.15u long to trim its drive while the cell is written
.ends bitcell_half
