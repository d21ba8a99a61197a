Khurep bitline differential at sense enable
.include circuits/column.spice
.include circuits/column_group.spice
.include circuits/replica_path.spice

.param tm=0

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
* Write 0 into column 1 of row 0, precharge, then read column 0 of the same row.
Vlow low_src 0 0
Vhigh high_src 0 {vdd}
Vpch pch_src 0 pwl(0 0 1.0n 0 1.1n {vdd} 4.5n {vdd} 4.6n 0 6.5n 0 6.6n {vdd})
Vwl_en wl_en_src 0 pwl(0 0 1.2n 0 1.3n {vdd} 4.2n {vdd} 4.3n 0 6.7n 0 6.8n {vdd})
Vwrite write_src 0 pwl(0 0 1.0n 0 1.1n {vdd} 4.4n {vdd} 4.5n 0)
Vread read_src 0 pwl(0 0 5.9n 0 6.0n {vdd})
Vrsel_n0 rsel_n0_src 0 pwl(0 {vdd} 6.2n {vdd} 6.3n 0)
Vtm0 tm0_src 0 {vdd * (tm - 2 * floor(tm / 2))}
Vtm1 tm1_src 0 {vdd * floor(tm / 2)}
Xbuf_low low low_src vdd vss sg13g2_buf_1
Xbuf_high high high_src vdd vss sg13g2_buf_1
Xbuf_pch pch_n pch_src vdd vss sg13g2_buf_4
Xbuf_wl_en wl_en wl_en_src vdd vss sg13g2_buf_1
Xbuf_wen wen write_src vdd vss sg13g2_buf_1
Xbuf_wsel1 wsel1 write_src vdd vss sg13g2_buf_1
Xbuf_read read read_src vdd vss sg13g2_buf_1
Xbuf_rsel_n0 rsel_n0 rsel_n0_src vdd vss sg13g2_buf_1
Xbuf_tm0 tm0 tm0_src vdd vss sg13g2_buf_1
Xbuf_tm1 tm1 tm1_src vdd vss sg13g2_buf_1

* COLUMN GROUP
* Column 0 is read and column 1 written. Rows 1 to 15 are idle.
Xgroup rd rdb wr wrb pch_n low wen sae q vdd vss column_group
Xcolumn0 bl0 blb0 wl vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss pch_n rsel_n0 low rd rdb wr wrb vdd vss column
Xcolumn1 bl1 blb1 wl vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss pch_n high wsel1 rd rdb wr wrb vdd vss column
Xcolumn2 bl2 blb2 wl vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss pch_n high low rd rdb wr wrb vdd vss column
Xcolumn3 bl3 blb3 wl vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss pch_n high low rd rdb wr wrb vdd vss column

* WORDLINE
Xwl high wl_en wl vdd vss wl_driver
Xwl_load wl vdd vss row_load
Cwire_wl wl vss 16.9f    ; wire of the twelve columns left out, 1.405 fF each on the extracted column

* REPLICA PATH
* The replica wordline shares wl_en with the row and is selected by the captured read.
Xreplica_path read wl_en pch_n tm0 tm1 rwl rbl seg1 seg2 seg3 sae vdd vss replica_path
Cwire_pch_n pch_n vss 26.7f    ; the macro's 13 fF outside the array and 1.14 fF in each of the twelve columns left out, on the extracted column

* OTHER BITS
* The sense amplifiers of the three other bits load sae.
Xsense1 vdd vss sae outp1 outn1 vdd vss sense_amp
Xsense2 vdd vss sae outp2 outn2 vdd vss sense_amp
Xsense3 vdd vss sae outp3 outn3 vdd vss sense_amp

* OUTPUT LOAD
Xflop q_flop high q high vdd vss sg13g2_dfrbpq_1
Cwire_q q vss 10f

