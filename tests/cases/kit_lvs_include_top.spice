* Leaf that includes a child file twice and a second file that includes it again
.include kit_lvs_include_child.spice
.include "kit_lvs_include_child.spice"
.include kit_lvs_include_middle.spice
.subckt top in out vdd vss
Xchild in out vdd vss child
Xtap vss sub ptap1 R=435.6 w=0.5u l=0.5u
.ends top
