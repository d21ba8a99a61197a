* Replica column with trimmed load segments

* Half of the cell with its bodies on the row's well and the substrate, as drawn. It copies
* the devices of bitcell_half, because the array and the benches hold that one with its bodies
* on the rails.
.subckt replica_half in out wl bl vdd vss well sub
Xpd out in vss sub sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.64u pd=0.64u   ; as bitcell_half
Xpg bl wl out sub sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.026p ad=0.026p ps=0.49u pd=0.49u    ; as bitcell_half
Xpu out in vdd well sg13_lv_pmos w=0.15u l=0.15u ng=1 as=0.026p ad=0.026p ps=0.49u pd=0.49u    ; as bitcell_half
.ends replica_half

* Two dummy cells whose pass-gate drains load one segment. Their wordline is grounded
* and their storage node held high, so a precharged segment does not leak through them in
* standby.
.subckt replica_load seg vdd vss well sub
Xdummy0 vss dummy0 vss seg vdd vss well sub replica_half
Xdummy1 vss dummy1 vss seg vdd vss well sub replica_half
.ends replica_load

* One ptap1 and one ntap1, as the tap cell between the halves draws them. The kit's LVS deck
* extracts each tap as a resistor from its rail to the substrate or well behind it, so the
* bodies sit on sub and on the wells. R is the kit's value for the drawn size.
.subckt replica_taps well sub vdd vss
Xptap vss sub ptap1 R=435.6 w=0.5u l=0.5u
Xntap vdd well ntap1 R=196.0 w=1u l=1u
.ends replica_taps

.subckt replica_column rwl rbl seg1 seg2 seg3 tm0 tm1 pch_n vdd vss

* ACTIVE CELLS
* Eight cells halve the time taken by the fixed load of rbl (route, idle drains, enable
* driver input).
Xactive0 vdd active0 rwl rbl vdd vss well_active sub replica_half
Xactive1 vdd active1 rwl rbl vdd vss well_active sub replica_half
Xactive2 vdd active2 rwl rbl vdd vss well_active sub replica_half
Xactive3 vdd active3 rwl rbl vdd vss well_active sub replica_half
Xactive4 vdd active4 rwl rbl vdd vss well_active sub replica_half
Xactive5 vdd active5 rwl rbl vdd vss well_active sub replica_half
Xactive6 vdd active6 rwl rbl vdd vss well_active sub replica_half
Xactive7 vdd active7 rwl rbl vdd vss well_active sub replica_half

* IDLE CELLS
Xidle0 vdd idle0 vss rbl vdd vss well_idle sub replica_half
Xidle1 vdd idle1 vss rbl vdd vss well_idle sub replica_half
Xidle2 vdd idle2 vss rbl vdd vss well_idle sub replica_half
Xidle3 vdd idle3 vss rbl vdd vss well_idle sub replica_half
Xidle4 vdd idle4 vss rbl vdd vss well_idle sub replica_half
Xidle5 vdd idle5 vss rbl vdd vss well_idle sub replica_half
Xidle6 vdd idle6 vss rbl vdd vss well_idle sub replica_half
Xidle7 vdd idle7 vss rbl vdd vss well_idle sub replica_half

* SEGMENT LOADS
* A step is the segment's charge over eight cell currents. Most of that charge is the
* drawn route (about 0.5 fF for each dummy half on top of the fold), so the dummies only
* trim it, two at a time. One load on seg1 already gives about 210 ps at slow. The far
* segments are larger because they discharge through more switches and lag rbl.
Xload1_0 seg1 vdd vss well_seg1 sub replica_load
Xload2_0 seg2 vdd vss well_seg2 sub replica_load
Xload2_1 seg2 vdd vss well_seg2 sub replica_load
Xload2_2 seg2 vdd vss well_seg2 sub replica_load
Xload2_3 seg2 vdd vss well_seg2 sub replica_load
Xload3_0 seg3 vdd vss well_seg3_0 sub replica_load
Xload3_1 seg3 vdd vss well_seg3_0 sub replica_load
Xload3_2 seg3 vdd vss well_seg3_0 sub replica_load
Xload3_3 seg3 vdd vss well_seg3_0 sub replica_load
Xload3_4 seg3 vdd vss well_seg3_1 sub replica_load
Xload3_5 seg3 vdd vss well_seg3_1 sub replica_load
Xload3_6 seg3 vdd vss well_seg3_1 sub replica_load
Xload3_7 seg3 vdd vss well_seg3_1 sub replica_load
Xload3_8 seg3 vdd vss well_seg3_2 sub replica_load
Xload3_9 seg3 vdd vss well_seg3_2 sub replica_load
Xload3_10 seg3 vdd vss well_seg3_2 sub replica_load

