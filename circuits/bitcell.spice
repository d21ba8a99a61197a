* 6T cell
* Its bodies are ports, well for the pull-ups and sub for the n devices, so that the drawn column
* can put them on the nets behind its ties; a bench without ties joins them to vdd and vss.
* The six devices are written out rather than taken from bitcell_half. A bench that holds
* both cells would otherwise define bitcell_half twice, and ngspice keeps the first copy.
.subckt bitcell bl blb wl vdd vss well sub

* Q SIDE
Xpd_q q qb vss sub sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.3315p ad=0.057p ps=2.36u pd=0.715u   ; cell ratio 2 against the pass gate for read SNM, shortest length leaks least; source a quarter of the vss diffusion of four cells
Xpg_q bl wl q sub sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.057p ad=0.0555p ps=0.715u pd=0.74u   ; minimum device, sets the read current; bitline contact shared with the mirrored cell
Xpu_q q qb vdd well sg13_lv_pmos w=0.15u l=0.20u ng=1 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u   ; minimum width, 0.2u long for leakage in standby and a pull-up ratio of 0.65, so the pass gate wins a write

* QB SIDE
Xpd_qb qb q vss sub sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.3315p ad=0.057p ps=2.36u pd=0.715u   ; cell ratio 2 against the pass gate for read SNM, shortest length leaks least; source a quarter of the vss diffusion of four cells
Xpg_qb blb wl qb sub sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.057p ad=0.0555p ps=0.715u pd=0.74u   ; minimum device, sets the read current; bitline contact shared with the mirrored cell
Xpu_qb qb q vdd well sg13_lv_pmos w=0.15u l=0.20u ng=1 as=0.0555p ad=0.1005p ps=0.74u pd=1.34u   ; minimum width, 0.2u long for leakage in standby and a pull-up ratio of 0.65, so the pass gate wins a write; vdd contact shared with the mirrored cell
.ends bitcell
