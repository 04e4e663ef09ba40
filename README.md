# dunlin readout column

dunlin is the low-noise readout column of a low-light machine-vision image sensor on IHP SG13G2.
It takes one pinned-photodiode pixel's charge to a held, double-sampled output at a gain of 1 to
64. The pixel's source follower is a thin-oxide sg13_lv PMOS whose source is tied to its own
n-well, so it has no body effect and its gate capacitance is bootstrapped off the sense node.
The rest of the column is thick-oxide: a cascoded PMOS column source, a cascoded common-source
amplifier with a switched MIM feedback array, bottom-plate double sampling and level shifters
that lift the 1.2 V sequencer pulses to the 3.3 V analog supply. A SystemVerilog sequencer runs
the read from a 10 MHz clock.

```
 vddl pulses -> level shifters -> rst tx sel col_en az shr_b shr_t shs_b shs_t g[5:0]  (vdda levels)
                                         |
  photodiode -tx-+             vsfd      |
  (bench)        sn -- SF (lv PMOS) -- sel -- col --+-- Cin --+-- OTA --+-- CDS --> outs, outr
  vrst ---rst----+                                 |  (64 Cu) |  az     |  (2 x 0.49 pF)
                   other 1023 rows ----------------+          +-- Cf ---+
                   column source, idle clamp ------+      (1 to 64 Cu, g[5:0])
```

## Results

| row of the specification | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| conversion gain at the column line (cg bench) | >= 35 uV/e- | 95.4 | 89.8 | 98.6 | met |
| read noise at gain 64, estimate from .noise (noise bench) | <= 3 e- rms | 9.14 | 6.24 | 14.6 | pending |
| column offset sigma, 30 mismatch samples (offset bench) | <= 1 mV | 0.11 | | | met |
| gain-64 error (gain64 bench) | within 3 % | -68.8 | -22.4 | -97.3 | pending |
| read time, 0/100/1000 e- at gain 8 (read bench) | <= 20 us | 6.71 | 6.71 | 6.70 | met |
| dark-subtracted 1000/100 e- ratio (read bench) | 9.8 to 10.2 | 9.94 | 9.94 | 9.795 | met at tt, pending at ff_hot |
| follower terminal pair over the run (read bench) | <= 1.5 V | 1.37 | 1.28 | 1.50 | met |
| column power (read bench) | <= 200 uW at tt | 90.0 | | | met |
| amplifier phase margin, lowest of the amplifying and reset loops at gains 1 and 64 (stability bench) | >= 60 deg | 77.3 | 75.6 | 76.3 | met |
| sequencer self-checking bench and reset test (Icarus) | 0 failures, 0 unknown | 0, 0 | | | met |

Every figure is from the schematic with estimated wire loads, in the clean-clone CI run that
ended 2026-12-20 22:04 UTC (`.ci/run` on commit c26286b, whose last step is
`signoff run signoff/column.toml`). No figure is from an extracted layout or from the model
yet. doc/datasheet.md lists the same run row by row. The read noise and the gain-64 error are
held back by the follower's gate current, which the plan underestimated (design note on the
follower's gate current). The ratio at ff_hot sits on its floor and moves by about 0.01 with
changes that leave its signal path alone (design note on the amplifier's reset loop); the
same gate current is the likely cause of its shortfall, which no run has separated yet.

Rows that are not met yet, and parts not built yet (the real-number model, the sequencer's
flow, the drawn core and the planted faults), are listed in signoff/pending with their best
figure and reason.

![1000 e- read at gain 8, tt](doc/read_1000e_tt.png)

The plot is the 1000 e- read of the same run at tt, drawn by doc/plot_read.tcl. The sense node
is reset to vrst, drops by the rst feedthrough when rst opens at 1 us, rises while tx is high
(4.3 to 4.9 us) and settles 0.1 V lower with the transferred charge, and the line follows it.
The amplifier, released at 2.5 us, is driven into its lower rail while tx is high and settles
at its signal level before the signal sample at 6.5 us. outr and outs hold the two samples.

## Blocks

| block | file | first cut |
|---|---|---|
| pixel | cells/pixel.spice | sg13_lv PMOS follower 0.15/1 um in its own n-well with its drain on vsfd, sg13_hv tx and rst 0.15/0.6 um, PMOS select 1/0.5 um, 103 uV/e- on the sense node at tt |
| other rows | cells/pixel_rows.spice | 1023 off select devices and followers, 1.2 pF of line |
| column source | cells/csrc.spice | cascoded PMOS mirror, 6 uA from ib_sf = 1 uA, steered into vsfd while disabled, line clamped to vsfd |
| amplifier | cells/ota.spice | cascoded common source with two-level cascodes, 15 uA branch, 81 to 88 dB, NMOS reset switch with a half-size dummy |
| gain array | cells/gain_array.spice | 64 unit MIM caps in, 1 + 63 switched units in feedback, gain 64/(1 + code), deselected banks tied to amp, a 0.5 pF load on amp during reset for the reset loop's phase margin |
| double sampling | cells/cds.spice | two 0.49 pF MIM caps, top-plate transmission gates, bottom-plate switches to ground |
| level shifter | cells/level_shift.spice | cross-coupled, MIM caps that make it power up with its output low |
| sequencer | rtl/sequencer.sv | 7-bit counter and registered window compares from a 10 MHz clock |

## Ports of the column

| port | direction | level | meaning |
|---|---|---|---|
| vdda, vss | supply | 3.3 V, 0 | analog supply and ground |
| vddl | supply | 1.2 V | level-shifter input side |
| pd | inout | | photodiode node, driven by the bench charge model |
| vrst, vsfd | input | 1.1 V, 1.1 V | reset drain and follower drain references |
| ib_sf, ib_cas, ib_ota | input | 1, 1, 1.5 uA | bias currents drawn out of the pins by the bench |
| rst, tx, sel, col_en, az, shr_b, shr_t, shs_b, shs_t | input | vddl logic | sequencer pulses |
| g0 to g5 | input | vddl logic, static | feedback code, gain 64/(1 + code) |
| outs, outr | output | 0 to vdda | held signal and reset samples, the result is outs minus outr |
| sn, col, sum, amp | output | analog | probes of the sense node, line, summing node and amplifier output |

## Tools

The project needs `signoff`, the sign-off command of this machine: `signoff run` judges every
bench against the specification's locked limits in signoff/column.limits.toml. Only a last line
of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything still failing is on the
pending list. Besides it, the build uses ngspice 45 with its Icarus co-simulation (d_cosim),
Icarus Verilog, OpenVAF (for the bench photodiode's Verilog-A charge store), tclsh and make, and
the kit under `$PDK_ROOT/ihp-sg13g2`.

## Use

A typical read, which prints the held outputs of the 0, 100 and 1000 e- reads at gain 8:

    make read

The tests, which CI runs (measurement tests, the sequencer's bench and reset test, then
`signoff run` whole):

    make test

## Layout of the tree

| folder | contents |
|---|---|
| cells | one block a file, with column_core.spice and column.spice above them |
| rtl | sequencer.sv and its build for the co-simulation |
| benches | ngspice decks, the bench photodiode and the measurement scripts they call |
| signoff | column.toml, the locked limits and the pending list |
| tests | measurement tests, sequencer benches and their cases |
| doc | design review, design notes, plots |
