Deck through a library cell
Xh a y vdd vss holder
.end
