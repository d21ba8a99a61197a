* Write driver, NMOS pull-downs steered by data with a cross-coupled PMOS hold
.subckt write_driver d wen wr wrb vdd vss

* DATA AND ENABLE COMPLEMENTS
Xdbn db d vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u       ; drives the complement side's steering gate
Xdbp db d vdd vdd sg13_lv_pmos w=0.50u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u       ; balanced edges
Xenn enb wen vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u     ; drives both steering gates
Xenp enb wen vdd vdd sg13_lv_pmos w=0.50u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u     ; balanced edges

* STEERING
* Each pull-down gets its own NOR of the data and the enable complement, so the pull-down is
* one device instead of a stack under wen, which also takes the big gates off wen.
Xgwn_a gwr d vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.051p ps=1.28u pd=0.64u      ; parallel pull-downs
Xgwn_b gwr enb vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.051p ps=1.28u pd=0.64u    ; parallel pull-downs
Xgwp_a xgw d vdd vdd sg13_lv_pmos w=1.20u l=0.13u ng=1 as=0.408p ad=0.204p ps=3.08u pd=1.54u      ; two in series, 4 um of pull-down gate
Xgwp_b gwr enb xgw vdd sg13_lv_pmos w=1.20u l=0.13u ng=1 as=0.204p ad=0.408p ps=1.54u pd=3.08u    ; the enable arrives last, so it sits at the output
Xgbn_a gwrb db vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.051p ps=1.28u pd=0.64u    ; parallel pull-downs
Xgbn_b gwrb enb vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.051p ps=1.28u pd=0.64u   ; parallel pull-downs
Xgbp_a xgb db vdd vdd sg13_lv_pmos w=1.20u l=0.13u ng=1 as=0.408p ad=0.204p ps=3.08u pd=1.54u     ; two in series, 4 um of pull-down gate
Xgbp_b gwrb enb xgb vdd sg13_lv_pmos w=1.20u l=0.13u ng=1 as=0.204p ad=0.408p ps=1.54u pd=3.08u   ; the enable arrives last, so it sits at the output

* PULL-DOWNS
* Both pull-downs share a footer that is off between writes. Two off devices in series leak
* about a tenth of one, and the 4 um pull-downs with vdd on their drains would otherwise take
* about 30 nA a driver in standby.
Xwrn wr gwr foot vss sg13_lv_nmos w=4.00u l=0.13u ng=4 as=0.510p ad=0.340p ps=4.02u pd=2.68u      ; with the 2 um mux and the footer, keeps the low line within 20 mV against a flipping cell at sf
Xwbn wrb gwrb foot vss sg13_lv_nmos w=4.00u l=0.13u ng=4 as=0.510p ad=0.340p ps=4.02u pd=2.68u    ; matched to the true side
Xfoot foot enf vss vss sg13_lv_nmos w=8.00u l=0.13u ng=4 as=1.020p ad=0.680p ps=8.04u pd=5.36u   ; carries one side at a time, twice the pull-down width
Xenfn enf enb vss vss sg13_lv_nmos w=0.50u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u    ; holds the footer off between writes
Xenfp enf enb vdd vdd sg13_lv_pmos w=1.00u l=0.20u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u    ; off in standby, 0.2u long for leakage; the footer is on long before the data steers

* HOLD AND RELEASE
Xhwr wr wrb vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.051p ps=1.28u pd=0.64u   ; keeps the high line up, weak so the pull-down wins
Xhwb wrb wr vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.051p ps=1.28u pd=0.64u   ; keeps the high line up, weak so the pull-down wins
Xrwr wr wen vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.102p ps=1.88u pd=0.94u    ; both lines high between writes
Xrwb wrb wen vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.102p ps=1.88u pd=0.94u   ; both lines high between writes
.ends write_driver
