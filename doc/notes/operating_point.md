# Operating point after failed source stepping

When ngspice finds no DC operating point, it tries dynamic gmin, true gmin and source stepping,
and then falls back to a transient operating point. If a failed source stepping came before
that fallback, the run that follows is wrong: nodes that should hold their charge drift by a few
mV/us. We have seen it on the sense node and the photodiode, whose only leakage is the fA of the
PSP junctions (design note on the sense-node droop). A transient operating point started at
once, without the stepping (optran 0 0 0), gives flat nodes. ngspice-45 is installed here.

## Core benches

The boost's select switch XBSEL and the enable XBEN are both open while sel and col_en are
low, so the node between them floats. The benches that drive the core directly (cg of both
configurations, and bright) then lost the operating point they had reached by gmin stepping.

| cg bench of the core alone, tt | operating point | sense node while isolated | pedestal_col_mv | cg_uv_per_e |
|---|---|---|---|---|
| before XBSEL | gmin stepping | flat within 0.1 mV | 7.244 | 190.10 |
| with XBSEL | failed stepping, then transient | falls by 2 to 3 mV/us | 0.611 | 187.15 |
| with XBSEL | transient at once | flat within 0.1 mV | 7.239 | 190.06 |

The three benches now start from the transient operating point at once. Skipping only the
source stepping (optran 1 1 0) gave the same figures in the core-alone bench, but the cg bench of
signoff/column.toml then stopped with timestep too small. A nodeset on the floating node did not
help. With the change the cg bench of signoff/column.toml gives 189.8 uV/e- at tt, where CI's run
of commit 216bea3 gave 189.7.

## Column benches

The column benches (line_high, read and the other co-simulated ones) fail gmin and source
stepping on the tree before XBSEL as well, so their dark figures carry the drift. They were not
changed. On copies of the line_high run folders with only an optran 0 0 0 line added, the dark
step and the dark held output nearly vanish:

| line_high bench, tree with XBSEL | dark_step_0_mv | held_0_mv | reset_shift_mv |
|---|---|---|---|
| tt, failed stepping, then transient | -3.974 | 34.105 | -0.254 |
| tt, transient at once | 0.121 | -0.996 | -0.243 |
| ss_cold, failed stepping, then transient | -4.174 | 36.022 | -4.725 |
| ss_cold, transient at once | 0.041 | -0.312 | -4.755 |

In the read bench at tt the sense node falls by 2.2 to 2.4 mV/us while it is isolated, a little
faster after the 1000 e- read than after the dark one, and cds_error_mv is 16.6. Whether this
accounts for part of the read ratio's excess has not been shown. For the co-simulated read bench
the transient operating point at once stopped with timestep too small (optran 0 0 0 and 1 1 0),
and with a supply ramp ngspice ended after the initial solution without a result. This is not
solved.

## gmin of 1e-15 S

The drift scales with ngspice's gmin. With gmin set to 1e-15 S in the options of
signoff/column.toml, the column benches keep their fallback start, but the drift is gone: the
line_high bench at tt on the tree with XBSEL gives a dark_step_0_mv of 0.116 and a held_0_mv of
-0.971, within 0.03 mV of the optran 0 0 0 copies above. The runs behave as if a conductance of
the order of gmin stayed from each node to ground after the failed stepping. A sense node of
0.84 fF at 0.8 V leaks 2 mV/us through 2.5e-12 S, which is what we saw.

The read bench at tt changed most. The dark read is the first read after the fallback start, and
the sense node's leak was the same in every read only once the column had settled, so the dark
reference was off.

| read bench, tt, tree with XBSEL | held_0_v | signal_100_v | signal_1000_v | ratio |
|---|---|---|---|---|
| default gmin (1e-12 S) | 0.0301 | 0.1416 | 1.469 | 10.405 |
| gmin 1e-15 S | -0.0241 | 0.1467 | 1.508 | 10.280 |

The noise bench reaches its operating points by gmin stepping and was not affected. Its
operating point of the amplification phase did fail at ss_cold on the tree with XBSEL, under
either gmin, and fell back to a transient operating point with amp at 2.92 V, which the bench
rejects. With the Newton iteration limit of that one operating point raised from 100 to 1000
(option itl1=1000) dynamic gmin stepping converges again: 1.899 e- per photo-electron at ss_cold
with gmin at 1e-15 S (noise bench, tree with XBSEL), where the tree before XBSEL gave 1.899 e-
without the change.
