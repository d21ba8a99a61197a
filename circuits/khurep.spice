* Khurep macro top, 64 words of 4 bits
.include array.spice
.include column_group.spice
.include replica_path.spice

.subckt khurep CLK CE WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 Q0 Q1 Q2 Q3 TM0 TM1
+ BIST_EN BIST_CE BIST_WE BIST_A0 BIST_A1 BIST_A2 BIST_A3 BIST_A4 BIST_A5
+ BIST_D0 BIST_D1 BIST_D2 BIST_D3 VDD VSS

* BIST INPUT MUX
Xmux_ce CE BIST_CE BIST_EN ce_m VDD VSS mux2
Xmux_we WE BIST_WE BIST_EN we_m VDD VSS mux2
Xmux_a0 A0 BIST_A0 BIST_EN a0_m VDD VSS mux2
Xmux_a1 A1 BIST_A1 BIST_EN a1_m VDD VSS mux2
Xmux_a2 A2 BIST_A2 BIST_EN a2_m VDD VSS mux2
Xmux_a3 A3 BIST_A3 BIST_EN a3_m VDD VSS mux2
Xmux_a4 A4 BIST_A4 BIST_EN a4_m VDD VSS mux2
Xmux_a5 A5 BIST_A5 BIST_EN a5_m VDD VSS mux2
Xmux_d0 D0 BIST_D0 BIST_EN d0_m VDD VSS mux2
Xmux_d1 D1 BIST_D1 BIST_EN d1_m VDD VSS mux2
Xmux_d2 D2 BIST_D2 BIST_EN d2_m VDD VSS mux2
Xmux_d3 D3 BIST_D3 BIST_EN d3_m VDD VSS mux2

* INPUT FLIP-FLOPS
Xff_ce ce_m clk_int ce_q ce_qn VDD VSS dff
Xff_we we_m clk_int we_q we_qn VDD VSS dff
Xff_a0 a0_m clk_int a0_q a0_qn VDD VSS dff
Xff_a1 a1_m clk_int a1_q a1_qn VDD VSS dff
Xff_a2 a2_m clk_int a2_q a2_qn VDD VSS dff
Xff_a3 a3_m clk_int a3_q a3_qn VDD VSS dff
Xff_a4 a4_m clk_int a4_q a4_qn VDD VSS dff
Xff_a5 a5_m clk_int a5_q a5_qn VDD VSS dff
Xff_d0 d0_m clk_int d0_q d0_qn VDD VSS dff
Xff_d1 d1_m clk_int d1_q d1_qn VDD VSS dff
Xff_d2 d2_m clk_int d2_q d2_qn VDD VSS dff
Xff_d3 d3_m clk_int d3_q d3_qn VDD VSS dff
Xff_tm0 TM0 clk_int tm0_q tm0_qn VDD VSS dff
Xff_tm1 TM1 clk_int tm1_q tm1_qn VDD VSS dff

* TIMING
Xtiming CLK ce_q we_q sae clk_int wl_en ren wen rd pch_n VDD VSS timing_control

* ROW DECODE AND WORDLINE DRIVERS
Xrow a2_q a3_q a4_q a5_q sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 VDD VSS row_decoder
Xwl0 sel0 wl_en wl0 VDD VSS wl_driver
Xwl1 sel1 wl_en wl1 VDD VSS wl_driver
Xwl2 sel2 wl_en wl2 VDD VSS wl_driver
Xwl3 sel3 wl_en wl3 VDD VSS wl_driver
Xwl4 sel4 wl_en wl4 VDD VSS wl_driver
Xwl5 sel5 wl_en wl5 VDD VSS wl_driver
Xwl6 sel6 wl_en wl6 VDD VSS wl_driver
Xwl7 sel7 wl_en wl7 VDD VSS wl_driver
Xwl8 sel8 wl_en wl8 VDD VSS wl_driver
Xwl9 sel9 wl_en wl9 VDD VSS wl_driver
Xwl10 sel10 wl_en wl10 VDD VSS wl_driver
Xwl11 sel11 wl_en wl11 VDD VSS wl_driver
Xwl12 sel12 wl_en wl12 VDD VSS wl_driver
Xwl13 sel13 wl_en wl13 VDD VSS wl_driver
Xwl14 sel14 wl_en wl14 VDD VSS wl_driver
Xwl15 sel15 wl_en wl15 VDD VSS wl_driver

* COLUMN DECODE
Xcol a0_q a1_q ren wen rsel_n0 rsel_n1 rsel_n2 rsel_n3 wsel0 wsel1 wsel2 wsel3 VDD VSS col_decoder

