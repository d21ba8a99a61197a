Khurep decode for the model: CLK pin to the wordline of a read
.include circuits/timing_control.spice
.include circuits/bitcell.spice

Vdd vdd 0 {vdd}
Vss vss 0 0
Vbench vbench 0 {vdd}

* STIMULUS
* A read of row 0 is captured at the CLK rise at 2 ns. The address flip-flops start on row 15,
* so that every predecoder line of the path switches.
Vclk clk_src 0 pwl(0 0 1.95n 0 2.05n {vdd})
Vhigh high_src 0 {vdd}
Vlow low_src 0 0
Xbuf_clk clk clk_src vbench 0 sg13g2_buf_4
Xbuf_high high high_src vbench 0 sg13g2_buf_1
Xbuf_low low low_src vbench 0 sg13g2_buf_1

* INPUT FLIP-FLOPS
Xff_ce high clk_int ce_q ce_qn vdd vss dff
Xff_we low clk_int we_q we_qn vdd vss dff
Xff_a0 low clk_int a0_q a0_qn vdd vss dff
Xff_a1 low clk_int a1_q a1_qn vdd vss dff
Xff_a2 low clk_int a2_q a2_qn vdd vss dff
Xff_a3 low clk_int a3_q a3_qn vdd vss dff
Xff_a4 low clk_int a4_q a4_qn vdd vss dff
Xff_a5 low clk_int a5_q a5_qn vdd vss dff
Xff_d0 low clk_int d0_q d0_qn vdd vss dff
Xff_d1 low clk_int d1_q d1_qn vdd vss dff
Xff_d2 low clk_int d2_q d2_qn vdd vss dff
Xff_d3 low clk_int d3_q d3_qn vdd vss dff
Xff_tm0 low clk_int tm0_q tm0_qn vdd vss dff
Xff_tm1 low clk_int tm1_q tm1_qn vdd vss dff

* TIMING
* SAE stays low, so the wordline stays up until the run ends.
Xtiming clk ce_q we_q low clk_int wl_en ren wen rd pch_n vdd vss timing_control

* ROW DECODE AND WORDLINE DRIVERS
Xrow a2_q a3_q a4_q a5_q sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vdd vss row_decoder
Xwl0 sel0 wl_en wl0 vdd vss wl_driver
Xwl1 sel1 wl_en wl1 vdd vss wl_driver
Xwl2 sel2 wl_en wl2 vdd vss wl_driver
Xwl3 sel3 wl_en wl3 vdd vss wl_driver
Xwl4 sel4 wl_en wl4 vdd vss wl_driver
Xwl5 sel5 wl_en wl5 vdd vss wl_driver
Xwl6 sel6 wl_en wl6 vdd vss wl_driver
Xwl7 sel7 wl_en wl7 vdd vss wl_driver
Xwl8 sel8 wl_en wl8 vdd vss wl_driver
Xwl9 sel9 wl_en wl9 vdd vss wl_driver
Xwl10 sel10 wl_en wl10 vdd vss wl_driver
Xwl11 sel11 wl_en wl11 vdd vss wl_driver
Xwl12 sel12 wl_en wl12 vdd vss wl_driver
Xwl13 sel13 wl_en wl13 vdd vss wl_driver
Xwl14 sel14 wl_en wl14 vdd vss wl_driver
Xwl15 sel15 wl_en wl15 vdd vss wl_driver
Xrwl rd wl_en rwl vdd vss wl_driver

* COLUMN DECODE
Xcol a0_q a1_q ren wen rsel_n0 rsel_n1 rsel_n2 rsel_n3 wsel0 wsel1 wsel2 wsel3 vdd vss col_decoder

