* First file of an include cycle
.include kit_lvs_include_cycle_b.spice
.subckt first a
.ends first
