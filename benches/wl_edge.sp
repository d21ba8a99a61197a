Khurep wordline edges of a read at the slow corner, row 0 and the replica wordline
.include circuits/timing_control.spice
.include circuits/row_decoder.spice
.include circuits/wl_driver.spice
.include circuits/dff.spice
.include circuits/bitcell.spice

Vdd vdd 0 {vdd}
Vss vss 0 0
Vbench vbench 0 {vdd}

* STIMULUS
* A read of row 0 is captured at the CLK rise at 2 ns and ends at the CLK fall at 7 ns.
Vclk clk_src 0 pwl(0 0 1.95n 0 2.05n {vdd} 6.95n {vdd} 7.05n 0)
Vhigh high_src 0 {vdd}
Vlow low_src 0 0
Xbuf_clk clk clk_src vbench 0 sg13g2_buf_4
Xbuf_high high high_src vbench 0 sg13g2_buf_1
Xbuf_low low low_src vbench 0 sg13g2_buf_1

* INPUT FLIP-FLOPS
Xff_ce high clk_int ce_q ce_qn vdd vss dff
Xff_we low clk_int we_q we_qn vdd vss dff
Xff_a2 low clk_int a2_q a2_qn vdd vss dff
Xff_a3 low clk_int a3_q a3_qn vdd vss dff
Xff_a4 low clk_int a4_q a4_qn vdd vss dff
Xff_a5 low clk_int a5_q a5_qn vdd vss dff

* TIMING
* SAE stays low, so the wordlines fall when CLK falls, as a write's do.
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

* LOADS
* Row 0 and the replica wordline each carry a row of 16 cells on precharged bitlines and the
* row's wire, as in the macro. The other rows carry their wire, and the clock pins of the
* eight other input flip-flops are about 2.4 fF each.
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
Xrcell0 vdd vdd rwl vdd vss vdd vss bitcell
Xrcell1 vdd vdd rwl vdd vss vdd vss bitcell
Xrcell2 vdd vdd rwl vdd vss vdd vss bitcell
Xrcell3 vdd vdd rwl vdd vss vdd vss bitcell
Xrcell4 vdd vdd rwl vdd vss vdd vss bitcell
Xrcell5 vdd vdd rwl vdd vss vdd vss bitcell
Xrcell6 vdd vdd rwl vdd vss vdd vss bitcell
Xrcell7 vdd vdd rwl vdd vss vdd vss bitcell
Xrcell8 vdd vdd rwl vdd vss vdd vss bitcell
Xrcell9 vdd vdd rwl vdd vss vdd vss bitcell
Xrcell10 vdd vdd rwl vdd vss vdd vss bitcell
Xrcell11 vdd vdd rwl vdd vss vdd vss bitcell
Xrcell12 vdd vdd rwl vdd vss vdd vss bitcell
Xrcell13 vdd vdd rwl vdd vss vdd vss bitcell
Xrcell14 vdd vdd rwl vdd vss vdd vss bitcell
Xrcell15 vdd vdd rwl vdd vss vdd vss bitcell
Crwl rwl vss 22.5f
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
Cwire_wl_en wl_en vss 9f
Cwire_pch_n pch_n vss 15f
Cwire_clk_int clk_int vss 12f
Cclk_flops clk_int vss 19f
Cwire_ren ren vss 4f
Cwire_wen wen vss 4f
Cwire_a2_q a2_q vss 3f
Cwire_a3_q a3_q vss 3f
Cwire_a4_q a4_q vss 3f
Cwire_a5_q a5_q vss 3f

* STORED STATE
* An idle cycle on row 15 before the read: s1 is the inverse of q.
.ic v(xff_ce.s1)={vdd} v(xff_we.s1)={vdd}
.ic v(xff_a2.s1)=0 v(xff_a3.s1)=0 v(xff_a4.s1)=0 v(xff_a5.s1)=0
.ic v(xtiming.done)=0 v(xtiming.done_n)={vdd}
.csparam half={vdd/2}
.csparam low={0.1*vdd}
.csparam high={0.9*vdd}

