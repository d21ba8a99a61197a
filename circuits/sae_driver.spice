* Sense-amplifier enable driver on the replica bitline
.subckt sae_driver rbl rd sae vdd vss

* TRIP INVERTER
* The trip is set a little above vdd/2 (0.66 V at typ), so the inverter switches early on the
* slow rbl ramp and the driver's delay depends less on the ramp.
Xtn rbl_low rbl vss sub sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; sets the trip against tp
Xtp rbl_low rbl vdd well sg13_lv_pmos w=2.40u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u   ; four times tn for a trip near 0.55 vdd

* READ GATE
Xgn0 sae_n rbl_low xg sub sg13_lv_nmos w=1.00u l=0.13u ng=1 as=0.170p ad=0.340p ps=1.34u pd=2.68u   ; low trip, so a small rise of rbl_low fires it
Xgn1 xg rd vss sub sg13_lv_nmos w=1.00u l=0.13u ng=1 as=0.340p ad=0.170p ps=2.68u pd=1.34u   ; series with gn0
Xgp0 sae_n rbl_low vdd well sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.051p ps=1.28u pd=0.64u   ; weak, only restores between reads
Xgp1 sae_n rd vdd well sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.051p ps=1.28u pd=0.64u   ; drain shared with gp0

* OUTPUT STAGE
Xon sae sae_n vss sub sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; resets sae, weak for a high trip
Xop sae sae_n vdd well sg13_lv_pmos w=4.00u l=0.13u ng=2 as=1.360p ad=0.680p ps=9.36u pd=4.68u   ; four amplifier tails and 13 fF of wire

* TAPS
* The kit's LVS deck extracts each tap as a resistor from its rail to the substrate or well
* behind it, so the bodies sit on sub and well. R is the kit's value for the drawn size.
Xptap vss sub ptap1 R=435.6 w=0.5u l=0.5u
Xntap vdd well ntap1 R=196.0 w=1u l=1u
.ends sae_driver
