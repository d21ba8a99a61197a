* Bitline precharge and equalizer
* The body is a port, so that the drawn column can put it on the well behind its tie; the read
* pair's precharge in the column group joins it to vdd.
.subckt precharge bl blb pch_n vdd vss well
Xpbl bl pch_n vdd well sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.102p ps=1.88u pd=0.94u    ; restores 20 fF from ground in about 0.3 ns at slow
Xpblb blb pch_n vdd well sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.102p ps=1.88u pd=0.94u   ; restores 20 fF from ground in about 0.3 ns at slow
Xeq bl pch_n blb well sg13_lv_pmos w=0.40u l=0.13u ng=1 as=0.068p ad=0.068p ps=0.74u pd=0.74u      ; equalizer, drains shared with the pull-ups
.ends precharge
