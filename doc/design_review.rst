Design review of the plan
=========================

The plan was checked against the requirements before any circuit was
written. Each case below was worked by hand from the kit's model files and
cell tables, and nothing was simulated for the review itself. The plan took
every fix before the circuits were drawn up. The last column names the run
that covers the case and says whether it exists yet.

.. list-table::
   :header-rows: 1
   :widths: 38 8 30 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A TM step falls under 60 ps at fast. The fixed part of RBL (active
       cells, SAE input, switch and precharge drains, route) is about 30% of
       its capacitance, so a segment is about 23% of the RBL discharge, and a
       cut shortens only that discharge.
     - high
     - Replica sized from the step. RBL discharge at TM=00 of 300 ps or more
       at fast, segments of 6 fF or more, C_RBL about 1.3 C_BL with four
       active cells, CMOS switches in a chain.
     - tm_screen at every corner (rows tm_step_min, tm_step_max). Exists.
   * - The tracking window reaches the limit. A gate-capacitor segment load
       tracks oxide and not junctions, and a light replica wordline driver
       leads the real wordline at slow.
     - medium
     - Segment loads are dummy-cell drains and wire. The replica wordline
       has a row's own driver and a row's load of pass gates.
     - bitline at five corners without mismatch (bl_diff_typ to bl_diff_fs
       and the tracking goal). Exists.
   * - SAE fires in writes, so Q changes after a write and the self-timed
       reset cuts the write wordline short.
     - high
     - The replica wordline and the SAE driver are gated by the captured
       read. A write wordline ends at CLK fall.
     - macro counts any Q change outside a read as an error (rows function,
       function_typ). Exists.
   * - A read right after the write to the same address cannot see a decoder
       that merges two rows or loses an address bit.
     - medium
     - Every read returns a word written four writes earlier. The data
       differ between addresses one bit apart, every address bit is flipped
       between neighbouring writes, and the second pass writes complements.
     - macro (function, function_typ) and the planted fault that merges two
       rows of the decode. Exists.
   * - Benches that start from an operating point leave latches at mid-rail,
       so standby reads about 1 mA and the wordline sweep finds no flip.
     - medium
     - Storage nodes are set by .ic or a written pattern. Standby is taken
       after a pattern with CLK and CE low. The wordline sweep starts from
       the state it must flip, and the SNM script fails without a flip.
       Active replica cells hold their storage node at ground.
     - standby prints nodes_off_rail (row standby_nodes). SNM script tests
       with a sweep that never flips. Exists.
   * - BIST pins launched on the capturing edge race the input flip-flops.
     - medium
     - The controller launches on the falling edge of CLK, and every bench
       changes inputs at the falling edge.
     - march_row with bridge delays of 0 and 200 ps. Exists; both pass at
       typ and at slow, 0.95 V and -40 C in the CI run of commit 673af6a,
       and passed at every corner on the decks of 2026-12-24 (README).
   * - A cut TM segment floats, and on the return to TM=00 charge sharing
       pulls RBL near the trip, so SAE fires before the wordline.
     - low
     - Each segment has its own precharge. TM is captured in the input
       flip-flops, and one cycle with CE low follows a change.
     - tm_screen return from TM=11 with the segments discharged (row
       tm_return). Exists.
   * - The CI budget left out the planted faults, the drawn core and the
       build.
     - medium
     - Budget of 175 CPU minutes, and faults aimed at short rows.
     - A timed whole CI run with its core count, in the README. Exists;
       the CI run of commit 673af6a (2026-12-25, 8 cores) took 27.6
       minutes and 170.4 CPU minutes, within the 35 minutes and 200 CPU
       minutes that a 2-core machine needs for CI's 120 minutes (the run
       of be35c89 took 50.7 and 319).
   * - Supply current under-counted (flip-flops, a 90 fF long-channel
       wordline, 12 half-selected columns discharging in a write).
     - low
     - Budget of 1.80 pJ a cycle (150 uA). A self-timed write wordline end
       follows if the macro shows more than 170 uA.
     - macro at typical (supply_current). Exists; 142.7 uA with every
       cycle after the first two an access (CI run of commit 673af6a), so
       the self-timed write wordline end was not needed.
   * - Access budget at slow about 0.7 ns short.
     - low
     - Budget of 3.15 ns from the kit's slow cell tables.
     - macro at slow (access_time) and the model row at slow. Both exist;
       the model's access time at slow lies 1.87% under the transistor
       figure (model bench of the CI run of commit 673af6a), and the
       whole pattern reads 3.52 ns at slow in that run.

