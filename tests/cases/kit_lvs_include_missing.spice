* Leaf whose include is absent
.include kit_lvs_include_absent.spice
.subckt top a vdd vss
Xchild a vdd vss child
.ends top
