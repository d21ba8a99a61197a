Deck with a missing include
.include circuits/nothing.spice
Xp a b vdd vss parent
.end
