# dunlin readout column

dunlin is the low-noise readout column of a low-light machine-vision image sensor on IHP SG13G2.
It takes one pinned-photodiode pixel's charge to a held, double-sampled output at a gain of 1 to
64. The pixel's source follower is a thin-oxide sg13_lv PMOS (W 0.3 um, L 0.13 um, 1 uA) whose
source is tied to its own n-well, so it has no body effect and its gate capacitance is
bootstrapped off the sense node. It runs at a source-gate voltage near 0.5 V, where its gate
tunnelling current into the sense node is 0.06 pA at tt and 0.18 pA at ff_hot (noise bench). The rest of the column is thick-oxide:
a cascoded PMOS column source with a sampled mirror gate, a cascoded common-source amplifier with
a switched MIM feedback array and an input switch that parts it from the line around the
transfer pulse, bottom-plate double sampling and level shifters that lift the 1.2 V sequencer
pulses to the 3.3 V analog supply. A SystemVerilog sequencer runs the read from a 10 MHz clock.

```
 vddl pulses -> level shifters -> rst tx iso sel col_en az azp shr_b shr_t shs_b shs_t g[5:0]  (vdda levels)
                                         |
  photodiode -tx-+             vsfd      |
  (bench)        sn -- SF (lv PMOS) -- sel -- col --+-- iso --+-- Cin --+-- OTA --+-- CDS --> outs, outr
  vrst ---rst----+                                 |         |  (64 Cu) |  az     |  (2 x 0.22 pF)
                   other 1023 rows ----------------+         |          +-- Cf ---+
                   column source, idle clamp ------+         |      (1 to 64 Cu, g[5:0])
                   line keeper (no row selected) --+         +-- 0.95 pF
```

## Results

| row | limit | tt | ss_cold | ff_hot | from |
|---|---|---|---|---|---|
| conversion gain at the column line (cg bench) | >= 35 uV/e- | 188.2 | 183.0 | 190.0 | extracted core |
| the same with the kit's pre-layout geometry (stand-in, own row) | >= 35 uV/e- | 162.7 | 159.5 | 161.9 | stand-in |
| conversion gain of the drawn core alone (cg bench, column_core.toml) | >= 35 uV/e- | 188.2 | 183.8 | 190.3 | extracted |
| read noise at gain 64 per photo-electron, estimate from .noise (noise bench) | <= 3 e- rms | 2.23 | 1.88 | 2.95 | extracted core |
| the same with the kit's pre-layout geometry (stand-in, own row) | <= 3 e- rms | 2.61 | 2.21 | 3.33 | stand-in |
| column offset sigma, 30 mismatch samples (offset bench) | <= 1 mV | 0.073 |  |  | extracted core |
| gain-64 error, worse of a 20 e- and a 50 e- read against a 0 e- read (gain64 bench) | within 3 % | -1.85 | -1.58 | -1.82 | extracted core |
| the same with the kit's pre-layout geometry (stand-in, own row) | within 3 % | -1.32 | -1.65 | -1.11 | stand-in |
| read time, 0/100/1000 e- at gain 8 (read bench) | <= 20 us | 6.11 | 6.11 | 6.11 | extracted core |
| dark-subtracted 1000/100 e- ratio (read bench) | 9.8 to 10.2 | 10.226 | 10.163 | 10.171 | extracted core |
| the same with the kit's pre-layout geometry (stand-in, own row) | 9.8 to 10.2 | 9.943 | 10.064 | 9.791 | stand-in |
| follower terminal pair over the run (read bench) | <= 1.5 V | 1.06 | 1.11 | 1.06 | extracted core |
| column power (read bench) | <= 200 uW at tt | 105.6 |  |  | extracted core |
| amplifier phase margin, lowest of six loop states (stability bench) | >= 60 deg | 72.7 | 70.0 | 74.0 | schematic |
| ratio after a VDDA ramp with VDDL absent (powerup bench, own row) | 9.8 to 10.2 | 10.224 | 10.163 | 10.168 | extracted core |
| dark read after the ramp against a later one (powerup bench, own row) | within 1 mV | +0.02 | -0.02 | -0.03 | extracted core |
| follower pair, bright and saturated pixel (bright bench, own row) | <= 1.5 V | 1.16 | 1.25 | 0.94 | extracted core |
| follower pair, row selected after the line rose with no row selected (line_high bench, own row) | <= 1.5 V | 1.06 | 1.12 | 0.94 | extracted core |
| line keeper's follower pair (line_high bench, own row) | <= 1.5 V | 0.89 | 1.00 | 0.75 | extracted core |
| sequencer self-checking bench and reset test (Icarus) | 0 failures, 0 unknown | 0, 0 | | | RTL |

