* Two-block group for the leakage budget tests
.subckt group bl blb pch_n sae q vdd vss
Xpch bl blb pch_n vdd vss precharge   ; precharge block
Xsense bl blb sae q qb
+ vdd vss sense_amp
Cwire_q q vss 3f
.ends group

.subckt stray a vdd vss
Xodd a vdd vss inverter
.ends stray
