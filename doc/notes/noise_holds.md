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
