# Holding the floating nodes for .noise

The sense node and the summing node have no DC path in the amplification phase. Holding
them with 1e13 ohm alone did not converge: the follower's gate current (pA) across 1e13 ohm
moves the node by volts, and Newton stalled near 1e-13 A on the summing node. Controls given
both a dc value and a pwl were no way out either, because ngspice then uses the dc value for
the transient's operating point too, and a hold that was a DC short during the transient
made its operating point fail.

Fix: each node is held by 1e13 H in parallel with a noiseless 1e13 ohm, to the level the
transient left it at. The inductor carries the DC gate current without noise and is open
above a few hertz, where the double-sampling weight is 1e-8. A noiseless 1e15 ohm in series
keeps each hold open during the transient and is set to 1 ohm for the small-signal runs,
and the controls are switched to their amplification-phase levels with alter after the
transient. The levels are taken 0.1 us before the reset sample, where the amplifier sits
near its reset level. Later in the phase the follower's gate current has already pushed
the output to its lower rail at gain 64.

## Two more nodes without a DC path (fixed)

When the reset-phase load went into the gain array, the noise bench at tt printed 79,274 e-
(first clean-clone run after that change; the run was not kept). Its ac run had found no
DC solution (gmin and source stepping failed) and ngspice had fallen back to a transient
operating point, which is not a DC solution: the amplifier's small-signal gain came out
0.65 uV/e- instead of about 5,600. Two nodes were to blame. The load's plate floats at the
reset level while az is low, and outr, holding the reset sample, floats behind its open
gate with only 1e13 ohm to ground. Either one alone was enough to make the operating point
fail from some starting states and not from others, so the result depended on the levels
the transient left.

Fix: the plate is held at amp's level through 1e13 H like the other nodes (by its name
inside the gain array), and outr gets 1e9 ohm, noiseless, once the transient is done; its
level does not enter the noise at outs. The bench now also compares the gain at 10 kHz of
its ac run with the one inside its noise run (output over input-referred noise) and stops
with an error when they differ by more than 1 %, so a fallback operating point in either
run cannot pass as a figure. `signoff sim signoff/column.toml noise` afterwards: 9.14 e-
at tt, 6.24 at ss_cold, 14.6 at ff_hot, gains agreeing to 5e-7 at tt.

## The held outputs and the column source's held gate (fixed)

With the column source's sampled mirror gate the noise bench stopped converging again: its
transient failed to start ("timestep too small" at 0.1 ns) once the held gate was given the same
inductor hold as the other nodes, and without a hold the amplification-phase operating point fell
back to a transient one that put amp at 3.28 V. Two changes made every operating point of the
bench converge by DC (gmin stepping) at all three corners. The held gate is tied through a
noiseless 1e15 ohm, set to 1 ohm after the transient, to a source at its transient level; its
sampled noise is the same at both samples, so nothing is lost. outs and outr get the next stage's
input leakage, 1e12 ohm, noiseless, for the whole run; it droops a held 0.22 pF by about 20 uV
over a read. The photodiode's shutter switch became a smooth conductance (design note on the
bench photodiode), which removed a "timestep too small" at its clear edge at ff_hot.

## Noise per photo-electron (fixed)

The specification's read noise is per electron of the pixel's charge, but the bench converted its
output noise with out_uv_per_e, taken from an ac current into sn. On the extracted core a
photo-electron moved through tx gives less signal than an electron put on sn, because part of the
charge stays on the photodiode node (design note on the extracted core), so the bench's figure was
low by about a fifth.

The bench now measures the transfer's small-signal efficiency on its own corner and circuit. Three
transients play the read past the transfer up to 7.9 us, 0.1 us before the signal sample. The
first has 100 e- put into the photodiode 1 us into the exposure (a 0.1 us current out of pd), the
second has the same charge put on sn 0.1 us after tx has fallen, and the third is dark.
transfer_efficiency is the ratio of the two sense-node steps against the dark read at 7.9 us. The
dark read runs last, with the charge pulses removed, and the holds still take their levels from it
at 5.9 us, so the ac and noise runs keep their operating point (sn_transient_v and the gain check
between them print the same digits as with the former 6 us dark read alone). The post step
divides by the efficiency.

| figure | meaning |
|---|---|
| read_noise_e | read noise per photo-electron, the figure the specification's row judges |
| read_noise_sn_e | the same noise per electron put on sn |
| transfer_efficiency | sense-node step of 100 e- through tx over that of 100 e- on sn |
| device_sum_e, device listing | per photo-electron, like read_noise_e |

| noise bench, extracted core | tt | ff_hot |
|---|---|---|
| sense-node step, 100 e- through tx | -19.18 mV | -19.62 mV |
| sense-node step, 100 e- on sn | -23.61 mV | -23.98 mV |
| transfer_efficiency | 0.8125 | 0.8181 |
| read_noise_sn_e | 1.811 | 2.483 |
| read_noise_e | 2.229 | 3.035 |

These are `signoff sim signoff/column.toml noise` at tt and at ff_hot on commit 5072180. ss_cold
was not run. The steps at the column line give nearly the same ratio (0.815 at tt). Copies of the
deck with 50 e- and 200 e- (their dark read kept the pulses' edges), run directly in ngspice at tt,
gave 0.8122 and 0.8140, so 100 e- is close to the small-signal value. The cg bench's 1000 e- reads lose less (transfer_error_pct
-16.3 to -16.6 %), and a conversion taken there would understate the noise by about 3 %.

The three transients make the bench's ngspice run about 2.5 minutes longer at each corner (44 s to
196 s at tt). The post step is unchanged at about a minute.

At ff_hot the read-noise row is now missed, at 3.035 e- against at most 3. The follower's own line
is 2.99 e- of it (channel noise and gate shot noise), now referred through a charge gain 18 % short.
Nothing has been changed in the design for it yet.
