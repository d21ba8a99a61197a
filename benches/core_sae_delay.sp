Khurep enable driver delay from the replica trip
.include circuits/bitcell_half.spice

Vdd vdd 0 {vdd}
Vss vss 0 0

* REPLICA BITLINE
* Two replica cells pull down a bitline whose 75 fF stands for the replica column's rbl and
* segments at TM=00, so that the fall from the wordline to vdd/2 takes about as long as on the
* extracted column (475 ps at typical) and the ramp follows the cell current at every corner.
Xcell0 vdd cell0 rwl rbl vdd vss bitcell_half
Xcell1 vdd cell1 rwl rbl vdd vss bitcell_half
Crbl rbl vss 75f

* CONTROLS
Vrwl rwl_src 0 pwl(0 0 0.5n 0 0.6n {vdd})
Xbuf_rwl rwl rwl_src vdd vss sg13g2_buf_4
Vrd rd_src 0 {vdd}
Xbuf_rd rd rd_src vdd vss sg13g2_buf_1

* DRIVER AND ITS LOAD
* Four amplifier tails and 13 fF for the enable line over the four bits
Xdriver rbl rd sae vdd vss sae_driver
Xsense0 vdd vss sae outp0 outn0 vdd vss sense_amp
Xsense1 vdd vss sae outp1 outn1 vdd vss sense_amp
Xsense2 vdd vss sae outp2 outn2 vdd vss sense_amp
Xsense3 vdd vss sae outp3 outn3 vdd vss sense_amp
Cwire_sae sae vss 13f

.ic v(rbl)={vdd}
.csparam half={vdd/2}

.control
set num_threads=1
save rwl rbl sae
tran 20p 4n
meas tran trip trig v(rwl) val=$&half rise=1 targ v(rbl) val=$&half fall=1
meas tran delay trig v(rbl) val=$&half fall=1 targ v(sae) val=$&half rise=1
let rbl_trip_ps = trip * 1e12
let sae_delay_ps = delay * 1e12
print rbl_trip_ps sae_delay_ps
.endc

.end
