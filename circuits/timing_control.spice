* Access timing: internal clock, wordline enable, column enables and precharge
.subckt timing_control clk ce we sae clk_int wl_en ren wen rd pch_n vdd vss

* CLOCK BUFFER
Xcb_n clkb clk vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u      ; drives the output stage and the latch reset
Xcb_p clkb clk vdd vdd sg13_lv_pmos w=1.20u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u      ; balanced edges
Xci_n clk_int clkb vss vss sg13_lv_nmos w=2.00u l=0.13u ng=2 as=0.340p ad=0.170p ps=2.68u pd=1.34u  ; 14 flip-flops and 12 fF of wire
Xci_p clk_int clkb vdd vdd sg13_lv_pmos w=4.00u l=0.13u ng=2 as=0.680p ad=0.340p ps=4.68u pd=2.34u  ; balanced edges

* CAPTURED READ
Xweb_n web we vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u       ; one gate
Xweb_p web we vdd vdd sg13_lv_pmos w=0.50u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u       ; balanced edges
Xrdn_a rdn ce xrd vss sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.132p ad=0.204p ps=1.04u pd=1.88u       ; two in series
Xrdn_b xrd web vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.132p ps=1.88u pd=1.04u      ; two in series
Xrdp_a rdn ce vdd vdd sg13_lv_pmos w=0.50u l=0.13u ng=1 as=0.170p ad=0.085p ps=1.68u pd=0.84u       ; parallel pull-ups
Xrdp_b rdn web vdd vdd sg13_lv_pmos w=0.50u l=0.13u ng=1 as=0.170p ad=0.085p ps=1.68u pd=0.84u      ; parallel pull-ups
Xrd_n rd rdn vss vss sg13_lv_nmos w=0.80u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u        ; replica wordline driver, SAE gate and two local gates
Xrd_p rd rdn vdd vdd sg13_lv_pmos w=1.60u l=0.20u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u   ; off in standby, 0.2u long for leakage; rd settles well before wl_en

* DECODE TRACKING DELAY
* Long channels make this chain follow the flip-flop and decoder delay, which it must
* exceed at every corner so that no row other than the addressed one sees a glitch. With
* 0.35 um channels wl_en rises 0.18 ns after the row select at fast and 0.22 ns at sf, the
* closest corners, and 0.38 ns after it at slow.
Xd1_n d1 clk_int vss vss sg13_lv_nmos w=0.30u l=0.35u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; slow stage
Xd1_p d1 clk_int vdd vdd sg13_lv_pmos w=0.60u l=0.35u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u    ; slow stage
Xd2_n d2 d1 vss vss sg13_lv_nmos w=0.30u l=0.35u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u         ; slow stage
Xd2_p d2 d1 vdd vdd sg13_lv_pmos w=0.60u l=0.35u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u         ; slow stage
Xd3_n d3 d2 vss vss sg13_lv_nmos w=0.30u l=0.35u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u         ; slow stage
Xd3_p d3 d2 vdd vdd sg13_lv_pmos w=0.60u l=0.35u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u         ; slow stage
Xd4_n d4 d3 vss vss sg13_lv_nmos w=0.30u l=0.35u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u         ; slow stage
Xd4_p d4 d3 vdd vdd sg13_lv_pmos w=0.60u l=0.35u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u         ; slow stage
Xd5_n d5 d4 vss vss sg13_lv_nmos w=0.30u l=0.35u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u         ; slow stage
Xd5_p d5 d4 vdd vdd sg13_lv_pmos w=0.60u l=0.35u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u         ; slow stage
Xd6_n clk_d d5 vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u      ; sharp edge into the enable gate
Xd6_p clk_d d5 vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u      ; sharp edge into the enable gate

* READ DONE LATCH
* SAE sets it and a low clock clears it, so a read wordline stays off until CLK falls
* even if the replica bitline drifts back over the trip point while CLK is held high.
Xdr_n1 done clkb vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.051p ps=1.28u pd=0.64u    ; reset input
Xdr_n2 done done_n vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.051p ad=0.102p ps=0.64u pd=1.28u  ; loop input
Xdr_p1 xdr clkb vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.132p ps=1.88u pd=1.04u     ; two in series
Xdr_p2 done done_n xdr vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.132p ad=0.204p ps=1.04u pd=1.88u  ; two in series
Xds_n1 done_n sae vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.051p ps=1.28u pd=0.64u   ; set input
Xds_n2 done_n done vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.051p ad=0.102p ps=0.64u pd=1.28u  ; loop input
Xds_p1 xds sae vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.132p ps=1.88u pd=1.04u      ; two in series
Xds_p2 done_n done xds vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.132p ad=0.204p ps=1.04u pd=1.88u  ; two in series

