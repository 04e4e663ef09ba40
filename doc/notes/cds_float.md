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
