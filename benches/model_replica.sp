Khurep replica path for the model: replica bitline and enable at each TM setting
.include circuits/replica_path.spice

.param code=0

Vdd vdd 0 {vdd}
Vss vss 0 0

* SENSE AMPLIFIERS
* The four amplifiers that sae fires, with a full-swing input. Only their tails and precharge
* gates load sae.
Xsense0 vdd vss sae outp0 outn0 vdd vss sense_amp
Xsense1 vdd vss sae outp1 outn1 vdd vss sense_amp
Xsense2 vdd vss sae outp2 outn2 vdd vss sense_amp
Xsense3 vdd vss sae outp3 outn3 vdd vss sense_amp

* STIMULUS
* The TM inputs are steady from the start, and the segments are precharged before the
* replica wordline rises.
Vtm0 tm0_src 0 {vdd * (code - 2 * floor(code / 2))}
Vtm1 tm1_src 0 {vdd * floor(code / 2)}
Vhigh high_src 0 {vdd}
Vpch pch_src 0 pwl(0 0 1.0n 0 1.1n {vdd})
Vrwl_en rwl_en_src 0 pwl(0 0 1.2n 0 1.3n {vdd})
Xbuf_tm0 tm0 tm0_src vdd vss sg13g2_buf_1
Xbuf_tm1 tm1 tm1_src vdd vss sg13g2_buf_1
Xbuf_high high high_src vdd vss sg13g2_buf_1
Xbuf_pch pch_n pch_src vdd vss sg13g2_buf_4
Xbuf_rwl_en rwl_en rwl_en_src vdd vss sg13g2_buf_1
Cwire_pch_n pch_n vss 15f

* REPLICA PATH
Xreplica_path high rwl_en pch_n tm0 tm1 rwl rbl seg1 seg2 seg3 sae vdd vss replica_path
.ic v(rbl)={vdd} v(seg1)={vdd} v(seg2)={vdd} v(seg3)={vdd}
.csparam half={vdd/2}
.csparam supply={vdd}

.control
set num_threads=1
save rwl rbl sae

* TM 00
* Later settings are set by alter on the TM sources, because alterparam and reset parse the kit's
* models again before every run.
tran 20p 4.5n
meas tran rbl0 trig v(rwl) val=$&half rise=1 targ v(rbl) val=$&half fall=1
meas tran sae0 trig v(rwl) val=$&half rise=1 targ v(sae) val=$&half rise=1
let rbl_tm0_ps = rbl0 * 1e12
let sae_tm0_ps = sae0 * 1e12
print rbl_tm0_ps sae_tm0_ps

* TM 01
alter vtm0 dc = $&supply
alter vtm1 dc = 0
tran 20p 4.5n
meas tran rbl1 trig v(rwl) val=$&half rise=1 targ v(rbl) val=$&half fall=1
meas tran sae1 trig v(rwl) val=$&half rise=1 targ v(sae) val=$&half rise=1
let rbl_tm1_ps = rbl1 * 1e12
let sae_tm1_ps = sae1 * 1e12
print rbl_tm1_ps sae_tm1_ps

* TM 10
alter vtm0 dc = 0
alter vtm1 dc = $&supply
tran 20p 4.5n
meas tran rbl2 trig v(rwl) val=$&half rise=1 targ v(rbl) val=$&half fall=1
meas tran sae2 trig v(rwl) val=$&half rise=1 targ v(sae) val=$&half rise=1
let rbl_tm2_ps = rbl2 * 1e12
let sae_tm2_ps = sae2 * 1e12
print rbl_tm2_ps sae_tm2_ps

* TM 11
alter vtm0 dc = $&supply
alter vtm1 dc = $&supply
tran 20p 4.5n
meas tran rbl3 trig v(rwl) val=$&half rise=1 targ v(rbl) val=$&half fall=1
meas tran sae3 trig v(rwl) val=$&half rise=1 targ v(sae) val=$&half rise=1
let rbl_tm3_ps = rbl3 * 1e12
let sae_tm3_ps = sae3 * 1e12
print rbl_tm3_ps sae_tm3_ps
.endc

.end
