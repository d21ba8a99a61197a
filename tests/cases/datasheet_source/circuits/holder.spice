* Library cell that holds a drawn cell
.subckt holder a y vdd vss
Xdriver a y vdd vss sae_driver
.ends holder
