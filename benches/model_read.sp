Khurep read of one bit for the model: bitline slope, sense amplifier and output stage
.include circuits/column.spice
.include circuits/column_group.spice
.include circuits/replica_path.spice

* stored is the value that column 0 of row 0 holds, and the output latch starts at its
* complement so that Q moves.
.param stored=1

Vdd vdd 0 {vdd}
Vss vss 0 0

* ROW LOAD
* The other twelve columns of the row, as pass gates holding zero and one. Their wordline wire
* is Cwire_wl below.
.subckt row_load wl vdd vss
Xzero0 vdd zero0 wl vss vdd vss bitcell_half
Xzero1 vdd zero1 wl vss vdd vss bitcell_half
Xzero2 vdd zero2 wl vss vdd vss bitcell_half
Xzero3 vdd zero3 wl vss vdd vss bitcell_half
Xzero4 vdd zero4 wl vss vdd vss bitcell_half
Xzero5 vdd zero5 wl vss vdd vss bitcell_half
Xzero6 vdd zero6 wl vss vdd vss bitcell_half
Xzero7 vdd zero7 wl vss vdd vss bitcell_half
Xzero8 vdd zero8 wl vss vdd vss bitcell_half
Xzero9 vdd zero9 wl vss vdd vss bitcell_half
Xzero10 vdd zero10 wl vss vdd vss bitcell_half
Xzero11 vdd zero11 wl vss vdd vss bitcell_half
Xone0 vss one0 wl vdd vdd vss bitcell_half
Xone1 vss one1 wl vdd vdd vss bitcell_half
Xone2 vss one2 wl vdd vdd vss bitcell_half
Xone3 vss one3 wl vdd vdd vss bitcell_half
Xone4 vss one4 wl vdd vdd vss bitcell_half
Xone5 vss one5 wl vdd vdd vss bitcell_half
Xone6 vss one6 wl vdd vdd vss bitcell_half
Xone7 vss one7 wl vdd vdd vss bitcell_half
Xone8 vss one8 wl vdd vdd vss bitcell_half
Xone9 vss one9 wl vdd vdd vss bitcell_half
Xone10 vss one10 wl vdd vdd vss bitcell_half
Xone11 vss one11 wl vdd vdd vss bitcell_half
.ends row_load

* STIMULUS
* Column 0 is selected and the precharge lets go at 1 ns. The row and the replica wordline rise
* together from wl_en at 1.2 ns, as in a read of the macro.
Vlow low_src 0 0
Vhigh high_src 0 {vdd}
Vpch pch_src 0 pwl(0 0 1.0n 0 1.1n {vdd})
Vwl_en wl_en_src 0 pwl(0 0 1.2n 0 1.3n {vdd})
Xbuf_low low low_src vdd vss sg13g2_buf_1
Xbuf_high high high_src vdd vss sg13g2_buf_1
Xbuf_pch pch_n pch_src vdd vss sg13g2_buf_4
Xbuf_wl_en wl_en wl_en_src vdd vss sg13g2_buf_1

* COLUMN GROUP
* Column 0 is read. Rows 1 to 15 are idle, and their cells hold the complement of row 0, the
* worst leakage against the read.
Xgroup rd rdb wr wrb pch_n low low sae q vdd vss column_group
Xcolumn0 bl0 blb0 wl vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss pch_n low low rd rdb wr wrb vdd vss column
Xcolumn1 bl1 blb1 wl vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss pch_n high low rd rdb wr wrb vdd vss column
Xcolumn2 bl2 blb2 wl vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss pch_n high low rd rdb wr wrb vdd vss column
Xcolumn3 bl3 blb3 wl vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss pch_n high low rd rdb wr wrb vdd vss column

* WORDLINE
Xwl high wl_en wl vdd vss wl_driver
Xwl_load wl vdd vss row_load
Cwire_wl wl vss 16.9f    ; wire of the twelve columns left out, 1.405 fF each on the extracted column

* REPLICA PATH AT TM=00
Xreplica_path high wl_en pch_n low low rwl rbl seg1 seg2 seg3 sae vdd vss replica_path
Cwire_pch_n pch_n vss 26.7f    ; the macro's 13 fF outside the array and 1.14 fF in each of the twelve columns left out, on the extracted column

* OTHER BITS
Xsense1 vdd vss sae outp1 outn1 vdd vss sense_amp
Xsense2 vdd vss sae outp2 outn2 vdd vss sense_amp
Xsense3 vdd vss sae outp3 outn3 vdd vss sense_amp

* OUTPUT LOAD
* As on the macro's Q pins in the whole-macro decks
Xload_q load_q load_qn 0 q vdd vdd vss sg13g2_dfrbp_1
Cload_q q vss 10f

