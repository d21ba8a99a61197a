Khurep bitcell read and hold butterflies and wordline write margin
.include circuits/bitcell.spice

Vdd vdd 0 {vdd}
Vss vss 0 0

* BUTTERFLY HALVES
* Both open halves share the swept input, so one sweep gives both curves of the butterfly.
Vin in 0 0
Vwl wl_open 0 {vdd}
Xleft in out_left wl_open vdd vdd vss bitcell_half
Xright in out_right wl_open vdd vdd vss bitcell_half

* WORDLINE SWEEP CELL
* The write margin is vdd minus the wordline voltage at which the cell flips, with bl at
* ground, blb at vdd and q stored high. The wordline ramps over 1 ms, because the flip lags a
* faster ramp (a 1 us ramp read the margin 23 mV low at typ, a 100 us ramp 0.6 mV low).
Vbl bl 0 0
Vblb blb 0 {vdd}
Vwl_sweep wl 0 PWL(0 0 1u 0 1001u {vdd})
Xcell bl blb wl vdd vss vdd vss bitcell
.ic v(xcell.q)={vdd} v(xcell.qb)=0
.nodeset v(xcell.q)={vdd} v(xcell.qb)=0
.csparam supply={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* READ BUTTERFLY
dc Vin 0 $&supply 2m
wrdata read.txt v(out_left) v(out_right)

* HOLD BUTTERFLY
alter Vwl dc=0
dc Vin 0 $&supply 2m
wrdata hold.txt v(out_left) v(out_right)

* WORDLINE SWEEP
tran 0.5u 1001u
wrdata wl.txt v(vdd) v(wl) v(xcell.q) v(xcell.qb)
.endc

.end