* ARRAY
* Column 4b + k of the array is column k of data bit b.
Xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_n VDD VSS
+ bl0 blb0 bit0_rd bit0_rdb bit0_wr bit0_wrb rsel_n0 wsel0
+ bl1 blb1 bit0_rd bit0_rdb bit0_wr bit0_wrb rsel_n1 wsel1
+ bl2 blb2 bit0_rd bit0_rdb bit0_wr bit0_wrb rsel_n2 wsel2
+ bl3 blb3 bit0_rd bit0_rdb bit0_wr bit0_wrb rsel_n3 wsel3
+ bl4 blb4 bit1_rd bit1_rdb bit1_wr bit1_wrb rsel_n0 wsel0
+ bl5 blb5 bit1_rd bit1_rdb bit1_wr bit1_wrb rsel_n1 wsel1
+ bl6 blb6 bit1_rd bit1_rdb bit1_wr bit1_wrb rsel_n2 wsel2
+ bl7 blb7 bit1_rd bit1_rdb bit1_wr bit1_wrb rsel_n3 wsel3
+ bl8 blb8 bit2_rd bit2_rdb bit2_wr bit2_wrb rsel_n0 wsel0
+ bl9 blb9 bit2_rd bit2_rdb bit2_wr bit2_wrb rsel_n1 wsel1
+ bl10 blb10 bit2_rd bit2_rdb bit2_wr bit2_wrb rsel_n2 wsel2
+ bl11 blb11 bit2_rd bit2_rdb bit2_wr bit2_wrb rsel_n3 wsel3
+ bl12 blb12 bit3_rd bit3_rdb bit3_wr bit3_wrb rsel_n0 wsel0
+ bl13 blb13 bit3_rd bit3_rdb bit3_wr bit3_wrb rsel_n1 wsel1
+ bl14 blb14 bit3_rd bit3_rdb bit3_wr bit3_wrb rsel_n2 wsel2
+ bl15 blb15 bit3_rd bit3_rdb bit3_wr bit3_wrb rsel_n3 wsel3
+ array

* DATA BITS
Xbit0 bit0_rd bit0_rdb bit0_wr bit0_wrb pch_n d0_q wen sae Q0 VDD VSS column_group
Xbit1 bit1_rd bit1_rdb bit1_wr bit1_wrb pch_n d1_q wen sae Q1 VDD VSS column_group
Xbit2 bit2_rd bit2_rdb bit2_wr bit2_wrb pch_n d2_q wen sae Q2 VDD VSS column_group
Xbit3 bit3_rd bit3_rdb bit3_wr bit3_wrb pch_n d3_q wen sae Q3 VDD VSS column_group

* REPLICA PATH
Xreplica_path rd wl_en pch_n tm0_q tm1_q rwl rbl seg1 seg2 seg3 sae VDD VSS replica_path

* WIRE
* Metal3 and Metal2 runs at about 0.2 fF/um over a 64 um by 42 um core. The replica
* path's own wires are in its level, and the wordlines and the array's share of pch_n are drawn
* in its columns. The select lines run outside the columns, across the four groups.
Cwire_wl_en wl_en VSS 9f
Cwire_pch_n pch_n VSS 13f    ; from the timing block along the four column groups and to the replica column, about 64 um
Cwire_clk_int clk_int VSS 12f
Cwire_ren ren VSS 4f
Cwire_wen wen VSS 4f
Cwire_rsel_n0 rsel_n0 VSS 13f
Cwire_wsel0 wsel0 VSS 13f
Cwire_rsel_n1 rsel_n1 VSS 13f
Cwire_wsel1 wsel1 VSS 13f
Cwire_rsel_n2 rsel_n2 VSS 13f
Cwire_wsel2 wsel2 VSS 13f
Cwire_rsel_n3 rsel_n3 VSS 13f
Cwire_wsel3 wsel3 VSS 13f

* CAPTURED INPUTS
* The flip-flop bank sits beside the decoders, so the address runs are short. Data and TM
* cross the array's height to the write drivers and to the replica column's TM decode.
Cwire_a0_q a0_q VSS 3f
Cwire_a1_q a1_q VSS 3f
Cwire_a2_q a2_q VSS 3f
Cwire_a3_q a3_q VSS 3f
Cwire_a4_q a4_q VSS 3f
Cwire_a5_q a5_q VSS 3f
Cwire_d0_q d0_q VSS 9f
Cwire_d1_q d1_q VSS 9f
Cwire_d2_q d2_q VSS 9f
Cwire_d3_q d3_q VSS 9f
Cwire_tm0_q tm0_q VSS 9f
Cwire_tm1_q tm1_q VSS 9f
.ends khurep
