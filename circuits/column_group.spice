* One data bit: read-pair precharge, sense amplifier, output latch and write driver
* The four columns of the bit join their read and write pairs at rd, rdb, wr and wrb.
.include precharge.spice

.subckt column_group rd rdb wr wrb pch_n d wen sae q vdd vss

* READ PAIR
* The read pair has its own precharge so that no earlier access leaves it apart. Its body is on
* vdd, as the group has no tie row of its own yet.
Xpch_rd rd rdb pch_n vdd vss vdd precharge
Xsense rd rdb sae outp outn vdd vss sense_amp
Xlatch outp outn q vdd vss output_latch

* WRITE PAIR
Xwrite d wen wr wrb vdd vss write_driver

* WIRE
* Read and write pairs run 16 um across the group and 10 um to the amplifier on Metal2, outside
* every drawn cell.
Cwire_rd rd vss 5f
Cwire_rdb rdb vss 5f
Cwire_wr wr vss 5f
Cwire_wrb wrb vss 5f
* Amplifier to latch on Metal1 and Metal2, about 15 um
Cwire_outp outp vss 3f
Cwire_outn outn vss 3f
.ends column_group