* PRECHARGE
* Every segment has its own device, so a segment that was cut returns at vdd.
Xpch_rbl rbl pch_n vdd well_periphery sg13_lv_pmos w=0.40u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u     ; restores rbl well within a precharge phase
Xpch_seg1 seg1 pch_n vdd well_periphery sg13_lv_pmos w=0.40u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u   ; same as rbl
Xpch_seg2 seg2 pch_n vdd well_periphery sg13_lv_pmos w=0.40u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u   ; same as rbl
Xpch_seg3 seg3 pch_n vdd well_periphery sg13_lv_pmos w=0.40u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u   ; restores seg3 from ground within 2.4 ns at slow

* TM DECODE
* n = 2*tm1 + tm0 segments are cut from the far end: on_a = not(tm1 and tm0),
* on_b = not tm1, on_c = not(tm1 or tm0).
Xna_n0 on_a tm0 xna sub sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.051p ad=0.102p ps=0.64u pd=1.28u   ; static, minimum
Xna_n1 xna tm1 vss sub sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.051p ps=1.28u pd=0.64u    ; static, minimum
Xna_p0 on_a tm0 vdd well_periphery sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; static, minimum
Xna_p1 on_a tm1 vdd well_periphery sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; static, minimum
Xia_n off_a on_a vss sub sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; static, minimum
Xia_p off_a on_a vdd well_periphery sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; static, minimum
Xib_n on_b tm1 vss sub sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; static, minimum
Xib_p on_b tm1 vdd well_periphery sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; static, minimum
Xnc_n0 on_c tm0 vss sub sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; static, minimum
Xnc_n1 on_c tm1 vss sub sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; static, minimum
Xnc_p0 xnc tm0 vdd well_periphery sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.051p ps=1.28u pd=0.64u    ; static, minimum
Xnc_p1 on_c tm1 xnc well_periphery sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.051p ad=0.102p ps=0.64u pd=1.28u   ; static, minimum
Xic_n off_c on_c vss sub sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; static, minimum
Xic_p off_c on_c vdd well_periphery sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; static, minimum

* SWITCHES
* The switches are wide because rbl falls fast. A segment behind a narrower switch lags
* rbl, and its step comes out short at fast.
Xswa_n rbl on_a seg1 sub sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u    ; rbl to seg1, carries the low end
Xswa_p rbl off_a seg1 well_periphery sg13_lv_pmos w=1.50u l=0.13u ng=1 as=0.510p ad=0.510p ps=3.68u pd=3.68u   ; rbl to seg1, carries the high end
Xswb_n seg1 on_b seg2 sub sg13_lv_nmos w=1.25u l=0.13u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u   ; seg1 to seg2, low end
Xswb_p seg1 tm1 seg2 well_periphery sg13_lv_pmos w=2.50u l=0.13u ng=1 as=0.850p ad=0.850p ps=5.68u pd=5.68u    ; seg1 to seg2, high end
Xswc_n seg2 on_c seg3 sub sg13_lv_nmos w=1.25u l=0.13u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u   ; seg2 to seg3, low end
Xswc_p seg2 off_c seg3 well_periphery sg13_lv_pmos w=2.50u l=0.13u ng=1 as=0.850p ad=0.850p ps=5.68u pd=5.68u  ; seg2 to seg3, high end

* TAPS
* Each row of halves has a well of its own, with a tap pair at its start, after every fourth
* half and at its end. The n and p rows of the decode, switches and precharge hold three
* ptap1 and three ntap1 on a well of their own.
Xtaps_active0 well_active sub vdd vss replica_taps
Xtaps_active1 well_active sub vdd vss replica_taps
Xtaps_active2 well_active sub vdd vss replica_taps
Xtaps_idle0 well_idle sub vdd vss replica_taps
Xtaps_idle1 well_idle sub vdd vss replica_taps
Xtaps_idle2 well_idle sub vdd vss replica_taps
Xtaps_seg1_0 well_seg1 sub vdd vss replica_taps
Xtaps_seg1_1 well_seg1 sub vdd vss replica_taps
Xtaps_seg2_0 well_seg2 sub vdd vss replica_taps
Xtaps_seg2_1 well_seg2 sub vdd vss replica_taps
Xtaps_seg2_2 well_seg2 sub vdd vss replica_taps
Xtaps_seg3_0_0 well_seg3_0 sub vdd vss replica_taps
Xtaps_seg3_0_1 well_seg3_0 sub vdd vss replica_taps
Xtaps_seg3_0_2 well_seg3_0 sub vdd vss replica_taps
Xtaps_seg3_1_0 well_seg3_1 sub vdd vss replica_taps
Xtaps_seg3_1_1 well_seg3_1 sub vdd vss replica_taps
Xtaps_seg3_1_2 well_seg3_1 sub vdd vss replica_taps
Xtaps_seg3_2_0 well_seg3_2 sub vdd vss replica_taps
Xtaps_seg3_2_1 well_seg3_2 sub vdd vss replica_taps
Xtaps_seg3_2_2 well_seg3_2 sub vdd vss replica_taps
Xtaps_periphery0 well_periphery sub vdd vss replica_taps
Xtaps_periphery1 well_periphery sub vdd vss replica_taps
Xtaps_periphery2 well_periphery sub vdd vss replica_taps
.ends replica_column
