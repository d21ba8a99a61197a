* Column decoder, 2 to 4, read and write selects
.subckt col_decoder a0 a1 ren wen rsel_n0 rsel_n1 rsel_n2 rsel_n3 wsel0 wsel1 wsel2 wsel3 vdd vss

* ADDRESS COMPLEMENTS
Xa0bn a0b a0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u   ; drives two decode gates
Xa0bp a0b a0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u   ; balanced edges
Xa1bn a1b a1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u   ; drives two decode gates
Xa1bp a1b a1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u   ; balanced edges

* COLUMN MATCH
Xm0na match0 a0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.051p as=0.102p pd=0.94u ps=1.28u   ; parallel pull-downs
Xm0nb match0 a1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.051p as=0.102p pd=0.94u ps=1.28u   ; parallel pull-downs
Xm0pa match0 a0 m0x vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.176p pd=2.28u ps=2.04u   ; two in series, drives two gates
Xm0pb m0x a1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.176p as=0.272p pd=2.04u ps=2.28u   ; two in series, drives two gates
Xm1na match1 a0b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.051p as=0.102p pd=0.94u ps=1.28u   ; parallel pull-downs
Xm1nb match1 a1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.051p as=0.102p pd=0.94u ps=1.28u   ; parallel pull-downs
Xm1pa match1 a0b m1x vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.176p pd=2.28u ps=2.04u   ; two in series, drives two gates
Xm1pb m1x a1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.176p as=0.272p pd=2.04u ps=2.28u   ; two in series, drives two gates
Xm2na match2 a0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.051p as=0.102p pd=0.94u ps=1.28u   ; parallel pull-downs
Xm2nb match2 a1b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.051p as=0.102p pd=0.94u ps=1.28u   ; parallel pull-downs
Xm2pa match2 a0 m2x vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.176p pd=2.28u ps=2.04u   ; two in series, drives two gates
Xm2pb m2x a1b vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.176p as=0.272p pd=2.04u ps=2.28u   ; two in series, drives two gates
Xm3na match3 a0b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.051p as=0.102p pd=0.94u ps=1.28u   ; parallel pull-downs
Xm3nb match3 a1b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.051p as=0.102p pd=0.94u ps=1.28u   ; parallel pull-downs
Xm3pa match3 a0b m3x vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.176p pd=2.28u ps=2.04u   ; two in series, drives two gates
Xm3pb m3x a1b vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.176p as=0.272p pd=2.04u ps=2.28u   ; two in series, drives two gates

* READ SELECT, ACTIVE LOW
Xr0na rsel_n0 ren r0x vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.22p pd=2.68u ps=2.44u   ; ren arrives last; four read-mux gates and wire
Xr0nb r0x match0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.22p as=0.34p pd=2.44u ps=2.68u   ; ren arrives last; four read-mux gates and wire
Xr0pa rsel_n0 ren vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.136p as=0.272p pd=1.94u ps=2.28u   ; four read-mux gates and wire
Xr0pb rsel_n0 match0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.136p as=0.272p pd=1.94u ps=2.28u   ; four read-mux gates and wire
Xr1na rsel_n1 ren r1x vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.22p pd=2.68u ps=2.44u   ; ren arrives last; four read-mux gates and wire
Xr1nb r1x match1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.22p as=0.34p pd=2.44u ps=2.68u   ; ren arrives last; four read-mux gates and wire
Xr1pa rsel_n1 ren vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.136p as=0.272p pd=1.94u ps=2.28u   ; four read-mux gates and wire
Xr1pb rsel_n1 match1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.136p as=0.272p pd=1.94u ps=2.28u   ; four read-mux gates and wire
Xr2na rsel_n2 ren r2x vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.22p pd=2.68u ps=2.44u   ; ren arrives last; four read-mux gates and wire
Xr2nb r2x match2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.22p as=0.34p pd=2.44u ps=2.68u   ; ren arrives last; four read-mux gates and wire
Xr2pa rsel_n2 ren vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.136p as=0.272p pd=1.94u ps=2.28u   ; four read-mux gates and wire
Xr2pb rsel_n2 match2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.136p as=0.272p pd=1.94u ps=2.28u   ; four read-mux gates and wire
Xr3na rsel_n3 ren r3x vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.22p pd=2.68u ps=2.44u   ; ren arrives last; four read-mux gates and wire
Xr3nb r3x match3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.22p as=0.34p pd=2.44u ps=2.68u   ; ren arrives last; four read-mux gates and wire
Xr3pa rsel_n3 ren vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.136p as=0.272p pd=1.94u ps=2.28u   ; four read-mux gates and wire
Xr3pb rsel_n3 match3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.136p as=0.272p pd=1.94u ps=2.28u   ; four read-mux gates and wire

