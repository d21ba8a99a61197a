Khurep TM screen on the replica path
.include circuits/replica_path.spice
.include circuits/wl_driver.spice
.include circuits/bitcell_half.spice

Vdd vdd 0 {vdd}
Vss vss 0 0

* SENSE AMPLIFIERS
* The four amplifiers that sae fires see a full-swing input so that they resolve at once.
* Only their tails and precharge gates matter here.
Xsense0 vdd vss sae outp0 outn0 vdd vss sense_amp
Xsense1 vdd vss sae outp1 outn1 vdd vss sense_amp
Xsense2 vdd vss sae outp2 outn2 vdd vss sense_amp
Xsense3 vdd vss sae outp3 outn3 vdd vss sense_amp

* STIMULUS
* code is the TM setting of the access. first_code is the setting before precharge starts and
* seg_start the level of the segments then, so the return case starts at TM=11 with its
* segments discharged.
.param code=0 first_code=0 seg_start={vdd}
Vtm0 tm0_src 0 pwl(0 {vdd * (first_code - 2 * floor(first_code / 2))} 0.3n {vdd * (first_code - 2 * floor(first_code / 2))}
+ 0.4n {vdd * (code - 2 * floor(code / 2))})
Vtm1 tm1_src 0 pwl(0 {vdd * floor(first_code / 2)} 0.3n {vdd * floor(first_code / 2)} 0.4n {vdd * floor(code / 2)})
Vhigh high_src 0 {vdd}
Vpch pch_src 0 pwl(0 {vdd} 0.3n {vdd} 0.4n 0 2.8n 0 2.9n {vdd})
Vrwl_en rwl_en_src 0 pwl(0 0 3.0n 0 3.1n {vdd})
Xbuf_tm0 tm0 tm0_src vdd vss sg13g2_buf_1
Xbuf_tm1 tm1 tm1_src vdd vss sg13g2_buf_1
Xbuf_high high high_src vdd vss sg13g2_buf_1
Xbuf_pch pch_n pch_src vdd vss sg13g2_buf_4
Xbuf_rwl_en rwl_en rwl_en_src vdd vss sg13g2_buf_1
Cwire_pch_n pch_n vss 15f

* REPLICA PATH
Xreplica_path high rwl_en pch_n tm0 tm1 rwl rbl seg1 seg2 seg3 sae vdd vss replica_path
.ic v(rbl)={vdd} v(seg1)={seg_start} v(seg2)={seg_start} v(seg3)={seg_start}
.csparam half={vdd/2}

.control
set num_threads=1
save rwl rbl sae

* TM 00
tran 50p 6.4n
meas tran delay0 trig v(rwl) val=$&half td=2.9n rise=1 targ v(sae) val=$&half td=2.9n rise=1
meas tran rbl_fall trig v(rwl) val=$&half td=2.9n rise=1 targ v(rbl) val=$&half td=2.9n fall=1
set t0 = $&delay0
set t_rbl = $&rbl_fall

* TM 01
alterparam code=1
alterparam first_code=1
reset
tran 50p 6.4n
meas tran delay1 trig v(rwl) val=$&half td=2.9n rise=1 targ v(sae) val=$&half td=2.9n rise=1
set t1 = $&delay1

* TM 10
alterparam code=2
alterparam first_code=2
reset
tran 50p 6.4n
meas tran delay2 trig v(rwl) val=$&half td=2.9n rise=1 targ v(sae) val=$&half td=2.9n rise=1
set t2 = $&delay2

* TM 11
alterparam code=3
alterparam first_code=3
reset
tran 50p 6.4n
meas tran delay3 trig v(rwl) val=$&half td=2.9n rise=1 targ v(sae) val=$&half td=2.9n rise=1
set t3 = $&delay3

* RETURN FROM TM 11 WITH THE SEGMENTS AT GROUND
alterparam code=0
alterparam seg_start=0
reset
tran 50p 6.4n
meas tran delay_return trig v(rwl) val=$&half td=2.9n rise=1 targ v(sae) val=$&half td=2.9n rise=1
set t_return = $&delay_return

* STEPS
let step1 = ($t0 - $t1) * 1e12
let step2 = ($t1 - $t2) * 1e12
let step3 = ($t2 - $t3) * 1e12
let low12 = step1 * (step1 le step2) + step2 * (step1 gt step2)
let step_min_ps = low12 * (low12 le step3) + step3 * (low12 gt step3)
let high12 = step1 * (step1 ge step2) + step2 * (step1 lt step2)
let step_max_ps = high12 * (high12 ge step3) + step3 * (high12 lt step3)
let sae_tm0_ps = $t0 * 1e12
let rbl_tm0_ps = $t_rbl * 1e12
let tm_return_early_ps = ($t0 - $t_return) * 1e12
let tm_return_ratio = $t_return / $t0
print step1 step2 step3
print sae_tm0_ps rbl_tm0_ps
print step_min_ps step_max_ps tm_return_early_ps tm_return_ratio
.endc

.end