* STORED STATE
.ic v(xcolumn0.xcell0.q)={vdd * stored} v(xcolumn0.xcell0.qb)={vdd * (1 - stored)} v(xcolumn0.xcell1.q)={vdd * (1 - stored)} v(xcolumn0.xcell1.qb)={vdd * stored} v(xcolumn0.xcell2.q)={vdd * (1 - stored)} v(xcolumn0.xcell2.qb)={vdd * stored} v(xcolumn0.xcell3.q)={vdd * (1 - stored)} v(xcolumn0.xcell3.qb)={vdd * stored}
.ic v(xcolumn0.xcell4.q)={vdd * (1 - stored)} v(xcolumn0.xcell4.qb)={vdd * stored} v(xcolumn0.xcell5.q)={vdd * (1 - stored)} v(xcolumn0.xcell5.qb)={vdd * stored} v(xcolumn0.xcell6.q)={vdd * (1 - stored)} v(xcolumn0.xcell6.qb)={vdd * stored} v(xcolumn0.xcell7.q)={vdd * (1 - stored)} v(xcolumn0.xcell7.qb)={vdd * stored}
.ic v(xcolumn0.xcell8.q)={vdd * (1 - stored)} v(xcolumn0.xcell8.qb)={vdd * stored} v(xcolumn0.xcell9.q)={vdd * (1 - stored)} v(xcolumn0.xcell9.qb)={vdd * stored} v(xcolumn0.xcell10.q)={vdd * (1 - stored)} v(xcolumn0.xcell10.qb)={vdd * stored} v(xcolumn0.xcell11.q)={vdd * (1 - stored)} v(xcolumn0.xcell11.qb)={vdd * stored}
.ic v(xcolumn0.xcell12.q)={vdd * (1 - stored)} v(xcolumn0.xcell12.qb)={vdd * stored} v(xcolumn0.xcell13.q)={vdd * (1 - stored)} v(xcolumn0.xcell13.qb)={vdd * stored} v(xcolumn0.xcell14.q)={vdd * (1 - stored)} v(xcolumn0.xcell14.qb)={vdd * stored} v(xcolumn0.xcell15.q)={vdd * (1 - stored)} v(xcolumn0.xcell15.qb)={vdd * stored}
.ic v(xcolumn1.xcell0.q)={vdd} v(xcolumn1.xcell0.qb)=0 v(xcolumn1.xcell1.q)=0 v(xcolumn1.xcell1.qb)={vdd} v(xcolumn1.xcell2.q)={vdd} v(xcolumn1.xcell2.qb)=0 v(xcolumn1.xcell3.q)=0 v(xcolumn1.xcell3.qb)={vdd}
.ic v(xcolumn1.xcell4.q)={vdd} v(xcolumn1.xcell4.qb)=0 v(xcolumn1.xcell5.q)=0 v(xcolumn1.xcell5.qb)={vdd} v(xcolumn1.xcell6.q)={vdd} v(xcolumn1.xcell6.qb)=0 v(xcolumn1.xcell7.q)=0 v(xcolumn1.xcell7.qb)={vdd}
.ic v(xcolumn1.xcell8.q)={vdd} v(xcolumn1.xcell8.qb)=0 v(xcolumn1.xcell9.q)=0 v(xcolumn1.xcell9.qb)={vdd} v(xcolumn1.xcell10.q)={vdd} v(xcolumn1.xcell10.qb)=0 v(xcolumn1.xcell11.q)=0 v(xcolumn1.xcell11.qb)={vdd}
.ic v(xcolumn1.xcell12.q)={vdd} v(xcolumn1.xcell12.qb)=0 v(xcolumn1.xcell13.q)=0 v(xcolumn1.xcell13.qb)={vdd} v(xcolumn1.xcell14.q)={vdd} v(xcolumn1.xcell14.qb)=0 v(xcolumn1.xcell15.q)=0 v(xcolumn1.xcell15.qb)={vdd}
.ic v(xcolumn2.xcell0.q)=0 v(xcolumn2.xcell0.qb)={vdd} v(xcolumn2.xcell1.q)={vdd} v(xcolumn2.xcell1.qb)=0 v(xcolumn2.xcell2.q)=0 v(xcolumn2.xcell2.qb)={vdd} v(xcolumn2.xcell3.q)={vdd} v(xcolumn2.xcell3.qb)=0
.ic v(xcolumn2.xcell4.q)=0 v(xcolumn2.xcell4.qb)={vdd} v(xcolumn2.xcell5.q)={vdd} v(xcolumn2.xcell5.qb)=0 v(xcolumn2.xcell6.q)=0 v(xcolumn2.xcell6.qb)={vdd} v(xcolumn2.xcell7.q)={vdd} v(xcolumn2.xcell7.qb)=0
.ic v(xcolumn2.xcell8.q)=0 v(xcolumn2.xcell8.qb)={vdd} v(xcolumn2.xcell9.q)={vdd} v(xcolumn2.xcell9.qb)=0 v(xcolumn2.xcell10.q)=0 v(xcolumn2.xcell10.qb)={vdd} v(xcolumn2.xcell11.q)={vdd} v(xcolumn2.xcell11.qb)=0
.ic v(xcolumn2.xcell12.q)=0 v(xcolumn2.xcell12.qb)={vdd} v(xcolumn2.xcell13.q)={vdd} v(xcolumn2.xcell13.qb)=0 v(xcolumn2.xcell14.q)=0 v(xcolumn2.xcell14.qb)={vdd} v(xcolumn2.xcell15.q)={vdd} v(xcolumn2.xcell15.qb)=0
.ic v(xcolumn3.xcell0.q)={vdd} v(xcolumn3.xcell0.qb)=0 v(xcolumn3.xcell1.q)=0 v(xcolumn3.xcell1.qb)={vdd} v(xcolumn3.xcell2.q)={vdd} v(xcolumn3.xcell2.qb)=0 v(xcolumn3.xcell3.q)=0 v(xcolumn3.xcell3.qb)={vdd}
.ic v(xcolumn3.xcell4.q)={vdd} v(xcolumn3.xcell4.qb)=0 v(xcolumn3.xcell5.q)=0 v(xcolumn3.xcell5.qb)={vdd} v(xcolumn3.xcell6.q)={vdd} v(xcolumn3.xcell6.qb)=0 v(xcolumn3.xcell7.q)=0 v(xcolumn3.xcell7.qb)={vdd}
.ic v(xcolumn3.xcell8.q)={vdd} v(xcolumn3.xcell8.qb)=0 v(xcolumn3.xcell9.q)=0 v(xcolumn3.xcell9.qb)={vdd} v(xcolumn3.xcell10.q)={vdd} v(xcolumn3.xcell10.qb)=0 v(xcolumn3.xcell11.q)=0 v(xcolumn3.xcell11.qb)={vdd}
.ic v(xcolumn3.xcell12.q)={vdd} v(xcolumn3.xcell12.qb)=0 v(xcolumn3.xcell13.q)=0 v(xcolumn3.xcell13.qb)={vdd} v(xcolumn3.xcell14.q)={vdd} v(xcolumn3.xcell14.qb)=0 v(xcolumn3.xcell15.q)=0 v(xcolumn3.xcell15.qb)={vdd}
.ic v(xgroup.xlatch.state)={vdd * (1 - stored)} v(xgroup.xlatch.state_b)={vdd * stored}
.ic v(rbl)={vdd} v(seg1)={vdd} v(seg2)={vdd} v(seg3)={vdd}
.csparam half={vdd/2}

