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
