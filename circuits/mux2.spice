* Two-input multiplexer, AND-OR-invert and inverter
.subckt mux2 a b s y vdd vss

* SELECT COMPLEMENT
Xsbn sb s vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u   ; drives two gates
Xsbp sb s vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; balanced edges

* AND-OR-INVERT
Xna yb sb xa vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.11p pd=1.68u ps=1.44u   ; two in series, sized up
Xnb xa a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.11p as=0.17p pd=1.44u ps=1.68u   ; two in series, sized up
Xnc yb s xb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.11p pd=1.68u ps=1.44u   ; two in series, sized up
Xnd xb b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.11p as=0.17p pd=1.44u ps=1.68u   ; two in series, sized up
Xpa xp sb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.17p as=0.17p pd=2.34u ps=2.34u   ; two in series, sized up
Xpb xp a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.17p as=0.17p pd=2.34u ps=2.34u   ; two in series, sized up
Xpc yb s xp vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.17p as=0.17p pd=2.34u ps=2.34u   ; two in series, sized up
Xpd yb b xp vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.17p as=0.17p pd=2.34u ps=2.34u   ; two in series, sized up

* OUTPUT
Xyn y yb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; drives a flip-flop input and wire
Xyp y yb vdd vdd sg13_lv_pmos w=1u l=0.2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; off in standby with the inputs low, 0.2u long for leakage; D has half a period of setup
.ends mux2