Every figure is from the whole sign-off runs of CI on a clean clone of commit 1572f2e, which holds
the circuits and benches of this tree (`signoff run signoff/column_core.toml` and `signoff run
signoff/column.toml`, run by `.ci/run` with an empty HOME, ended 2026-12-23 05:28 UTC).

The gain64 bench reads 0, 20 and 50 e- and its row takes the worse of the two signal reads. In
that run the 20 e- read gave -1.85, -1.58 and -1.82 % at tt, ss_cold and ff_hot, and the 50 e-
read -1.47, -1.11 and -1.61 %. On the stand-in the 20 e- read gave -0.36, -1.53 and +0.36 % and
the 50 e- read -1.32, -1.65 and -1.11 %. About 1.1 % of each is static, from the 0.07 fF between
amp and sum in the drawn core, which adds to the 6.3 fF feedback unit. The amplifier's upper NMOS
cascode has its gate on one long diode above ground, so that it stays in saturation over the
gain-64 range, where the loop then settles at the same speed below the reset level as at it (design
note on gain 64 at small signals), and at ss_cold over the gain-8 reads' levels too, where the
1000/100 e- ratio depends on it (design note on the read ratio).

"extracted" means the netlist extracted from layout/column_core.py; "extracted core" means that
netlist for the pixel, column source and amplifier, with the other cells (other rows, line keeper,
gain array, double sampling, level shifters) from their schematics; "stand-in" means the same with
pre_layout=1 on every extracted device and nothing else changed; "schematic" means the schematic of
the amplifier and gain array alone. No figure is from the model yet. Rows marked "own row" are the
project's own, added to the locked ones.

signoff's extraction writes pre_layout=0 on every device, which in the kit's models shortens the
thin-oxide overlap and drops the thick-oxide outer fringe on the understanding that the extractor
adds them back. Magic does not, and the overlap's tunnelling current is lost with it. The stand-in
rows run the cg, noise, gain64 and read benches on the same netlist with the kit's whole device
model, and they are held to the specification's limits at every corner.

The amplifier's output starts each read at the bench reference vref: 1.4 V at gains 16 to 64 and
0.85 V below (design note on the output reference). Before, it started at its input device's
gate-source voltage, 0.69 to 0.87 V, and the dark read's pedestal took the gain-64 output below the
range where the amplifier has its gain, which cost gain 64 up to 7 %.

Five rows are missed and open in signoff/pending with their figures. The 1000/100 e- ratio of the
read and power-up benches (three rows) is 10.226 and 10.224 at tt. The coupling between the
photodiode node and the sense node costs a small signal a larger share than a large one, and at
ss_cold, where the ratio was split, the hold adds 0.35 % to the line's own ratio (design note on the
read ratio); the rows meet the limit at ss_cold (10.163) and ff_hot. On the stand-in the ratio is
9.791 at ff_hot and read noise is 3.33 e- at ff_hot. The interval between the samples is 1.9 us: a
shorter one lowers the shot noise of the follower's gate current but takes settling time from gain
64, and a faster amplifier passes more of the follower's white noise. Read noise is per
photo-electron, through the transfer gate's efficiency (0.81 to 0.82 on signoff's extraction, 0.85
to 0.86 on the stand-in) that the noise bench measures. The stretch row (1.5 e- at tt) is missed at
2.23 e-.

The row's photodiode is emptied by its own electronic shutter, a tx pulse while rst is high, before
every exposure. The bench photodiode's clear is no longer used: on the extracted core a read after
a clear to the pinning level moved the dark level by about -115 mV, because the photodiode node
is left well above that level after tx (design note on the extracted core).

## Read-noise budget at gain 64

