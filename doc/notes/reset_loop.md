# Amplifier reset loop: phase margin below 60 degrees (fixed)

**Seen.** The stability bench first broke the loop at the amplifier output with the reset
switch open, at gain 1. With az closed the output is tied to the summing node, the feedback
factor is near 1, and both sample switches are open, so the load is only the input capacitors
in series with the line. The bench was extended to four states (amplifying and in reset, at
gains 1 and 64). In reset the loop crossed over at 34 to 36 MHz with 58.3 deg at gain 1 and
55.3 deg at gain 64 (tt, `signoff sim signoff/column.toml stability --corner tt`, before
the fix). The amplifier sits in this state at idle and in every read.

**Cause.** The amplifier is compensated by its load. In reset the load is about half of
what it is while amplifying, so the crossover moves up to where the cascode nodes and the
reset switch add their phase.

**Bench.** The reset switch sits inside the amplifier's subcircuit, between its output and
its input, where the reset loop would pass round the probe. The bench holds that switch's
gate low and closes the loop in reset through a copy of the same device on the far side of
the probe; the half-size dummy keeps its real gate.

**Fix.** A 0.5 pF MIM unit in the gain array loads amp through an NMOS switch only while az
is high (its plate is tied to vss while az is low, so it never floats). It halves the reset
crossover, and the switch's resistance adds a zero. The lowest margin of the four states is
now 67.5 deg at ss_cold, 70.4 deg at tt and 70.3 deg at ff_hot (stability bench, all three
corners, `signoff sim signoff/column.toml stability`). A wider reset switch alone (2.4 um)
gained only 5 deg; a fixed load on amp would have slowed gain 64, whose settling is tight.