Second review
-------------

A second reading of the plan raised two more cases.

.. list-table::
   :header-rows: 1
   :widths: 38 8 30 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The read pair behind the column mux is never precharged, so a
       previous access can leave it apart by more than the next read's
       differential.
     - high
     - Each read pair has its own precharge and equalizer on pch_n. The read
       mux is selected only in reads.
     - bitline writes the opposite value through another column of the
       group just before the measured read. Exists.
   * - RBL floats while CLK is high. With CLK stopped high, leakage can fire
       SAE in a write, or let RBL recover in a read so that the wordline
       starts again.
     - medium
     - SAE is gated by the captured read, and the end of wl_en is latched
       until CLK falls.
     - clock_high, a write and a read each with CLK held high for 20 us at
       fs and 105 C (project row clock_high). Exists.

Review after the first build
----------------------------

The plan's section on what changes after the first build was read against
the first build's netlists, benches and run logs. Nothing was simulated for
the review. The cases below were checked against those files.

.. list-table::
   :header-rows: 1
   :widths: 38 8 30 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The bitline and TM benches carried their own copies of the replica
       wire loads. With an extracted replica column they would count the
       segment wire twice, so the seg1 step at slow would pass 250 ps, and
       a fix by smaller segments would push the fast step under 60 ps.
     - high
     - One parent level, replica_path, holds the replica wordline, the
       replica column, the SAE driver and their wire loads. The macro top
       and both benches include it. A drawn cell takes away only the wire
       it draws.
     - tm_screen and bitline at the five corners. Exists, on the extracted replica column.
   * - Trimming idle drains and route cannot halve the bitline
       differential, because 370 ps of the 1174 ps from wordline to SAE at
       ss and -40 C lie after the RBL trip. Slow access lands near 3.6 ns
       before extracted wiring.
     - medium
     - A measured breakdown of the read path at slow decides where the
       time comes from. Doubling the active cells with every segment keeps
       each step and halves the fixed part's time.
     - macro at slow (access_time) and tm_screen at every corner.
       Exists: 3.21 ns at slow on the schematic; the extracted figure is in the README.
   * - Bitlines released while CE is low break the next read. pch_n turns
       off at every CLK rise, so a standby measure that releases the
       bitlines leaves the first access without precharge, and at fast,
       1.32 V and 105 C RBL reaches its trip in about 115 ns, so SAE fires
       before the wordline. A bias on the array's source has the same exit
       case while the replica sits on true ground.
     - high
     - A standby measure precharges in every CLK-low phase ahead of a
       capture edge, and the replica sees the same bias as the array. The
       standby bench ends with reads after its standby window.
     - No standby measure is built, so no bitline is released. The standby
       bench reads two words after 1.1 us with CE low and CLK stopped at
       fast, 1.32 V and 105 C (project row standby_reads). Exists.
   * - The tolerance trial on the first 105 ns of the macro pattern held
       four writes and no read, while both "timestep too small" stops came
       in reads.
     - medium
     - Every change of simulator options is timed on the whole pattern at
       every corner before CI. reltol stays at 1e-4 wherever the default
       still stops, and the whole run is held to 200 CPU minutes.
     - The trials on 205 ns with reads and on the whole pattern at five
       corners are in the design notes, with the move of the macro deck to
       trapezoidal at reltol=3e-4, which was run on the whole pattern at
       all five corners with both settings before the CI run of be35c89;
       the CI run's times are in the README. Exists.
   * - Planted-fault examples that miss. A controller whose down elements
       count up misses only an idempotent coupling fault with the aggressor
       above the victim. A finger drawn 10% narrower moves the offset sigma
       by about 1%, which only LVS sees. A TM switch tied on leaves TM=00,
       the model's figure, unchanged.
     - medium
     - The injected set holds all four idempotent coupling faults with the
       aggressor on either side. The layout fault names the check that
       catches it. The model fault grounds the gate of one active replica
       cell, so every step grows.
     - bist_bench with the planted controller fault, core.toml with the
       layout fault, tm_step_max with the replica fault. All three exist.
       The controller bench injects stuck-at, transition, two address
       faults and the eight idempotent coupling faults into the model's
       array. With its elements all counting up, the controller misses
       four of the eight coupling cases (two with the aggressor above, two
       below) and the address fault whose second word lies below, so the
       finding's "only above" was too narrow, and the full set catches it
       (failures = 5). The layout fault (a swapped drain pair) is caught by
       LVS of the sense amplifier. With the two active replica cells of
       the short-channel column the circuit fault grounds the gate of one,
       in the schematic and in the layout script, and tm_step_max reads
       442.33 ps at slow against 250 in the whole CI run of commit 031bfbb
       (2026-12-25), where all three were caught again (with eight long
       cells it grounded two and read 317.94 ps in the CI run of be35c89).
       The model's replica delay and access time move with the replica
       fault (README, planted faults, from a run of the model bench at slow
       on a patched copy).

