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

**Fix.** A 0.5 pF MIM unit in the gain array loads amp through a minimum NMOS switch only
while az is high. It halves the reset crossover, and the switch's 10 kOhm adds a zero. The
lowest margin of the four states is now 75.6 deg at ss_cold, 77.3 deg at tt and 76.3 deg at
ff_hot (stability bench, all three corners, `signoff sim signoff/column.toml stability`).
A wider reset switch alone (2.4 um) gained only 5 deg; a fixed load on amp would have slowed
gain 64, whose settling is tight.

**A fix that failed.** The first version tied the plate to vss through a second NMOS gated
by az's complement while az was low, so that the plate never floated. The level shifter's
complementary output rises about 1 ns before its true output falls, so both devices
conducted together as the reset switch opened: amp and the summing node were pulled down,
and the summing node kept the loss. At gain 64 the amplifier started its amplification
phase 0.9 V high, the noise bench's operating point failed, and the read bench's ratio at
ff_hot fell to 9.71 (first clean-clone run with that version). A PMOS tie to amp, ordered
by thresholds instead, was too weak to hold anything: the switch's leakage set the plate.
The plate now floats at the reset level while az is low. It sits on the switch's far side,
so it never sees amp's swing and cannot be driven below ground, and the next reset
refreshes it. The noise and stability benches hold it at amp's level for their operating
points.

**Cost.** The read bench's 1000/100 e- ratio at ff_hot moved from 9.811 to 9.795 against a
floor of 9.8. The change is in the first (dark) read alone, 0.15 mV; the same bench with
the load's switch held off gave 9.802, with its capacitor removed 9.791, and with a warm-up
read before the dark read 9.779 (`signoff sim signoff/column.toml read --corner ff_hot` on
copies of the tree so changed), so at ff_hot this figure moves by about 0.01 to 0.03 with
changes that leave its signal path alone. The
ratio at ff_hot has no margin to spare on such scatter. The likely cause of the 2 % shortfall
at ff_hot (against 0.6 % at tt) is the follower's gate current, 13.6 pA there: if it changes
with the sense-node level, part of it follows the signal and dark subtraction cannot remove
it. No run has separated that part yet; read_ratio is in signoff/pending.
