Design review
=============

The plan was reviewed against the specification before any design work, and again after the
first simulations changed it. The first table holds the faults found in the plan. Each row
names the test or run in this tree that covers it, or says plainly that none does yet.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Test or run here
   * - Both plates of each sample capacitor float after its top-plate gate opens, so the held
       value sits on a few fF of parasitics: 1 to 3.5 mV of offset sigma and a level-dependent
       gain error.
     - blocker
     - Each bottom-plate switch closes again one clock after its top-plate gate opens and stays
       closed through the hold (sequencer windows, cds.spice).
     - offset bench, 30 mismatch samples (column_offset row); the read bench's held outputs.
       The read bench does not yet compare outs minus outr with the amplifier difference at the
       two sample instants.
   * - With no row selected nothing holds the column line; leakage or a level shifter that powers
       up with col_en on takes it to VDDA, and the next select puts about 2.7 V across the
       thin-oxide follower.
     - blocker
     - NMOS clamp of the line to vsfd while col_en is low (csrc.spice), level shifters that power
       up with their outputs low (level_shift.spice), a row bounding the follower's pairs at 1.5 V.
     - read bench from the idle state at every corner (follower_rating row). The run with the
       line started at VDDA and the power-up ramp with VDDL absent have not been run.
   * - The select closes before rst, so a bright pixel's sense node near 0.4 V meets a line at
       2.2 V: 1.8 V gate to source.
     - major
     - rst stays on while the row is idle and opens 1 us after the select (sequencer).
     - sequencer bench (sequencer_bench row) checks the windows. The transient with sn started
       at 0.4 V has not been run.
   * - The follower's 2 nm oxide leaks into the floating sense node; its shot noise over the
       sampling interval and its drift use up noise and range.
     - blocker
     - Sampling interval 2.5 us, gate current in the noise budget.
     - noise bench prints the follower gate current and its noise share at each corner. At
       6 uA and L = 1 um it is about 4 pA at tt, far above the plan's 0.2 pA, and it is the
       main reason the read_noise row is unmet (signoff/pending).
   * - The 1.0 e- flicker allocation cannot be met at any follower size.
     - blocker
     - Flicker rebudgeted at 2.4 e-, the 1.5 e- stretch stated to lie below the floor.
     - noise bench per-device listing. The sweep of follower length has not been run.
   * - The thermal lines left out the select switch and the bias mirrors' diode noise.
     - major
     - Select W of 1 um, long-L mirrors with MIM capacitors on their diode nodes.
     - noise bench per-device listing (the column source mirror is the second contributor).
   * - In .noise the summing node and sense node have no DC path, so the operating point drifts
       and the figure could pass on a dead circuit.
     - blocker
     - Levels from a short transient, floating nodes held without noise, the bench fails when
       the amplifier output is out of range.
     - noise bench (holds through 1e13 H with a noiseless 1e13 ohm, range check before .noise);
       stability bench prints its operating levels.
   * - The tx pedestal, rst feedthrough and signal were not budgeted against the output range
       or the follower's saturation; gain 64 can clip.
     - major
     - Sense-node excursion budget, conversion gain capped, output reset level as a fallback.
     - cg bench prints the pedestal; gain64 bench prints the amplifier's extremes. Gain 64 does
       clip: the follower's gate current charges the sense node by 9 to 20 mV between the two
       samples, which is 0.6 to 1.3 V at the output (gain64_accuracy in signoff/pending).
   * - A conversion gain from one 1000 e- transfer counts the pedestal as signal.
     - major
     - Conversion gain, gain and ratio are always dark-subtracted.
     - measurement tests (dark_subtract and ratio with a known pedestal, a missing 0 e- read
       fails); cg, gain64 and read benches dark-subtract.
   * - At ff_hot the thick-oxide devices see 3.63 V, above the kit's 3.3 V rating.
     - major
     - Rated lengths (NMOS L >= 0.6 um, PMOS L >= 0.5 um) wherever a full-supply pair is
       seen; recorded as a kit-rating exception.
     - read bench prints the largest thick-oxide terminal pair with its device at every corner.
       The overload read at gain 64 has not been run.

Review of the changed plan
--------------------------

