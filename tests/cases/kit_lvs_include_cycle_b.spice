* Second file of an include cycle
.include kit_lvs_include_cycle_a.spice
.subckt second a
.ends second