Review of the plan beyond the specification
-------------------------------------------

The plan's section on work beyond the specification, with its move to a
short-channel cell, was read against the built netlists, benches and notes.
Nothing was simulated for the review, and its figures are estimates from
the netlists and 130 nm device figures. The cases below were checked
against those files.

.. list-table::
   :header-rows: 1
   :widths: 38 8 30 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The replica switches cannot carry eight short cells. About 710 uA
       at fast would need some 72 fF a segment for a 60 ps step, and the
       switch from RBL to seg1 is about 1 kOhm near VDD, so RBL trips on
       its own fixed load and every step comes out near 5 ps.
     - high
     - One or two active cells, switches that pass three times the active
       current near the trip at fast, and segment charge mostly in matched
       wire.
     - tm_screen at the five corners (rows tm_step_min, tm_step_max and
       tm_return) and the core replica rows of core.toml, on the redrawn
       and extracted column of two active cells with 5 um p switches. The
       three crossings ran once outside CI (design notes, replica column
       for the short cell). Exists.
   * - The write path was sized for a long pull-up. The short pull-up
       sources 30 to 40 uA at sf while the cell flips, through about
       2 kOhm of write mux and stacked pull-downs, so the low bitline sits
       50 to 70 mV above ground. The snm bench grounds its bitline and
       cannot see it.
     - medium
     - A wider write mux and write pull-downs, so that the low bitline
       stays within 20 mV of ground at sf, and a row of our own on that
       level.
     - write_level at sf and at slow, -40 C (project rows
       write_low_bl_sf, write_low_bl_slow_cold, write_errors_sf and
       write_errors_slow_cold), after the write mux went to 2 um and the
       pull-downs to single 4 um devices over a shared 8 um footer; the
       macro at sf. Exists.
   * - The TM screen goes nearly blind with a short cell. The SAE driver
       alone takes about 290 ps after the replica trip at slow, while the
       bitline moves about 1 mV/ps, so even at TM=11 the differential is
       hundreds of millivolts and only cells far below nominal current
       fail. Every TM row still passes.
     - medium
     - The screen's reach, the weakest read current that still fails at
       TM=11, becomes a datasheet figure for both cells, with the
       trade-off written down.
     - screen_reach (``make screen_reach``, outside CI) at the five
       corners for both cells, with the datasheet's table and its
       sentence on the trade-off. Exists.
   * - Segments built from dummy devices cost CPU time and leakage. Three
       72 fF segments of dummy halves would take some 350 halves against
       32, about a third more time in every whole-macro run and about
       0.5 uA of standby.
     - medium
     - As in the first case of this table, with segment charge in matched
       wire, and each change's CPU minutes in the README.
     - The replica column holds 48 transistors against 168 (printed by
       the layout script), and its segment charge is drawn Metal4. The
       README's per-bench CPU table of the CI run. Exists.
   * - The standby sum leaves out the periphery. Of the 7.62 uA, about
       2.4 uA lies outside the array (wordline drivers, flip-flops, timing
       and the long replica halves), so the short cell alone brings the
       macro to about 2.6 uA.
     - medium
     - The whole macro is budgeted block by block, the wordline drivers
       are resized for the short cell's wordline, the replica is kept
       small, and a bias on the array's source stays an option with the
       replica on it.
     - standby at fast, 1.32 V and 105 C, and the leakage_budget deck
       with each block's current (design notes, the third standby attempt).
       No array-source bias was built, because the cuts in the periphery
       and the cell's 0.2 um pull-up met the stretch row without it. Exists.

