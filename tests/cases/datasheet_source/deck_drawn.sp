Deck through an included parent
.include circuits/parent.spice
Xp a b vdd vss parent
.end
