Khurep write level: low bitline and half-selected columns in a write
.include circuits/column.spice
.include circuits/column_group.spice
.include circuits/column_mux.spice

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

* OTHER GROUPS ON THE WRITE SELECTS
* Each write select drives the write-mux pair of every group. The three groups not in the
* bench are their gates, with the channel ends on ground.
.subckt select_load wsel vdd vss
Xmux1 vss vss vss vss vss vss vdd wsel vdd vss vdd vss column_mux
Xmux2 vss vss vss vss vss vss vdd wsel vdd vss vdd vss column_mux
Xmux3 vss vss vss vss vss vss vdd wsel vdd vss vdd vss column_mux
.ends select_load

* STIMULUS
* Two writes into column 0 of row 0 as the macro makes them: CE and WE captured high, D
* captured 150 ps after each CLK rise, 0 in the first cycle and 1 in the second.
Vclk clk_src 0 pwl(0 0 0.45n 0 0.55n {vdd} 5.45n {vdd} 5.55n 0 10.45n 0 10.55n {vdd} 15.45n {vdd} 15.55n 0)
Vd d_src 0 pwl(0 0 10.65n 0 10.75n {vdd})
Vlow low_src 0 0
Vhigh high_src 0 {vdd}
Xbuf_clk clk clk_src vdd vss sg13g2_buf_4
Xbuf_d d d_src vdd vss sg13g2_buf_1
Xbuf_low low low_src vdd vss sg13g2_buf_1
Xbuf_high high high_src vdd vss sg13g2_buf_1

* TIMING AND DECODE
* SAE stays low in a write. The column address is 0.
Xtiming clk high high low clk_int wl_en ren wen rd pch_n vdd vss timing_control
Xcol low low ren wen rsel_n0 rsel_n1 rsel_n2 rsel_n3 wsel0 wsel1 wsel2 wsel3 vdd vss col_decoder

* COLUMN GROUP
Xgroup rd rdb wr wrb pch_n d wen low q vdd vss column_group
Xcolumn0 bl0 blb0 wl vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss pch_n rsel_n0 wsel0 rd rdb wr wrb vdd vss column
Xcolumn1 bl1 blb1 wl vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss pch_n rsel_n1 wsel1 rd rdb wr wrb vdd vss column
Xcolumn2 bl2 blb2 wl vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss pch_n rsel_n2 wsel2 rd rdb wr wrb vdd vss column
Xcolumn3 bl3 blb3 wl vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss pch_n rsel_n3 wsel3 rd rdb wr wrb vdd vss column

* WORDLINE
Xwl high wl_en wl vdd vss wl_driver
Xwl_load wl vdd vss row_load
Cwire_wl wl vss 16.9f    ; wire of the twelve columns left out, 1.405 fF each on the extracted column