Review of the drawn array
-------------------------

The plan's section on the drawn array and its column was read against the
built netlists, benches, layout script and the sign-off tool's documented
behaviour. Nothing was simulated for the review, and its figures are
estimates from the netlists and the run-time table. The cases below were
checked against those files.

.. list-table::
   :header-rows: 1
   :widths: 38 8 30 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The bitline rows would not see the drawn bitline. The bitline bench
       and the model's read bench built their own four columns of
       schematic cells with an 8 fF capacitor a line. With the whole array
       drawn as one leaf they would keep that estimate, so measuring them
       again would measure nothing new. Moving the bitline bench onto the
       whole drawn array would take it from about 900 to about 1980
       transistors and the CI run past its 200 CPU minutes.
     - high
     - The drawn leaf is one column of sixteen cells with its bitline pair,
       wordline pieces, tie row, precharge and pass pairs. The array places
       sixteen of them, and every bench that holds bitlines instantiates
       columns, four in the bitline and model read benches.
     - bitline and model at the five corners on four extracted columns, and
       the macro, March, standby and clock-high decks on sixteen through
       the array, in the CI run of commit d751d81; no bench puts a
       capacitor on a bitline except the offset bench, whose 23 fF stand
       for junctions and the drawn wire (README, drawn core); the README's
       per-bench CPU table of that run, where the bitline runs took 20.9
       CPU minutes. Exists.
   * - The kit's KLayout LVS would fail on the array. The kit's deck
       extracts every tie as a device with the bodies on the nets behind
       it, while the schematic cell tied its bodies to vdd and vss and the
       array had no ties. The kit LVS target converted only the leaf's own
       file, so the included cell would be undefined and ``make layout``,
       ``make test`` and CI would stop.
     - high
     - The column's schematic carries its ptap1 and ntap1, and its cell,
       precharge and pass pairs take their bodies as ports on the nets
       behind the ties. The netlist for the kit's LVS is written from every
       file that the column includes.
     - the kit's LVS of the column in ``make test`` (``make kit_lvs``), its
       netlist written from the column and the cell, precharge and
       column-mux files it includes, and signoff's LVS of the column in
       core.toml, both in the CI run of commit d751d81. The kit's LVS of
       the placed array is not run: its columns share one substrate, which
       the schematic's columns keep inside them (design notes). Exists.
   * - Precharge and mux slices fail latch-up alone. signoff checks each
       listed cell alone, 60 um from anything else, with LU.a and LU.b. A
       precharge slice of three p devices has no well tie and a mux slice
       no substrate tie, while the array's tie rows would sit in another
       leaf.
     - medium
     - The precharge and the pass pairs are drawn inside the column, under
       the same tie row as its cells, and are no leaves of their own.
     - signoff's DRC of the column alone in core.toml, with the kit's LU.a
       and LU.b, in the CI run of commit d751d81; the kit's DRC of the
       column and the array in ``make layout``; our own LU.b measurement,
       19.61 um on the column and 19.58 um on the array against 20 um.
       Exists.
   * - The model's built-in figures predate the short-channel cell, so the
       model run with no figure file is 13.9% slow at typical.
     - medium
     - Built-in figures from the model bench at typical.
     - row ``model_defaults``. Exists.
   * - The datasheet gave D0's hold to TM[1:0], which skip the mux, a
       TM=11 differential from before the drawn array, and a bitline-referred
       offset without its conditions.
     - low
     - Statements narrowed.
     - none, documents only.
