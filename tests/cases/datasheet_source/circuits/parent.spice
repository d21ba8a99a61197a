* Parent level holding a drawn cell
.subckt parent a b vdd vss
Xsense a b sae outp outn vdd vss
+ sense_amp
Xinv a b vdd vss leaf
.ends parent
