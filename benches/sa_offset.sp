Khurep sense-amplifier input offset by bisection on the read pair
.include circuits/column_mux.spice
.include circuits/precharge.spice
.include circuits/output_latch.spice

.param diff=0

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vbench vbench 0 {vdd}

* CONTROLS
* The read pair precharge lets go first, so that rd and rdb settle to the bitline levels through
* the mux before the bitlines are released at 0.55 ns. sae fires 0.25 ns after that.
Vpch_rd pch_rd_src 0 pwl(0 0 0.1n 0 0.2n {vdd})
Xbuf_pch_rd pch_rd_n pch_rd_src vbench 0 sg13g2_buf_1
Vpch pch_src 0 pwl(0 0 0.55n 0 0.65n {vdd})
Xbuf_pch pch_n pch_src vbench 0 sg13g2_buf_1
Vsae sae_src 0 pwl(0 0 0.8n 0 0.9n {vdd})
Xbuf_sae sae sae_src vbench 0 sg13g2_buf_1

* BITLINE LEVELS
* Bench devices in place of the bitline precharge charge the bitlines to the read levels instead
* of vdd, because the real precharge would equalize them. Their release lifts both bitlines by
* about 45 mV, so the pair sits near 100 mV below vdd when sae fires, as in a read with a small
* differential.
Vlevel_p level_p 0 {vdd - 0.15 + diff / 2}
Vlevel_n level_n 0 {vdd - 0.15 - diff / 2}
Xset_bl bl pch_n level_p vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xset_blb blb pch_n level_n vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* BITLINES
* 16 cells, precharge and mux junctions and the extracted column's wire, 11.0 fF on bl and
* 10.9 fF on blb. The drawn column itself would put its 103 devices into each of the twelve
* bisection steps, so the bench keeps its capacitors with the drawn figures.
Cbl bl 0 23f
Cblb blb 0 23f

* READ MUX AND READ PAIR PRECHARGE
* Column 0 is selected. The other three columns load rd and rdb with their off devices, their far
* ends on precharged bitlines. The write pair is held high by the write driver in a read.
Xmux0 bl blb rd rdb vdd vdd vss vss vdd vss vdd vss column_mux
Xmux1 vdd vdd rd rdb vdd vdd vdd vss vdd vss vdd vss column_mux
Xmux2 vdd vdd rd rdb vdd vdd vdd vss vdd vss vdd vss column_mux
Xmux3 vdd vdd rd rdb vdd vdd vdd vss vdd vss vdd vss column_mux
Xpch_rd rd rdb pch_rd_n vdd vss vdd precharge

* Read pair runs 16 um across the group and 10 um to the amplifier on Metal2.
Cwire_rd rd 0 5f
Cwire_rdb rdb 0 5f

* AMPLIFIER AND OUTPUT LATCH
Xsense rd rdb sae outp outn vdd vss sense_amp
Xlatch outp outn q vdd vss output_latch

* Amplifier to latch on Metal1 and Metal2, about 15 um
Cwire_outp outp 0 3f
Cwire_outn outn 0 3f

* Q LOAD
* The capture flip-flop is left to the macro bench. It doubles the run time here and does not
* reach the amplifier through the latch.
Cload_q q 0 10f

.ic v(xlatch.state)=0 v(xlatch.state_b)={vdd}
.csparam supply={vdd}

.control
set num_threads=1

* ENDS OF THE RANGE
* A decision is read 700 ps after sae, when the losing output is near ground and the other near vdd.
* The read levels are set by alter, because alterparam and reset parse the kit's models again
* before every step, which took 40% of the run.
set low = -0.06
set high = 0.06
let level_p = supply - 0.15 + $low / 2
let level_n = supply - 0.15 - $low / 2
alter vlevel_p dc = $&level_p
alter vlevel_n dc = $&level_n
tran 10p 1.6n
let low_ok = (v(outp)[length(v(outp)) - 1] lt v(vdd)[0] / 2) & (v(outn)[length(v(outn)) - 1] gt v(vdd)[0] / 2)
set low_ok = "$&low_ok"
let level_p = supply - 0.15 + $high / 2
let level_n = supply - 0.15 - $high / 2
alter vlevel_p dc = $&level_p
alter vlevel_n dc = $&level_n
tran 10p 1.6n
let high_ok = (v(outn)[length(v(outn)) - 1] lt v(vdd)[0] / 2) & (v(outp)[length(v(outp)) - 1] gt v(vdd)[0] / 2)

* BISECTION
* Ten steps by count leave the flip point within 0.12 mV.
if high_ok & $low_ok
  repeat 10
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    let level_p = supply - 0.15 + $middle / 2
    let level_n = supply - 0.15 - $middle / 2
    alter vlevel_p dc = $&level_p
    alter vlevel_n dc = $&level_n
    tran 10p 1.6n
    let outn_wins = v(outn)[length(v(outn)) - 1] lt v(outp)[length(v(outp)) - 1]
    if outn_wins
      set high = "$middle"
    else
      set low = "$middle"
    end
  end
  let offset = 1000 * ($low + $high) / 2
  echo offset_mv = $&offset
else
  echo sa_offset: the decision does not flip between $low and $high V
end
.endc

.end
