* Wordline driver, select gated by the wordline enable
.subckt wl_driver sel wl_en wl vdd vss

* GATE
Xgna wlb wl_en gx vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.22p pd=2.68u ps=2.44u   ; wl_en arrives last, so it sits at the output
Xgnb gx sel vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.22p as=0.34p pd=2.44u ps=2.68u   ; wl_en arrives last, so it sits at the output
Xgpa wlb wl_en vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.136p as=0.272p pd=1.94u ps=2.28u   ; ends the row, narrow to keep 17 gates off wl_en
Xgpb wlb sel vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.136p as=0.272p pd=1.94u ps=2.28u   ; matched to gpa

* OUTPUT STAGE
* The pull-up is off in standby in every row, so its width is the driver's leakage. At 0.2 um
* it leaks about a quarter of a minimum-length device at fast and 105 C.
Xon wl wlb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; ends the row quickly after sae
Xop wl wlb vdd vdd sg13_lv_pmos w=3.6u l=0.2u ng=2 ad=0.612p as=1.224p pd=4.28u ps=8.56u   ; 32 short pass gates and the drawn row's 22.5 fF, half again the 13 fF estimate it had
.ends wl_driver
