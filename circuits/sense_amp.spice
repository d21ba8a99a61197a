* Latch-type sense amplifier
.subckt sense_amp inp inn sae outp outn vdd vss

* INPUT PAIR
* Each side is two fingers so that the pair can be drawn common-centroid. Every finger keeps
* its own drain and shares its source with a finger of the other side.
Xinp1 drain_p inp tail sub sg13_lv_nmos w=2u l=0.3u ng=1 ad=0.68p as=0.34p pd=4.68u ps=4.34u   ; 1.2 um2 a side for about 4.6 mV of the offset
Xinn1 drain_n inn tail sub sg13_lv_nmos w=2u l=0.3u ng=1 ad=0.68p as=0.34p pd=4.68u ps=4.34u   ; 1.2 um2 a side for about 4.6 mV of the offset
Xinn2 drain_n inn tail sub sg13_lv_nmos w=2u l=0.3u ng=1 ad=0.68p as=0.34p pd=4.68u ps=4.34u   ; 1.2 um2 a side for about 4.6 mV of the offset
Xinp2 drain_p inp tail sub sg13_lv_nmos w=2u l=0.3u ng=1 ad=0.68p as=0.34p pd=4.68u ps=4.34u   ; 1.2 um2 a side for about 4.6 mV of the offset

* TAIL
Xtail tail sae vss sub sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; resolves 90 mV in about 170 ps at slow

* CROSS-COUPLED INVERTERS
* The n devices reach the input almost one to one, because the pair drains are nearly
* discharged when they turn on. Their area is therefore close to the input pair's.
Xlatch_nn outn outp drain_p sub sg13_lv_nmos w=3.2u l=0.3u ng=1 ad=1.088p as=1.088p pd=7.08u ps=7.08u   ; wide for regeneration, area for matching
Xlatch_np outp outn drain_n sub sg13_lv_nmos w=3.2u l=0.3u ng=1 ad=1.088p as=1.088p pd=7.08u ps=7.08u   ; wide for regeneration, area for matching
Xlatch_pn outn outp vdd well sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.17p as=0.17p pd=2.34u ps=2.34u   ; turns on late, so its offset counts a quarter
Xlatch_pp outp outn vdd well sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.17p as=0.17p pd=2.34u ps=2.34u   ; turns on late, so its offset counts a quarter

* PRECHARGE WHILE SAE LOW
Xpre_outp outp sae vdd well sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.085p as=0.17p pd=1.34u ps=1.68u   ; drain shared with the latch p device
Xpre_outn outn sae vdd well sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.085p as=0.17p pd=1.34u ps=1.68u   ; drain shared with the latch p device
Xpre_dp drain_p sae vdd well sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; clears the pair drains between reads
Xpre_dn drain_n sae vdd well sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; clears the pair drains between reads

* DUMMIES
* One on each side of the input pair, drawn with all three terminals on vss. The kit's LVS
* deck keeps shorted devices, so the schematic carries them too.
Xdummy0 vss vss vss sub sg13_lv_nmos w=2u l=0.3u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xdummy1 vss vss vss sub sg13_lv_nmos w=2u l=0.3u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* TAPS
* The kit's LVS deck extracts each tap as a resistor from its rail to the substrate or well
* behind it, so the bodies sit on sub and well. R is the kit's value for the drawn size.
Xptap0 vss sub ptap1 R=435.6 w=0.5u l=0.5u
Xptap1 vss sub ptap1 R=435.6 w=0.5u l=0.5u
Xntap0 vdd well ntap1 R=196.0 w=1u l=1u
Xntap1 vdd well ntap1 R=196.0 w=1u l=1u
.ends sense_amp
