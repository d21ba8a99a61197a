* Bitline precharge and equalizer
* The body is a port, so that the drawn column can put it on the well behind its tie; the read
* pair's precharge in the column group joins it to vdd.
.subckt precharge bl blb pch_n vdd vss well
Xpbl bl pch_n vdd well sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.114p ad=0.204p ps=0.98u pd=1.88u    ; restores 20 fF from ground in about 0.3 ns at slow; vdd contact shared with Xpblb
Xpblb blb pch_n vdd well sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.114p ad=0.204p ps=0.98u pd=1.88u   ; restores 20 fF from ground in about 0.3 ns at slow; vdd contact shared with Xpbl
Xeq bl pch_n blb well sg13_lv_pmos w=0.40u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u      ; equalizer, on a strip of its own beside them
.ends precharge
