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

All figures are from transistor-level schematic simulations with estimated wire loads; nothing
has been extracted from a layout yet, and the real-number model is not built. Each figure names
the run that made it.

| row of the specification | limit | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|---|
| conversion gain at the column line | >= 35 uV/e- | RESULTS_CG | | | cg bench |
| read noise at gain 64 (estimate from .noise) | <= 3 e- | RESULTS_NOISE | | | noise bench |
| column offset sigma, 30 mismatch samples | <= 1 mV | RESULTS_OFFSET | | | offset bench |
| gain-64 error | within 3 % | RESULTS_GAIN64 | | | gain64 bench |
| read time, 0/100/1000 e- at gain 8 | <= 20 us | RESULTS_TIME | | | read bench |
| dark-subtracted 1000/100 e- ratio | 9.8 to 10.2 | RESULTS_RATIO | | | read bench |
| follower terminal pair over the run | <= 1.5 V | RESULTS_SF | | | read bench |
| column power | <= 200 uW at tt | RESULTS_POWER | | | read bench |
| amplifier phase margin at gain 1 | >= 60 deg | RESULTS_PM | | | stability bench |

The figures come from `signoff run signoff/column.toml` on this tree. Rows that are not met yet,
and parts not built yet, are listed in signoff/pending with their best figure and reason.

![1000 e- read at gain 8, tt](doc/read_1000e_tt.png)

## Tools

The project needs `signoff`, the sign-off command of this machine: `signoff run` judges every
bench against the specification's locked limits in signoff/column.limits.toml. Only a last line
of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything still failing is on the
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
| cells | one block a file; column_core.spice and column.spice above them |
| rtl | sequencer.sv and its build for the co-simulation |
| benches | ngspice decks, the bench photodiode and the measurement scripts they call |
| signoff | column.toml, the locked limits and the pending list |
| tests | measurement tests, sequencer benches and their cases |
| doc | design review, design notes, plots |
