* Leaf with an include that names no file
.include
.subckt top a
.ends top
