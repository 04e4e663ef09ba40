# Column-source filter off at ss and -40 C

The column source's mirror and cascode gates were first filtered through PMOS
pseudo-resistors with their gates at vss. At ss and -40 C the cascode-gate node sits near
1.07 V, below the PMOS threshold, so the device was off. The operating point failed (gmin
and source stepping both failed) and the fallback transient left the mirror gate drifting for
more than 10 us, which moved the line between reads.

Fix: NMOS pseudo-resistors with their gates at vdda (W 0.15 um, L 20 um), which stay on over
the whole gate range at every corner.
