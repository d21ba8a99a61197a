* One column of the array: sixteen cells on a bitline pair, a tie row, and at the lower edge the
* precharge with its equalizer and the column's read and write pass pairs, at the cell's pitch.
* This is the drawn leaf; layout/draw_column.py draws it and the array places sixteen of it.
.include bitcell.spice
.include precharge.spice
.include column_mux.spice

.subckt column bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_n rsel_n wsel rd rdb wr wrb vdd vss

* CELLS
* Cell r sits on wordline r, counted up from the precharge. The bodies are on the nets behind
* the tie row, as the kit's LVS deck extracts them.
Xcell0 bl blb wl0 vdd vss well sub bitcell
Xcell1 bl blb wl1 vdd vss well sub bitcell
Xcell2 bl blb wl2 vdd vss well sub bitcell
Xcell3 bl blb wl3 vdd vss well sub bitcell
Xcell4 bl blb wl4 vdd vss well sub bitcell
Xcell5 bl blb wl5 vdd vss well sub bitcell
Xcell6 bl blb wl6 vdd vss well sub bitcell
Xcell7 bl blb wl7 vdd vss well sub bitcell
Xcell8 bl blb wl8 vdd vss well sub bitcell
Xcell9 bl blb wl9 vdd vss well sub bitcell
Xcell10 bl blb wl10 vdd vss well sub bitcell
Xcell11 bl blb wl11 vdd vss well sub bitcell
Xcell12 bl blb wl12 vdd vss well sub bitcell
Xcell13 bl blb wl13 vdd vss well sub bitcell
Xcell14 bl blb wl14 vdd vss well sub bitcell
Xcell15 bl blb wl15 vdd vss well sub bitcell

* PRECHARGE AND PASS PAIRS
Xpch bl blb pch_n vdd vss well precharge
Xmux bl blb rd rdb wr wrb rsel_n wsel vdd vss well sub column_mux

* TIE ROW
* One ptap1 and one ntap1 in a row between cells 5 and 6, which keeps every diffusion of the
* column within 20 um of them. The kit's LVS deck extracts each as a resistor from its rail to
* the substrate or well behind it. R is the kit's value for the drawn size.
Xptap vss sub ptap1 R=435.6 w=0.5u l=0.5u
Xntap vdd well ntap1 R=196.0 w=1u l=1u
.ends column