* LOADS OF THE SHARED CONTROLS
* wl_en drives 16 more wordline drivers (15 rows and the replica's), wen three more write
* drivers, pch_n the precharge of the three other groups, and each write select three more
* mux pairs. The wire is the macro's, less what the four columns carry.
Xwl_idle1 low wl_en wl_idle1 vdd vss wl_driver
Xwl_idle2 low wl_en wl_idle2 vdd vss wl_driver
Xwl_idle3 low wl_en wl_idle3 vdd vss wl_driver
Xwl_idle4 low wl_en wl_idle4 vdd vss wl_driver
Xwl_idle5 low wl_en wl_idle5 vdd vss wl_driver
Xwl_idle6 low wl_en wl_idle6 vdd vss wl_driver
Xwl_idle7 low wl_en wl_idle7 vdd vss wl_driver
Xwl_idle8 low wl_en wl_idle8 vdd vss wl_driver
Xwl_idle9 low wl_en wl_idle9 vdd vss wl_driver
Xwl_idle10 low wl_en wl_idle10 vdd vss wl_driver
Xwl_idle11 low wl_en wl_idle11 vdd vss wl_driver
Xwl_idle12 low wl_en wl_idle12 vdd vss wl_driver
Xwl_idle13 low wl_en wl_idle13 vdd vss wl_driver
Xwl_idle14 low wl_en wl_idle14 vdd vss wl_driver
Xwl_idle15 low wl_en wl_idle15 vdd vss wl_driver
Xwl_idle16 low wl_en wl_idle16 vdd vss wl_driver
Xwrite1 d wen wr1 wrb1 vdd vss write_driver
Xwrite2 d wen wr2 wrb2 vdd vss write_driver
Xwrite3 d wen wr3 wrb3 vdd vss write_driver
Cwire_wr1 wr1 vss 5f
Cwire_wrb1 wrb1 vss 5f
Cwire_wr2 wr2 vss 5f
Cwire_wrb2 wrb2 vss 5f
Cwire_wr3 wr3 vss 5f
Cwire_wrb3 wrb3 vss 5f
Xpch_load1 vdd vdd pch_n vdd vss vdd precharge
Xpch_load2 vdd vdd pch_n vdd vss vdd precharge
Xpch_load3 vdd vdd pch_n vdd vss vdd precharge
Xpch_load4 vdd vdd pch_n vdd vss vdd precharge
Xpch_load5 vdd vdd pch_n vdd vss vdd precharge
Xpch_load6 vdd vdd pch_n vdd vss vdd precharge
Xpch_load7 vdd vdd pch_n vdd vss vdd precharge
Xpch_load8 vdd vdd pch_n vdd vss vdd precharge
Xpch_load9 vdd vdd pch_n vdd vss vdd precharge
Xpch_load10 vdd vdd pch_n vdd vss vdd precharge
Xpch_load11 vdd vdd pch_n vdd vss vdd precharge
Xpch_load12 vdd vdd pch_n vdd vss vdd precharge
Xpch_load13 vdd vdd pch_n vdd vss vdd precharge
Xpch_load14 vdd vdd pch_n vdd vss vdd precharge
Xpch_load15 vdd vdd pch_n vdd vss vdd precharge
Xsel_load0 wsel0 vdd vss select_load
Xsel_load1 wsel1 vdd vss select_load
Xsel_load2 wsel2 vdd vss select_load
Xsel_load3 wsel3 vdd vss select_load
Cwire_wl_en wl_en vss 9f
Cwire_pch_n pch_n vss 26.7f    ; the macro's 13 fF outside the array and 1.14 fF in each of the twelve columns left out, on the extracted column
Cwire_clk_int clk_int vss 12f
Cwire_ren ren vss 4f
Cwire_wen wen vss 4f
Cwire_d d vss 9f
Cwire_rsel_n0 rsel_n0 vss 13f
Cwire_rsel_n1 rsel_n1 vss 13f
Cwire_rsel_n2 rsel_n2 vss 13f
Cwire_rsel_n3 rsel_n3 vss 13f
Cwire_wsel0 wsel0 vss 13f
Cwire_wsel1 wsel1 vss 13f
Cwire_wsel2 wsel2 vss 13f
Cwire_wsel3 wsel3 vss 13f

* SLOW WRITE
* A second column is written 0 through its own mux and driver, held on, while its wordline
* rises over 200 ns. The flip then comes at the wordline level where the cell gives way, with
* the low line carrying the cell's current through the mux and the driver's pull-down, which
* a write timed as in the macro hides: there the cell flips while its line is still falling.
* A weak cell flips late, on the settled line, so this is the level that eats its margin.
* The ramp is a bench source on the wordline, as in the snm bench.
Vramp wl_slow 0 pwl(0 0 20n 0 220n {vdd})
* Its precharge is held off, and its read pass too, with the read pair on vdd.
Xcolumn_slow bl_slow blb_slow wl_slow vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss high high high vdd vdd wr_slow wrb_slow vdd vss column
Xmux_slow1 vdd vdd vdd vdd wr_slow wrb_slow high low vdd vss vdd vss column_mux
Xmux_slow2 vdd vdd vdd vdd wr_slow wrb_slow high low vdd vss vdd vss column_mux
Xmux_slow3 vdd vdd vdd vdd wr_slow wrb_slow high low vdd vss vdd vss column_mux
Xwrite_slow low high wr_slow wrb_slow vdd vss write_driver
Cwire_wr_slow wr_slow vss 5f
Cwire_wrb_slow wrb_slow vss 5f

* STORED STATE
* Column 0 row 0 holds 1 and is written 0, then 1. Row 0 of the half-selected columns holds
* 0, 1 and 0, so that both lines of a pair are discharged by a disturbed cell.
.ic v(xcolumn0.xcell0.q)={vdd} v(xcolumn0.xcell0.qb)=0 v(xcolumn0.xcell1.q)={vdd} v(xcolumn0.xcell1.qb)=0 v(xcolumn0.xcell2.q)=0 v(xcolumn0.xcell2.qb)={vdd} v(xcolumn0.xcell3.q)={vdd} v(xcolumn0.xcell3.qb)=0
.ic v(xcolumn0.xcell4.q)=0 v(xcolumn0.xcell4.qb)={vdd} v(xcolumn0.xcell5.q)={vdd} v(xcolumn0.xcell5.qb)=0 v(xcolumn0.xcell6.q)=0 v(xcolumn0.xcell6.qb)={vdd} v(xcolumn0.xcell7.q)={vdd} v(xcolumn0.xcell7.qb)=0
.ic v(xcolumn0.xcell8.q)=0 v(xcolumn0.xcell8.qb)={vdd} v(xcolumn0.xcell9.q)={vdd} v(xcolumn0.xcell9.qb)=0 v(xcolumn0.xcell10.q)=0 v(xcolumn0.xcell10.qb)={vdd} v(xcolumn0.xcell11.q)={vdd} v(xcolumn0.xcell11.qb)=0
.ic v(xcolumn0.xcell12.q)=0 v(xcolumn0.xcell12.qb)={vdd} v(xcolumn0.xcell13.q)={vdd} v(xcolumn0.xcell13.qb)=0 v(xcolumn0.xcell14.q)=0 v(xcolumn0.xcell14.qb)={vdd} v(xcolumn0.xcell15.q)={vdd} v(xcolumn0.xcell15.qb)=0
.ic v(xcolumn1.xcell0.q)=0 v(xcolumn1.xcell0.qb)={vdd} v(xcolumn1.xcell1.q)=0 v(xcolumn1.xcell1.qb)={vdd} v(xcolumn1.xcell2.q)={vdd} v(xcolumn1.xcell2.qb)=0 v(xcolumn1.xcell3.q)=0 v(xcolumn1.xcell3.qb)={vdd}
.ic v(xcolumn1.xcell4.q)={vdd} v(xcolumn1.xcell4.qb)=0 v(xcolumn1.xcell5.q)=0 v(xcolumn1.xcell5.qb)={vdd} v(xcolumn1.xcell6.q)={vdd} v(xcolumn1.xcell6.qb)=0 v(xcolumn1.xcell7.q)=0 v(xcolumn1.xcell7.qb)={vdd}
.ic v(xcolumn1.xcell8.q)={vdd} v(xcolumn1.xcell8.qb)=0 v(xcolumn1.xcell9.q)=0 v(xcolumn1.xcell9.qb)={vdd} v(xcolumn1.xcell10.q)={vdd} v(xcolumn1.xcell10.qb)=0 v(xcolumn1.xcell11.q)=0 v(xcolumn1.xcell11.qb)={vdd}
.ic v(xcolumn1.xcell12.q)={vdd} v(xcolumn1.xcell12.qb)=0 v(xcolumn1.xcell13.q)=0 v(xcolumn1.xcell13.qb)={vdd} v(xcolumn1.xcell14.q)={vdd} v(xcolumn1.xcell14.qb)=0 v(xcolumn1.xcell15.q)=0 v(xcolumn1.xcell15.qb)={vdd}
.ic v(xcolumn2.xcell0.q)={vdd} v(xcolumn2.xcell0.qb)=0 v(xcolumn2.xcell1.q)={vdd} v(xcolumn2.xcell1.qb)=0 v(xcolumn2.xcell2.q)=0 v(xcolumn2.xcell2.qb)={vdd} v(xcolumn2.xcell3.q)={vdd} v(xcolumn2.xcell3.qb)=0
.ic v(xcolumn2.xcell4.q)=0 v(xcolumn2.xcell4.qb)={vdd} v(xcolumn2.xcell5.q)={vdd} v(xcolumn2.xcell5.qb)=0 v(xcolumn2.xcell6.q)=0 v(xcolumn2.xcell6.qb)={vdd} v(xcolumn2.xcell7.q)={vdd} v(xcolumn2.xcell7.qb)=0
.ic v(xcolumn2.xcell8.q)=0 v(xcolumn2.xcell8.qb)={vdd} v(xcolumn2.xcell9.q)={vdd} v(xcolumn2.xcell9.qb)=0 v(xcolumn2.xcell10.q)=0 v(xcolumn2.xcell10.qb)={vdd} v(xcolumn2.xcell11.q)={vdd} v(xcolumn2.xcell11.qb)=0
.ic v(xcolumn2.xcell12.q)=0 v(xcolumn2.xcell12.qb)={vdd} v(xcolumn2.xcell13.q)={vdd} v(xcolumn2.xcell13.qb)=0 v(xcolumn2.xcell14.q)=0 v(xcolumn2.xcell14.qb)={vdd} v(xcolumn2.xcell15.q)={vdd} v(xcolumn2.xcell15.qb)=0
.ic v(xcolumn3.xcell0.q)=0 v(xcolumn3.xcell0.qb)={vdd} v(xcolumn3.xcell1.q)=0 v(xcolumn3.xcell1.qb)={vdd} v(xcolumn3.xcell2.q)={vdd} v(xcolumn3.xcell2.qb)=0 v(xcolumn3.xcell3.q)=0 v(xcolumn3.xcell3.qb)={vdd}
.ic v(xcolumn3.xcell4.q)={vdd} v(xcolumn3.xcell4.qb)=0 v(xcolumn3.xcell5.q)=0 v(xcolumn3.xcell5.qb)={vdd} v(xcolumn3.xcell6.q)={vdd} v(xcolumn3.xcell6.qb)=0 v(xcolumn3.xcell7.q)=0 v(xcolumn3.xcell7.qb)={vdd}
.ic v(xcolumn3.xcell8.q)={vdd} v(xcolumn3.xcell8.qb)=0 v(xcolumn3.xcell9.q)=0 v(xcolumn3.xcell9.qb)={vdd} v(xcolumn3.xcell10.q)={vdd} v(xcolumn3.xcell10.qb)=0 v(xcolumn3.xcell11.q)=0 v(xcolumn3.xcell11.qb)={vdd}
.ic v(xcolumn3.xcell12.q)={vdd} v(xcolumn3.xcell12.qb)=0 v(xcolumn3.xcell13.q)=0 v(xcolumn3.xcell13.qb)={vdd} v(xcolumn3.xcell14.q)={vdd} v(xcolumn3.xcell14.qb)=0 v(xcolumn3.xcell15.q)=0 v(xcolumn3.xcell15.qb)={vdd}
.ic v(xcolumn_slow.xcell0.q)={vdd} v(xcolumn_slow.xcell0.qb)=0 v(xcolumn_slow.xcell1.q)={vdd} v(xcolumn_slow.xcell1.qb)=0 v(xcolumn_slow.xcell2.q)=0 v(xcolumn_slow.xcell2.qb)={vdd} v(xcolumn_slow.xcell3.q)={vdd} v(xcolumn_slow.xcell3.qb)=0
.ic v(xcolumn_slow.xcell4.q)=0 v(xcolumn_slow.xcell4.qb)={vdd} v(xcolumn_slow.xcell5.q)={vdd} v(xcolumn_slow.xcell5.qb)=0 v(xcolumn_slow.xcell6.q)=0 v(xcolumn_slow.xcell6.qb)={vdd} v(xcolumn_slow.xcell7.q)={vdd} v(xcolumn_slow.xcell7.qb)=0
.ic v(xcolumn_slow.xcell8.q)=0 v(xcolumn_slow.xcell8.qb)={vdd} v(xcolumn_slow.xcell9.q)={vdd} v(xcolumn_slow.xcell9.qb)=0 v(xcolumn_slow.xcell10.q)=0 v(xcolumn_slow.xcell10.qb)={vdd} v(xcolumn_slow.xcell11.q)={vdd} v(xcolumn_slow.xcell11.qb)=0
.ic v(xcolumn_slow.xcell12.q)=0 v(xcolumn_slow.xcell12.qb)={vdd} v(xcolumn_slow.xcell13.q)={vdd} v(xcolumn_slow.xcell13.qb)=0 v(xcolumn_slow.xcell14.q)=0 v(xcolumn_slow.xcell14.qb)={vdd} v(xcolumn_slow.xcell15.q)={vdd} v(xcolumn_slow.xcell15.qb)=0
.ic v(xgroup.xlatch.state)=0 v(xgroup.xlatch.state_b)={vdd}

* FIGURES
* khurep.write_level reads write_level.txt. A cell's flip is the crossing of q and qb.
* - low_bl_mv: bl_slow at its highest from the time wl_slow passes 1% of vdd to the slow
*   cell's flip, or to the end of the run if it never flips.
* - errors: written cells (two macro writes and the slow write) that do not hold the written
*   value at the next wordline rise or at the end of the run, with q and qb at least vdd/2
*   apart, plus half-selected cells that lose their value at either of those times.
* - flip_level_mv: the low line at the flip of each macro write, the higher of the two.
* - half_dip_mv: the deepest fall of a half-selected line below vdd while wl is above vdd/2.
* - high_bl_mv and path_margin_mv: blb_slow, and vdd less wl_slow, at the slow cell's flip.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save vdd wl bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3
+ xcolumn0.xcell0.q xcolumn0.xcell0.qb xcolumn1.xcell0.q xcolumn1.xcell0.qb
+ xcolumn2.xcell0.q xcolumn2.xcell0.qb xcolumn3.xcell0.q xcolumn3.xcell0.qb
+ wl_slow bl_slow blb_slow xcolumn_slow.xcell0.q xcolumn_slow.xcell0.qb

* RUN
* The operating point skips the plain Newton attempt, as in the bitline bench. Steps are
* capped at 0.5 ns so that the slow write's low line is sampled every 2.7 mV of wordline.
option noopiter
tran 20p 230n 0 0.5n
wrdata write_level.txt v(vdd) v(wl)
+ v(bl0) v(blb0) v(xcolumn0.xcell0.q) v(xcolumn0.xcell0.qb)
+ v(bl1) v(blb1) v(xcolumn1.xcell0.q) v(xcolumn1.xcell0.qb)
+ v(bl2) v(blb2) v(xcolumn2.xcell0.q) v(xcolumn2.xcell0.qb)
+ v(bl3) v(blb3) v(xcolumn3.xcell0.q) v(xcolumn3.xcell0.qb)
+ v(wl_slow) v(bl_slow) v(blb_slow) v(xcolumn_slow.xcell0.q) v(xcolumn_slow.xcell0.qb)
.endc

.end
