* Sense-amplifier output latch and Q driver
.subckt output_latch outp outn q vdd vss

* SET SIDE, STATE = NAND(OUTN, STATE_B)
Xset_n1 state state_b set_stack vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.102p pd=1.88u ps=1.54u   ; stack of two, twice the inverter width
Xset_n2 set_stack outn vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.102p as=0.204p pd=1.54u ps=1.88u   ; at the bottom, so its load does not follow the state
Xset_p1 state outn vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.17p as=0.34p pd=2.34u ps=2.68u   ; first gate of a read of 1, drain shared with set_p2
Xset_p2 state state_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.085p as=0.17p pd=1.34u ps=1.68u   ; drain shared with set_p1

* RESET SIDE, STATE_B = NAND(OUTP, STATE)
Xreset_n1 state_b state reset_stack vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.204p pd=3.08u ps=2.74u   ; second gate of a read of 1, drives the Q driver
Xreset_n2 reset_stack outp vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.204p as=0.408p pd=2.74u ps=3.08u   ; at the bottom, so its load does not follow the state
Xreset_p1 state_b outp vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.17p as=0.34p pd=2.34u ps=2.68u   ; first gate of a read of 0, drain shared with reset_p2
Xreset_p2 state_b state vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.085p as=0.17p pd=1.34u ps=1.68u   ; drain shared with reset_p1

* LOAD BALANCE
* The reset side is twice as wide for a fast read of 1, which leaves outp with more gate than
* outn and gave the drawn amplifier about -11 mV of offset in favour of a read of 1. A dummy
* gate on outn takes it to within 1.1 mV at the five corners.
Xbalance_n vss outn vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u   ; sized on the extracted amplifier, no mismatch

* Q DRIVER
* A read of 1 reaches q through both NAND gates and a read of 0 through one, so rising q is the
* later edge.
Xdrive_n q state_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u   ; 90 ps edges into 22 fF at typ, 150 ps at slow
Xdrive_p q state_b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u   ; twice the n width for even edges
.ends output_latch