* LOADS
* Row 0 carries its 16 cells on precharged bitlines. Every wordline, the replica wordline,
* the control nets and the flip-flop outputs carry the wire of the macro top and the array.
* A wordline's wire is 22.5 fF, sixteen columns at the 1.405 fF of the extracted column.
Xcell0 vdd vdd wl0 vdd vss vdd vss bitcell
Xcell1 vdd vdd wl0 vdd vss vdd vss bitcell
Xcell2 vdd vdd wl0 vdd vss vdd vss bitcell
Xcell3 vdd vdd wl0 vdd vss vdd vss bitcell
Xcell4 vdd vdd wl0 vdd vss vdd vss bitcell
Xcell5 vdd vdd wl0 vdd vss vdd vss bitcell
Xcell6 vdd vdd wl0 vdd vss vdd vss bitcell
Xcell7 vdd vdd wl0 vdd vss vdd vss bitcell
Xcell8 vdd vdd wl0 vdd vss vdd vss bitcell
Xcell9 vdd vdd wl0 vdd vss vdd vss bitcell
Xcell10 vdd vdd wl0 vdd vss vdd vss bitcell
Xcell11 vdd vdd wl0 vdd vss vdd vss bitcell
Xcell12 vdd vdd wl0 vdd vss vdd vss bitcell
Xcell13 vdd vdd wl0 vdd vss vdd vss bitcell
Xcell14 vdd vdd wl0 vdd vss vdd vss bitcell
Xcell15 vdd vdd wl0 vdd vss vdd vss bitcell
Cwire_wl0 wl0 vss 22.5f
Cwire_wl1 wl1 vss 22.5f
Cwire_wl2 wl2 vss 22.5f
Cwire_wl3 wl3 vss 22.5f
Cwire_wl4 wl4 vss 22.5f
Cwire_wl5 wl5 vss 22.5f
Cwire_wl6 wl6 vss 22.5f
Cwire_wl7 wl7 vss 22.5f
Cwire_wl8 wl8 vss 22.5f
Cwire_wl9 wl9 vss 22.5f
Cwire_wl10 wl10 vss 22.5f
Cwire_wl11 wl11 vss 22.5f
Cwire_wl12 wl12 vss 22.5f
Cwire_wl13 wl13 vss 22.5f
Cwire_wl14 wl14 vss 22.5f
Cwire_wl15 wl15 vss 22.5f
Crwl rwl vss 22.5f
Cwire_wl_en wl_en vss 9f
Cwire_pch_n pch_n vss 15f
Cwire_clk_int clk_int vss 12f
Cwire_ren ren vss 4f
Cwire_wen wen vss 4f
Cwire_rsel_n0 rsel_n0 vss 13f
Cwire_rsel_n1 rsel_n1 vss 13f
Cwire_rsel_n2 rsel_n2 vss 13f
Cwire_rsel_n3 rsel_n3 vss 13f
Cwire_wsel0 wsel0 vss 13f
Cwire_wsel1 wsel1 vss 13f
Cwire_wsel2 wsel2 vss 13f
Cwire_wsel3 wsel3 vss 13f
Cwire_a0_q a0_q vss 3f
Cwire_a1_q a1_q vss 3f
Cwire_a2_q a2_q vss 3f
Cwire_a3_q a3_q vss 3f
Cwire_a4_q a4_q vss 3f
Cwire_a5_q a5_q vss 3f
Cwire_d0_q d0_q vss 9f
Cwire_d1_q d1_q vss 9f
Cwire_d2_q d2_q vss 9f
Cwire_d3_q d3_q vss 9f
Cwire_tm0_q tm0_q vss 9f
Cwire_tm1_q tm1_q vss 9f

* STORED STATE
* An idle cycle on row 15 before the read: s1 is the inverse of q.
.ic v(xff_ce.s1)={vdd} v(xff_we.s1)={vdd}
.ic v(xff_a2.s1)=0 v(xff_a3.s1)=0 v(xff_a4.s1)=0 v(xff_a5.s1)=0
.ic v(xtiming.done)=0 v(xtiming.done_n)={vdd}
.csparam half={vdd/2}

.control
set num_threads=1
save clk clk_int wl_en wl0
tran 10p 4.5n
meas tran clk_rise when v(clk)=$&half rise=1
meas tran clk_int_rise when v(clk_int)=$&half rise=1 td=1.5n
meas tran wl_en_rise when v(wl_en)=$&half rise=1 td=1.5n
meas tran wl_rise when v(wl0)=$&half rise=1 td=1.5n
let clk_int_ns = (clk_int_rise - clk_rise) * 1e9
let wl_en_ns = (wl_en_rise - clk_rise) * 1e9
let decode_ns = (wl_rise - clk_rise) * 1e9
print clk_int_ns wl_en_ns decode_ns
.endc

.end
