* Static master-slave flip-flop, rising edge
.subckt dff d clk q qn vdd vss

* LOCAL CLOCK
Xn1 clkb clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u   ; drives four transmission gates
Xp1 clkb clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; balanced edges against n1
Xn2 clki clkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u   ; drives four transmission gates
Xp2 clki clkb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; balanced edges against n2

* MASTER, TRANSPARENT WHILE CLK LOW
Xn3 d clkb m1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.051p pd=1.28u ps=0.94u   ; input gate, fast setup
Xp3 d clki m1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.051p pd=1.28u ps=0.94u   ; passes a full high
Xn4 m2 m1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.051p as=0.102p pd=0.94u ps=1.28u   ; drives the slave gate
Xp4 m2 m1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.085p as=0.17p pd=1.34u ps=1.68u   ; balanced edges against n4
Xn5 mf m2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.026p as=0.051p pd=0.64u ps=0.98u   ; keeper, minimum
Xp5 mf m2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.026p as=0.051p pd=0.64u ps=0.98u   ; keeper, minimum
Xn6 mf clki m1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.026p as=0.026p pd=0.64u ps=0.64u   ; keeper gate, open while clk high
Xp6 mf clkb m1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.026p as=0.026p pd=0.64u ps=0.64u   ; keeper gate, open while clk high

* SLAVE, TRANSPARENT WHILE CLK HIGH
Xn7 m2 clki s1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.94u ps=0.94u   ; slave gate, sets clock to q
Xp7 m2 clkb s1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.94u ps=0.94u   ; passes a full high
Xn8 s2 s1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.051p as=0.102p pd=0.94u ps=1.28u   ; loop inverter
Xp8 s2 s1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.085p as=0.17p pd=1.34u ps=1.68u   ; balanced edges against n8
Xn9 sf s2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.026p as=0.051p pd=0.64u ps=0.98u   ; keeper, minimum
Xp9 sf s2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.026p as=0.051p pd=0.64u ps=0.98u   ; keeper, minimum
Xn10 sf clkb s1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.026p as=0.026p pd=0.64u ps=0.64u   ; keeper gate, open while clk low
Xp10 sf clki s1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.026p as=0.026p pd=0.64u ps=0.64u   ; keeper gate, open while clk low

* OUTPUTS
Xn11 q s1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; drives a predecoder and wire
Xp11 q s1 vdd vdd sg13_lv_pmos w=1u l=0.2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; off in standby with q low, 0.2u long for leakage
Xn12 qn s2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u   ; qn has no load in the macro, minimum for leakage
Xp12 qn s2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u   ; minimum, as n12
.ends dff
