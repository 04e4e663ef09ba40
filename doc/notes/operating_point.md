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
