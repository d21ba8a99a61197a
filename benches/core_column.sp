Khurep read of one cell through the drawn column into a loaded read pair
.include circuits/column.spice
.include circuits/bitcell_half.spice
.include circuits/precharge.spice
.include circuits/column_mux.spice
.include circuits/wl_driver.spice

Vdd vdd 0 {vdd}
Vss vss 0 0
Vbench vbench 0 {vdd}

* CONTROLS
* The precharge of the column and of the read pair lets go at 1 ns, and the wordline driver's
* enable rises at 1.2 ns, as in a read of the macro. The column is selected throughout and the
* write pair is held high, as the write driver holds it in a read.
Vpch pch_src 0 pwl(0 0 1.0n 0 1.1n {vdd})
Vwl_en wl_en_src 0 pwl(0 0 1.2n 0 1.3n {vdd})
Xbuf_pch pch_n pch_src vbench 0 sg13g2_buf_4
Xbuf_wl_en wl_en wl_en_src vbench 0 sg13g2_buf_1

* COLUMN
* Cell 0 holds 1 and is read. The fifteen idle cells hold 0, the worst leakage on the high line.
Xcolumn bl blb wl vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss pch_n vss vss rd rdb vdd vdd vdd vss column

* WORDLINE
* The row's own driver. The other fifteen columns of the row are their pass gates, holding zero
* and one, and their wordline wire.
Xwl vdd wl_en wl vdd vss wl_driver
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
Xzero12 vdd zero12 wl vss vdd vss bitcell_half
Xzero13 vdd zero13 wl vss vdd vss bitcell_half
Xzero14 vdd zero14 wl vss vdd vss bitcell_half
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
Xone12 vss one12 wl vdd vdd vss bitcell_half
Xone13 vss one13 wl vdd vdd vss bitcell_half
Xone14 vss one14 wl vdd vdd vss bitcell_half
Cwire_wl wl vss 21.1f    ; wire of the fifteen columns left out, 1.405 fF each on the extracted column

* READ PAIR
* As in the column group: its own precharge, the three other columns' pass pairs held off, the
* wire to the amplifier and the amplifier's input, which sae leaves off.
Xpch_rd rd rdb pch_n vdd vss vdd precharge
Xoff1 vdd vdd rd rdb vdd vdd vdd vss vdd vss vdd vss column_mux
Xoff2 vdd vdd rd rdb vdd vdd vdd vss vdd vss vdd vss column_mux
Xoff3 vdd vdd rd rdb vdd vdd vdd vss vdd vss vdd vss column_mux
Xsense rd rdb vss outp outn vdd vss sense_amp
Cwire_rd rd vss 5f
Cwire_rdb rdb vss 5f
Cwire_pch_n pch_n vss 13f    ; the macro's pch_n outside the array, about 64 um

* STORED STATE
.ic v(xcolumn.xcell0.q)={vdd} v(xcolumn.xcell0.qb)=0 v(xcolumn.xcell1.q)=0 v(xcolumn.xcell1.qb)={vdd} v(xcolumn.xcell2.q)=0 v(xcolumn.xcell2.qb)={vdd} v(xcolumn.xcell3.q)=0 v(xcolumn.xcell3.qb)={vdd}
.ic v(xcolumn.xcell4.q)=0 v(xcolumn.xcell4.qb)={vdd} v(xcolumn.xcell5.q)=0 v(xcolumn.xcell5.qb)={vdd} v(xcolumn.xcell6.q)=0 v(xcolumn.xcell6.qb)={vdd} v(xcolumn.xcell7.q)=0 v(xcolumn.xcell7.qb)={vdd}
.ic v(xcolumn.xcell8.q)=0 v(xcolumn.xcell8.qb)={vdd} v(xcolumn.xcell9.q)=0 v(xcolumn.xcell9.qb)={vdd} v(xcolumn.xcell10.q)=0 v(xcolumn.xcell10.qb)={vdd} v(xcolumn.xcell11.q)=0 v(xcolumn.xcell11.qb)={vdd}
.ic v(xcolumn.xcell12.q)=0 v(xcolumn.xcell12.qb)={vdd} v(xcolumn.xcell13.q)=0 v(xcolumn.xcell13.qb)={vdd} v(xcolumn.xcell14.q)=0 v(xcolumn.xcell14.qb)={vdd} v(xcolumn.xcell15.q)=0 v(xcolumn.xcell15.qb)={vdd}
.csparam half={vdd/2}

.control
set num_threads=1
save wl rd rdb bl blb pch_n
option noopiter
tran 10p 3n

* DIFFERENTIAL 300 PS AFTER THE WORDLINE
meas tran wl_half when v(wl)=$&half rise=1
let sample = wl_half + 300p
meas tran rd_sample find v(rd) at=$&sample
meas tran rdb_sample find v(rdb) at=$&sample
let rd_diff_mv = (rd_sample - rdb_sample) * 1000
print rd_diff_mv
.endc

.end
