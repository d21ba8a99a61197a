Khurep replica path at TM 00 to 11 on the drawn replica column
.include circuits/replica_path.spice
.include circuits/wl_driver.spice
.include circuits/bitcell_half.spice

Vdd vdd 0 {vdd}
Vss vss 0 0

* SENSE AMPLIFIERS
* Only their tails and precharge gates load sae, so their inputs sit at the rails.
Xsense0 vdd vss sae outp0 outn0 vdd vss sense_amp
Xsense1 vdd vss sae outp1 outn1 vdd vss sense_amp
Xsense2 vdd vss sae outp2 outn2 vdd vss sense_amp
Xsense3 vdd vss sae outp3 outn3 vdd vss sense_amp

* STIMULUS
* TM is set before precharge ends, and the replica wordline rises 0.2 ns after it.
.param code=0
Vtm0 tm0_src 0 {vdd * (code - 2 * floor(code / 2))}
Vtm1 tm1_src 0 {vdd * floor(code / 2)}
Vhigh high_src 0 {vdd}
Vpch pch_src 0 pwl(0 0 1.6n 0 1.7n {vdd})
Vrwl_en rwl_en_src 0 pwl(0 0 1.8n 0 1.9n {vdd})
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

.control
set num_threads=1
save rwl rbl sae

* TM 00
tran 50p 6n
meas tran rbl_fall trig v(rwl) val=$&half td=1.7n rise=1 targ v(rbl) val=$&half td=1.7n fall=1
meas tran delay0 trig v(rwl) val=$&half td=1.7n rise=1 targ v(sae) val=$&half td=1.7n rise=1
set t_rbl = $&rbl_fall
set t0 = $&delay0

* TM 01 TO 11
alterparam code=1
reset
tran 50p 6n
meas tran delay1 trig v(rwl) val=$&half td=1.7n rise=1 targ v(sae) val=$&half td=1.7n rise=1
set t1 = $&delay1
alterparam code=2
reset
tran 50p 6n
meas tran delay2 trig v(rwl) val=$&half td=1.7n rise=1 targ v(sae) val=$&half td=1.7n rise=1
set t2 = $&delay2
alterparam code=3
reset
tran 50p 6n
meas tran delay3 trig v(rwl) val=$&half td=1.7n rise=1 targ v(sae) val=$&half td=1.7n rise=1
set t3 = $&delay3

* STEPS
let step1 = ($t0 - $t1) * 1e12
let step2 = ($t1 - $t2) * 1e12
let step3 = ($t2 - $t3) * 1e12
let low12 = step1 * (step1 le step2) + step2 * (step1 gt step2)
let step_min_ps = low12 * (low12 le step3) + step3 * (low12 gt step3)
let high12 = step1 * (step1 ge step2) + step2 * (step1 lt step2)
let step_max_ps = high12 * (high12 ge step3) + step3 * (high12 lt step3)
let rbl_tm0_ps = $t_rbl * 1e12
let sae_tm0_ps = $t0 * 1e12
print step1 step2 step3
print rbl_tm0_ps sae_tm0_ps step_min_ps step_max_ps
.endc

.end