* WRITE SELECT
Xw0na wselb0 wen w0x vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.132p pd=1.88u ps=1.64u   ; wen arrives last, so it sits at the output
Xw0nb w0x match0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.132p as=0.204p pd=1.64u ps=1.88u   ; wen arrives last, so it sits at the output
Xw0pa wselb0 wen vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.102p as=0.204p pd=1.54u ps=1.88u   ; parallel pull-ups
Xw0pb wselb0 match0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.102p as=0.204p pd=1.54u ps=1.88u   ; parallel pull-ups
Xw0on wsel0 wselb0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; eight write-mux gates and wire
Xw0op wsel0 wselb0 vdd vdd sg13_lv_pmos w=2u l=0.20u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; off in standby, 0.2u long for leakage; the write has the whole wordline
Xw1na wselb1 wen w1x vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.132p pd=1.88u ps=1.64u   ; wen arrives last, so it sits at the output
Xw1nb w1x match1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.132p as=0.204p pd=1.64u ps=1.88u   ; wen arrives last, so it sits at the output
Xw1pa wselb1 wen vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.102p as=0.204p pd=1.54u ps=1.88u   ; parallel pull-ups
Xw1pb wselb1 match1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.102p as=0.204p pd=1.54u ps=1.88u   ; parallel pull-ups
Xw1on wsel1 wselb1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; eight write-mux gates and wire
Xw1op wsel1 wselb1 vdd vdd sg13_lv_pmos w=2u l=0.20u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; off in standby, 0.2u long for leakage; the write has the whole wordline
Xw2na wselb2 wen w2x vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.132p pd=1.88u ps=1.64u   ; wen arrives last, so it sits at the output
Xw2nb w2x match2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.132p as=0.204p pd=1.64u ps=1.88u   ; wen arrives last, so it sits at the output
Xw2pa wselb2 wen vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.102p as=0.204p pd=1.54u ps=1.88u   ; parallel pull-ups
Xw2pb wselb2 match2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.102p as=0.204p pd=1.54u ps=1.88u   ; parallel pull-ups
Xw2on wsel2 wselb2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; eight write-mux gates and wire
Xw2op wsel2 wselb2 vdd vdd sg13_lv_pmos w=2u l=0.20u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; off in standby, 0.2u long for leakage; the write has the whole wordline
Xw3na wselb3 wen w3x vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.132p pd=1.88u ps=1.64u   ; wen arrives last, so it sits at the output
Xw3nb w3x match3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.132p as=0.204p pd=1.64u ps=1.88u   ; wen arrives last, so it sits at the output
Xw3pa wselb3 wen vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.102p as=0.204p pd=1.54u ps=1.88u   ; parallel pull-ups
Xw3pb wselb3 match3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.102p as=0.204p pd=1.54u ps=1.88u   ; parallel pull-ups
Xw3on wsel3 wselb3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; eight write-mux gates and wire
Xw3op wsel3 wselb3 vdd vdd sg13_lv_pmos w=2u l=0.20u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; off in standby, 0.2u long for leakage; the write has the whole wordline
.ends col_decoder
