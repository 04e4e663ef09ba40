# Operating point fails with the sample plates floating

Every deck that holds the whole column failed its DC operating point (gmin and source
stepping) and fell back to a transient operating point. Removing the double-sampling stage
cured it. Between reads both top plates are floating by design, because the held values sit
on them, so the DC matrix has two nodes tied to nothing but off switches.

The transient fallback is harmless for the transient benches, since every control's t = 0
level is its idle level, and the reads start 2 to 4 us after the start of the run. It is not
harmless for .noise, which needs the amplification-phase operating point.

Fix in the noise bench: the reset sample's top plate gets a noiseless 1e13 ohm to ground, and
the sense node and summing node are held through 1e13 H in parallel with a noiseless 1e13 ohm,
so the operating point converges.

The noise bench now converges by DC with the held outputs given 1e12 ohm of next-stage leakage
(design note on the noise holds). The co-simulated benches still start from the transient
fallback: before the sequencer's reset acts its outputs are all low, so rst and az are off and
the sense node, summing node and sample plates float at DC. The power-up bench (VDDA ramped with
VDDL absent, then the sequencer reset) gives dark reads that agree with a later dark read of the same
run within 0.6 mV at gain 8 (-0.12, +0.02 and -0.55 mV at tt, ss_cold and ff_hot), so the reads do
not depend on how the column reached idle.