* STORED STATE
* Column 0 reads 1 against fifteen cells holding 0, the worst leakage on the high line.
* Column 1 holds 1 until the write. The latch starts at 0 so that a good read moves it.
.ic v(xcolumn0.xcell0.q)={vdd} v(xcolumn0.xcell0.qb)=0 v(xcolumn0.xcell1.q)=0 v(xcolumn0.xcell1.qb)={vdd} v(xcolumn0.xcell2.q)=0 v(xcolumn0.xcell2.qb)={vdd} v(xcolumn0.xcell3.q)=0 v(xcolumn0.xcell3.qb)={vdd}
.ic v(xcolumn0.xcell4.q)=0 v(xcolumn0.xcell4.qb)={vdd} v(xcolumn0.xcell5.q)=0 v(xcolumn0.xcell5.qb)={vdd} v(xcolumn0.xcell6.q)=0 v(xcolumn0.xcell6.qb)={vdd} v(xcolumn0.xcell7.q)=0 v(xcolumn0.xcell7.qb)={vdd}
.ic v(xcolumn0.xcell8.q)=0 v(xcolumn0.xcell8.qb)={vdd} v(xcolumn0.xcell9.q)=0 v(xcolumn0.xcell9.qb)={vdd} v(xcolumn0.xcell10.q)=0 v(xcolumn0.xcell10.qb)={vdd} v(xcolumn0.xcell11.q)=0 v(xcolumn0.xcell11.qb)={vdd}
.ic v(xcolumn0.xcell12.q)=0 v(xcolumn0.xcell12.qb)={vdd} v(xcolumn0.xcell13.q)=0 v(xcolumn0.xcell13.qb)={vdd} v(xcolumn0.xcell14.q)=0 v(xcolumn0.xcell14.qb)={vdd} v(xcolumn0.xcell15.q)=0 v(xcolumn0.xcell15.qb)={vdd}
.ic v(xcolumn1.xcell0.q)={vdd} v(xcolumn1.xcell0.qb)=0 v(xcolumn1.xcell1.q)={vdd} v(xcolumn1.xcell1.qb)=0 v(xcolumn1.xcell2.q)={vdd} v(xcolumn1.xcell2.qb)=0 v(xcolumn1.xcell3.q)={vdd} v(xcolumn1.xcell3.qb)=0
.ic v(xcolumn1.xcell4.q)={vdd} v(xcolumn1.xcell4.qb)=0 v(xcolumn1.xcell5.q)={vdd} v(xcolumn1.xcell5.qb)=0 v(xcolumn1.xcell6.q)={vdd} v(xcolumn1.xcell6.qb)=0 v(xcolumn1.xcell7.q)={vdd} v(xcolumn1.xcell7.qb)=0
.ic v(xcolumn1.xcell8.q)={vdd} v(xcolumn1.xcell8.qb)=0 v(xcolumn1.xcell9.q)={vdd} v(xcolumn1.xcell9.qb)=0 v(xcolumn1.xcell10.q)={vdd} v(xcolumn1.xcell10.qb)=0 v(xcolumn1.xcell11.q)={vdd} v(xcolumn1.xcell11.qb)=0
.ic v(xcolumn1.xcell12.q)={vdd} v(xcolumn1.xcell12.qb)=0 v(xcolumn1.xcell13.q)={vdd} v(xcolumn1.xcell13.qb)=0 v(xcolumn1.xcell14.q)={vdd} v(xcolumn1.xcell14.qb)=0 v(xcolumn1.xcell15.q)={vdd} v(xcolumn1.xcell15.qb)=0
.ic v(xcolumn2.xcell0.q)=0 v(xcolumn2.xcell0.qb)={vdd} v(xcolumn2.xcell1.q)={vdd} v(xcolumn2.xcell1.qb)=0 v(xcolumn2.xcell2.q)=0 v(xcolumn2.xcell2.qb)={vdd} v(xcolumn2.xcell3.q)={vdd} v(xcolumn2.xcell3.qb)=0
.ic v(xcolumn2.xcell4.q)=0 v(xcolumn2.xcell4.qb)={vdd} v(xcolumn2.xcell5.q)={vdd} v(xcolumn2.xcell5.qb)=0 v(xcolumn2.xcell6.q)=0 v(xcolumn2.xcell6.qb)={vdd} v(xcolumn2.xcell7.q)={vdd} v(xcolumn2.xcell7.qb)=0
.ic v(xcolumn2.xcell8.q)=0 v(xcolumn2.xcell8.qb)={vdd} v(xcolumn2.xcell9.q)={vdd} v(xcolumn2.xcell9.qb)=0 v(xcolumn2.xcell10.q)=0 v(xcolumn2.xcell10.qb)={vdd} v(xcolumn2.xcell11.q)={vdd} v(xcolumn2.xcell11.qb)=0
.ic v(xcolumn2.xcell12.q)=0 v(xcolumn2.xcell12.qb)={vdd} v(xcolumn2.xcell13.q)={vdd} v(xcolumn2.xcell13.qb)=0 v(xcolumn2.xcell14.q)=0 v(xcolumn2.xcell14.qb)={vdd} v(xcolumn2.xcell15.q)={vdd} v(xcolumn2.xcell15.qb)=0
.ic v(xcolumn3.xcell0.q)={vdd} v(xcolumn3.xcell0.qb)=0 v(xcolumn3.xcell1.q)=0 v(xcolumn3.xcell1.qb)={vdd} v(xcolumn3.xcell2.q)={vdd} v(xcolumn3.xcell2.qb)=0 v(xcolumn3.xcell3.q)=0 v(xcolumn3.xcell3.qb)={vdd}
.ic v(xcolumn3.xcell4.q)={vdd} v(xcolumn3.xcell4.qb)=0 v(xcolumn3.xcell5.q)=0 v(xcolumn3.xcell5.qb)={vdd} v(xcolumn3.xcell6.q)={vdd} v(xcolumn3.xcell6.qb)=0 v(xcolumn3.xcell7.q)=0 v(xcolumn3.xcell7.qb)={vdd}
.ic v(xcolumn3.xcell8.q)={vdd} v(xcolumn3.xcell8.qb)=0 v(xcolumn3.xcell9.q)=0 v(xcolumn3.xcell9.qb)={vdd} v(xcolumn3.xcell10.q)={vdd} v(xcolumn3.xcell10.qb)=0 v(xcolumn3.xcell11.q)=0 v(xcolumn3.xcell11.qb)={vdd}
.ic v(xcolumn3.xcell12.q)={vdd} v(xcolumn3.xcell12.qb)=0 v(xcolumn3.xcell13.q)=0 v(xcolumn3.xcell13.qb)={vdd} v(xcolumn3.xcell14.q)={vdd} v(xcolumn3.xcell14.qb)=0 v(xcolumn3.xcell15.q)=0 v(xcolumn3.xcell15.qb)={vdd}
.ic v(xgroup.xlatch.state)=0 v(xgroup.xlatch.state_b)={vdd}
.ic v(rbl)={vdd} v(seg1)={vdd} v(seg2)={vdd} v(seg3)={vdd}
.csparam half={vdd/2}
.csparam sae_done={0.8*vdd}
.csparam code={tm}

.control
set num_threads=1
save sae rd rdb q wl rwl

* RUN
* The operating point skips the plain Newton attempt, which fails on this deck before gmin
* stepping finds the point.
option noopiter
* With TM=00 nothing after the enable is measured, so the run stops once sae is past 80% of vdd.
if code eq 0
  stop when v(sae) > $&sae_done
end
* Steps are capped at 50 ps, not at the 20 ps print step: 12% less CPU, and bl_diff moves by
* 0.3 to 0.8 mV at the five corners (design notes).
tran 20p 9n 0 50p

* DIFFERENTIAL AT ENABLE
meas tran rd_sae find v(rd) when v(sae)=$&half rise=1 td=6.5n
meas tran rdb_sae find v(rdb) when v(sae)=$&half rise=1 td=6.5n
let bl_diff_mv = abs(rd_sae - rdb_sae) * 1000
print bl_diff_mv

* READ RESULT
if code gt 0
  meas tran q_end find v(q) at=9n
  let read_q = q_end gt half
  print read_q
end
.endc

.end