The plan's budget next to the noise bench's per-device listing, on signoff's extraction at tt and
ff_hot and on the stand-in at ff_hot. Every figure is an estimate from .noise of the amplification
phase, weighted by the double-sampling transfer with Ts = 1.9 us, referred to charge on the sense
node (the bench's listing per photo-electron times its transfer efficiency). The listing is from
the clean-clone CI run named above.
Devices are grouped by the nets they connect to, and a group is the root-sum-square of its devices.
The listing covers the twelve largest devices, so the smallest are left out.

| source | plan, tt | extracted core, tt | plan, ff_hot | extracted core, ff_hot | stand-in, ff_hot |
|---|---|---|---|---|---|
| follower (noise charge and gate shot noise) | 1.9 | 1.81 | 2.6 | 2.36 | 2.84 |
| column source (mirror) | 0.4 | 0.09 | 0.5 | 0.10 | 0.13 |
| amplifier (reference, input device, load) | 0.5 | 0.20 | 0.6 | 0.24 | 0.29 |
| tx, rst, select | (in the line above) | 0.06 | (in the line above) | 0.32 | 0.31 |
| input switch | (in the line above) | 0.04 | (in the line above) | 0.04 | 0.05 |
| total per sense-node electron | 2.0 | 1.83 | 2.7 | 2.40 | 2.88 |
| transfer efficiency | | 0.821 | | 0.815 | 0.865 |
| total per photo-electron | | 2.23 | | 2.95 | 3.33 |

The follower's DC gate current in the same runs is 64 fA at tt and 182 fA at ff_hot on signoff's
extraction, and 363 fA at ff_hot on the stand-in.

The follower's line holds both its noise charge (vn C_T / q) and the shot noise of its gate
current, which the kit's model carries in .noise. The follower sweep (make follower-sweep,
doc/follower_sweep.md) shows how size and current trade the two. Its single-device figures favour
a wider follower at ff_hot, but the column's noise bench with W 1 um gave 2.50 e- at tt and 4.11 e-
at ff_hot, with the conversion gain down to 133 uV/e-, so the follower stays at W 0.3 um.

![1000 e- read at gain 8, tt](doc/read_1000e_tt.png)

The plot is the 1000 e- read at tt of the read bench on the extracted core, from the clean-clone
CI run of commit 0fd1423 (the read bench's tt run of `signoff run signoff/column.toml`, same
circuits as the run named under Results), drawn by doc/plot_read.tcl. The line rises with the
boost current while rst is high, the sense node drops by the rst feedthrough when rst opens at
1 us, and the line settles with it at 1 uA. amp sits at the input device's level while az is high
and moves to vref (0.85 V at gain 8) when azp falls at 2.6 us. While tx is high (4.2 to 4.4 us)
the sense node is lifted by the transfer gate and the line follows; iso keeps the amplifier at its
reset level until 4.6 us. The amplifier then settles at its signal level before the signal sample
at 5.9 us, and outr and outs hold the two samples.

The drawn core (pixel, column source and amplifier, 81 x 82 um) is written by layout/column_core.py
with the kit's PCells; signoff/column_core.toml checks its DRC and LVS and simulates its extracted
netlist.

![drawn core](doc/column_core_layout.png)

## Blocks

