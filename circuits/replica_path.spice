* Replica path: replica wordline, replica column, enable driver and their wire loads
.subckt replica_path rd wl_en pch_n tm0 tm1 rwl rbl seg1 seg2 seg3 sae vdd vss

* REPLICA WORDLINE
* A row's own driver with a row's load: 16 pass gates turned on (two replica cells and 14
* halves holding zero) and 16 held off.
Xrwl rd wl_en rwl vdd vss wl_driver
Xrload_zero0 vdd rload_zero0 rwl vss vdd vss bitcell_half
Xrload_zero1 vdd rload_zero1 rwl vss vdd vss bitcell_half
Xrload_zero2 vdd rload_zero2 rwl vss vdd vss bitcell_half
Xrload_zero3 vdd rload_zero3 rwl vss vdd vss bitcell_half
Xrload_zero4 vdd rload_zero4 rwl vss vdd vss bitcell_half
Xrload_zero5 vdd rload_zero5 rwl vss vdd vss bitcell_half
Xrload_zero6 vdd rload_zero6 rwl vss vdd vss bitcell_half
Xrload_zero7 vdd rload_zero7 rwl vss vdd vss bitcell_half
Xrload_zero8 vdd rload_zero8 rwl vss vdd vss bitcell_half
Xrload_zero9 vdd rload_zero9 rwl vss vdd vss bitcell_half
Xrload_zero10 vdd rload_zero10 rwl vss vdd vss bitcell_half
Xrload_zero11 vdd rload_zero11 rwl vss vdd vss bitcell_half
Xrload_zero12 vdd rload_zero12 rwl vss vdd vss bitcell_half
Xrload_zero13 vdd rload_zero13 rwl vss vdd vss bitcell_half
Xrload_one0 vss rload_one0 rwl vdd vdd vss bitcell_half
Xrload_one1 vss rload_one1 rwl vdd vdd vss bitcell_half
Xrload_one2 vss rload_one2 rwl vdd vdd vss bitcell_half
Xrload_one3 vss rload_one3 rwl vdd vdd vss bitcell_half
Xrload_one4 vss rload_one4 rwl vdd vdd vss bitcell_half
Xrload_one5 vss rload_one5 rwl vdd vdd vss bitcell_half
Xrload_one6 vss rload_one6 rwl vdd vdd vss bitcell_half
Xrload_one7 vss rload_one7 rwl vdd vdd vss bitcell_half
Xrload_one8 vss rload_one8 rwl vdd vdd vss bitcell_half
Xrload_one9 vss rload_one9 rwl vdd vdd vss bitcell_half
Xrload_one10 vss rload_one10 rwl vdd vdd vss bitcell_half
Xrload_one11 vss rload_one11 rwl vdd vdd vss bitcell_half
Xrload_one12 vss rload_one12 rwl vdd vdd vss bitcell_half
Xrload_one13 vss rload_one13 rwl vdd vdd vss bitcell_half
Xrload_one14 vss rload_one14 rwl vdd vdd vss bitcell_half
Xrload_one15 vss rload_one15 rwl vdd vdd vss bitcell_half

* REPLICA COLUMN AND ENABLE
* The four sense amplifiers that sae fires are not here. Each level that uses this path
* places them where they stand.
Xreplica rwl rbl seg1 seg2 seg3 tm0 tm1 pch_n vdd vss replica_column
Xsae rbl rd sae vdd vss sae_driver

* WIRE
* Routes between cells, Metal2 and Metal3 at about 0.2 fF/um. The wire of rbl and of the
* segments is drawn inside the replica column and comes with its extracted netlist.
Cwire_rwl rwl vss 22.5f    ; a row's drawn wire, sixteen columns at 1.405 fF, so that its edge follows a row's
Cwire_sae sae vss 13f    ; between cells, enable line over the four bits
.ends replica_path