.control
set num_threads=1
save wl sae q rd rdb xgroup.outp xgroup.outn

* READ OF ONE
tran 10p 5n
meas tran wl_one when v(wl)=$&half rise=1
meas tran sae_one when v(sae)=$&half rise=1
meas tran rd_one find v(rd) when v(sae)=$&half rise=1
meas tran rdb_one find v(rdb) when v(sae)=$&half rise=1
meas tran sense_one trig v(sae) val=$&half rise=1 targ v(xgroup.outn) val=$&half fall=1
meas tran q_one trig v(sae) val=$&half rise=1 targ v(q) val=$&half rise=1
let enable_one_ps = (sae_one - wl_one) * 1e12
let slope_one_mv_per_ps = (rd_one - rdb_one) * 1000 / enable_one_ps
let sense_one_ps = sense_one * 1e12
let sae_q_one_ps = q_one * 1e12
print enable_one_ps slope_one_mv_per_ps sense_one_ps sae_q_one_ps

* READ OF ZERO
alterparam stored=0
reset
tran 10p 5n
meas tran wl_zero when v(wl)=$&half rise=1
meas tran sae_zero when v(sae)=$&half rise=1
meas tran rd_zero find v(rd) when v(sae)=$&half rise=1
meas tran rdb_zero find v(rdb) when v(sae)=$&half rise=1
meas tran sense_zero trig v(sae) val=$&half rise=1 targ v(xgroup.outp) val=$&half fall=1
meas tran q_zero trig v(sae) val=$&half rise=1 targ v(q) val=$&half fall=1
let enable_zero_ps = (sae_zero - wl_zero) * 1e12
let slope_zero_mv_per_ps = (rd_zero - rdb_zero) * 1000 / enable_zero_ps
let sense_zero_ps = sense_zero * 1e12
let sae_q_zero_ps = q_zero * 1e12
print enable_zero_ps slope_zero_mv_per_ps sense_zero_ps sae_q_zero_ps
.endc

.end