| block | file | design |
|---|---|---|
| pixel | cells/pixel.spice | sg13_lv PMOS follower 0.3/0.13 um in its own n-well with its drain on vsfd, sg13_hv tx 0.3/0.6 um and rst 0.3/0.45 um, floating diffusion of 0.25 um2, NMOS select 1/0.45 um |
| other rows | cells/pixel_rows.spice | 1023 off select devices and followers, 1.2 pF of line |
| line keeper | cells/column.spice | a dummy row selected whenever the column's row is not, follower gate on vrst, so the line never rises to VDDA; 60 fF on its node against the select's kick |
| column source | cells/csrc.spice | cascoded PMOS mirror, 1 uA from ib_sf = 1 uA, a 5.5 uA boost while rst, col_en and the row select are high, mirror gate held on a MIM capacitor while az is low, steered into vsfd while disabled, line clamped to vsfd |
| amplifier | cells/ota.spice | cascoded common source with two-level cascodes, the upper NMOS cascode's gate on one long diode above ground, 20 uA branch from ib_ota = 2 uA, NMOS reset switch (a cell of its own) with a half-size dummy |
| gain array | cells/gain_array.spice | input switch opened by iso, a 0.95 pF MIM load on the input plate, 64 unit MIM caps in, 1 + 63 switched units in feedback, gain 64/(1 + code), deselected banks tied to the feedback plates, the feedback plates on vref while az is high and back on amp when azp falls, a 0.5 pF load on amp during reset |
| double sampling | cells/cds.spice | two 0.22 pF MIM caps, top-plate transmission gates, bottom-plate switches to ground |
| level shifter | cells/level_shift.spice | cross-coupled, MIM caps that make it power up with its output low, edges of a few ns |
| sequencer | rtl/sequencer.sv | 7-bit counter and registered window compares from a 10 MHz clock, 65 clocks a read, azp one clock after az; while idle, tx follows the shutter input (the row's electronic shutter) |
| drawn core | layout/column_core.py | pixel, column source and amplifier as one cell, matched rows with dummies, the amplifier's output and summing buses at the two ends of its input row, every port labelled on metal (sel_b included, for the boost's select switch) |

## Read timing

Clocks of 100 ns from the start pulse; each pulse is high over the window given.

| signal | high from | to | note |
|---|---|---|---|
| sel, col_en | 0 | 65 | row selected, column source on |
| rst | idle | 10 | the column source's boost runs while rst is high and the row is selected |
| az | idle | 25 | amplifier reset; the column source's mirror gate is held from here on |
| azp | idle | 26 | feedback plates on vref; they rejoin amp one clock after az falls, so the two paths never overlap |
| shr_t, shr_b | 26, idle | 41, 40 | reset sample taken when shr_b falls at 40 |
| iso | 41 | 46 | input capacitor parted from the line |
| tx | 42 | 44 | transfer |
| shs_t, shs_b | 42, idle | 60, 59 | signal sample taken when shs_b falls at 59, 1.9 us after the reset sample |
| done | 61 | next start | held outputs valid |

Between reads, with rst high, tx follows the sequencer's shutter input, one clock late. A shutter
pulse empties the photodiode into the reset sense node and starts the exposure. A shutter raised
during a read is ignored. The benches pulse it for 0.3 us, 1.5 us before each start (one clock after
the previous read has ended).

## Ports of the column

| port | direction | level | meaning |
|---|---|---|---|
| vdda, vss | supply | 3.3 V, 0 | analog supply and ground |
| vddl | supply | 1.2 V | level-shifter input side |
| pd | inout | | photodiode node, driven by the bench charge model |
| vrst, vsfd | input | 1.1 V, 0.7 V | reset drain and follower drain references |
| vref | input | 1.4 V at codes 0 to 3, 0.85 V at codes 4 to 63 | amplifier output level at the start of each read |
| ib_sf, ib_cas, ib_ota | input | 1, 1, 2 uA | bias currents drawn out of the pins by the bench |
| rst, tx, iso, sel, col_en, az, azp, shr_b, shr_t, shs_b, shs_t | input | vddl logic | sequencer pulses |
| g0 to g5 | input | vddl logic, static | feedback code, gain 64/(1 + code) |
| outs, outr | output | 0 to vdda | held signal and reset samples, the result is outs minus outr |
| sn, col, sum, amp | output | analog | probes of the sense node, line, summing node and amplifier output |

## Tools

The project needs `signoff`, the sign-off command of this machine: `signoff run` judges every
bench against the specification's locked limits (signoff/column.limits.toml and
signoff/column_core.limits.toml). Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything still failing is on the pending list. Besides it, the build uses ngspice 45
with its Icarus co-simulation (d_cosim), Icarus Verilog, OpenVAF (for the bench photodiode's
Verilog-A charge store), KLayout with the kit's PCells (for the drawn core), tclsh and make, and the
kit under `$PDK_ROOT/ihp-sg13g2`. The plots and the follower sweep use gnuplot (Debian's
gnuplot-nox), which CI does not need.

The co-simulated benches find no DC operating point, because the sequencer's outputs are all low
before its reset acts, and ngspice starts them from its transient fallback. After the failed
stepping that comes before it, the runs leaked as if through gmin from every node to ground, so
signoff/column.toml sets gmin to 1e-15 S (design note on the operating point).