* WORDLINE ENABLE
* The clock itself sits in the gate so that a write wordline ends at CLK fall.
Xen_n1 enn clk_d xe1 vss sg13_lv_nmos w=3.00u l=0.13u ng=2 as=0.510p ad=0.255p ps=3.68u pd=1.84u  ; four in series, latest input at the output
Xen_n2 xe1 clk_int xe2 vss sg13_lv_nmos w=3.00u l=0.13u ng=2 as=0.255p ad=0.255p ps=1.84u pd=1.84u  ; four in series
Xen_n3 xe2 ce xe3 vss sg13_lv_nmos w=3.00u l=0.13u ng=2 as=0.255p ad=0.255p ps=1.84u pd=1.84u       ; four in series
Xen_n4 xe3 done_n vss vss sg13_lv_nmos w=3.00u l=0.13u ng=2 as=0.255p ad=0.510p ps=1.84u pd=3.68u   ; four in series
Xen_p1 enn clk_int vdd vdd sg13_lv_pmos w=1.20u l=0.13u ng=1 as=0.408p ad=0.204p ps=3.08u pd=1.54u  ; parallel pull-ups
Xen_p2 enn clk_d vdd vdd sg13_lv_pmos w=1.20u l=0.13u ng=1 as=0.408p ad=0.204p ps=3.08u pd=1.54u    ; parallel pull-ups
Xen_p3 enn ce vdd vdd sg13_lv_pmos w=1.20u l=0.13u ng=1 as=0.408p ad=0.204p ps=3.08u pd=1.54u       ; parallel pull-ups
Xen_p4 enn done_n vdd vdd sg13_lv_pmos w=1.20u l=0.13u ng=1 as=0.408p ad=0.204p ps=3.08u pd=1.54u   ; parallel pull-ups
Xwe_n wl_en enn vss vss sg13_lv_nmos w=3.00u l=0.13u ng=2 as=0.510p ad=0.255p ps=3.68u pd=1.84u     ; 17 wordline drivers and 9 fF of wire
Xwe_p wl_en enn vdd vdd sg13_lv_pmos w=6.00u l=0.13u ng=2 as=1.020p ad=0.510p ps=6.68u pd=3.34u     ; balanced edges

* COLUMN ENABLES
Xrn_a renn wl_en xre vss sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.132p ad=0.204p ps=1.04u pd=1.88u    ; two in series
Xrn_b xre rd vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.132p ps=1.88u pd=1.04u        ; two in series
Xrp_a renn wl_en vdd vdd sg13_lv_pmos w=0.50u l=0.13u ng=1 as=0.170p ad=0.085p ps=1.68u pd=0.84u    ; parallel pull-ups
Xrp_b renn rd vdd vdd sg13_lv_pmos w=0.50u l=0.13u ng=1 as=0.170p ad=0.085p ps=1.68u pd=0.84u       ; parallel pull-ups
Xro_n ren renn vss vss sg13_lv_nmos w=0.80u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u      ; four decode gates and 4 fF of wire
Xro_p ren renn vdd vdd sg13_lv_pmos w=1.60u l=0.20u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u   ; off in standby, 0.2u long for leakage; the mux opens long before sae
Xwn_a wenn wl_en xwe vss sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.132p ad=0.204p ps=1.04u pd=1.88u    ; two in series
Xwn_b xwe we vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.132p ps=1.88u pd=1.04u        ; two in series
Xwp_a wenn wl_en vdd vdd sg13_lv_pmos w=0.50u l=0.13u ng=1 as=0.170p ad=0.085p ps=1.68u pd=0.84u    ; parallel pull-ups
Xwp_b wenn we vdd vdd sg13_lv_pmos w=0.50u l=0.13u ng=1 as=0.170p ad=0.085p ps=1.68u pd=0.84u       ; parallel pull-ups
Xwo_n wen wenn vss vss sg13_lv_nmos w=1.20u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u      ; four decode gates, four write drivers and wire
Xwo_p wen wenn vdd vdd sg13_lv_pmos w=2.40u l=0.20u ng=2 as=0.408p ad=0.204p ps=3.08u pd=1.54u   ; off in standby, 0.2u long for leakage; the write has the whole wordline

* WORDLINE RELEASE DELAY
* Precharge must wait until the far end of every wordline is low, so wl_en is
* delayed by about one wordline driver before it may release pch_n.
Xr1_n r1 wl_en vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u      ; delay stage
Xr1_p r1 wl_en vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u      ; delay stage
Xr2_n r2 r1 vss vss sg13_lv_nmos w=0.30u l=0.30u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u         ; slow stage
Xr2_p r2 r1 vdd vdd sg13_lv_pmos w=0.60u l=0.30u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u         ; slow stage
Xr3_n r3 r2 vss vss sg13_lv_nmos w=0.30u l=0.30u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u         ; slow stage
Xr3_p r3 r2 vdd vdd sg13_lv_pmos w=0.60u l=0.30u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u         ; slow stage
Xr4_n wl_en_d r3 vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; delay stage
Xr4_p wl_en_d r3 vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u    ; delay stage

* PRECHARGE
* Off from every CLK rise, on again once CLK is low and the wordlines have fallen.
Xpn_a pchi clk_int vss vss sg13_lv_nmos w=0.40u l=0.13u ng=1 as=0.136p ad=0.068p ps=1.48u pd=0.74u  ; parallel pull-downs
Xpn_b pchi wl_en_d vss vss sg13_lv_nmos w=0.40u l=0.13u ng=1 as=0.068p ad=0.136p ps=0.74u pd=1.48u  ; parallel pull-downs
Xpp_a xpc clk_int vdd vdd sg13_lv_pmos w=1.60u l=0.13u ng=1 as=0.544p ad=0.352p ps=3.88u pd=2.04u    ; two in series
Xpp_b pchi wl_en_d xpc vdd sg13_lv_pmos w=1.60u l=0.13u ng=1 as=0.352p ad=0.544p ps=2.04u pd=3.88u   ; two in series
Xpo_n pch_n pchi vss vss sg13_lv_nmos w=2.00u l=0.13u ng=2 as=0.340p ad=0.170p ps=2.68u pd=1.34u     ; 20 precharge cells, the replica and 15 fF of wire
Xpo_p pch_n pchi vdd vdd sg13_lv_pmos w=4.00u l=0.20u ng=2 as=0.680p ad=0.340p ps=4.68u pd=2.34u   ; off in standby, 0.2u long for leakage; precharge ends well before wl_en
.ends timing_control
