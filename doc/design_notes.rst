Design notes
============

Each entry is a failure met while building Khurep, with its cause and the fix.
Figures name the run that gave them.

Macro bench ran at 10 ps steps
------------------------------

The first macro deck asked for ``tran 10p``. ngspice then caps every step at the
print step, and 100 ns of the pattern took 14 minutes at typical, which puts
the whole 865 ns pattern near two hours. The step is now left to the
truncation error with a 500 ps cap, and the sparse solver is KLU. On 30 ns of
the pattern (standalone ngspice at tt, 1.20 V, 25 C) the transient part fell
from about 300 s to 40 s, and the operating point takes another 60 s.

Parent netlists included by project path
----------------------------------------

The top level named its children as ``circuits/array.spice``. ngspice looks a
relative include up from the folder of the file that holds it, so the macro
deck stopped with a missing file. The parent levels now name their siblings
by file name alone.

Macro bench stopped at the default tolerance
--------------------------------------------

To win back run time, the whole-macro decks were tried at ngspice's default
``reltol=1e-3``. The standalone run at typical stopped at 436 ns with
"timestep too small" on the BIST input mux output of WE, after 16 correct
reads. The decks are back at the project's ``reltol=1e-4`` with Gear
integration, and the macro bench takes correspondingly longer (see the
README's run times).

Standby leakage over the stretch limit
--------------------------------------

The standby bench (``signoff sim ... standby``, fast, 1.32 V, 105 C) reads
8.5 uA against the stretch limit of 2 uA, with every storage node on its rail.
Single blocks at the same corner, in a standalone ngspice run, show where it
goes: a cell holding a one draws 12 nA from VDD and another 8.5 nA from its
precharged bitline through the off pass gate, so the array takes about
5.2 uA, against 1.0 uA in the plan. The 17 wordline drivers add 0.6 uA, the
14 input flip-flops 0.35 uA and the timing block 0.2 uA. The long channels
alone do not bring the sg13_lv cell near 4 nA at this corner. This is the
first recorded attempt, and the row stays on the pending list.

Macro bench stopped at slow with a 500 ps step cap
--------------------------------------------------

In the first whole CI run on a clean clone (2026-12-24, commit 23da9ed), the
macro bench ran through the pattern at typ, fast, sf and fs with no errors,
but at slow ngspice stopped at 437.7 ns with "timestep too small" (the node it
named, the output of the BIST input mux for CE, sat still at 0 V). The run
was in the read of address 46, with the replica bitline discharging slowly.
Standalone runs of the same deck at slow: ``itl4=40`` stopped at the same
time, while a 200 ps step cap and ``rshunt=1e12`` each ran the whole pattern
with no errors and an access time of 3.74 ns. The cap changes nothing in the
circuit, so the macro deck now caps steps at 200 ps.

March C- on one row: time reversal in the controller
----------------------------------------------------

In the same CI run, march_row at typical printed ``fails = 0`` for both
bridge delays, but the Icarus shim of d_cosim reported 39 times "time
reversal" in the pass with 200 ps bridges: ngspice stepped back by up to
4 ps behind an event that the controller had already taken, so the run gave
no value. All 39 fell 275 ps after a CLK fall, on the events of the CLK
bridge with its 200 ps delay; the pass with 1 ps bridges had none. The late
controller clock is now a copy of CLK's source shifted by the delay, through
its own buffer, bridged with no delay; the deck prints the skew of that copy
behind CLK (``late_skew_ps``). The Q bridges keep their 200 ps delay.

The change above cleared the run at typical in CI, and fast ran clean too
(``signoff sim signoff/khurep.toml march_row --corner C``, which ``make
bench`` runs, 2026-12-24, commit bd9607e), with the late copy 193 to 198 ps
behind CLK. At slow, sf and fs the deck still printed ``fails = 0`` for both
passes, but the shim reported 59, 31 and 34 time reversals of 1.2 to 2.2 ps,
at the CLK falls (at slow about 100 ps after each fall in the first pass and
300 ps in the second), so those runs give no value. The controller's Verilog
runs at a 1 ps precision, which is also the shim's tolerance. A standalone run
of the same deck to 130 ns with the controller compiled at a 10 ps precision
met none (seven with 1 ps), and the controller started its March as before.
That change is not in this commit, and march_row at slow, sf and fs stands on
the pending list until it is made and run again.

Default tolerance stopped at the enable trip, not at the named node
-------------------------------------------------------------------

The tolerance trials ran the macro deck of ``signoff sim`` at typical,
standalone, on the first 205 ns of the pattern (11 writes and 4 reads), with
the circuits of commit 921ccba. With Gear at the default ``reltol`` the run
stopped at 156.785 ns with "timestep too small", trouble with node
``xbuf_clk.net1``, the inner node of the bench's kit CLK buffer. The same
run without KLU stopped at the same time on the same node, so the solver is
not the cause. A run that saved every node showed where the step collapsed:
the last accepted step was the 200 ps cap, it ended with RBL at 0.67 V
falling 0.17 V per step, and the output of the SAE trip inverter had jumped
from 0 to 0.14 V within that step. The step that followed could not be
brought under the truncation limit. ngspice names the first node in its list
that has not converged, and the buffer node sits early in that list, so the
named node says nothing about the cause. The WE and CE mux outputs named in
the earlier stops are early in the list for the same reason.

The cause is a long step taken on the slow RBL ramp just before the trip
inverter switches. Nothing in the circuit is wrong there: the inverter is
meant to see that ramp. With the 200 ps cap, trapezoidal integration took
the same event without a stop at every tolerance tried (with a 1 ns cap it
stopped there too), so the whole-macro decks changed their integration
method and kept their circuit and their cap.

Tolerance against the access time
---------------------------------

The same 205 ns window, each run alone in ngspice, with user times from
``/usr/bin/time`` on a machine that other simulations also loaded, and the
Q crossings of VDD/2 compared with the run at our previous options:

=========================  ======================  =====================
Options                    User time               Q crossings moved by
=========================  ======================  =====================
Gear, 1e-4, 200 ps cap     384 s                   reference
Gear, 1e-4, 1 ns cap       414 s                   -1 to 1 ps
Gear, 3e-4, 200 ps cap     334 s                   5 to 10 ps
Trap, 1e-4, 200 ps cap     358 s                   -3 to -2 ps
Trap, 2e-4, 1 ns cap       276 s                   -1 to 4 ps
Trap, 3e-4, 200 ps cap     262 s                   3 to 7 ps
Trap, 1e-3, 200 ps cap     231 s                   51 to 94 ps
Trap, 1e-3, 1 ns cap       stopped at 156.757 ns
=========================  ======================  =====================

At the default tolerance the steps across a Q edge grew to 120 to 160 ps,
while the edge itself takes about 90 ps, so the access time of the whole
pattern came out 4 to 6% long at every corner (2.35 ns against 2.26 ns at
typical, 3.93 ns against 3.74 ns at slow), although the pattern read back
with no error at all five corners. The cap of the step costs little: the
runs at a 1 ns cap were not faster, because the steps near the edges set the
count. Trapezoidal integration at ``reltol=3e-4`` keeps the crossings within
7 ps (0.3% of the access time) at about 1.5 times the speed of our previous
options.

Where the read time goes at slow
--------------------------------

A short deck of the whole macro at slow (ss, 1.08 V, 105 C, standalone
ngspice with the corner lines of ``signoff sim``) runs two idle cycles, a write
of 0xF to address 63, a write of 0 to address 0 and a read of address 63, with
every other cell at 0. Times are from the CLK pin crossing VDD/2.

==========================================  ========  ========
Stage                                       Before    After
==========================================  ========  ========
CLK pin to clk_int                          0.170 ns  0.172 ns
Decode tracking delay (clk_int to clk_d)    0.844 ns  0.732 ns
Enable gate (clk_d to wl_en)                0.249 ns  0.199 ns
wl_en to wordline at VDD/2                  0.219 ns  0.204 ns
Replica wordline to RBL at VDD/2            1.423 ns  1.172 ns
RBL to SAE                                  0.294 ns  0.287 ns
Sense amplifier (SAE to outn)               0.178 ns  0.178 ns
Output latch and Q driver                   0.366 ns  0.266 ns
Read of 1                                   3.751 ns  3.216 ns
Read of 0                                   3.709 ns  3.204 ns
==========================================  ========  ========

The replica discharge was the largest share, so the replica column went to
eight active cells with every segment doubled, which halves the time taken
by the fixed load of RBL and keeps each TM step. The decode tracking chain
went from 0.40 um to 0.35 um channels, which still leaves wl_en 0.18 ns
(fast) to 0.38 ns (slow) after the row select. The enable gate now has clk_d
at the output of its stack, and the first gates of the output latch were
widened. The whole pattern at slow then read 3.21 ns with no error
(``signoff sim ... macro --corner slow``, schematic, 2026-12-24).

Trials on the way:

- Doubled segments with the old switch widths let the segments lag the
  faster RBL, and the fast step fell to 60.3 ps. Switches three times wider
  took the slow step to 247 ps. At 2.5 times the steps are 71.1 ps at fast
  and 223.2 ps at slow.
- A larger SAE driver gained 10 ps at slow, because the slow RBL ramp
  through the trip inverter sets its delay, and a feedback p-device made it
  slower. The driver was left as it was.
- Widening only the read-of-1 path of the output latch made a read of 0 the
  slowest (3.310 ns against 3.213 ns). reset_p1 was widened as well.
- A 0.30 um tracking chain left only 0.15 ns between the row select and
  wl_en at sf, so 0.35 um was chosen.
- 192 dummy halves with their storage node low took the replica column's
  leakage at fast, 1.32 V and 105 C from 1.38 uA to 2.56 uA. Their input now
  sits on vss, so the node is high and the precharged segment does not leak
  through the pass gate: 1.76 uA, with the steps moved by under 1 ps at slow
  and fast.

Bitline bench carried its own replica row load
----------------------------------------------

The bitline bench typed its own copy of the replica wordline's row load,
with 16 halves holding zero and 12 holding one, where the macro has 12 and
16. Once the replica path became one parent level that the macro and both
benches include, bl_diff at typ moved from 279.35 mV to 276.44 mV, all of it
from that load (the old load put back into the assembled deck gave 279.35 mV
again).

bitcell_half defined twice in every macro run
---------------------------------------------

signoff writes each listed cell together with the cells that it
instantiates, so bitcell_half came once on its own, once inside bitcell and
once inside replica_column, and ngspice warned and kept the first copy. With
a drawn cell, a stale schematic copy could have been the one simulated. The
bitcell now carries its six devices itself, with the sizes of bitcell_half,
and the SNM figures at typical did not move (143.59, 365.72 and 577.48 mV).

Drawn replica column: wire far above the estimates
--------------------------------------------------

The first drawn replica column (``signoff run signoff/core.toml``) matched
its schematic in LVS, but its extracted wire was 15.1 fF on RBL and 26.9,
38.5 and 72.3 fF on the three segments, against the estimates of 8 and 4 fF
in the parent level. About 0.5 fF of wire comes with every dummy half of a
segment, on top of its junctions. On the extracted column the TM steps were
232 to 730 ps and the TM=00 discharge 2.59 ns at slow. A better fold brought
seg3 from 80 fF to 72 fF but cannot close a factor of three, so the segment
loads were sized again against the extracted wire (see below), and the
estimated wire caps of RBL and the segments left the parent level, since the
drawn cell carries them.

Drawn sense amplifier: mean offset moved by the layout
------------------------------------------------------

The offset sigma of the drawn amplifier is 4.6 to 5.8 mV over the corners
(30 samples, ``signoff sim signoff/khurep.toml sa_offset``), but the mean moved:
-12.1 mV on the drawn cell against -26.4 mV on the schematic at typ. An
earlier drawing with shared tracks moved it by 38 mV, and one whose mean
changed between -30 and +27 mV with the track order alone. The ABBA drains
(drain_p outside, drain_n inside) cannot be drawn mirror-symmetric, and about
0.2 fF of coupling differs between the two sides. The schematic mean of
-26.4 mV in the offset bench itself was not explained then; the output
latch loading outp and outn unequally was the first suspect, and evening
that load took the drawn cell's mean to within about 1 mV of zero (next
entry). The sigma row cannot see a mean; the worst bitline differential
over mismatch (194 mV at sf) still leaves the mean and 4 sigma inside it.

Sense-amplifier mean offset from the output latch's load
--------------------------------------------------------

