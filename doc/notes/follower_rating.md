# Follower source-drain above 1.5 V during the transfer

The first full read gave sf_stress_v = 1.52 V, source to drain, while tx was high. The
transfer gate's rising edge lifts the sense node by about 0.25 V, the line follows, and with
vsfd at 0.9 V the follower's source-drain voltage passed the 1.5 V rating for about 0.5 us.

Fix: vsfd at 1.1 V. The follower keeps 1.0 V of source-drain voltage at the largest signal,
which is well above its saturation voltage at every corner.