After the first simulations the column source went to 6 uA with current steering, vrst and
vsfd moved to 1.1 V, and the follower became W 0.15 um, L 1 um. A reviewer who was given only
the specification and the changed plan worked cases through it with ngspice runs of its own
(a bench of its own around the column cells, with a simpler photodiode than the project's).
Its findings follow, with what the project's own benches show.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Test or run here
   * - The follower's gate current at 6 uA and VSG 1.2 to 1.26 V is 1.2 pA at ss_cold, about
       4 pA at tt and 15 pA at ff_hot. Its shot noise over the 2.5 us interval alone is 4.3 to
       15 e-, against the 3 e- row. The plan's original device already draws 0.5 pA at tt.
     - blocker
     - Choose the follower for low gate current (for example 0.3/0.5 um at 3 uA, 0.57 pA at tt),
       shorten the sampling interval, and put this term first in the noise budget.
     - noise bench per-device listing: 9.1 e- at tt, gate terms 5.5 and 4.0 e- next to 5.9 e- of
       flicker. Not fixed; read_noise is in signoff/pending and doc/notes has the trade.
   * - The same current lifts the sense node by 5 to 27 mV between the samples, so the amplifier,
       reset at the summing-node level, runs into its lower rail: gain 64 fails and the gain-8
       ratio fails when hot in the reviewer's bench.
     - blocker
     - Lower the gate current and reset the amplifier output to a mid-range reference.
     - gain64 bench (gain64_accuracy in signoff/pending). The project's read bench, with its own
       photodiode, gave 9.81 at ff_hot at first and 9.795 once the reset-phase load was added,
       against 9.8 (read_ratio in signoff/pending).
   * - tx's rising edge lifts the sense node by 0.3 to 0.42 V, and the follower's source-drain
       voltage reaches 1.52 V at ff_hot; a 10 ke- pixel at ff_hot gives 1.59 V gate-source.
     - major
     - A follower with lower VSG, a slower tx fall, or a higher rst low level.
     - read bench follower_rating: 1.497 V at ff_hot, met with almost no margin. The 10 ke- read
       has not been run.
   * - The gain-8 ratio misses at the cold corners in the reviewer's bench (9.72 to 9.78), partly
       at the sense node and partly because the line is still settling at the signal sample.
     - major
     - Remove or shrink the tx lift and recheck with a lower-VSG follower.
     - read bench at ss_cold: 9.94 with the project's photodiode. The cold crossings have not
       been run.
   * - At ss_cold the column source's cascode has 62 mV across it and sits in triode; output
       resistance falls to 38 MOhm and the current to 5.5 uA.
     - minor
     - Resize XCAS and XCASO so that XMAIN keeps about 0.25 V.
     - not fixed; no bench prints the cascode's drain-source voltage yet.
   * - The stability bench shows only the amplifying loop. The reset loop (az closed) has 51 to
       60 deg of phase margin, least at ss_cold.
     - minor
     - Add the az-phase loop at both gain codes to the stability bench.
     - fixed: the stability bench now runs both loops at both gain codes, and a load switched
       onto amp during reset lifts the reset loop (see the second review below).

Second review of the plan
-------------------------

A second reader worked four cases from the plan and the specification alone, without
simulating. Each case was then run here in the shortest way that shows it, where a circuit
exists to run. All four held for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Test or run here
   * - The plan has one configuration of kind models. Its rows judge the schematic, so a drawn
       sense node with 0.4 fF more wiring, or a layout with an LVS fault, would still pass the
       conversion gain, read noise and gain-64 rows that must hold on the extracted core. The
       plan's "extracted netlist in every row" also clashes with the offset row, which is held
       on schematic transistors under mismatch.
     - major
     - A configuration of kind analog for the drawn core, with DRC, LVS and the extracted rows
       including the sense node's coupling capacitances; the offset row stays on the schematic
       in column.toml.
     - not built yet: the layout is not drawn. The rule is written into the layout row of
       signoff/pending.
   * - A deselected feedback capacitor whose summing-side plate floats is driven below ground
       when the tx edge sends amp to its lower rail at gain 8; its off select switch then
       conducts from the summing node between the two samples, and the loss depends on idle
       time and temperature.
     - major
     - Tie the summing-side plate of each deselected bank to amp.
     - already handled: each bank's plate is tied to amp by a transmission gate while it is
       deselected (gain_array.spice), so no plate floats and the select switch never sees a
       positive gate-source voltage. Read bench at tt (`signoff sim signoff/column.toml read
       --corner tt`, three reads at gain 8 after 4 us and 8 us of idle), its saved nodes read
       back: amp does fall to 64 mV while tx is high, the three deselected plates follow it
       (lowest 64 mV, never below ground), and their select switches see at most -64 mV
       gate-source. Dark reads after a long idle and reads at gain 64 were not run for this
       case; with no floating plate, idle time has nothing to act on. The gain64 bench is
       limited by the follower's gate current (gain64_accuracy in signoff/pending).
   * - The plan's own gate current, 0.2 pA over 2.5 us, gives 1.77 e- of shot noise where the
       budget allows 1.2 e-; the total is 3.1 e-, above the 3.0 e- row. A 0.36 us time constant
       also leaves about 1.1 % of settling error at gain 64 after 1.6 us, which the gain budget
       leaves out.
     - blocker
     - A follower with lower source-gate voltage, down to 0.09 pA at every corner; settling in
       the gain-64 budget.
     - still open, and worse than the case: the follower draws 3.9 pA at tt (noise bench), and
       read_noise (9.14 e- at tt) and gain64_accuracy stay in signoff/pending. The gain64
       bench prints the amplifier's own settled and 1.6 us gain errors, -0.2 % and -1.7 % at tt.
   * - The stability bench shows only the amplifying loop at gain 1. In reset the feedback
       factor is near 1 and both sample switches are open, so the crossover is several times
       higher and the margin lower, although the amplifier is in this state at idle and in
       every read.
     - major
     - Run the stability bench in reset too, at gains 1 and 64, and judge the lowest margin.
     - fixed: the stability bench runs four states and every value is judged. In reset the
       margin was 55.3 deg at tt; a 0.5 pF load switched onto amp during reset (gain_array.spice,
       design note on the amplifier reset loop) brings the lowest of all states to 75.6 deg at
       ss_cold. It cost the gain-8 ratio at ff_hot 0.016 (9.811 to 9.795, now in
       signoff/pending); the design note gives the runs.

Review of the third revision
----------------------------

The third revision rebuilt the signal path around the follower's gate current: a short
thin-oxide follower at 1 uA, a column source with a sampled mirror gate and a boost while the
line rises, an input switch in the gain array that parts the input capacitor from the line
around the transfer pulse (a new sequencer output, iso), and new read windows. A reviewer given
only the specification and the changed plan worked cases through it with short ngspice runs of
its own (single devices and a pixel block with an ideal virtual ground, one corner at a time).
It confirmed the plan's single-device figures (VSG 0.51 V, gm 14.6 uS and 0.12 pA at tt,
0.38 V and 0.44 pA at ff and 105 C), the follower's noise charge and the noise totals, and found
the faults below. The first review of this revision ran while the first cuts of the column
source and the layout were being made, so each fix below was applied to those cuts afterwards.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Test or run here
   * - The 1000/100 e- ratio at ff_hot sits 1.9 % low at the sense node alone: the sense node's
       capacitance is mostly junction, and vsfd at 0.7 V leaves the follower near the edge of
       saturation at 1000 e-.
     - major
     - vsfd lowered to 0.5 V. The floating diffusion stays a junction, as the plan asks for no
       added metal; a linear metal share of 0.2 fF was tried and gained only 0.04 on the ratio.
       The transfer gate went to L 0.6 um, which took most of the loss at ff_hot (design note
       on the transfer gate).
     - read bench at every corner (read_ratio row) and the power-up bench (powerup_ratio row).
       The ratio at ff_hot stays close to its floor; signoff/pending gives the figures.
   * - The line is not settled at the signal sample: 1.0 us after iso closes, the 100 e- step is
       2 to 4 % short.
     - major
     - The signal sample moved to 1.3 us after iso closes (Ts 2.0 us), and the double-sampling
       capacitors went from 0.49 to 0.22 pF so that gain 64 settles faster.
     - gain64 bench (gain64_accuracy row) and read bench.
   * - tx and rst at W 0.15 um are below the kit's minimum of 0.3 um for thick-oxide devices,
       where the model is not meant to be used, and DRC and LVS would not flag it.
     - major
     - Every thick-oxide device is at least 0.3 um wide (tx, rst, the column source's sampling
       switch, the level shifter's foot).
     - the netlists; no check in CI looks for it.
   * - The plan's line levels are wrong, and with the sense node at 0.4 V at ff_hot the follower
       runs in triode at vsfd 0.7 V.
     - minor
     - vsfd 0.5 V.
     - not run yet: the bright-pixel bench is listed in signoff/pending.
   * - The noise budget used 1.6 us where the sequencer gives 1.7 us, had no ss_cold column and
       took the gate current at a drain of 1.1 V.
     - minor
     - The budget is restated from the noise bench at all three corners (README).
     - noise bench at every corner.
   * - The column source's held mirror gate floats at power-up with VDDL absent.
     - minor
     - Already handled: the hold capacitor's other plate is on vdda, so the gate starts at vdda
       and the mirror is off, and col_en low steers any current into vsfd.
     - power-up bench (powerup_ratio and powerup_dark_repeat rows).
   * - (not shown as a fault) With iso open the feedback factor rises at every gain, so the
       amplifier's stability must include that state.
     - minor
     - The stability bench has two more states, amplifying with the input switch open at gains 1
       and 64.
     - stability bench, six states at every corner (ota_stability row).

Review rows of the second revision of the plan
----------------------------------------------

The plan's own review of its second revision listed four faults. This is where each stands in
the column as built.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Test or run here
   * - The follower's noise is worth vn C_T / q electrons on a floating sense node, not vn over
       the bootstrapped conversion gain.
     - blocker
     - Follower chosen at short L (small Cb) and at 1 uA; the sense node has no added metal.
     - noise bench per-device listing at every corner (the follower's own line), and the follower
       sweep (make follower-sweep), which computes vn C_T / q with C_T from the pixel.
   * - Ts cannot be 1.2 us: the bootstrapped line's settling at 1 uA needs about 3 us for a
       0.3 by 0.3 um follower.
     - blocker
     - Ts is 2.0 us: tx 0.3 us, iso closed 0.2 us after tx falls, 1.3 us for the line and
       gain 64 to settle.
     - read bench (read_ratio), gain64 bench (gain64_accuracy) at every corner.
   * - The tx lift of about 0.3 V rails the amplifier at gain 4 and above while tx is high.
     - major
     - The input switch (iso) parts the input capacitor from the line while tx is high.
     - gain64 bench prints the amplifier's extremes between the samples at every corner
       (amp_low and amp_high).
   * - The net dark pedestal grows on the smaller sense node and, with 50 e- on top, does not fit
       gain 64 at ff, 105 C, 2.97 V.
     - major
     - A slow tx fall (starved foot in the tx level shifter) lets the channel drain to the sense
       node; the pedestal is then negative or small at every corner, which moves the gain-64
       output up, where it has room.
     - cg bench prints the net pedestal at every corner (pedestal_col_mv). The crossing at ff,
       105 C, 2.97 V has not been run.

Bench cases of the third revision
---------------------------------

Four faults were found in the benches rather than in the column. Each row names the run that
shows where it stands.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Test or run here
   * - Starting state: every whole-column bench started from ngspice's transient fallback, and a
       read after a VDDA power-up ramp with VDDL absent gave another dark read than the same read
       from the fallback.
     - major
     - The noise bench converges by DC (next-stage leakage on the held outputs, the column
       source's held gate tied for the small-signal runs). The co-simulated benches still start
       from the fallback, because the sequencer's outputs are all low before its reset acts.
       A power-up bench reads after the ramp and again later in the same run. The fallback
       came after a failed gmin and source stepping, and the runs that followed leaked as if
       through gmin from every node to ground, about 2 mV/us on the sense node. gmin is 1e-15 S
       in signoff/column.toml, which removes the leak (design note on the operating point): the
       read bench's ratio at tt went from 10.405 to 10.280 and its dark held output from +30
       to -24 mV. Without the leak gain 64 misses its row: -4.70 % at tt and -7.08 % at ff_hot
       in CI's run of commit 5481a15, open in signoff/pending (design note on gain 64 on the
       extracted core). The benches that drive the core directly start from a transient
       operating point at once (optran).
     - powerup bench at every corner: powerup_ratio and powerup_dark_repeat rows (the dark read
       after the ramp against a later one). The co-simulated benches still start from the
       fallback, which signoff prints as a note for each.
   * - Co-simulation: some variants of the read and gain64 benches stopped with "time reversal in
       Icarus Shim VPI", which voids a run. An output of the sequencer landing inside an analog
       step more than the d_cosim delay before its end forced a breakpoint that ngspice could
       then reject, leaving Icarus ahead.
     - major
     - The d_cosim output delay (2.5 ns) is held above the largest time step of every
       co-simulated bench (2 ns).
     - make cosim-variants (doc/cosim_variants.md): seven read and six gain64 variants at tt, all
       completed; every corner of the read, gain64, offset and powerup benches in the sign-off run.
   * - The stability bench carried its own copy of the amplifier's reset switch, which could drift
       from the cell.
     - minor
     - The reset switch is a cell of its own (ota_reset_switch in cells/ota.spice), which both the
       amplifier and the stability bench instantiate.
     - stability bench at every corner (ota_stability row).
   * - Bright pixel: no bench took the sense node as low as a saturated pixel does, nor met the
       select with a sense node at 0.4 V.
     - major
     - A bench of its own: the row is selected while its sense node sits at 0.4 V, then a read
       transfers 20,000 e-.
     - bright bench at every corner (bright_follower_rating row, largest follower pair).

Review of the fourth revision
-----------------------------

The extracted core showed a dark pedestal of about -115 mV at the line (design note on the
extracted core), and the fourth revision changes how the row is emptied and driven. A first
version of it drove tx to 1.1 V from a reference of its own, raised vrst to 1.3 V and vsfd to 0.7 V,
and emptied the photodiode with a shutter pulse through tx. A reviewer with only the
specification and that plan ran the extracted core with it, alone and in a whole-column read.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Test or run here
   * - With tx at 1.1 V the transfer ends in a subthreshold tail: an empty photodiode node is
       kicked above the channel and nothing flows, a full one is drained from below and stops
       lower. Dark-subtracted 1000 e- against 100 e- read in a ratio of 22, 17.5 and 28 at tt,
       ss_cold and ff_hot on the core, and 20.5 in a whole-column read at tt.
     - blocker
     - The 1.1 V tx level was dropped. tx goes to VDDA, where the photodiode side follows the
       sense node; the shutter through tx sets the same end state before every exposure.
     - read bench at every corner (read_ratio rows), cg bench (conversion gain through tx).
   * - After power-up or a long idle the photodiode side sits above a 1.1 V channel, and the
       shutter cannot pull it down: the first reads lose up to half their charge. The benches hid
       this with a bench clear at the start.
     - blocker
     - With tx at VDDA the shutter empties the node from any state. No column bench uses the
       bench clear any more.
     - every column bench starts from the transient fallback with clr held low; powerup bench
       (powerup_ratio, powerup_dark_repeat).
   * - The sense node's extracted wiring would be counted twice: the 0.26 fF stand-in in
       column.spice and the benches, and the extraction itself.
     - major
     - The stand-in is removed wherever the extracted core is simulated.
     - cg bench of signoff/column.toml against the core-alone cg bench of signoff/column_core.toml.
   * - With vrst 1.3 V and the boost on, the line reached 2.6 to 2.9 V during reset at ss_cold,
       with 0.71 V across the select device and the column source in triode.
     - minor
     - vrst and vsfd stay at 1.1 V and 0.5 V.
     - read bench at ss_cold; bright bench (bright_follower_rating).
   * - The tx driver on its own 1.1 V supply overshot to 1.19 to 1.24 V at the start of each fall.
     - minor
     - No separate tx driver: tx comes from its level shifter at VDDA.
     - none needed.
   * - A shutter request during a read is ignored: tx follows shutter only while the sequencer is
       idle.
     - minor
     - Kept, and stated with the sequencer's ports. The benches pulse shutter 1.5 us before each
       start, after the previous read has ended.
     - sequencer bench (shutter held into a read and raised inside one).

The revision as built keeps tx at VDDA with a fast fall, the shutter through tx and vrst and vsfd at
1.1 V and 0.5 V. A second reviewer, again with only the specification and that plan, worked it on
the extracted core. A trial of longer sample windows (Ts 3.0 us) was part of that plan and was
dropped after the whole run: it made the gain-64 error worse at tt (-5.0 % against -2.2 %).

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Test or run here
   * - The read bench's measurement flattened the column's schematic and looked for the
       follower's source as xcol.xcore.xpix.src, which the extracted core names
       xcol.xcore.xpix_src: every read row gave no value. Its reset-sample edge also stayed at
       the old window.
     - blocker
     - The measurement renames nets below the core as the extraction does (a procedure of the
       netlist package, with its own test) and the save list uses the same rule.
     - read bench at every corner (read rows); tests/measure (netlist_flat_below_prefix).
   * - The core-alone cg benches fired their second and third shutter pulses while rst was low,
       which the sequencer never does, so the direct-injection reference and the transfer-error
       figure were wrong.
     - major
     - rst is high from 0.2 us after the signal sample to 1 us after each start, and every
       shutter pulse falls inside it.
     - cg bench of both configurations at every corner.
   * - The transfer is incomplete: the photodiode node ends lower after a bright read (0.450 V
       dark, 0.344 V after 1000 e- at tt), and about 18 % of the charge stays there until the next
       shutter. The conversion gain through tx is about 171 uV/e- where charge put on the sense
       node gives 208. The noise bench refers its noise to charge on the sense node, so read noise
       per photo-electron is higher by about 1.2, which would put ff_hot above 3 e-.
     - blocker
     - Not fixed. The loss is linear (ratio 10.08 at tt and ff_hot in the reviewer's bench) and the
       next dark read moves by 0.2 mV or less, but the noise figure is not yet referred through tx.
     - listed in signoff/pending (read_noise_referral).
   * - Gain 64 at ff_hot is -6.5 % with Ts 3.0 us. The loop gain at gain 64 is 36.5 dB (1.5 % of
       error) and settling adds about 0.04 %, so longer windows cannot recover the rest.
     - blocker
     - Not fixed. The windows went back to Ts 2.0 us; the error is listed with its figures and
       what was measured (design note on gain 64 on the extracted core).
     - gain64 bench at every corner; listed in signoff/pending.
   * - The read ratio at ss_cold was 10.197 against 10.2. The first dark read after start-up
       differs from a dark read after 1000 e- by about 1 mV at the line.
     - major
     - Not fixed in the circuit. The read and power-up benches keep their first read as the dark
       reference, so the rows show it.
     - read and powerup benches at every corner (read_ratio, powerup_ratio).
   * - read_post compared the amplifier against the wrong reset edge after the window change
       (cds_error_mv 1356 at ss_cold).
     - minor
     - The windows and the edge went back together.
     - read bench (cds_error_mv printed).

Review of the fifth revision
----------------------------

The fifth revision mends gain 64 on the extracted core and the line that rises to VDDA with no
row selected: the amplifier's bias goes from 1.5 uA to 2 uA, a 0.95 pF MIM capacitor loads the
gain array's input plate, the drawn amplifier's input row is reordered so that its output and
summing buses no longer meet over the input device, and a keeper row holds the line whenever no
row is selected (design notes on gain 64 on the extracted core and on the line at VDDA). A
reviewer with only the specification and these changes ran the stability, gain64, read, noise
and line_high benches on the changed tree and decks of its own for the keeper (its DC hold, the
kick when its select opens, a VDDA ramp with VDDL absent) and for the amplifier's open-loop gain.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Test or run here
   * - The keeper cannot hold the line at ss with a low VDDA. rst is high while idle, so once
       col_en is on the column source's boost runs as well, and the keeper must sink 6.5 uA. Its
       select reaches its threshold with the keeper node at 1.83 V, and the line is at 2.77 V at
       ss_cold (2.28 V at 3.1 V, 1.92 V at 3.2 V) when the row is selected. The follower stays
       within its rating (1.33 to 1.38 V) only because the row's own select limits its source,
       and the first dark read after such an idle has its reset level 9.4 mV off.
     - medium
     - The boost also passes the row select: a third series switch (XBSEL, gate on sel_b) in
       the column source, with sel_b a new port of the drawn core. The keeper then sinks 1 uA,
       and the line sits at 1.708 V before the select at ss_cold (2.774 V before), 1.588 V at
       tt. The first dark read's reset level is still 4.7 mV off at ss_cold, the same with the
       bench started from a transient operating point, so it is not the fallback leak (design
       note on the line at VDDA). A sequencer read is unchanged: ratio 10.405 and 6.207 us at tt.
     - line_high bench at ss_cold (line_select printed), on the tree with XBSEL.
   * - The keeper's node is pulled 0.17 to 0.27 V below ground when its select opens at the start
       of every read. Its drain junction is then forward biased by about 0.7 V and vsfd puts 1,000
       to 4,250 electrons into the node each read. The keeper's own pairs (1.27 to 1.37 V) were
       printed and not judged.
     - minor
     - A 60 fF MIM capacitor on the keeper node (XKEEPCAP). The node's lowest level over the
       line_high bench is now 0.44 to 0.47 V at tt, ss_cold, ff_hot and ff at -40 C, and the
       keeper's largest pair 1.13 to 1.29 V. The keeper's pairs are held to 1.5 V by the row
       line_high_keeper_rating.
     - line_high bench (keeper_low_v printed, keeper_stress_v judged).

The reviewer found the other changes sound in the cases it ran. The lowest phase margin of the six
loop states is 69.5 deg at ss_cold and 66.3 deg at ss with best-case passives. The amplifier's
open-loop gain at the reset level is 89.9, 94.2 and 79.1 dB at tt, ss_cold and ff_hot, and it keeps
at least 66.6 dB from 0.49 to 2.92 V of output at tt and 0.43 to 2.63 V at ss_cold. The gain-64
error on the extracted core is -2.67 % at ff with worst-case passives, the closest to its limit.
The extracted coupling from amp to sum is 0.074 fF, and az_b to sum rose from 0.14 to 0.29 fF,
which moves the reset level at gain 64 by about 80 mV before both samples. Read noise at ff_hot is
2.48 e-. With VDDA ramped and VDDL absent the keeper's largest pair is 0.95 V. The reviewer did not
run the read bench at ss_cold or ff_hot, the powerup, bright, cg or offset benches, or noise at tt
and ss_cold on the changed tree, and did not simulate either proposed fix. The keeper capacitor was
added after the review and run in the line_high bench alone before the whole run.

Review rows of the third revision of the plan
---------------------------------------------

The plan's review of its third revision listed five faults. This is where each stands in the
column as built, with the output reset to a reference. Figures are from the clean-clone CI run
named in the README unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Test or run here
   * - Read noise on the kit's whole device model and gain 64 need the same interval at ff_hot:
       the stand-in reaches 3.0 e- only with Ts of at most about 1.67 us, while gain 64 needs at
       least 1.54 to 1.65 us to settle.
     - blocker
     - Not mended yet. Ts is 1.9 us. With the output reset to 1.4 V at gain 64, signoff's
       extraction meets gain 64 at every corner at 2 uA. A faster loop (2.5 and 3 uA) was tried
       and passes more of the follower's white noise: read noise on signoff's extraction reaches
       3.01 and 3.05 e- at ff_hot (design note on the output reference). The interval's budget
       against both rows is still to be made.
     - stand-in row read_noise_pre_layout at ff_hot, in signoff/pending with its figure;
       gain64_accuracy_pre_layout is met.
   * - The reset-level window left out the line's residual when iso closes and the crossing ff,
       105 C, 2.97 V, where no fixed level serves both gain 8 and gain 64.
     - major
     - The output starts each read at the bench reference vref, chosen by gain code: 1.4 V at
       codes 0 to 3 and 0.85 V at codes 4 to 63. The window is stated from the amplifier's own DC
       sweep at the three corners and four crossings, each edge with the gain that uses it, a
       2 mV residual counted and the pedestal of the worse extraction (design note on the output
       reference).
     - amp_range bench at every corner; gain64 bench prints the reset level (amp_reset_K) and the
       output's extremes between the samples; make crossings runs the read bench at ff_hot_2v97
       and ss_hot and the gain64 bench at ff_hot_2v97.
   * - Plates that leave the reference on az and rejoin amp on az_b overlap by about 1 ns and tie
       amp to the reference while the reset switch still ties it to sum.
     - major
     - Break-before-make from the sequencer: the reference switch and the reset switch open on
       az, and the plates rejoin amp on azp, one clock later.
     - sequencer bench (azp's window, and a failure whenever azp is low while az is high), gain64
       bench (amp_reset_K at every corner), stability bench (the reset states with the plates on
       vref).
   * - The stand-in judged only noise and conversion gain, while the pre-layout geometry moves the
       dark pedestal, the gate current's drift and the photodiode node.
     - major
     - Command benches run the cg, noise, gain64 and read decks on the extracted core with
       pre_layout=1 and nothing else changed, each judged by an own row with the
       specification's limit where it binds.
     - rows conversion_gain_pre_layout (every corner), read_noise_pre_layout and
       gain64_accuracy_pre_layout (ff_hot), read_ratio_pre_layout (tt).
   * - CI cannot reach 30 minutes by splitting its longest run, and the stand-in adds runs.
     - major
     - CI is budgeted in CPU minutes from a clean-clone run. The offset bench's 30 samples are
       driven from sources at the sequencer's timing instead of the co-simulation, which the
       read bench covers at every corner.
     - the clean-clone CI run in the README, with each bench's time.
   * - A 20 e- read at gain 64 is 4.8 % low at ff_hot on signoff's extraction.
     - major
     - XM2b's gate moved from casc_p to its own bias, casc_b, and the interval to 1.9 us.
     - gain64_accuracy rows, both reads.
   * - With two diodes on casc_b, the gain-8 ratio at ss_cold rose to 10.204: XM2b in triode at
       the low levels.
     - minor
     - casc_b from one 0.3/10 um diode; mid_n near 0.75 V at ss_cold.
     - read_ratio, powerup_ratio; read_ratio_pre_layout at ff_hot.

Review of the output reference
------------------------------

One reviewer read the specification, the plan's third revision and the design note on the output
reference, then worked cases through the change as built: the 100 ns with the amplifier open
between az and azp, the charge that XMref and the plate switch leave at each gain code, the
deselected banks on fb, idle and power-up, vref's own noise, the reference levels against the
output range, the stability bench's states and the sequencer's new edge. It ran reduced decks of
the amplifier, gain array and double sampling at six corners and crossings, and the whole column
on the extracted core at ss, 105 C with sources in place of the sequencer. It did not run the
noise, read, power-up, offset or stand-in benches. The review was made on the tree with the
reference at 1.55 V.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Test or run here
   * - Gain 64 misses its row at ss, 105 C, 3.3 V: -3.26 % in the crossings record. The line is
       still about 38 mV above its settled level when iso closes, the output dips and has not
       recovered by the signal sample, and the recovery depends on the reference (in the
       reviewer's deck +0.27 % at 1.3 V, -1.52 % at 1.55 V).
     - major
     - The gain-64 reference is chosen from the settled gain at both hot corners as well as from
       the DC window: 1.4 V, which gives -1.52 % at ss, 105 C and -0.31 % at ff_hot with the
       warm-up read below (design note on the output reference). The line's own settling before
       iso closes is left to the interval's budget.
     - make crossings (gain64 at ss_hot), gain64 bench at every corner.
   * - The gain64 bench's dark read was the first read after the operating point, with the sample
       capacitors still holding their power-up charge; two dark reads at ss, 105 C differed by
       4.4 mV, about 0.8 % of the gain-64 signal.
     - minor
     - A read before the dark read in the gain64 bench. The read bench keeps its reads from idle,
       because the same change moved its ratio at tt by 0.001.
     - gain64 bench; read bench at tt with and without the warm-up read (10.267 and 10.266).
   * - The design note gave gain 64 within 0.7 % at every corner, where CI's run gave -1.35 % at
       tt, and a reset level of the reference plus 45 mV, where the crossings show up to 125 mV.
     - minor
     - The note was corrected, and the window now says where the offset goes.
     - design note on the output reference.
   * - The comment on XMref said that vref stays below 1.5 V.
     - minor
     - Comment corrected. The switch's on-resistance is 3 to 8 kOhm over the references used.
     - gain_array.spice.

The reviewer found the other cases sound: the amplifier never reached a rail between az and azp,
the level at the reset sample was the same with a 100 ns and a 1 us gap, no charge left the
summing node when the plates rejoined amp, the deselected banks hold no charge in reset, vref's
value is stored on the feedback capacitors when az falls and is common to both samples, and with
VDDL absent the plate switch conducts and the summing node floats as it did before the change.