The output latch's reset side is twice as wide as its set side, for a fast
read of 1, so outp carried more gate than outn, and the amplifier resolved
toward a read of 1. On the drawn amplifier without mismatch the offset bench
gave between -6.4 and -14.0 mV over the five corners (runs on the working
tree of 2026-12-24, before the change). A dummy nMOS gate of 0.4 um on
outn, tied off, evens the load. The model bench of the CI run of commit
be35c89, which runs the same deck without mismatch, reads -0.41 mV at typ,
+0.18 at slow, -1.11 at fast and -0.06 at sf and fs (sense_offset_mv). The
whole pattern at slow, with Gear at ``reltol=1e-4``, reads 3.499 ns with no
error (the Gear run of the entry on the macro bench's integration below),
against 3.494 ns in the CI run of abb4864, before the dummy.

TM screen window voided a slow replica
--------------------------------------

The tm_screen bench measured each TM setting in a 5.2 ns transient. With the
planted replica fault (two active replica cells with their gates grounded)
the enable at TM=00 and slow came after the window, the measure failed, and
the row was void instead of failed. The window is now 6.4 ns, and the
faulted copy reads 317.94 ps for the largest step at slow, against the
limit of 250 ps, in the CI run of commit be35c89, while the clean circuit's
steps, 70.278 ps at the least and 221.38 ps at the most, are those of the
CI run of abb4864 with the 5.2 ns window.

Row decode slip caught on a short bench
---------------------------------------

The planted fault that merges rows 0 and 1 of the decoder used to rerun the
whole macro at typical (about 31 CPU minutes). The decode bench drives the
four address flip-flops, the row decoder and the 16 wordline drivers with
write timing from the real timing block, each wordline loaded by a row's 32
pass gates, and counts wordlines at the wrong level over all 16 rows. It
gives 0 at all five corners on the present circuits and 2 with the slip
(``signoff sim signoff/khurep.toml decode``, 2026-12-24). The whole macro
pattern with the slip, at typical, is recorded in the README.

March C- time reversal at slow, sf and fs (closed)
--------------------------------------------------

The controller was compiled at a 1 ps precision, which is also the
tolerance of the Icarus shim of d_cosim, while ngspice stepped back 1.2 to
2.2 ps at the CLK falls. The controller is now compiled at 10 ps, and each
bridge delay has a deck of its own (march_row with 0 ps bridges,
march_row_late with 200 ps), which signoff runs side by side. With the
project's options both decks gave fails = 0 and no time reversal at all
five corners and at slow, 0.95 V and -40 C (``signoff sim``, 2026-12-24,
commit 921ccba with these changes), at 28 to 35 CPU minutes a deck. The
decks then moved to trapezoidal integration at the default tolerance, since
the controller compares Q at the CLK fall after each read: at typical and
at slow, 0.95 V and -40 C both decks again gave fails = 0 with no time
reversal, at 12 to 14 CPU minutes a deck on a loaded machine (standalone
ngspice on the decks of ``signoff sim``, 2026-12-24).

March deck stopped at typical with a 500 ps step cap
----------------------------------------------------

In a whole CI run of 2026-12-25 on an earlier state of this work, under
a commit that did not land, march_row_late at
typical stopped at 216.66 ns with "timestep too small" (timestep 6.25e-22,
no node named), so row march_row_late had no value and the run failed; the
other three March runs of CI and every other row passed. The same deck in
a standalone ngspice run stopped at the same time, so the stop is
repeatable. ngspice named no node, so there was no node to mend in the circuit or
its drive; the stop lies in the deck's integration: three changes
each ran the same deck through with fails = 0, in standalone runs of the
CI run's deck: a 200 ps step cap (821 CPU seconds), trapezoidal at
``reltol=5e-4`` (992 s) and Gear at the default tolerance (1066 s). Both
March decks now cap steps at 200 ps, as the macro deck does since its stop
at slow. With the cap, both decks gave fails = 0 and no time reversal at
all five corners, each at its own supply and temperature and at 0.95 V and
-40 C (``signoff sim signoff/khurep.toml march_row march_row_late --corner
typ,slow,fast,sf,fs``, 20 runs, working tree of 2026-12-25 with this
change).

Run time of the whole CI run
----------------------------

The CI run of commit bddb9d2 (8 cores, clean clone, nothing else running)
took 34.4 minutes and 239 CPU minutes, against 118 minutes and 363 CPU
minutes on commit bd9607e. The March decks (43 CPU minutes for four runs,
against 134) and the decode bench in place of a second macro run for the
planted fault (2.5 CPU minutes, against 31) made the difference. The five
macro runs still take 150 CPU minutes. Three looser settings for the macro
deck were tried, each recorded above: trapezoidal at the default tolerance
(the access time came out 4 to 6% long at every corner), trapezoidal at
``reltol=3e-4`` (stopped with "timestep too small" at fast, 156.234 ns, in
the same read as the Gear stop) and Gear at ``reltol=3e-4`` (13% faster on
the 205 ns window, with the Q crossings 5 to 10 ps late). None keeps both the
access time and every corner, so the CPU aim is missed and stands in the
pending list. A CI run of 2026-12-25 on this work with the March decks'
step cap, under a commit that did not land, took 40.3 minutes and 264 CPU
minutes: the five macro runs 157 CPU minutes and the four March runs 45,
read from their processes every 15 s. With the model and the flow in, the
plan aims at 30 minutes, so the wall time is missed as well. The
trapezoidal stop was not met again on the present circuits, and the macro
deck has since moved to it (next entry). The CI run of commit be35c89
(2026-12-25) took 50.7 minutes and 319 CPU minutes on a machine that runs
the unchanged March decks about 1.6 times slower (16.8 to 19.0 CPU minutes
a run against 10.6 to 12.0): the five macro runs 134 CPU minutes, the four
March runs 71 and the bitline runs 26. signoff starts the March runs when
the macro runs leave their cores, 26.5 to 29.8 minutes into the spec check,
so the two in turn set the wall time.

Macro bench back on trapezoidal integration
-------------------------------------------

The trapezoidal stop at ``reltol=3e-4`` recorded above was met on the
circuits before the replica column had eight active cells and before the
core was drawn. We tried the same options again on the present circuits
(2026-12-25, commit 3a0f463), first at fast alone and then at every corner,
with the decks of ``signoff sim`` run standalone with ``rusage``. At fast the
whole pattern ran through with no error and no stop, at 15299 time points
and 63569 iterations. Device evaluation takes 93% of the run (matrix load
1747 s of 1884 s), and raising ``itl4`` from 10 to 30 left every count
unchanged, so the rejected steps are truncation rejects and not failed
Newton solves. Trapezoidal at ``reltol=2e-4`` and a 100 ps cap each took
longer.

The five corners, each deck run once with trapezoidal at ``reltol=3e-4``
(``signoff sim -j 5 ... macro``, beside two other runs) and once with Gear at
``reltol=1e-4`` (the same decks standalone, five at a time), both with the
200 ps cap:

======  ======================  ======================  ==========
Corner  Gear 1e-4, access (ns)  Trap 3e-4, access (ns)  Difference
======  ======================  ======================  ==========
typ     2.0981                  2.1034                  +5.3 ps
slow    3.4986                  3.5219                  +23.3 ps
fast    1.3597                  1.3654                  +5.7 ps
sf      2.3335                  2.3494                  +15.9 ps
fs      2.8604                  2.8711                  +10.7 ps
======  ======================  ======================  ==========

Every run read the pattern back with no error. The Gear runs took 2743 to
3042 CPU seconds each and the trapezoidal runs 1521 s on average, under a
load that was similar but not the same, so the gain is about 1.8 times. The
largest shift is 0.7% of the access time at slow, against a margin of 12%
to the specification's 4.0 ns, so the macro deck now runs trapezoidal at
``reltol=3e-4`` with its 200 ps cap. Every other deck keeps its options, and
the model bench's short transistor read stays at Gear and ``reltol=1e-4``.

Macro bench run time: Newton tolerances and time points
-------------------------------------------------------

To fit a whole CI run in 200 CPU minutes, the macro bench should come down
to about 10 to 12 CPU minutes a run (see the run time of the whole CI run
above). We screened options on the first 315 ns of the pattern (idle
cycles, writes and 10 reads), on the decks of ``signoff sim ... macro``
run standalone with ``rusage`` at typ and slow, on top of trapezoidal
integration at ``reltol=3e-4`` with the 200 ps cap (working tree of
2026-12-25 on commit e1a6c66). Seven to eight ngspice runs shared the 8 cores
throughout, and two runs with the same counts (abstol and vntol, with and
without rshunt) took 372 s and 409 s of analysis, so the counts are the
figures to compare. Access is the worst
read of the window, and the shift is that of every Q crossing against the
run at today's options.

=====================================  =======  ======  ========  ==========  =======  ================
Options added (corner)                 Points   Reject  Newton    Analysis    Access   Crossings moved
=====================================  =======  ======  ========  ==========  =======  ================
none, today's deck (typ)               5173     919     21456     419 s       2.0994   reference
none, today's deck (slow)              4716     817     19582     383 s       3.5191   reference
abstol=1e-10 vntol=1e-4 (typ)          5159     915     19715     372 s       2.1003   -0.2 to 3.5 ps
abstol=1e-10 vntol=1e-4 (slow)         4712     813     18367     357 s       3.5191   -1.0 to 2.7 ps
same, reltol=1e-3 trtol=2.1 (typ)      5159     920     19171     367 s       2.0999   -0.8 to 3.0 ps
same, reltol=1e-3 trtol=2.1 (slow)     4708     812     17831     346 s       3.5189   -5.9 to 1.9 ps
same, reltol=6e-4 trtol=3.5 (typ)      5155     917     19512     391 s       2.1008   -0.2 to 5.6 ps
chgtol=1e-13 (typ)                     2747     161     14964     294 s       2.2016   100 to 108 ps
abstol/vntol, trtol=10 (typ)           4606     797     18184     369 s       2.1266   8 to 31 ps
abstol/vntol, 400 ps cap (typ)         4746     959     19199     379 s       2.1083   4 to 12 ps
abstol/vntol, xmu=0.4 (typ)            5017     853     19879     382 s       2.0779   -45 to -18 ps
abstol/vntol, rshunt=1e12 (typ)        5165     920     19724     409 s       2.1003   -3.4 to 3.5 ps
=====================================  =======  ======  ========  ==========  =======  ================

Every run read the window back with no error. Two more runs stopped with
"timestep too small": ``abstol=1e-9 vntol=1e-3`` at 216.776 ns (on done_n)
and Gear at ``reltol=3e-4`` with abstol and vntol at 296.62 ns (on clk_int). The truncation
tolerances cut time points but move the access time at once: ``chgtol``
sets the charge floor of the truncation estimate for every small device, so
ten times that floor halves the points and delays Q by 0.1 ns, and
``trtol=10`` alone costs 27 ps at typical, against a budget of 21 ps (1%)
there and 12 ps left at slow. A looser ``abstol`` and ``vntol`` only touch
the Newton test on small currents and on nodes near ground, and save 8% of
the iterations at typ and 6% at slow with the crossings within 3.5 ps.
Loosening the Newton test further gains little: ``reltol=1e-3`` with
``trtol`` lowered to keep the truncation limit saves another 3%, and
``vntol=1e-3`` stopped the run. Newton takes 3.7 to 3.9 iterations a time
point in every run, so the count of iterations follows the count of points.

Where the points go. At typ a cycle takes about 137 accepted points and 30
rejected ones: about 40 in the 1.3 ns after the CLK rise (input flip-flops,
decoders, the tracking chain, wordline, replica bitline), 13 in the read
from 1.7 to 2.8 ns, 39 around the CLK fall and 30 at the 200 ps cap in the
quiet part. The CLK fall has four breakpoints within 150 ps, the clock's
own edge and the inputs' edge, which starts at the fall and takes 100 ps,
and ngspice cuts the step to a tenth after each one. With the inputs' edge
centred on the clock's (same 100 ps edge, 50 ps earlier), the accepted
points fell by 4.5% (4052 against 4244 with abstol and vntol), but the
rejected ones rose by 12% (1024 against 915) and the iterations stayed at
19660, so the bench keeps its edges.

A run that saved every node (typ, 0 to 136 ns) shows the trapezoidal ringing
of stiff nodes: the keeper nodes of the 14 input flip-flops (mf up to 19 mV,
sf up to 6 mV from step to step) and their local clocks clkb and clki
(about 1 mV), together with the internal gate nodes of their devices,
alternate in sign at every step and decay by about 1% a step, through the
whole quiet part of the cycle. Each breakpoint ends the ringing, since the
step after it is backward Euler. Extra breakpoints from a source of no load
(two or six a cycle, placed after the edges) cost more points than they
saved (5385 and 5667 points, 20341 and 21085 iterations), and ``xmu=0.4``
damps it but moves the crossings by up to 45 ps. Damping the keeper nodes
in the circuit would mean loading them, so the flip-flop was left as it is.

The operating point. Every corner falls back from the plain Newton solve
(100 iterations) to dynamic gmin stepping. ``noopiter`` goes to the stepping
at once and gives the same point to the last printed digit of all 1202
nodes, with 243 in place of 344 iterations, 24.7 s in place of 38.2 s of
analysis at typ. ``gminsteps=10`` failed both the older gmin stepping and
source stepping and took 129 s.

The macro deck now adds ``abstol=1e-10 vntol=1e-4 noopiter`` to trapezoidal
at ``reltol=3e-4`` with the 200 ps cap. The whole pattern at every corner
(``signoff sim --out build/h/... signoff/khurep.toml macro --corner C``, one
corner a run, today's deck and the new one each under ``/usr/bin/time``,
2026-12-25, today's deck from commit e1a6c66 and the new one from commit
0c025d1, seven to eight simulations on the 8 cores throughout):

======  ========  ========  ===============  =======================  =======
Corner  CPU old   CPU new   Points old/new   Access new (Gear 1e-4)   Errors
======  ========  ========  ===============  =======================  =======
typ     1135 s    1148 s    11993 / 11983    2.1003 ns (+0.10%)       0
slow    1040 s    971 s     11016 / 11022    3.5219 ns (+0.67%)       0
fast    1304 s    1075 s    12591 / 12602    1.3661 ns (+0.47%)       0
sf      1194 s    999 s     11400 / 11403    2.3492 ns (+0.67%)       0
fs      1128 s    971 s     11107 / 11104    2.8698 ns (+0.33%)       0
======  ========  ========  ===============  =======================  =======

No run met "timestep too small". The supply current at typ is 132.95 uA
(132.94 uA before), and the old deck read 2.1034, 3.5219, 1.3654, 2.3494 and
2.8711 ns. Points are the accepted ones, the rows of ``macro.txt``.

The two decks at typ, run side by side standalone with ``rusage`` under the
same load, give the counts: 14690 points (2697 rejected) and 62106
iterations before, 14672 points (2689 rejected) and 57391 iterations after,
in 1105 against 1012 CPU seconds (8% less), with the same access time and
current as in the table.

The five runs took 86 CPU minutes against 97, about 11% less, well short of
10 to 12 minutes a run. Today's deck here took 17 to 22 CPU minutes a run,
against about 23 in the CI run. What remains is device evaluation at 3.7 to 3.9 Newton iterations for each of about 140
points a cycle, and every option that cuts the points moves the access
time.

The model bench's short transistor read keeps Gear at ``reltol=1e-4`` and
adds ``noopiter`` alone: at slow it read 3.5029 ns
before and after, with the same operating point, in 91.4 s of analysis
against 102.8 s (with abstol and vntol as well, 3.5034 ns and 88.9 s, so
those stay out). These runs put the deck on the slow header and cells of the
macro run, standalone with ``rusage``.

The clock-high deck (Gear at ``reltol=1e-4`` with a 10 ns cap) takes the
same three options. At fs, standalone on the fs header and cells of the
macro run with ``rusage``, both decks read back with errors = 0 (2.8656 ns
before, 2.8654 ns after) at 2.476 uA, with 6240 points each, 16548
iterations against 16940 and 321 CPU seconds against 335.

March C- controller short of setup time at slow
-----------------------------------------------

The first flow run of the controller (kit OpenROAD flow, slow and fast
Liberty, 5% derate, 2026-12-24) gave -0.095 ns of setup slack at slow on the
path from q[0] to fail_count[2]. Q may settle as late as the 4.0 ns access
limit, which leaves about 1 ns before the falling edge that takes it, and
that half cycle held both the compare and the 8-bit saturating increment.
Timing repair in the flow stopped at -0.067 ns whatever its settings. The
controller now keeps the compare in a mismatch flip-flop at the falling
edge and counts it one cycle later, and done stays low while a mismatch
waits to be counted. The worst setup slack at slow became +0.467 ns
(`signoff sim signoff/khurep.toml bist_flow`), and the bench on the model
gives the same counts as before, a fault on the very last read included.

Input-stage bench stopped on its last source point
--------------------------------------------------

The first input-stage deck ended its transient exactly on the last corner of
the CLK source, and some runs at typical stopped there with "timestep too
small". The transient now ends 0.3 ns after the last source edge. The same
deck took 5.5 CPU minutes a corner with a 6.3 ns transient and fine
bisection; a 3.2 ns transient, a 20 ps print step and nine bisection steps
(2.4 ps resolution) bring it to about 1.9 CPU minutes.

Standby leakage: the long channel raises it
-------------------------------------------

The second recorded attempt on the standby stretch row looked at where a
cell's 20 nA goes, with single devices and one cell in a standalone ngspice
run at ff, 1.32 V and 105 C (kit models, 2026-12-24). Raising the array's
source by 0.1, 0.2 and 0.3 V in the cell bench cut the bitline's share from
8.5 nA to 0.71, 0.06 and 0.01 nA, but the supply's share only from 11.9 to
10.3, 9.2 and 8.4 nA, so a source bias alone leaves the array near 2.2 uA.
The supply's share is the off pull-down's drain current, and it is not a
junction or gate current: at W = 0.3 um the sg13_lv nMOS drain current with
the gate at 0 is 1.07 nA at L = 0.13 um, 3.6 at 0.2, 7.4 at 0.3, 10.7 at
0.5, 11.0 at 0.8, 9.8 at 1.2 and 8.0 nA at 1.8 um. The threshold falls with
length (reverse short-channel effect), so the long-channel cell leaks more
than a short one would. Gate current of an on pull-down grows with area
from 0.06 nA at 0.13 um to 3.7 nA at 1.8 um. A cell at the shortest length
would draw about 3 nA, about 0.8 uA for the array, which would bring the
macro near the 2 uA stretch limit. That cell carries about ten times the
read current, so the replica segments, the drawn replica column and every
row that depends on cell current would have to be redone, and the third
attempt is left for that redesign.

Kit's KLayout LVS: taps and dummies in the schematics
-----------------------------------------------------

The kit's KLayout LVS deck reported a mismatch on all three drawn cells, and
``make layout`` exited 1. The deck was right to do so. It extracts every
ptap1 and ntap1 as a two-terminal device from its rail to the substrate or
n-well behind it, with the tap's area and perimeter, and it puts every MOS
body on that substrate or well net. Parallel devices are merged on both
sides (taps by adding area and perimeter), and a shorted dummy is kept as a
device. The kit's own schematics carry the taps the same way, and its
ngspice models define ptap1 and ntap1 as one resistor each, so a schematic
with taps still simulates.

The three schematics now carry what is drawn:

- sense_amp: the nMOS bodies on ``sub``, the pMOS bodies on ``well``, two
  ptap1 of 0.5 x 0.5 um, two ntap1 of 1 x 1 um and the two nMOS dummies
  (2/0.3 um, every terminal on vss) beside the input pair.
- sae_driver: the bodies on ``sub`` and ``well``, one ptap1 and one ntap1.
- replica_column: each row of halves has its own well, and the decode,
  switch and precharge rows another, so the column has eight well nets and
  one substrate, with 23 ptap1 and 23 ntap1 placed in pairs as the tap cells
  are. Its halves are ``replica_half``, which copies the three devices of
  bitcell_half with the bodies on its row's well and the substrate. The
  array, the benches and the replica path keep bitcell_half with its bodies
  on the rails, so none of them changed.

The ports are unchanged. Each tap gets the resistance of the kit's ptap1 and
ntap1 symbols, R = 1 / (w l / 9.8e-10 + 2 (w + l) / 9.8e-4), which is 435.6
ohm for the ptap1 and 196.0 ohm for the ntap1. ``khurep.kit_lvs_netlist``
writes the deck's netlist from the schematic, with M cards for the MOS
devices and R cards with A = w l and P = 2 (w + l) for the taps, as the
kit's symbols write them for LVS.

After the change (working tree of 2026-12-25 on commit e1a6c66), ``make
layout`` prints "netlists match" for all three cells and exits 0.
Removing one ptap1 from the sense amplifier's netlist, or moving one active
half of the replica column onto the idle row's well, makes the deck fail.
``signoff run signoff/core.toml --only lvs`` matches all three cells (168,
8 and 15 devices), ``signoff extract`` writes extracted netlists that are
byte for byte those of commit e1a6c66, and the planted swapped drain pair
still fails LVS of the sense amplifier in both tools. The planted fault with
two active halves grounded was rewritten for the column's new instance
lines, and on the drawn cells it still misses tm_step_max at slow (317.94 ps,
``signoff sim signoff/khurep.toml tm_screen --corner slow`` on a patched
copy of the working tree). The rows of both
configurations simulate the extracted cells, in which signoff's extraction
treats taps as wires, so their figures do not move.

The taps, the body nets and the dummies are simulated wherever the
schematics are. Each bench on the schematics at typ and slow (``signoff sim
--schematic``, the offset bench with ``--samples 0``), before and after:

===============================  ==========  =========  ===========  ==========
Figure                           typ before  typ after  slow before  slow after
===============================  ==========  =========  ===========  ==========
Replica discharge at TM=00 (ps)  425.29      425.25     714.39       714.33
Smallest TM step (ps)            50.716      50.708     91.251       91.240
Largest TM step (ps)             71.332      71.324     129.68       129.66
SAE driver delay (ps)            153.16      153.29     293.20       293.34
Offset, no mismatch (mV)         -8.0273     -8.1445    -6.3867      -6.3867
===============================  ==========  =========  ===========  ==========

Every delay moved by less than 0.2 ps, and the offset at typ by one step of
its bisection (0.12 mV). In user and system time of ``signoff sim``, one
corner a run, before and after in turn at a load average of about 5 on 8
cores, the replica bench took 13.6 and 12.4 s at typ and slow against 11.9
and 10.8 s before, and the other two benches stayed within 0.35 s of their
1.6 to 4.4 s. In a schematic run with mismatch the sense amplifier's two
dummies draw samples of their own, so sampled figures on the schematic can
differ from earlier runs by the draw alone. We did not run those.

Run time of the March, bitline and block benches
------------------------------------------------

We looked at where the CPU time of the March decks and of the short benches
goes, with the decks of ``signoff sim`` run standalone under
``/usr/bin/time`` and with ``rusage all`` (2026-12-25, working tree of that
date on commit e1a6c66). Five to eight ngspice runs shared the 8 cores
throughout, three of them ours, so single times carry a few percent of load
noise; time points and iterations do not.

The March decks spend their time on the macro's own activity after every
CLK edge. At typical, march_row takes 120 time points a cycle in reset and
160 to 195 a cycle once every cycle is a read or a write, 16.9 a ns over
the run, about the 17.7 a ns of the macro deck at fast in the run of the
entry on trapezoidal integration. A ns of the March deck took 1.5 CPU
seconds here, against 2.2 for the macro deck in that run, so the March is
not dearer per ns than the macro once both are timed alone. The timing block's delay chain and the
precharge move for about 0.9 ns after each edge, and the steps there are
10 to 40 ps. The d_cosim bridges add about eight points at each CLK fall,
where the controller's events arrive 1 ps apart. march_row_late takes 11%
more points than march_row, mostly in a second burst 0.25 to 0.5 ns after
each CLK fall, where the controller, clocked 200 ps late, changes the BIST
pins. A fifth of all steps were rejected, and the
operating point took about 40 s, most of it in gmin stepping after a failed
plain Newton attempt.

Two looser tolerances were tried on the first 120 ns of march_row at
typical, standalone:

====================  ========  =========  ===========  ==========  ===========
Options               CPU (s)   Tran (s)   Points       Iterations  Q edge moved
====================  ========  =========  ===========  ==========  ===========
trap, reltol=1e-3     189.4     147.5      1794         8091        (reference)
trap, reltol=2e-3     166.7     123.3      1502         6803        8.5 ps
trap, reltol=3e-3     159.7     114.4      1347         6052        18.5 ps
====================  ========  =========  ===========  ==========  ===========

On a run to 1 ns, ``noopiter`` took the operating point from 386 to 285
iterations and from 43.7 to 30.7 CPU seconds. Both March decks now run
trapezoidal at ``reltol=3e-3`` with ``noopiter`` and the 200 ps cap. Reset
now lasts one cycle instead of three. The count is read 2 ns after the
falling edge that counts the last read, where it was read 5 ns after it,
and the run ends 0.5 ns later instead of 5 ns, so a run is 442.5 ns instead
of 470 ns. The March itself, its 40 operations on four words at 100 MHz
through the BIST pins, its bridges and both bridge delays are unchanged.
Each deck was run once before and once after the change, at typical and at
slow, 0.95 V and -40 C (the latest Q edge is the latest VDD/2 crossing of Q
after its CLK rise, with the CLK fall 5 ns after the rise):

==============  ===================  =========  ===========  =============  =====  ==================
Deck            Corner               CPU (s)    Points       Iterations     fails  Latest Q edge (ns)
==============  ===================  =========  ===========  =============  =====  ==================
march_row       typ                  716 / 507  7930 / 5414  38102 / 26557  0 / 0  2.178 / 2.210
march_row_late  typ                  774 / 577  8814 / 6201  41384 / 29423  0 / 0  2.176 / 2.204
march_row       slow, 0.95 V, -40 C  756 / 475  6939 / 4710  35892 / 25821  0 / 0  4.136 / 4.185
march_row_late  slow, 0.95 V, -40 C  818 / 552  7758 / 5433  38971 / 28020  0 / 0  4.135 / 4.181
==============  ===================  =========  ===========  =============  =====  ==================

No run reported a time reversal, and the late clock copy trailed CLK by
196.7 / 197.6 ps at typical and 195.3 / 197.8 ps at slow. The four runs
took 51.1 CPU minutes before and 35.2 after. The committed decks then gave
fails = 0 on all four rows, with no time reversal, in ``signoff sim
signoff/khurep.toml march_row march_row_late -j 3`` (38.1 CPU minutes for
the command, signoff's own work included).

The bitline bench spends about 2.8 s of a run reading and expanding its
deck (the corner header alone takes about 0.2 s), about 1.7 s on the operating point (again gmin stepping after a
failed plain Newton attempt) and the rest on the transient, where the 20 ps
cap sets most steps. The cap stayed in this round, since the trial recorded
with the bitline entries moved bl_diff; the next section raises it to 50 ps. At TM=00 nothing after the enable is measured, so the
run now stops once sae is past 80% of vdd (``stop when``), and it skips the
plain Newton attempt. The waveform deck keeps the whole read, and a run with
another TM setting still reaches 9 ns for its read result. Before and after,
standalone, one run at each corner without mismatch:

======  ===========  =========  ===========  =================
Corner  CPU (s)      Points     Iterations   bl_diff_mv
======  ===========  =========  ===========  =================
typ     13.9 / 12.4  587 / 519  2287 / 1906  227.246 / 227.246
slow    12.4 / 12.4  542 / 531  2019 / 1867  206.221 / 206.221
fast    14.7 / 12.2  631 / 535  2494 / 2047  247.589 / 247.589
sf      12.2 / 10.5  573 / 513  2236 / 1888  204.917 / 204.917
fs      11.1 / 10.7  554 / 518  2093 / 1830  214.964 / 214.964
======  ===========  =========  ===========  =================

Every figure came out the same to the last printed digit. At slow the
enable comes late and the stop saves little. The 20-sample mismatch run at
sf (``signoff sim signoff/khurep.toml bitline --corner sf -j 2``, 21 runs with
the nominal one) again gave 194.5442 mV at sample 17 as its worst, and took
297.7 CPU seconds before and 263.5 after, signoff's own work included.

The offset bench set each bisection step with ``alterparam`` and
``reset``, and every reset parsed the kit's models and the deck again, which
took about 40% of a run. The read levels are now set by ``alter`` on their
two sources, and the replica bench of the model sets its TM inputs the same
way. At typical over 30 samples (``signoff sim signoff/khurep.toml sa_offset``)
every sample gave the same offset as before, the sigma stayed 5.400898 mV,
and the whole command took 116.1 CPU seconds before and 76.1 after. The
model bench at typical (``signoff sim signoff/khurep.toml model``) gave the
same figures but one: sense_offset_mv moved from -0.41 to -0.29 mV, one
step of the bisection. Without a reset each operating point starts from the
last solution, which is the likely cause, though we did not trace it.
access_error_pct stayed 1.614. The block decks of the
model bench, standalone at typical, before and after:

==============================  =============  ===================================
Deck                            CPU (s)        Figures
==============================  =============  ===================================
sa_offset, one mismatch sample  5.38 / 3.11    offset_mv 1.34766 / 1.34766
sa_offset in the model bench    3.16 / 2.11    sense_offset_mv -0.41016 / -0.29297
model_replica                   8.03 / 6.28    replica_tm0_ps to tm3_ps unchanged
model_decode (unchanged)        6.44 / 6.93
model_read (unchanged)          19.55 / 17.98
==============================  =============  ===================================

The model bench took 146.3 CPU seconds before and 145.4 after at typical.
Its block decks take about 37 of those, and the rest goes to the whole-macro
read of model_macro and to signoff's own work. model_read sets its stored
value through ``.ic`` and keeps its ``reset``.

The standby bench (fast, 1.32 V, 105 C) spent 540 of its 2297 time points
in the 1.1 us window with CLK stopped, at its 2 ns cap, and the rest in the
nine clocked cycles around it at the project's Gear and ``reltol=1e-4``.
Trials on its deck, standalone:

====================================  =======  ======  ==========  =========
Options                               CPU (s)  Points  Iterations  i_leak_ua
====================================  =======  ======  ==========  =========
Gear, reltol=1e-4, 2 ns cap (before)  232.6    2297    10204       7.61753
Gear, reltol=1e-4, 10 ns cap          194.6    1858    9402        7.61752
trap, reltol=1e-3, 2 ns cap           130.8    1166    5019        7.61741
trap, reltol=1e-3, 10 ns cap (now)    114.0    732     4025        7.61742
====================================  =======  ======  ==========  =========

Every trial gave nodes_off_rail = 0 and read_errors = 0, and the current
moved by 0.002% at most. Its figures are levels and a mean current in a
still window, so the deck now runs trapezoidal at the default tolerance
with a 10 ns cap. ``signoff sim signoff/khurep.toml standby`` on the
committed deck gave 7.61742 uA, 0 and 0.

The decode bench ran at the project's Gear and ``reltol=1e-4``, and its
figure is a count of wordline levels. Trapezoidal at the default tolerance
took a standalone run at typical from 83.5 to 37.8 CPU seconds (3591 to
1587 time points) with 0 wrong wordlines, and the same deck with the
planted row merge of the decoder patched into its cells counted 2, as
before. The deck now runs so, and ``signoff sim signoff/khurep.toml decode``
gave 0 at typical.

The snm bench takes 0.66 CPU seconds in ngspice a run at typical, so there
was nothing to cut in its deck.

Run time: idle cycles, the clock-high holds and the bitline cap
---------------------------------------------------------------

The two trials above left the macro bench near 17 to 20 CPU minutes a run,
because its time points follow the circuit's own activity in every cycle.
This third attempt cut cycles and steps where nothing is measured. Each
change was run once at one corner with ``signoff sim`` (2026-12-25, working
tree of that date), with two to six other simulations on the 8 cores.

- The macro pattern had ten idle cycles: the two at the start, four empty
  read slots before the first read and four empty write slots after the last
  write. The first four slots now hold a write alone and the last four a read
  alone, so the pattern keeps every write, every read, their order and the
  read lag, and takes 78 cycles (785 ns) instead of 86. At slow the whole
  pattern read back with no error in 10175 accepted time points against
  11022, with the access time unchanged at 3.5219 ns. The supply current at
  slow rose from 114.59 to 122.96 uA, since no idle cycle is left in its
  average. The run took 1003 CPU seconds against 971 s for the unpacked deck
  in the trial above, under a different load, so the points are the figure
  to compare. The model bench's read of address 46 is now cycle 39 of the
  pattern, with the same write before it.
- The clock-high deck ran Gear at ``reltol=1e-4`` with a 10 ns cap through
  its two 20 us holds. At fs, with errors = 0 in every run, it took 343 CPU
  seconds, 273 s trapezoidal at ``reltol=3e-4`` and 156 s trapezoidal with a
  50 ns cap. Its figure is a count, and the access time it prints moved from
  2.8654 to 2.8772 ns, so the deck now runs trapezoidal with the 50 ns cap.
- The bitline bench's ``tran 20p 9n`` capped every step at the 20 ps print
  step. With a 50 ps cap the five corners without mismatch took 56.4 CPU
  seconds against 63.9 s, and bl_diff moved from 227.25, 206.22, 247.59,
  204.92 and 214.96 mV to 226.70, 205.88, 246.78, 204.23 and 214.34 mV
  (typ, slow, fast, sf, fs), 0.8 mV at the most. The 20 mismatch samples at
  sf gave 193.64 mV at the worst (sample 17, 194.54 mV before) in 225.5 CPU
  seconds. The deck and its waveform copy now cap steps at 50 ps.
- The model bench's whole-macro read ran Gear at ``reltol=1e-4``. With the
  macro bench's trapezoidal integration and Newton options it read 2.1009
  ns at typ (2.1009 with Gear) and 3.5229 ns at slow (3.5029), so the model
  row gives 1.615% and 1.871% (1.614% and 1.311%), and the bench took 99 CPU
  seconds a corner against 131 s at slow before. The deck now repeats the
  macro bench's integration, whose read it stands for.
- The macro bench's Newton options on the March decks, on top of their
  ``reltol=3e-3``, gave fails = 0 at slow, 0.95 V and -40 C for both bridge
  delays in 1037 CPU seconds for the two runs, against 1027 s before, so
  they gained nothing and were not kept: at that ``reltol`` the voltage and
  current floors no longer decide the Newton test.

The three attempts together ran whole in the CI run of commit 673af6a
(2026-12-25, clean clone, 8 cores, nothing else running): 27.6 minutes and
170.4 CPU minutes, against 42 minutes and 262 CPU minutes for commit
e1a6c66 on the same machine, with SIGNOFF PASS for both configurations. The
five macro runs took 83.6 CPU minutes, the four March runs 36.6, the
bitline runs 18.3, the model bench 8.1 and the offset runs 6.1 (README, run
times).

Short-cell replica: equal wire on every segment gave unequal steps
------------------------------------------------------------------

The first replica column drawn for the short cell had two active cells and
the same 30 um Metal4 line on each of the three segments. On its extracted
netlist the TM steps were 67.2, 95.5 and 119.1 ps at fast and 165.9, 232.2
and 302.2 ps at slow (step1 cuts seg3, step3 cuts seg1), so tm_step_max
failed at slow (``signoff sim signoff/khurep.toml tm_screen``, run folders
``build/h/tm1_fast`` and ``build/h/tm1_slow``, working tree of 2026-12-25
before commit e1a0bc1). Those runs also had a replica wordline six pass
gates lighter than a row, which was mended before the runs below.

Two causes add up. The cell current is still rising with the replica
wordline early in the discharge, so the femtofarads cut last (seg1, at
TM=11) cost the most time each. In a trial at 17, 25 and 36 um
(``build/h/tm2_slow``), a step at slow took 8.7 ps for each femtofarad that
it removed from seg3 and 13.6 ps for each one from seg1. The segments also
couple to each other through their spines and channel tracks (seg2 to seg3
8.1 fF, rbl to seg1 5.9 fF, extracted), and a step loses twice the coupling
of the cut segment to the nets that still move, so equal wire does not give
equal charge.

The wire is now 4, 18 and 37 um on seg1, seg2 and seg3. A trial at 11, 25
and 44 um gave 84.0 to 90.8 ps at fast and 203.8 to 226.9 ps at slow
(``build/h/tm4``, commit e1a0bc1), with more margin above 60 ps than below
250 ps, so the wire was cut to give both bounds about the same margin
(next entry).

Short-cell replica: Metal1 space at the half cell's input
---------------------------------------------------------

The kit's DRC in ``signoff run signoff/core.toml`` found two M1.b errors
(0.14 um against 0.18 um) in the row of active halves (run folder
``build/h/core6``, commit d4f3841). An active half has its input on vdd, so
the input stub's via and the pull-up's vdd via land on the same track
0.43 um apart, and their pads come too close. The input contact moved 0.15 um to the left. The extracted rbl
and segment capacitances did not change, and the TM steps moved by under
0.1 ps (``build/h/tm6`` against ``build/h/f_tm``).

Replica column for the short cell
---------------------------------

The short cell (pull-down 0.30/0.13, pass gate 0.15/0.13, pull-up
0.15/0.15) reads about 6.5 times the current of the long one, so the
replica column was designed again:

- Two active cells carry about 1.6 times the current of the eight long
  ones before them. The idle cells are gone, since their leakage is about a
  ten-thousandth of the read current and every device of the column runs
  in each whole-macro run and leaks in standby.
- Each segment has one dummy pair, for a bitline's junctions, and a Metal4
  line between vss lines for the rest of its charge. The drawn wire comes
  with the extracted netlist, so the schematic carries no wire capacitor.
- The switches keep their 1 um nMOS, but near the enable's trip at fast
  (0.73 V) the nMOS has little gate drive left and passes 6 uA/um at a
  0.3 V drop, against 101 uA/um for the pMOS. Each pMOS is 5 um in four
  fingers, so it passes three times the two cells' 160 uA at the trip with
  its far side 0.3 V higher (single-device probe at ff, 1.32 V, -40 C).
- The replica wordline still carries a row: two active pass gates and 14
  halves holding zero, and 16 halves holding one.
- The column holds 48 transistors against 168 before (printed by
  ``layout/draw_core.py``), with 11 tap pairs on five wells. Its drawn area
  is 2578 um2 against 3545 um2.
- The extracted column alone, precharged with its replica wordline low and
  TM=00, draws 22.3 nA from VDD at fast, 1.32 V and 105 C, against 465 nA
  for the extracted long column of commit ba3bb1b (a 200 ns transient in
  standalone ngspice with the corner lines of ``signoff sim``, deck not
  kept).

Extracted capacitance of each net, all of it to other nets (``signoff
extract``, commit 1877865):

=====  ========  ==========================================================
Net    Total     Largest parts
=====  ========  ==========================================================
rbl    13.9 fF   vss 3.9, seg1 5.9, seg2 1.4
seg1   24.0 fF   vss 8.7, rbl 5.9, seg2 6.9
seg2   34.2 fF   vss 15.7, seg1 6.9, seg3 8.1
seg3   39.3 fF   vss 29.2, seg2 8.1
=====  ========  ==========================================================

The rows on the extracted column, commit 1877865, 2026-12-25 (``signoff sim
signoff/khurep.toml``, run folders ``build/h/f_tm`` for the five corners and
``build/h/f_tm_slow_cold``, ``build/h/f_tm_fast_hot_low`` and
``build/h/f_tm_fast_hot_high`` for the crossings). Each step is the earlier
enable of one more cut segment, and RBL and SAE at TM=00 are timed from the
replica wordline at VDD/2, all in ps:

===================  =====  =====  =====  ============  ============  =========
Corner               Step1  Step2  Step3  RBL at TM=00  SAE at TM=00  tm_return
===================  =====  =====  =====  ============  ============  =========
typ                  109.4  118.9  115.9  475.2         638.0         1.0018
slow                 186.2  199.3  199.0  790.8         1085.3        0.99997
fast                 76.6   81.5   79.2   331.2         426.3         1.0001
sf                   160.0  170.4  160.2  671.5         890.0         0.99937
fs                   124.7  136.0  140.6  534.2         770.4         1.0000
slow, -40 C          163.5  174.0  176.5  693.4         1027.1        0.99998
fast, 1.08 V, 105 C  120.9  127.7  119.9  529.7         660.5         1.0000
fast, 1.32 V, 105 C  93.8   97.9   91.2   417.7         492.9         1.0009
===================  =====  =====  =====  ============  ============  =========

Every step lies between 76.6 and 199.3 ps, so the margin is 28% above the
60 ps bound and 25% below the 250 ps bound, and each setting is earlier than
the one before it at every corner and crossing. The replica discharge at
TM=00 and slow is 791 ps against 1344 ps for the column of eight long cells,
and core_replica_tm0 now holds it to 830 ps.

The bitline bench on the same commit (``signoff sim -j 2 signoff/khurep.toml
bitline --corner typ,slow,fast,sf,fs``, run folder ``build/h/f_bitline``)
gives the differential at the enable without mismatch as 594.9, 513.1,
689.3, 523.2 and 514.6 mV at typ, slow, fast, sf and fs, a tracking ratio
of 1.34, and 501.4 mV at the worst of the 20 mismatch samples at each
corner (slow, sample 15). The long column gave 204.2 to 246.8 mV, 1.21 and
193.6 mV (README, CI run of commit 673af6a). The enable's time is now set
by the TM steps and not by the bitline rows. rdb flattens near 0.6 V, where
the pMOS read mux stops passing the falling bitline (at slow it moves only
0.16 V between the enable at TM=11 and at TM=00), so the five corners come
close together.

``signoff run signoff/core.toml`` on commit 1877865 (run folder
``build/h/f_core``) signs off: DRC and LVS of the three drawn cells, the
planted swapped drain pair, and its rows at every corner. On that run the
core replica rows read 790.8 ps at slow for the discharge (limit 830 ps)
and steps from 76.8 to 199.3 ps.

Run time, in user seconds of ``signoff sim`` with three of our ngspice runs
on the 8 cores: tm_screen took 45.8 s for its five corners (``build/h/f_tm``,
about 9 s a corner, against 10 s for the long column in the README's table),
the crossings 9.6 to 11.0 s each, and the bitline bench 1121 s for its 105
runs (``build/h/f_bitline``, against 1098 s in the README's table). The
same bitline runs took 930 s on the working tree of commit d4f3841 with
the machine less loaded (``build/h/bl6``).

The whole macro pattern at slow on commit 1877865 (``signoff sim
signoff/khurep.toml macro --corner slow``, run folder
``build/h/f_macro_slow``, 1094 CPU seconds) read back with no error, with
an access time of 2.867 ns against 3.52 ns before and a supply current of
120.4 uA. Most of the 0.65 ns is the replica's: at slow RBL crosses VDD/2
553 ps earlier on the tm_screen bench (790.8 against 1344 ps). The short
cell's lighter wordline and larger differential give the rest, which we did
not break down by stage.

Planted replica fault for the two-cell column
---------------------------------------------

The planted fault grounds the gate of one active replica cell, in the
schematic and in the layout script alike, so one cell instead of two
discharges RBL and every TM step about doubles. On a copy of commit effaa42
with the patch applied and the core drawn again, tm_screen at slow reads
steps of 434.2, 442.5 and 409.8 ps, so tm_step_max misses its 250 ps
(``build/h/f_fault_slow``, 10.6 CPU seconds). The model bench at slow on the
same copy takes a replica delay at TM=00 of 1710.5 ps against 790.6 ps on
the clean tree, and its transistor access time is 3.831 ns against 2.870 ns
(``build/h/f_fault_model_slow`` and ``build/h/f_model_slow``).

TM screen reach
---------------

With the short cell the bitline moves several times faster, so even at
TM=11 the read pair carries hundreds of millivolts at the enable, and the
screen only fails cells that have lost most of their current. We measure
that reach with ``benches/screen_reach.sp`` (``make screen_reach``, outside
CI). The deck is the bitline bench at TM=11, written from it by
``scripts/gen_screen_reach.py``, with the threshold of the read cell's
pass gate on the discharging side raised step by step (``delvto`` of the
kit's model). A probe cell of the same kind, its pass gate shifted alike,
gives the read current of each trial with both bitlines at VDD.

A read fails the screen when rd minus rdb, as SAE crosses VDD/2, is below
72 mV, six times the specification's 12 mV offset sigma. The reach is the
read current at the smallest failing shift, as a share of the nominal
cell's, found by halving the shift eight times from 0.9 V (3.5 mV of
shift). The same deck ran on the short cell (commit 1877865, run folder
``build/h/f_reach_short``) and on the long cell (a detached worktree of
commit ba3bb1b with the same deck and bench entry added, run folder
``build/h/f_reach_long``), both on 2026-12-25:

======  =================  ==========  =========  =================  ==========  =========
Corner  Short cell (uA)    TM=11 (mV)  Reach (%)  Long cell (uA)     TM=11 (mV)  Reach (%)
======  =================  ==========  =========  =================  ==========  =========
typ     53.9               397.4       16.8       8.27               127.7       61.0
slow    28.5               355.5       17.9       4.14               116.0       66.0
fast    88.9               436.4       16.1       14.9               139.2       57.3
sf      34.4               357.8       18.2       7.30               121.9       62.7
fs      41.7               358.8       17.5       5.48               121.3       65.1
======  =================  ==========  =========  =================  ==========  =========

The current columns are the nominal read current at the corner's supply,
and the TM=11 columns the nominal cell's differential at the enable. The
threshold shift at the boundary was 390 to 668 mV for the short cell and
197 to 359 mV for the long one. The runs took 459 and 500 CPU seconds for
the five corners.

For the datasheet: at TM=11 the screen fails a cell below about 17% of its
nominal read current with the short cell, against about 60% with the long
cell, so the short cell's faster read is bought with a screen that finds
defective cells rather than weak ones.

Low bitline lifted by the short pull-up in a write
--------------------------------------------------

The write mux (0.8 um) and the write driver's two stacked 1.6 um pull-downs
were sized against the long 0.15/2.0 pull-up. The short 0.15/0.15 pull-up
sources tens of microamperes through the pass gate into the low bitline while
the cell is being written, and the snm bench, whose bitline is a source at
ground, does not see the drop this makes across the mux and the stack.

We measure it on the write bench (``benches/write_level.sp``), which holds a
column group with four 16-cell columns and the array's 8 fF of bitline wire,
driven by the timing block, the column decoder and a wordline driver, with
the loads of the other groups on wl_en, wen, pch_n and the write selects.

- In a write timed as in the macro, the wordline rises about 0.2 ns before
  wsel, so the written cell is read first and then flips while its low line
  is still falling. At that moment the low line stood at 93.3 mV at sf and
  87.4 mV at slow, -40 C.
- A weak cell flips later, once its line has settled. To show that level the
  bench writes a second column through its own mux and driver, held on,
  while a bench source ramps its wordline over 200 ns. The low line's
  highest level from the start of the ramp to the flip was 40.8 mV at sf and
  30.1 mV at slow, -40 C, and the cell flipped with the wordline 211.6 mV
  below VDD at sf.

The write mux is now 2 um (two fingers, bitline on the shared drain), and
each pull-down is a single 4 um device driven by its own NOR of the data and
the enable complement, where it was two devices in series under wen. The
same runs on commit bcf2ca6 (2026-12-25, ``signoff sim signoff/khurep.toml
write_level --corner sf``, and ``--corner slow --at temp=-40``) give:

=======================================  ==========  ==========  ================  ================
Figure                                   sf before   sf after    slow -40 before   slow -40 after
=======================================  ==========  ==========  ================  ================
Low line, slow write, highest (mV)       40.8        11.85       30.1              8.77
Wordline below VDD at the flip (mV)      211.6       241.45      238.5             257.87
Low line at the flip, macro write (mV)   93.3        30.16       87.4              26.6
=======================================  ==========  ==========  ================  ================

The "before" figures come from the same bench with the two old leaf files
put back in the working tree for one run each. Both write errors rows read
0 at both conditions, and the half-selected columns' lines fall to ground
in every write (1087 mV below VDD at sf) with no half-selected cell
disturbed.

The wider mux puts 16 um of gate on each write select instead of 6.4 um, so
wsel's 10-90% rise at sf went from 115 to 161 ps (150 to 217 ps at slow, -40
C). The stacks' gates left wen, whose rise went from 141 to 94 ps, so wsel
now crosses VDD/2 12 to 19 ps earlier than before. On the bitline the mux's
drain grew from 0.136 to 0.170 um2 (perimeter 1.14 to 1.34 um) and its gate
overlap with the width, an estimated 0.4 fF more on a line of about 20 fF. The read
pair does not see the write mux. On the bitline bench at typ without
mismatch (its deck from ``signoff sim ... bitline --corner typ --samples 0``,
run standalone with the read pair written out, once with each mux), the read
pair reached 100 mV apart 95.4 ps after the wordline's VDD/2 crossing
against 93.9 ps with the 0.8 um mux, and 200 mV after 157.3 against 154.8
ps. The macro bench at sf on the new write path (``signoff sim
signoff/khurep.toml macro --corner sf``, working tree of commit 4eaad13)
read the whole pattern back with no error, an access time of 2.3151 ns and
130.76 uA, in 1089 CPU seconds.

The single 4 um pull-downs cost standby leakage, since between writes both
sit off with the full supply across them while the release devices hold the
write pair high. One write driver and one mux, with the bitlines and read
pair held at the supply, D low and wen low, drew 44.9 nA at ff, 1.32 V and
105 C against 8.8 nA with the stacked pull-downs (standalone ngspice, kit
models, average supply current from 150 to 200 ns of a transient), so the
four drivers add about 0.14 uA to the macro at the standby corner. A wider
mux with narrower pull-downs would give back part of it at the same low-line
level, since the mux has no voltage across it in standby; this was not
tried.

High bitline below VDD in a write
---------------------------------

The write mux is an NMOS pass, so the driver's hold PMOS cannot bring the
high line above VDD less an nMOS threshold, while the cell's low side pulls
that line down through its pass gate. In the slow write at sf the high line
stood at 498 mV when the cell flipped (482 mV at slow, -40 C), and in the
macro write it recovered only to about 0.6 V before the wordline fell. We
ran the bench's deck of the sf run again in standalone ngspice with the
slow column's lines taken from sources: the cell flipped with the wordline
260.7 mV below VDD with both lines ideal, 249.9 mV with only the high line
ideal and 241.5 mV through the whole path. The high line thus costs about 8
mV of wordline margin and the low line about 11 mV. We leave the NMOS mux,
since a full pass gate would need a complementary write select from the
column decoder on every mux.

Short-channel cell
------------------

The cell runs at the shortest channels (pull-down 0.30/0.13, pass gate
0.15/0.13, pull-up 0.15/0.15), a cell ratio of 2 and a pull-up ratio of
0.87. The snm bench gave these figures at 1.08 V, 30 mismatch samples a
corner (``signoff sim signoff/khurep.toml snm --corner C --at vdd=1.08
--samples 30`` on commit 2c148d8, 2026-12-25; the cell has not changed
since):

======  ==========  ===========  ============  ==========  ===========  ============
Corner  Read mean   Read sigma   Read -4 sig   WL mean     WL sigma     WL -4 sig
======  ==========  ===========  ============  ==========  ===========  ============
typ     193.24      14.30        136.05        349.95      25.35        248.54
slow    197.60      14.31        140.37        340.73      24.79        241.56
fast    186.58      14.43        128.88        368.88      25.77        265.80
sf      232.67      14.47        174.77        272.02      24.72        173.13
fs      143.09      14.24        86.15         440.96      25.90        337.38
======  ==========  ===========  ============  ==========  ===========  ============

All figures are in mV. Every read SNM and wordline margin row holds, the
tightest being read SNM at fs (86 mV against 30) and the wordline margin
at sf (173 mV against 100). The sigma of the wordline margin is now
the larger one, near 25 mV at every corner.

On the write bench of commit bcf2ca6 the low bitline's highest level in the
slow write is 11.85 mV at sf and 8.77 mV at slow, -40 C (rows write_low_bl_sf
and write_low_bl_slow_cold, at most 20 mV), with no write error at either.
Through the write path the nominal cell at sf flips with the wordline 241 mV
below VDD, against 261 mV with ideal bitlines in the same bench (see the two
entries above), so the wordline margin that the snm bench reports is about
20 mV better than the macro's write path gives.

March deck stopped at typical with the short cell
-------------------------------------------------

With the short cell and the widened write path, march_row at typical
stopped with "timestep too small" at 216.8 ns (``signoff sim
signoff/khurep.toml march_row --corner typ``, 2026-12-25, commit b1f77fc,
884 CPU seconds with the 0.95 V run that the same command made). The
deck then ran trapezoidal at ``reltol=3e-3``. The cycle was a read: the
short cell had taken the selected bitlines to ground before the enable
fired, the replica still being sized for the long cell, and ngspice named
no node. In a run that saved every node, internal nodes of the flip-flops
and of the timing block rang by a few millivolts from one time point to
the next in the last nanosecond before the stop. We ran the deck of that run in standalone
ngspice to find a setting that holds:

==============================  =======  ==========================
Options and length of the run   CPU (s)  Result
==============================  =======  ==========================
trap, old write path, 230 ns    307      passes 216.8 ns
trap, ``xmu=0.3``, 230 ns       261      stops at 156.6 ns        
trap, ``xmu=0.45``, 230 ns      340      passes 216.8 ns
trap, ``xmu=0.45``, whole run   417      stops at 276.7 ns
gear, 230 ns                    413      passes
gear, whole run                 803      fails = 0
==============================  =======  ==========================

The trapezoidal stops moved with every small change of the circuit or the
options, so no trapezoidal setting was kept. Both March decks now run Gear
at ``reltol=3e-3`` with the 200 ps cap, which took about a third more CPU
time over the first 230 ns (413 against 307 s). The committed decks then gave
fails = 0 in every run of ``signoff sim signoff/khurep.toml`` (2026-12-25,
on commits 556e49b to b8b01cb, between which only comments, the README,
the design notes and the wording of rows changed):

==============  ===================  ========
Deck            Condition            CPU (s)
==============  ===================  ========
march_row       typ                  781
march_row       slow, 0.95 V, -40 C  694
march_row       sf                   851
march_row_late  typ                  785
march_row_late  slow, 0.95 V, -40 C  899
==============  ===================  ========

Before the change, with the trapezoidal deck, march_row at slow, 0.95 V
and -40 C had also given fails = 0 on the new write path, in 590 CPU
seconds.

Standby leakage: the third attempt
----------------------------------

The third recorded attempt on the standby stretch row starts from the
short-channel cell and budgets the whole macro block by block. The budget
deck (``benches/leakage_budget.sp``, typed out by ``scripts/gen_standby.py
--bench budget`` from the macro, column group and replica path netlists)
gives every block its own supply and ground, each tied to the rail through a
0 V source. It starts in the state that the standby bench reaches (address 0
holding the word written before standby, the flip-flops holding the idle
cycle's inputs, the output latches holding the last read, the done latch
clear) and averages each source over 100 to 200 ns with CLK and CE low.
Its total matched the standby bench to 0.04% before the changes and to
0.01% after them, and it counted no storage node off its rail.

The first budget deck ran the standby bench's whole pattern and did not
finish in 20 minutes. On the first 12 ns of the pattern, standalone, Newton
took 16 to 33 iterations a time point with the block sources in place
against about 3 with the blocks on the shared rails, and Gear, a looser
``abstol`` and looser tolerances did not bring it down. The deck now starts
in the standby state and runs only the still window, in about 6 CPU
minutes.

Every figure below is at fast, 1.32 V and 105 C, from ``signoff sim``
(2026-12-25). Before is the short cell of commit 2c148d8 with the budget
deck of this entry (run folders ``build/h/budget_before2`` and
``build/h/standby_before``), after is commit f629064 (``build/h/budget_p11``
and ``build/h/standby_p11``). The current is each block's supply current.
The array's ground also returns 282 nA that its pass gates draw from the
precharged bitlines, which the precharge devices deliver, so that share of
the array stands in the precharge row.

===============================================  ==========  =========
Block (instances)                                Before, nA  After, nA
===============================================  ==========  =========
Array, cells from VDD (256)                      606.0       606.1
Precharge, bitline leakage into the array (20)   286.9       286.8
Column mux (16)                                  0.0         0.0
Sense amplifiers (4)                             32.0        32.0
Output latches (4)                               121.9       121.9
Write drivers (4)                                41.6        41.6
Wordline drivers (16)                            598.0       100.9
Replica wordline driver                          37.2        6.1
Replica wordline load (24 halves)                27.6        27.6
Replica column, old drawing (1)                  465.5       465.5
SAE driver (1)                                   49.2        49.2
Input flip-flops (14)                            343.5       248.5
Timing block (1)                                 213.4       159.3
Row decoder (1)                                  97.0        97.0
Column decoder (1)                               90.5        90.5
BIST input multiplexers (12)                     151.4       90.9
Sum of the blocks                                3161.5      2423.9
Standby bench, i_leak_ua                         3160.3      2423.8
===============================================  ==========  =========

The replica column is simulated from its drawn layout, which still holds
the long-channel cell (eight active cells, eight idle and 34 dummy halves),
so its 465.5 nA is not the short replica's figure.

Changes
~~~~~~~

Leakage in standby is the width of the devices that are off. Single
devices in standalone ngspice with the kit's ff models at 1.32 V and 105 C
(W = 1 um) show that a sg13_lv pMOS leaks 8.2 nA/um at 0.13 um, 2.1 at
0.2 um and 1.2 at 0.3 um, while the nMOS leaks 3.7 nA/um at 0.13 um and more
at longer channels (19.7 at 0.3 um). So the changes narrow or lengthen the
pMOS that are off in standby, on edges that no access waits for.

- Wordline driver. A row is now 32 short pass gates and 13 fF of wire
  instead of about 90 fF. The output pull-up goes from 5 um at 0.13 um to
  2.4 um at 0.2 um, the pull-down from 2 um to 1 um and the gate's pMOS from
  1 um to 0.8 um. A driver leaks 6.1 nA with its row unselected, against
  37.2 nA. The replica wordline uses the same driver.
- Timing block. The pull-ups of rd, ren, wen and pch_n are 0.2 um long. rd
  settles long before wl_en, ren opens the read mux long before sae, the
  write has the whole wordline, and the precharge is off about 700 ps ahead
  of the row at slow.
- Flip-flop. qn has no load in the macro or any bench, so its inverter is
  minimum size. The q pull-up (1 um, off with q low) is 0.2 um long, which
  took the 14 flip-flops from 321 to 249 nA. It sits on the address path
  that the decode tracking delay covers, and the decode bench still gave 0
  wrong wordlines at all five corners with it (``build/h/decode_p11_*``).
- BIST input multiplexer. Its output pull-up is 0.2 um long, since D has
  half a period of setup.

The wordline edges, from the short deck ``benches/wl_edge.sp`` (a read of
row 0 from the CLK pin, with its flip-flops, timing block, decoder, the 17
drivers and a row's load on row 0 and on the replica wordline) at slow
(run folders ``build/h/wl_edge_before3``, on a copy of commit 3262597, and
``build/h/wl_edge_p11``, commit f629064):

====================================================  ======  =====
Slow, ps                                              Before  After
====================================================  ======  =====
CLK to row 0 at half the supply                       1283.6  1300.5
wl_en to row 0, rising                                175.0   196.9
Row 0 rise, 10 to 90%                                 82.1    155.1
wl_en to row 0, falling                               208.6   227.7
Row 0 fall, 90 to 10%                                 92.1    125.2
Row 0 low to precharge on                             268.4   257.6
Precharge off to row 0 rising                         764.6   700.5
wl_en to ren                                          147.1   172.7
wl_en to the replica wordline, rising                 174.4   196.5
====================================================  ======  =====

The row reaches half the supply 17 ps later, and the replica wordline moves
with it. The decode bench gave 0 wrong wordlines at typ, slow, fast, sf and
fs at commits 34786c1 and f629064 (``build/h/decode_after_*`` and
``build/h/decode_p11_*``). The standby bench read back both words after
its window with no error, before and after. The one-row March on commit
de0a233 (the circuits of f629064) gave fails = 0 at typical and at typical
with 0.95 V and -40 C (``build/h/march_typ_final``, 1359 CPU seconds for
the two).

The access time moved more than the row's edge. The macro bench at slow
read the whole pattern with no error before and after:

=============================================  =========  =========  ======
Macro bench, slow                              t_access   i_vdd      CPU
=============================================  =========  =========  ======
Before (``build/h/macro_before_slow``)         3.4586 ns  121.22 uA  1145 s
Commit 34786c1 (``build/h/macro_after_slow``)  3.5802 ns  119.59 uA  1009 s
Commit f629064 (``build/h/macro_final_slow``)  3.5733 ns  119.77 uA  1111 s
=============================================  =========  =========  ======

Most of the 115 ps is in the replica path. The replica wordline still
carries the old drawing's eight long-channel pass gates, about 20 fF more
than a row, so the smaller driver raises it more slowly than a row. The
tm_screen bench at slow puts the enable at TM=00 61 ps later (1657.8 to
1718.9 ps) and the replica wordline to rbl at 1385.2 ps against 1324.8
(core_replica_tm0 allows 1400), with the TM steps unchanged (208.95 to
220.31 ps before, 209.45 to 221.45 ps after; ``build/h/tm_before_slow`` and
``build/h/tm_after_slow``). After the change tm_screen met every TM row at
typ, fast, sf, fs and at slow with -40 C (rbl at TM=00 at most 1097.9 ps,
steps 70.5 to 172.2 ps, ``build/h/tm_after_*``). Standalone tm_screen runs
at slow with stronger output stages gave the enable 40 ps later than
before with a 3.2 um pull-up and 27 ps later with 4 um (with a 1.2 um gate
nMOS and pull-down), at about 7.7 and 9.5 nA a driver against 6.1. A row's
load of short cells, which the redrawn replica column will put on the
replica wordline, is what ``wl_edge`` measures, so the enable's share
should then shrink towards the row's 17 ps. That is not run yet.

Result and what is left
~~~~~~~~~~~~~~~~~~~~~~~

The standby bench reads 2.4238 uA against the stretch limit of 2 uA, with
nodes_off_rail = 0 and read_errors = 0 (3.1603 uA before, 2.4965 uA at
commit 34786c1 without the flip-flop's q pull-up). The row is not met, and
it stays on the pending list. The 0.42 uA still over is where the budget
says:

- Replica column. The drawn column still holds the long cell and leaks
  465.5 nA. A short replica with one or two active cells and its segment
  charge in wire would hold about 16 halves on rbl, at about 1.1 nA each
  from rbl and 1.2 nA from VDD, plus its switches and precharge, near
  70 to 100 nA by that count. That is about 0.37 uA less, which leaves the
  macro near 2.06 uA.
- Array source. A one-cell probe at the same corner (bodies on the
  substrate, bitlines at VDD, wordline at ground) gives 3.47 nA a cell with
  the source at ground, 2.40 nA at 0.05 V, 1.99 nA at 0.1 V and 1.77 nA at
  0.15 V (standalone ngspice, kit ff models), so at 0.1 V the array would
  take about 510 nA instead of 888. With the nMOS bodies on the source, as
  bitcell.spice has them, the cell takes 2.38 nA at 0.1 V. The whole array
  in the same probe, bodies on the source and its source held only by a
  diode-connected nMOS, settles at 0.273 V with a 1 um diode, 0.200 V with
  4 um, 0.160 V with 12 um and 0.123 V with 24 um, and then draws 589 nA
  against 889 nA with the source at ground. Every storage node at 0 sits at
  the source, and the standby bench counts a node above 10% of the supply
  (0.132 V) as off its rail, so the clamp must be about 24 um or more. A
  footer that carries a row's read current (16 short cells, about 1.4 mA at
  fast) with a drop of a few millivolts is another 20 to 40 um, on from the
  CLK rise that captures CE and fully on before the row rises (0.55 ns at
  fast). The replica column's cells belong on the same source, so that the
  enable sees the drop that the array sees: a port for its cells' ground on
  replica_column and replica_path. The first read after standby must be
  right, and every read row must be measured again. With both the short
  replica and the bias, the estimate for the sum is about 1.75 uA.

  A trial on a copy of commit de0a233, not committed, put the array's
  source on its own net with a 40 um footer gated by the captured CE and a
  24 um diode-connected clamp, and left the replica column on ground. The
  standby bench at fast, 1.32 V and 105 C read 2.1246 uA with
  nodes_off_rail = 0 and read_errors = 0, and the source sat at 0.121 V in
  the window (``build/h/standby_bias_trial``). The macro bench at slow on
  the same copy read the whole pattern with no error, with an access time
  of 3.5724 ns and 119.79 uA (``build/h/macro_bias_trial_slow``, 1256 CPU
  seconds). The other corners, the March and the replica on the same
  source are not run.
- Column decoder. The four write-select pull-ups (2 um, off in standby)
  are about 66 nA of its 91 nA. At 0.2 um they would save about 50 nA, at
  the cost of a later write select, which only the March and macro benches
  would show.
- Output latches, the row decoder and the SAE driver take 122, 97 and
  49 nA, all on edges that the access waits for.

Standby leakage: the third attempt on the merged macro
------------------------------------------------------

With the short replica column and the widened write path merged (commit
adf982b), the standby bench at fast, 1.32 V and 105 C read 2.1333 uA, still
over the 2 uA of the stretch row (``signoff sim signoff/khurep.toml standby
--corner fast --at vdd=1.32 --at temp=105``, run folder
``build/h/m_standby``). The replica column had dropped from 465.5 to
22.4 nA, but the write drivers had risen from 41.6 to 187.0 nA, because the
single 4 um pull-downs sit off with VDD on their drains, where the stacks
before them leaked about a tenth as much. Three cuts followed, none of them
on a read edge:

- The two pull-downs of each write driver share an 8 um footer, driven
  from the enable through a local inverter with a 0.2 um pull-up, so the
  off path between writes is two devices in series again.
- The four write-select pull-ups of the column decoder are 0.2 um long.
  They are off in standby, and the write has the whole wordline.
- The cell's pull-up is 0.2 um long instead of 0.15 um, in the cell, its
  half and the replica column's half (drawn again). The pull-up ratio falls
  from 0.87 to 0.65, which helps the write and costs little read margin.

Block by block, from the budget deck at the same condition (run folders
``build/h/m_budget`` on commit adf982b and ``build/h/m3_budget`` on commit
c68c789), in nA from VDD:

===========================================  ========  ========
Block                                        adf982b   c68c789
===========================================  ========  ========
Array, cells from VDD                        605.9     504.8
Precharge, bitline leakage into the array    287.3     287.3
Flip-flops (14)                              247.6     247.6
Write drivers (4)                            187.0     104.0
Timing block                                 159.3     159.3
Output latches (4)                           121.9     121.9
Wordline drivers (16)                        100.9     100.9
Row decoder                                  97.0      97.0
Column decoder                               90.5      46.7
BIST input multiplexers (12)                 90.9      90.9
SAE driver                                   49.1      49.1
Replica wordline load (30 halves)            35.3      29.8
Sense amplifiers (4)                         32.0      32.0
Replica column, extracted                    22.4      21.7
Replica wordline driver                      6.1       6.1
Total                                        2133.2    1899.0
===========================================  ========  ========

The standby bench on commit c68c789 reads 1.899 uA, with no storage node
off its rail and no error in the two reads after the window (run folder
``build/h/m2_standby``), so the stretch row is met on this third attempt.
The cell's figures on the same commit, from the snm bench at 1.08 V with
30 samples (run folder ``build/h/m2_snm``): read SNM mean minus 4 sigma
129.3, 135.4, 119.5, 170.0 and 75.8 mV, and wordline margin mean minus
4 sigma 288.5, 276.5, 308.5, 209.9 and 378.6 mV at typ, slow, fast, sf and
fs. Against the 0.15 um pull-up the read margin at fs fell from 86.2 to
75.8 mV and the wordline margin at sf rose from 173.1 to 209.9 mV. On the
write bench the low bitline's highest level is 10.67 mV at sf and 8.38 mV at
slow, -40 C (run folder ``build/h/m2_wl``), and the kit's LVS and
``signoff run signoff/core.toml`` pass on the redrawn replica column (run
folder ``build/signoff/core``).

The TM screen's reach moved with the write mux and the pull-up: on commit
c68c789, ``make screen_reach`` gives 18.9, 19.5, 18.3, 19.4 and 19.8% at
typ, slow, fast, sf and fs (run folder ``build/screen_reach``), with the
nominal cell's differential at TM=11 between 353 and 435 mV. These are the
datasheet's figures.

SAE driver bench still stood for eight long cells
-------------------------------------------------

After the replica moved to two short cells, core_sae_delay still drove the
enable driver from eight cells on 52 fF. With the short cell those eight
cells pulled rbl down far faster than the drawn column does, so the row
read 230.9 ps at slow while the driver takes about 294 ps behind the real
column (tm_screen, SAE minus RBL at TM=00). The bench now uses two cells on
75 fF, which puts the rbl trip within 25 ps of the extracted column's at
every corner (479.7, 811.9, 323.2, 674.9 and 559.3 ps against 475.2,
790.8, 331.2, 671.5 and 534.2 ps at typ, slow, fast, sf and fs), and the
row reads 319.0 ps at slow against its 350 ps (``signoff sim
signoff/core.toml core_sae_delay``, run folder ``build/h/csd_75``, on the
working tree of commit b4a17f5; 319.01 ps in the CI run of 031bfbb).

The drawn column
----------------

The column is drawn by ``layout/draw_column.py`` from our own 6T cell,
3.94 x 1.85 um, under the kit's logic rules. The pass gates and pull-downs
stand on two n strips at the cell's sides and the pull-ups on two p strips
in the well between them. The two pull-ups sit one above the other, so the
two cross-couple paths pass each other in Metal1 and poly without a third
layer. Rows are mirrored in pairs about their shared bitline contacts, and
the other edge holds the vss contacts at the cell's corners, which the
mirrored column beside shares, and the qb side's pull-up source. Below the
sixteen cells sit the precharge and equalizer, the read pair and the
two-finger write pair, all at the cell's pitch, and one tie row sits
between cells 5 and 6. The column's pitch is 3.94 x 36.40 um (143.4 um2),
so a bit with its share of the lower edge and the tie row takes 8.96 um2.
``signoff extract signoff/core.toml column`` names the storage nodes
``xcell0_q`` to ``xcell15_qb`` and the bitlines ``bl`` and ``blb``.

The extracted wiring is heavier than the estimates that the array's
schematic carries. On commit 261c8cd the wire capacitance of ``build/extracted/column.spice``
sums to 10.98 fF on bl and 9.99 fF on blb, against the 8 fF estimate, and
to 1.345 fF for one column's piece of a wordline, 21.5 fF over sixteen
columns, against the 13 fF estimate. The junctions of the cells' pass gates
come on top, in the devices.

Diffusion steps too close to the gates
--------------------------------------

A 0.15 um device needs 0.30 um of diffusion under its contacts, so the pass
gates and the pull-ups narrow under their gates. In the first drawing the
step in width was 0.04 um from the gate, and the kit's DRC
(``run_drc.py --no_density`` on ``build/layout/column.gds``) flagged Gat.d,
the 0.07 um space from poly to Activ, at every step of every cell. The
narrow parts now reach 0.07 um past each gate, which made the cell 1.85 um
tall instead of 1.70 um. The same run found poly notches of 0.04 um between
the lower edge's contact heads and their gate rows (Gat.b), write-pair
contacts 0.14 um apart (Cnt.b), via pads under the minimum areas (M1.d,
M2.d) and a thin corner where the q side's gate widens for its pull-up
(Gat.a). The contact heads now fill the span between the gate rows, the
contacts stand 0.34 um apart, the pads were enlarged and the jog got a
0.2 um block.

Bitline joined to the write line, and vdd in eight pieces
---------------------------------------------------------

The first kit LVS of the column (``build/lvs/column``) showed ``bl|wr`` and
``blb|wrb`` as single nets, and the pull-ups of each pair of rows on a vdd
net of their own. The Metal1 strap that joins the two wr strips of a write
pair had been drawn on the bitline's side of the strip, and the vdd rails on
the supply edges had no path between them. The strap moved to the inner
side, and the q side's pull-up source now leaves on a Metal2 line up the
middle of the cell that runs through the bitline edge into the next pair.
The kit's LVS then matched ``circuits/column.spice``.

Mirrored columns' substrate ties too close
------------------------------------------

The kit's DRC of the array found pSD.b, 0.24 um between the pSD of the tie
row's ptap1 and that of the mirrored column beside it, which stood 0.15 um
from each side. The ptap's pSD now runs out to the column's side, where it
meets the neighbour's, and the array and the column alone are clean.

Array LVS cannot match the schematic's columns
----------------------------------------------

The kit's LVS of the array against a trial netlist of sixteen columns
(``build/lvs/array_trial.spice``) fails in both modes. The sixteen columns
stand on one substrate, while each column of the schematic keeps its sub
inside it, since sub is not a port of the column. The flat run merges the
sixteen ptap1 into one resistor on one substrate net and takes 6 min 23 s,
and the deep run makes the substrate a pin of the layout's column that the
schematic lacks. ``make layout`` therefore runs the kit's DRC on the array
but not its LVS. The column alone matches in both checkers.

Latch-up distance with little margin
------------------------------------

With one tie row between cells 5 and 6, the farthest N+ is the top corner of
cell 15, 19.61 um from the ptap1 by ``khurep.layout_rules`` against the
20 um of LU.b, and the kit's LU.a and LU.b pass. A taller cell or a taller
lower edge would need a second tie row.

Layout scripts could not fail a build
-------------------------------------

Under ``klayout -zz -r`` a ``raise SystemExit("text")`` ends the run with
status 0 and prints nothing. This came to light when a check added to the
column script stopped the drawing with no message and ``make draw`` went
on. The transistor-count checks of ``draw_core.py`` had the same hole. Both
scripts now stop through ``drawing.fail``, which prints the message and
exits with status 1.

Layout pictures from one layout, byte for byte
----------------------------------------------

``make layout`` was reported to rewrite ``doc/layout_replica_column.png``
with new bytes on every run. We could not make it happen here. Two runs of
``make layout`` on a copy of commit 5197082 gave the same bytes, the GDS
drawn under four hash seeds had the same shapes, and six plots in parallel
were equal. The plot did depend on things other than the layout, though.
Its image box came from fitting the view into KLayout's default 100 pixel
viewport, the PNG carried that box and the cell's name as text chunks, and
without the kit's layer file it fell back to default colours. The plot now
renders the cell's own box, widened by 3%, at a fixed size with one drawing
worker and no lazy text, writes the pixels without metadata, and stops when
the layer file is missing. Two runs of ``make layout`` on this branch gave
identical PNGs (``cmp`` on all four).

Bitline pair loaded unequally by its neighbours
-----------------------------------------------

The first extraction of the drawn column gave bl 10.98 fF of wire and blb
9.99 fF, a 10% difference that a sense amplifier reads as an offset in every
read. Summing the extracted netlist's capacitors by neighbour showed where
it came from. The cell's only vdd line in Metal2 runs over the q side's
pull-up, 0.72 um from bl, and nothing stood at that space from blb. The
same line shields bl from the wordline's fringe, so blb saw more wordline.
In the lower edge the gate contacts of the precharge and of the read pair,
with their Metal2 pads, sit 0.29 um from bl only, and the precharge's vdd
rose to the supply edge on the bl side.

We drew the neighbours as mirror images wherever the devices allow.

* The cell has a second vdd line over the qb side's pull-up, at 0.72 um from
  blb. It carries no current.
* A second rsel_n stack stands at the mirror place of the read pair's gate
  contact and joins the port through a Metal3 loop below the bitlines' ends.
* A pch_n stub on the pch_n line stands beside blb where the precharge's
  gate contact stands beside bl. It has no poly or Metal1 under it, so it is
  0.78 um tall against the contact's 0.50 um pad, which gives blb the same
  0.19 fF.
* The precharge's vdd goes up the middle of the column.

``signoff extract signoff/core.toml column``, then ``python3 -m
khurep.column_caps build/extracted/column.spice`` and the capacitors summed
by neighbour, on commit 0a985c9 (before) and on commit b118db3 (after),
2026-12-26:

=============  =========  ==========  ========  =========
Neighbour      bl before  blb before  bl after  blb after
=============  =========  ==========  ========  =========
vss            6.534      6.532       6.533     6.531
vdd            2.406      1.360       2.402     2.371
wordlines      0.387      0.580       0.387     0.385
pch_n          0.183      0.055       0.186     0.186
rsel_n         0.124      0.011       0.126     0.113
storage nodes  0.817      0.886       0.817     0.786
other line     0.149      0.149       0.146     0.146
write line     0.265      0.270       0.265     0.270
read line      0.106      0.134       0.106     0.110
wsel           0.012      0.015       0.011     0.015
total          10.982     9.991       10.979    10.912
=============  =========  ==========  ========  =========

All values are in fF. The two lines now differ by 0.6%, and vdd by 1.3%.
The storage nodes count the cell's own q and qb nodes together, and the
read and write lines count rd, rdb, wr and wrb on either bitline. The
devices and their junctions are the same as before, so the circuits keep
their values. The extra vdd line lies under every wordline, which takes a
column's piece of a wordline from 1.345 to 1.405 fF, 22.5 fF over the
sixteen columns. A column's pch_n rose from 0.96 to 1.14 fF and its rsel_n
from 0.69 to 1.12 fF. The cell keeps its pitch of 3.94 x 1.85 um.

The cell and the column now carry a prBoundary (189/4) at their pitch,
3.94 x 1.85 um and 3.94 x 36.40 um (143.4 um2). The column keeps the cell as
a child, so the cell's boundary can be read from the GDS. The kit's LVS of
the column still matches. ``signoff run signoff/core.toml --only
drc,lvs,pex`` passes and reports 156.46 um2 for the column. That is the
bounding box of all layers, 4.24 x 36.90 um, since the NWell and the vss
corners' Activ reach past the pitch. It does not read the prBoundary.

Column nodes under the array kept their schematic names
--------------------------------------------------------

Once the array became sixteen instances of the drawn column, the stored
states of the whole-macro decks would have been set on
``xdut.xarray.xcol0.xcell0.q``. The extracted column is flat, and its cell
nodes are ``xcell0_q`` and so on (``build/extracted/column.spice``).
signoff renames a drawn cell's inner node to its flat name only on a path
that starts at the cell's instance in the deck, and the columns sit under
``xdut.xarray``, so each ``.ic`` would have been an IC on a non-existent
node, which voids the run. We found this in signoff's renaming and the
extracted netlist before any macro run.

- gen_macro and gen_standby now write the flat names
  (``xdut.xarray.xcol{c}.xcell{r}_q``). The whole-macro decks therefore run
  on the extracted column only, not with ``--schematic``.
- Benches that place the column at their top level (bitline, write_level,
  core_column, model_read) keep the schematic names, which signoff renames.
  The write_level post reads either form of its wave names.
- The model bench renames such nodes as signoff does, wherever the flat net
  exists in the netlist that signoff gives.

Model bench refused the array's include of the column
------------------------------------------------------

The first model bench run on the drawn column (typ, run folder
``build/h/model_ext_typ``) stopped on model_macro.sp with "redefinition
of .subckt": array.spice includes column.spice, and column.spice and
column_group.spice both include precharge.spice, so ngspice met column and
precharge twice. The bench only left out the deck's own includes of given
cells. It now reads every include in, each file once, and leaves out any
file of a cell that signoff gives. The next run (``build/h/model_ext_typ2``)
passed, with the model's access time 0.234% from the transistors' 1.8022 ns.

Bitline differential on the drawn column
----------------------------------------

The extracted column carries more wire than the estimates it replaces:
11.0 fF on bl and 10.0 fF on blb against 8 fF, 1.345 fF of wordline a
column (21.5 fF a row) against 13 fF, and 0.96 fF of pch_n a column. The
benches that leave out the other twelve columns of a row now carry 16.1 fF
for their wordline and 24.5 fF for pch_n (13 fF outside the array and the
twelve columns' share). The bitline bench on four extracted columns gives:

==========  ==============  =============  ==========  ==========
Corner      CI run 031bfbb  Drawn, TM=00   TM=01       TM=11
==========  ==============  =============  ==========  ==========
typ         593.5 mV        533.7 mV       489.0 mV    301.8 mV
slow        511.8 mV        461.7 mV       426.6 mV    274.0 mV
fast        687.7 mV        618.3 mV
sf          521.8 mV        475.0 mV
fs          513.5 mV        459.8 mV
==========  ==============  =============  ==========  ==========

read_q is 1 at TM=01 and TM=11 at typ and slow (signoff sim of the bitline
bench on the tree of commit f88040e, run folders ``build/h/bitline_ext_typ``,
``_slow``, ``_tm1_*`` and ``_tm3_*``, 2026-12-25). The fast, sf and fs runs
(``build/h/bitline_ext_other``) and the mismatch run at slow
(``build/h/bitline_ext_slow_mm``) came after the merge of the column's later
layout fixes, which leave its extracted wire as it was. The worst of the 20
mismatch samples at slow is 425.4 mV, against 486.6 mV in the CI run. The
schematic column, with no wire, gave 603.5 mV at typ. The differential stays well
above the 90 mV limit, but the replica wordline still carries its 13 fF
estimate while a drawn row has 21.5 fF, so the enable no longer sees the
row's wordline edge. The replica's wordline wire should follow the drawn
figure, and the TM steps and the access time be measured again after it.
The drawn bitline pair differs by 1.0 fF between bl and blb, which the sense
amplifier's offset bench now carries too (23 fF and 22 fF).

The column's own row reads the pair 300 ps after the wordline crosses
vdd/2: 541, 325, 230, 210 and 149 mV at fast, typ, fs, sf and slow on the
extracted column (signoff sim signoff/core.toml core_column, run folders
``build/h/core_column_ext_*``), against 327 mV at slow on the schematic
column. Its limit is 100 mV.

The whole macro at typ on the extracted columns reads with no error, an
access time of 1.8021 ns and 157.2 uA at 100 MHz (149.5 uA in the CI run of
031bfbb), in 1164 s of CPU time (19.4 minutes against 19.0 before) and
19.4 minutes of wall time (run folder ``build/h/macro_ext_typ``).
The standby bench at fast, 1.32 V and 105 C on the same columns reads
1.896 uA, with no storage node off its rail and no error in the two reads
after the window (run folder ``build/h/standby_ext``).
The one-row March C- finds no failure at typ and at typ, 0.95 V and -40 C
(``build/h/march_row_ext_typ``), and the clock-high bench at fs reads no
error (``build/h/clock_high_ext_fs``).

TM screen reach needs the schematic column
------------------------------------------

The screen reach deck shifts the threshold of the read cell's pass gate by
its name, ``@n.xcolumn0.xcell0.xpg_qb``. The extracted column numbers its
devices X0 to X104, so that name does not exist there. ``make screen_reach``
now runs with ``--schematic``, so its reach still leaves out the drawn
bitline's wire. It was not run again here.

Replica wordline and wordline drivers on the drawn row
------------------------------------------------------

A drawn row carries 22.5 fF of wire (sixteen columns at 1.405 fF, from
``khurep.column_caps`` on the balanced column), against the 13 fF estimate
that the replica wordline and the wordline drivers were sized for. The
replica wordline stands for a row, so it now carries the same 22.5 fF, and
the enable keeps following a row's edge. With the driver unchanged the
replica's own row missed: ``signoff sim signoff/core.toml core_replica
--corner slow`` gave 851.7 ps from the replica wordline to rbl at TM=00
against its 830 ps (run folder ``build/h/core_replica_rwl``, 2026-12-26),
since the slower wordline edge turns the cells on later after it crosses
half the supply. The output pull-up of every wordline driver went from
2.4 to 3.6 um at 0.2 um, in proportion to the row's load of gates and wire.
The same run then gives 827.0 ps, with TM steps of 186.1 to 199.2 ps
(``build/h/core_replica_wl36``). The wider pull-ups leak more in standby:
the standby bench at fast, 1.32 V and 105 C reads 1.928 uA against 1.896 uA
before (``build/h/standby_wl36``), inside the 2 uA stretch row. The
bitline bench at slow reads 463.2 mV (``build/h/bitline_wl36``).

With the pair balanced, the benches' stand-ins for the columns they leave
out moved to the balanced column's figures, 1.405 fF of wordline and
1.14 fF of pch_n a column (16.9 and 26.7 fF in the benches of four columns,
21.1 fF of wordline in the column's own bench, 22.5 fF for a whole row),
and the offset bench's bitlines to 23 fF each. The column's own read at the
three crossings, on commit bbc78e3 with ``signoff sim signoff/core.toml
core_column`` (run folders ``build/crossings/column_*``): 166.8 mV at
slow and -40 C, 292.6 mV at fast, 1.08 V and 105 C, and 487.2 mV at fast,
1.32 V and 105 C, against its 100 mV.

Whole-macro stop at fast: a random pattern over all 64 words
------------------------------------------------------------

The review ran a whole-macro pattern longer than the macro bench's, over all
64 words, with the macro bench's options (trapezoidal at ``reltol=3e-4``,
``abstol=1e-10 vntol=1e-4 noopiter``, 200 ps cap). At fast it stopped with
"timestep too small" on ``clk_int`` about 70 cycles in, during a read, and
the same deck with Gear at ``reltol=1e-4`` finished at about twice the CPU
time. That deck is not in the project, so we wrote our own pattern.

``pattern.random_cycles(seed)`` writes every word once with random data in a
random order, reads every word in another random order, and then mixes 16
random writes, reads and idle cycles, all from ``random.Random(seed)``. With
the two idle cycles at the start that is 146 cycles, 1465 ns.
``scripts/gen_macro.py --bench random --seed 15`` types it out as
``benches/macro_random.sp`` with the macro deck's stimulus, loads, cell
contents, options and cap, and ``khurep.macro_check random 15`` checks every
read and every held output against the pattern of that seed. The bench
``macro_random`` in khurep.toml has no row, so CI does not run it, and
``make macro_random`` runs it at the five corners.

The seeded pattern, at the macro bench's options, on commit 10060bf (the
deck has not changed since):

======  ===============================  ======  ==========  ========  ==============
Corner  Run folder                       Errors  Access      Current   CPU
======  ===============================  ======  ==========  ========  ==============
typ     ``build/h/random``               0       1.8058 ns   142.0 uA  36.3 min
slow    ``build/h/random``               0       2.9181 ns   124.3 uA  34.3 min
fast    ``build/h/repro_fast``           0       1.2092 ns   161.6 uA  about 35 min
sf      ``build/h/random``               0       2.2763 ns   126.4 uA  34.3 min
fs      ``build/h/random``               0       2.3062 ns   128.4 uA  35.3 min
======  ===============================  ======  ==========  ========  ==============

Every run finished the pattern with no "timestep too small". The runs at
typ, slow, sf and fs were one ``signoff sim -j 4`` beside other work on the
machine, and their CPU times were read from the processes every 15 s (so
up to a quarter minute low). The fast run was alone in its ``signoff sim``;
its ngspice took 35 minutes of wall time at full CPU, and the same deck
standalone took 1998 CPU seconds.

We did not reproduce the stop. On the fast header and cells of that run,
standalone with ``rusage``, seeds 16 and 17 and a pattern that writes all 64
words in order and reads each four slots later each ran 1000 ns (about 100
cycles, 34 to 48 reads) with no stop, in 1425 to 1493 CPU seconds.

What the runs at fast show:

- ``noopiter`` does not touch the transient. With and without it the seed 15
  deck took the same 21909 accepted and 5183 rejected time points and
  102439 transient iterations; only the operating point differs.
- The looser Newton tolerances do not cause the trapezoidal ringing. With
  ngspice's default ``abstol`` and ``vntol`` the largest step-to-step swing
  in the low phase of the clock moved by at most 0.25 mV on each of the 58
  saved nodes of the clock tree, the timing block and three input
  flip-flops (with the loose ones, the keeper nodes of the flip-flops up to
  42 mV, the stack nodes of the wordline enable gate up to 19 mV, ``ce_q``
  10 mV, ``clk_int`` 1.0 mV).
  The default tolerances cost 7.1% more CPU (2141 against 1998 s, 109789
  against 102439 iterations).
- No run came near a stop. Away from the clock and input edges no step fell
  below 8.7 ps, and the step that carried SAE across half the supply was
  14 to 34 ps in all 69 reads of seed 15.

Where the recorded stops fall. Of the eleven whole-macro and March stops
that these notes give a time for, eight fell 1.6 to 1.8 ns after a CLK rise
at typical, one 1.23 ns after it at fast and one 2.7 ns after it at slow,
which is about when the enable fires in a read, and four of them are
recorded as reads. The eleventh, at the default tolerance, fell 1.0 ns after
the rise at typical. ngspice names the first node in its list that failed
the Newton test, and the named nodes were bench and input nodes early in
that list, ``clk_int`` and ``done_n``.
``clk_int`` and ``done_n`` are both gates of the wordline enable's series
stack (clk_d, clk_int, ce, done_n from the output down). When SAE sets the
done latch, done_n turns off the bottom device, enn rises, and the three
stack nodes are pulled from 0 to about 0.75 V through the devices above
them. In the seed 15 run at fast that lifts ``clk_int`` 17 mV above the
supply through the 3 um device it drives. We take that moment, the enable
and the done latch setting in a read, as the place of the stop. We have not
shown which element fails there, since no run of ours stopped.

We then ran shorter decks at fast, standalone on the same header and cells,
each 605 ns: seeded patterns of random reads, writes and idle cycles from the
first access (27 to 38 reads each, where a word not yet written reads the
contents set at the start). Each ran on the present circuits and on a copy of
the timing block whose enable stack has done_n second from the output
(clk_d, done_n, clk_int, ce), so that the devices below done_n keep their
nodes at ground when it turns off and ``clk_int`` is not lifted. None of the
sixteen runs (eight patterns, 856 to 1026 CPU seconds) stopped and every
read was right. Between the two circuits the worst access time of a pattern
moved by -1.9 to +0.8 ps and the CPU time by -2.0% to +4.2%. That order is not committed, since with no stop to compare it is not
shown to remove one.

No option or circuit was changed. Gear at ``reltol=1e-4`` finished the
review's deck but doubles the macro bench's CPU, and the default Newton
tolerances cost 7%, above the 5% the CI budget leaves, with nothing to show
that they remove the stop. The macro deck keeps its options until a deck
that stops is found and a change is shown on it.

Run time with the drawn array
-----------------------------

The whole CI run of commit d751d81 (``.ci/run`` on a clean clone beside a
copy of ../shared, empty HOME, 8 cores, nothing else running, timed by
``scripts/run_times.py``) passed, with SIGNOFF PASS for both
configurations, but took 36.7 minutes and 223.6 CPU minutes, against 35
and 200, where the run of commit 031bfbb took 31.3 and 190.4. Every group
of runs took longer: the five macro runs 105.6 CPU minutes against 91.4,
the four March runs 59.5 against 49.9, the bitline runs 20.9 against 16.2,
and the controller's flow, whose inputs did not change, 3.31 against 2.9.

The drawn columns do not explain it. The first 120 ns of the fast macro
deck of each run, taken from the two run folders and run side by side
with standalone ngspice and ``rusage`` afterwards, took 197.0 s on the deck
of 031bfbb (2066 time points) and 192.1 s on the deck of d751d81 (2003).
Moving every coupling capacitor of the extracted column to ground on the
same window changed the analysis time from 186.8 to 191.2 s with the same
2003 points, so the column's 283 couplings between signal nets cost no
measurable time either; 92% of the time is device evaluation. The wider
wordline drivers add no devices. We read the rise as the machine running
the same decks slower in this run. No cut was made, and the CI run was not
repeated, so the budget stands in the pending list as missed in this run.

Figures on the drawn array
--------------------------

The CI run of commit d751d81 simulates every bench that holds bitlines on
extracted columns. Against the CI run of commit 031bfbb, on the schematic
array with 8 fF of bitline and 13 fF of wordline estimated:

===========================================  =============  =============
Figure                                       031bfbb        d751d81
===========================================  =============  =============
Bitline differential, worst over mismatch    486.6 mV       427.7 mV
Bitline differential, typ slow fast sf fs    594 512 688    536 463 621
                                             522 514 mV     475 463 mV
Tracking ratio                               1.34           1.34
TM steps, smallest and largest               76.3, 201.1    76.7, 200.6
Access time at slow                          2.923 ns       2.936 ns
Supply current at typ                        149.5 uA       160.4 uA
Model error, worst corner                    1.66% (sf)     1.67% (fs)
Standby at fast, 1.32 V, 105 C               1.899 uA       1.928 uA
===========================================  =============  =============

The heavier bitline takes 50 to 70 mV off the differential at the enable,
which stays more than four times the 90 mV limit. The replica wordline and
the rows carry the same drawn wire, and the replica's own bitline wire is
its drawn Metal4, so the TM steps and the tracking ratio hold to within a
few picoseconds and a hundredth. No row moved near its limit, so the
replica's segments were left as they are. The supply current rises by
7% with the charge of the heavier bitlines and wordlines.

Whole-macro stop reproduced on the drawn array
----------------------------------------------

After the CI run, the seeded random pattern (``benches/macro_random.sp``,
seed 15, the macro bench's options) ran once more at the five corners on
the drawn array (``signoff sim -j 5 ... macro_random``, commit d920908,
run folder ``build/h/random_drawn``, 2026-12-26). It stopped twice with
"timestep too small":

- fs, at 666.867 ns, trouble with node ``xdut.xff_ce.clkb``. That is 1.87 ns
  after the CLK rise of cycle 66, the first read after the 64 writes, when
  the enable fires.
- fast, at 836.006 ns, trouble with node ``clk``, 1.0 ns after the CLK rise
  of cycle 83, in a read.

typ, slow and sf finished with no read error, with access times of
1.810, 2.934 and 2.287 ns. The same
deck had finished at every corner on the schematic array (commit 10060bf),
so the drawn columns moved the steps enough to meet the stop. Both stops
fall where the earlier ones fell, at the enable in a read.

The fs deck, run standalone with ``rusage`` to 672 ns outside the project
tree (not kept), repeats the stop at the same time and node with
the macro bench's options, so the stop is deterministic. With ngspice's
trapezoidal damping ``xmu=0.4`` added, the same window ran through with no
stop in 923 s against 929 s for the stopped run, and with the default
``abstol`` and ``vntol`` it ran through in 949 s, and with Gear at
``reltol=3e-4`` in 1227 s. This points at the
trapezoidal ringing on the flip-flops' keeper and clock nodes that the
earlier entry measured. Neither option was adopted: the access time under
damping has not been compared with Gear at ``reltol=1e-4``, the random
pattern has not been run with it at the five corners, and no CI run was
left for it. The macro deck keeps its options, and the stop stays in the
pending list.

Model's built-in figures out of date
------------------------------------

The model's parameter defaults were the typical figures of the model bench
of 2026-12-24, before the short-channel cell and the drawn array. The bench
always passes its fresh figure file, so nothing compared the defaults with
the transistors, while a user who instantiates the model alone gets them.
The bench now also runs the pattern on the built-in figures, and the row
``model_defaults`` holds them to 10% at typical. On the old defaults
(decode 821.3 ps, replica at TM=00 768.1 ps, offset -10.72 mV) that read
gave 2.064 ns against 1.812 ns on the transistors, 13.907% (``signoff sim
signoff/khurep.toml model --corner typ``, commit d66b83b). The replica
default alone was about 270 ps longer than the present 497.2 ps.

The defaults are now the figure file of that run, and the bench run again
on the new defaults gave 1.790 ns, 1.214%, equal to the model with the
figure file.


Run time of the model-defaults change
-------------------------------------

The whole CI run of commit 4ae3f84 (clean clone, empty HOME, 8 cores,
nothing else running, ``scripts/run_times.py``) passed with SIGNOFF PASS
for both configurations and every figure equal to the run of d751d81, but
took 54.9 minutes and 352.1 CPU minutes, against 36.7 and 223.6. The
change added one Icarus run of about a second to the model bench and no
device to any deck. Every bench took longer, the controller's flow 7.6 CPU
minutes against 3.3 with unchanged inputs. The first 120 ns of the fast
macro deck of this run, alone afterwards on an idle machine, took 237.5 s
of analysis time against 192.1 s for the same deck before, so the machine
ran the same work about a quarter slower even alone, and more under the
load of eight runs. No cut was made. On 2 cores this run's CPU time would
need about 176 minutes, past CI's 120, so the budget stays in the pending
list as the largest risk to a landing.
