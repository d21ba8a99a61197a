* Replica column with trimmed load segments

* Half of the cell with its bodies on the row's well and the substrate, as drawn. It copies
* the devices of bitcell_half, because the array and the benches hold that one with its bodies
* on the rails.
.subckt replica_half in out wl bl vdd vss well sub
Xpd out in vss sub sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.64u pd=0.64u   ; as bitcell_half
Xpg bl wl out sub sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.026p ad=0.026p ps=0.49u pd=0.49u    ; as bitcell_half
Xpu out in vdd well sg13_lv_pmos w=0.15u l=0.20u ng=1 as=0.026p ad=0.026p ps=0.49u pd=0.49u    ; as bitcell_half
.ends replica_half

* Two dummy cells whose pass-gate drains give a segment a bitline's junctions. Their wordline
* is grounded and their storage node held high, so a precharged segment does not leak through
* them in standby.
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
* Two short cells carry about 1.6 times the current of the eight long cells before them, so the
* fixed load of rbl still takes a small share of the discharge. No idle cells sit on rbl: their
* leakage is a ten-thousandth of the read current, and every device here runs in each whole-macro
* run and leaks in standby.
Xactive0 vdd active0 rwl rbl vdd vss well_active sub replica_half
Xactive1 vdd active1 rwl rbl vdd vss well_active sub replica_half

* SEGMENT LOADS
* A step is the segment's charge over the two cell currents. Most of that charge is the drawn
* Metal4 comb of the segment between vss lines, which comes with the extracted netlist; the
* dummies add a bitline's junctions.
Xload1 seg1 vdd vss well_seg1 sub replica_load
Xload2 seg2 vdd vss well_seg2 sub replica_load
Xload3 seg3 vdd vss well_seg3 sub replica_load

* PRECHARGE
* Every segment has its own device, so a segment that was cut returns at vdd.
Xpch_rbl rbl pch_n vdd well_periphery sg13_lv_pmos w=0.40u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u     ; restores rbl well within a precharge phase
Xpch_seg1 seg1 pch_n vdd well_periphery sg13_lv_pmos w=0.40u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u   ; same as rbl
Xpch_seg2 seg2 pch_n vdd well_periphery sg13_lv_pmos w=0.40u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u   ; same as rbl
Xpch_seg3 seg3 pch_n vdd well_periphery sg13_lv_pmos w=0.40u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u   ; restores seg3 from ground within the 2.4 ns precharge of the tm_return case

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
* Near the enable's trip at fast the n device has little gate drive left, so the p device
* carries the segments. Each p device passes three times the two cells' current at the trip
* (160 uA) with its far side 0.3 V higher. Four fingers put two inner strips on the near side.
Xswa_n rbl on_a seg1 sub sg13_lv_nmos w=1.00u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u    ; low end only, after the trip
Xswa_p seg1 off_a rbl well_periphery sg13_lv_pmos w=5.00u l=0.13u ng=4 as=0.950p ad=1.325p ps=1.52u pd=4.62u   ; 101 uA/um at a 0.3 V drop
Xswb_n seg1 on_b seg2 sub sg13_lv_nmos w=1.00u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u   ; as swa_n
Xswb_p seg2 tm1 seg1 well_periphery sg13_lv_pmos w=5.00u l=0.13u ng=4 as=0.950p ad=1.325p ps=1.52u pd=4.62u    ; as swa_p
Xswc_n seg2 on_c seg3 sub sg13_lv_nmos w=1.00u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u   ; as swa_n
Xswc_p seg3 off_c seg2 well_periphery sg13_lv_pmos w=5.00u l=0.13u ng=4 as=0.950p ad=1.325p ps=1.52u pd=4.62u  ; as swa_p

* TAPS
* Each row of halves has a well of its own, with a tap pair at its start and its end. The n and
* p rows of the decode, switches and precharge hold three ptap1 and three ntap1 on a well of
* their own.
Xtaps_active0 well_active sub vdd vss replica_taps
Xtaps_active1 well_active sub vdd vss replica_taps
Xtaps_seg1_0 well_seg1 sub vdd vss replica_taps
Xtaps_seg1_1 well_seg1 sub vdd vss replica_taps
Xtaps_seg2_0 well_seg2 sub vdd vss replica_taps
Xtaps_seg2_1 well_seg2 sub vdd vss replica_taps
Xtaps_seg3_0 well_seg3 sub vdd vss replica_taps
Xtaps_seg3_1 well_seg3 sub vdd vss replica_taps
Xtaps_periphery0 well_periphery sub vdd vss replica_taps
Xtaps_periphery1 well_periphery sub vdd vss replica_taps
Xtaps_periphery2 well_periphery sub vdd vss replica_taps
.ends replica_column
