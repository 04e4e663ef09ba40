# Follower gate current: noise and gain-64 range (fixed)

The first column ran its follower at W 0.15 um, L 1 um and 6 uA, with a source-gate voltage of
1.23 V. The noise bench measured 3.9 pA of DC current into the sense node at tt and 13.6 pA at
ff_hot, almost all of it gate tunnelling, and read noise of 9.1 e- at tt and 14.6 e- at ff_hot.
The same current drifted the sense node by 9 to 20 mV between the samples, which railed the
amplifier at gain 64.

The tunnelling current grows steeply with the source-gate voltage and with the inversion
charge (drain current times L squared), so the fix is a short follower at a low current. The
follower sweep (make follower-sweep, doc/follower_sweep.md) compares sizes and currents by their
noise charge vn C_T / q and their gate shot noise sqrt(Ig Ts / q). We took W 0.3 um, L 0.13 um
at 1 uA: VSG 0.51 V and 0.12 pA at tt, 0.38 V and 0.44 pA at ff and 105 C in the single-device
runs (drain 1.1 V, gate 1.0 V), and 81 fA and 215 fA into the sense node in the noise bench at tt
and ff_hot. With the sampling interval at 2.0 us the noise bench gives 2.12 e- at tt and 2.88 e-
at ff_hot, the follower's own line 2.11 and 2.85 e- (whole sign-off run recorded in the README,
schematic). At ss_cold the bench does not run on the present sense node (signoff/pending); on the
previous one, with a larger floating diffusion and no strap, it gave 1.62 e-.

The follower sweep prefers wider followers at ff_hot, but the column's noise bench with W 1 um
gave 2.50 e- at tt and 4.11 e- at ff_hot (conversion gain 133 uV/e-, on a copy of the tree), so
the sweep's single device, which leaves out the column's bandwidths and the follower's share of
the fixed capacitance, only narrows the choice.

Three other changes came with it. The column source runs at 1 uA, with a boost while the line
rises and a sampled mirror gate. vsfd went from 1.1 V to 0.5 V, so the follower keeps its drain
in saturation with a 0.4 to 0.5 V source-gate voltage. The select device became an NMOS (design
note on the select device).