.control
set num_threads=1
save clk wl_en wl0 rwl pch_n ren
tran 5p 9n
meas tran clk_rise when v(clk)=$&half rise=1
meas tran clk_fall when v(clk)=$&half fall=1
meas tran en_rise when v(wl_en)=$&half rise=1 td=1.5n
meas tran en_fall when v(wl_en)=$&half fall=1 td=1.5n

* ROW 0
meas tran wl_mid_rise when v(wl0)=$&half rise=1 td=1.5n
meas tran wl_low_rise when v(wl0)=$&low rise=1 td=1.5n
meas tran wl_high_rise when v(wl0)=$&high rise=1 td=1.5n
meas tran wl_mid_fall when v(wl0)=$&half fall=1 td=1.5n
meas tran wl_high_fall when v(wl0)=$&high fall=1 td=1.5n
meas tran wl_low_fall when v(wl0)=$&low fall=1 td=1.5n

* PRECHARGE AND READ SELECT
meas tran pch_on when v(pch_n)=$&half fall=1 td=4n
meas tran pch_off when v(pch_n)=$&high rise=1 td=1.5n
meas tran ren_rise when v(ren)=$&half rise=1 td=1.5n

* REPLICA WORDLINE
meas tran rwl_mid_rise when v(rwl)=$&half rise=1 td=1.5n
meas tran rwl_low_rise when v(rwl)=$&low rise=1 td=1.5n
meas tran rwl_high_rise when v(rwl)=$&high rise=1 td=1.5n
meas tran rwl_mid_fall when v(rwl)=$&half fall=1 td=1.5n
meas tran rwl_high_fall when v(rwl)=$&high fall=1 td=1.5n
meas tran rwl_low_fall when v(rwl)=$&low fall=1 td=1.5n

* FIGURES
* Delays are from wl_en at half the supply, edges from 10% to 90% of it. The precharge margin
* runs from row 0 at 10% of the supply to pch_n at half of it, both falling. The precharge is
* off ahead of the row by the time from pch_n at 90% to row 0 at 10%, both rising.
let clk_to_wl_ps = (wl_mid_rise - clk_rise) * 1e12
let wl_on_ps = (wl_mid_rise - en_rise) * 1e12
let wl_rise_ps = (wl_high_rise - wl_low_rise) * 1e12
let wl_off_ps = (wl_mid_fall - en_fall) * 1e12
let wl_fall_ps = (wl_low_fall - wl_high_fall) * 1e12
let precharge_margin_ps = (pch_on - wl_low_fall) * 1e12
let precharge_lead_ps = (wl_low_rise - pch_off) * 1e12
let ren_on_ps = (ren_rise - en_rise) * 1e12
let rwl_on_ps = (rwl_mid_rise - en_rise) * 1e12
let rwl_rise_ps = (rwl_high_rise - rwl_low_rise) * 1e12
let rwl_off_ps = (rwl_mid_fall - en_fall) * 1e12
let rwl_fall_ps = (rwl_low_fall - rwl_high_fall) * 1e12
echo "clk_to_wl_ps = $&clk_to_wl_ps"
echo "wl_on_ps = $&wl_on_ps"
echo "wl_rise_ps = $&wl_rise_ps"
echo "wl_off_ps = $&wl_off_ps"
echo "wl_fall_ps = $&wl_fall_ps"
echo "precharge_margin_ps = $&precharge_margin_ps"
echo "precharge_lead_ps = $&precharge_lead_ps"
echo "ren_on_ps = $&ren_on_ps"
echo "rwl_on_ps = $&rwl_on_ps"
echo "rwl_rise_ps = $&rwl_rise_ps"
echo "rwl_off_ps = $&rwl_off_ps"
echo "rwl_fall_ps = $&rwl_fall_ps"
.endc

.end
