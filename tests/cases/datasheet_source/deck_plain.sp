Deck without a drawn cell
* Xs a b sae outp outn vdd vss sense_amp
Xl a y vdd vss leaf ; sense_amp in a comment
Xc bl blb wl vdd vss bitcell
.end