The amp_range bench sweeps the amplifier alone and prints the edges of its output range at 66 and
76 dB of open-loop gain. No row judges it, so `signoff run` leaves it out; run it with `signoff sim
signoff/column.toml amp_range` (design note on the output reference).

## Use

A typical read, which prints the held outputs of the 0, 100 and 1000 e- reads at gain 8:

    make read

The tests, which CI runs (measurement tests, the sequencer's bench and reset test, then
`signoff run` whole on the drawn core's configuration and on the column's):

    make test

Records kept outside CI: `make follower-sweep` (doc/follower_sweep.md), `make cosim-variants`
(doc/cosim_variants.md, the read bench at other gain codes and charges and the gain64 bench's
closed-loop gain at every gain code) and `make crossings` (doc/crossings.md, the shortest bench of
each block and the read at the crossings of the specification's ranges). The two generators wait
on one lock (RECORDS_LOCK, /tmp/dunlin-records.lock unless set), so one record runs on the
machine at a time whichever checkout starts it. RECORD_PARALLEL sets how many runs
cosim-variants makes at once (4 unless set). Either script, called with a few case names after
its two folders, runs only those (see its usage line) and says so in its document. Both records
were made again on a clean clone of commit 0fd1423, which holds the circuits of this tree: `make
crossings` ran from 06:07 to 06:45 UTC on 2026-12-23 and missed 1 of its 32 cases, the 1000/100 e-
ratio at ss_hot (10.236, listed in signoff/pending), and `make cosim-variants` ran from 06:45 to
08:20 UTC and completed all 71 of its runs; for 7 minutes of that run the machine also ran three
crossings cases on a copy of commit ebe2a8d, so its run times are a little long. The follower
sweep, one device with no other cell, was run again on commit 77d4980 and wrote
doc/follower_sweep.md and its plot unchanged.

## CI time

`.ci/run` on a clean clone of commit 1572f2e with an empty HOME (the run named under Results), alone
on the machine, took 21 min 10 s of wall time on 8 cores and 123.6 CPU minutes (user and system
time of the whole run, from /usr/bin/time). signoff runs the benches in parallel, one ngspice
thread each. The run time of each bench's runs, from the time each run's deck was written to the
last write of its log, added over its corners and samples:

| bench | runs | run time (min) | longest run |
|---|---|---|---|
| powerup | 3 | 19.3 | ss_cold, 9.5 min |
| gain64 | 3 | 18.1 | ss_cold, 7.6 min |
| gain64_pre_layout | 3 | 17.8 | ss_cold, 7.6 min |
| offset | 30 | 16.7 | 0.7 min |
| read | 3 | 13.8 | ss_cold, 6.0 min |
| read_pre_layout | 3 | 13.5 | ss_cold, 6.0 min |
| noise_pre_layout | 3 | 5.8 | ss_cold, 2.5 min |
| noise | 3 | 5.4 | ss_cold, 2.3 min |
| line_high | 3 | 3.7 | ss_cold, 1.6 min |
| the rest (cg, cg_pre_layout, bright, stability) | | 1.3 | |

These add up to 115 run-minutes of signoff/column.toml; the sequencer's Icarus runs and
signoff/column_core.toml (DRC, LVS, extraction and the core's cg bench, whose runs take 3.7
run-minutes) come on top. The largest totals are the co-simulated whole-column benches. The offset bench's 30 mismatch
samples take their controls from sources at the sequencer's timing rather than from the
co-simulation, which the read bench covers at every corner. On a machine with 2 cores the same
work, at the run times above, is about 60 minutes of wall time.

## Layout of the tree

| folder | contents |
|---|---|
| cells | one block a file, with column_core.spice and column.spice above them |
| layout | the drawn core's script and the script for its picture |
| rtl | sequencer.sv and its build for the co-simulation |
| benches | ngspice decks, the bench photodiode, the follower sweep and the measurement scripts they call |
| signoff | column.toml, column_core.toml, the locked limits and the pending list |
| tests | measurement tests, sequencer benches, planted faults and their cases |
| doc | datasheet, design review, design notes, plots |
