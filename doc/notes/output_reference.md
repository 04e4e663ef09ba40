# Amplifier output reset to a reference

Gain 64 missed its row by 4.7 % at tt and 7.1 % at ff_hot once the fallback leak was gone (design
note on the operating point). The amplifier was reset by az from its output to its input, so every
read started with amp at the input device's gate-source voltage, 0.69 to 0.87 V. The dark read
raises the line by 1.3 to 2.7 mV on signoff's extraction and by 7 to 8 mV on the extraction with
the kit's pre-layout geometry, and at gain 64 that drives amp down by 0.1 to 0.5 V, below the
bottom of the range where the amplifier has its gain.

## How it works now

While az is high the amplifier's own switch still ties amp to sum, but the output-side plates of
the feedback array (node fb in gain_array.spice) sit on the bench reference vref through XMref
instead of on amp. When az falls, the reset switch and XMref open together. One clock later azp
falls and the plates rejoin amp through the transmission gate XMfbn/XMfbp. The charge on the
feedback capacitors then sets amp to vref, so a read starts at the reference and no longer at the
input device's level. Between az and azp the amplifier runs open loop for 100 ns, and amp moves
by 0.1 to 0.6 V without reaching a rail. The summing node's charge is kept, so amp comes back to
vref when the plates rejoin, and everything left from this step is common to both samples. A
reduced deck of the amplifier, gain array and double sampling gave the same level at the reset
sample with a gap of 100 ns or of 1 us, and 0.26 to 0.53 V lower with a gap of 1 ns.

The one-clock gap is there because the level shifters' complementary outputs overlap by about
1 ns. If the plates rejoined amp on az_b, amp would be tied to vref and to sum at once for that
nanosecond, and the summing node would keep the error multiplied by the noise gain (2 mV on sum is
0.13 V on the gain-64 reset level). The sequencer's self-checking bench counts a failure whenever
azp is low while az is high, and checks that azp falls exactly one clock after az.

At gain 64 the reset level is above the reference by the charge that the reset switch and XMref
leave on the summing node and the plates: 40 to 60 mV at the locked corners and up to 130 mV at
ss, 105 C (gain64 bench, amp_reset_K). At gain 8 it is under 10 mV (read bench). The window below
leaves room for it, as it only moves the output up, away from the bottom edge.

| signal | high from | to |
|---|---|---|
| az | idle | clock 25 |
| azp | idle | clock 26 |
| shr_t | clock 26 | clock 41 |

## Output range

The amp_range bench sweeps the amplifier alone (schematic, ib_ota 2 uA) with a DC loop that moves
sum until amp sits at each level from 0.1 V to VDDA - 0.1 V, and takes the open-loop gain from the
two slopes. No row judges it, so `signoff run` leaves it out. The figures below are from `signoff
sim signoff/column.toml amp_range --corner CORNER`, with `--at temp=...` and `--at vdd=...` for the
crossings, on the amplifier whose upper NMOS cascode takes its gate from one long diode
(amplifier of commit 1572f2e).

| corner | gain at least 76 dB for amp in | at least 66 dB | input device's own level |
|---|---|---|---|
| tt | 0.57 to 2.85 V | 0.50 to 2.90 V | 0.79 V |
| ss_cold | 0.54 to 2.58 V | 0.43 to 2.62 V | 0.87 V |
| ff_hot | 0.64 to 3.08 V | 0.57 to 3.16 V | 0.69 V |
| ff, 105 C, 2.97 V | 0.64 to 2.46 V | 0.57 to 2.51 V | 0.69 V |
| ss, 105 C, 3.3 V | 0.66 to 2.78 V | 0.59 to 2.82 V | 0.78 V |
| ss, 105 C, 2.97 V | 0.66 to 2.44 V | 0.59 to 2.49 V | 0.78 V |
| ff, -40 C, 3.3 V | 0.52 to 2.89 V | 0.42 to 2.95 V | 0.77 V |

## The window for the reference

Each edge is judged with the gain that uses it, with 50 mV to spare:

- gain 8 (feedback factor about 1/9, so 66 dB): above the bottom edge by eight times the dark line
  step plus a 2 mV line residual when iso closes, and below the top edge by the 1000 e- signal
  (1.52 V at 190 uV/e- on signoff's extraction, 1.30 V at 163 uV/e- on the pre-layout one);
- gain 64 (feedback factor about 1/85, so 76 dB): above the bottom edge by 64 times the dark line
  step plus the same residual, and below the top edge by the gain64 bench's 50 e- (0.50 V and
  0.43 V).

The dark line step is taken as 2.7 mV on signoff's extraction and 8.0 mV on the pre-layout one, the
largest seen on each. The window below is where both extractions fit. It was worked out from the
sweep of an earlier amplifier (commit 7911765, swept again the same way beside the table above),
whose edges differ from those above by at most 0.05 V (the 76 dB top at ff_hot), so 0.85 V and
1.4 V stay inside it.

| corner | gain 8 | gain 64 |
|---|---|---|
| tt | 0.62 to 1.33 V | 1.26 to 2.31 V |
| ss_cold | 0.56 to 1.05 V | 1.23 to 2.03 V |
| ff_hot | 0.69 to 1.60 V | 1.32 to 2.58 V |
| ff, 105 C, 2.97 V | 0.70 to 0.94 V | 1.33 to 1.91 V |
| ss, 105 C, 3.3 V | 0.72 to 1.26 V | 1.35 to 2.23 V |
| ss, 105 C, 2.97 V | 0.73 to 0.92 V | 1.36 to 1.89 V |
| ff, -40 C, 3.3 V | 0.54 to 1.39 V | 1.21 to 2.38 V |

No single level serves both gains at the hot, low-supply crossings, so the reference depends on the
gain code: a higher level at codes 0 to 3 (gains 64 to 16), whose dark pedestal needs the room
below, and a lower one at codes 4 to 63, whose signal needs the room above. We use 0.85 V for the
low gains.

The DC window alone puts the gain-64 level anywhere from 1.36 to 1.89 V. Inside it, the level also
sets how fast the output recovers after iso closes, and the two hot corners pull in opposite
directions. gain64 bench, 2 uA, runs of this tree with only the reference changed:

| reference at gain 64 | ff_hot | ss, 105 C, 3.3 V |
|---|---|---|
| 1.3 V | -2.46 % | -1.34 % |
| 1.4 V | -1.29 % | -2.38 % |
| 1.55 V | -0.64 % | -3.26 % |
| 1.4 V, with a warm-up read (as now) | -0.31 % | -1.52 % |

At ss, 105 C the line is still about 38 mV above its settled level when iso closes, so the output
first dips by 0.4 to 0.7 V and then recovers, and that recovery is slower the higher it starts. We
use 1.4 V, inside the window with 40 mV above its floor. The benches set vref this way, and the
datasheet gives the same rule. The last row is the bench as it now stands: its dark read used to
be the first read after the operating point, when the sample capacitors still held their
power-up charge, so a read now comes before it. The same warm-up read moved the read bench's ratio
at tt by 0.001, so the read bench keeps its reads from idle.

## Amplifier current

The plan expected the gain-64 loop to get faster with more current once its output sits where its
gain is high. We tried 2, 2.5 and 3 uA at ff_hot, each on copies of this tree's run folders with
only ib_ota changed (noise and gain64 benches without the warm-up read, signoff's extraction and
the pre-layout stand-in):

| ib_ota, vref at gain 64 | read noise | stand-in read noise | gain 64 | stand-in gain 64 |
|---|---|---|---|---|
| 2 uA, 1.55 V | 2.937 e- | not run | -0.64 % | -6.73 % |
| 2.5 uA, 1.55 V | 3.013 e- | 3.422 e- | not run | -3.11 % |
| 3 uA, 1.55 V | 3.050 e- | 3.463 e- | +0.12 % | -1.50 % |
| 3 uA, 1.3 V | 2.983 e- | not run | -0.50 % | not run |
| 2 uA, 1.3 V | not run | not run | -2.46 % | not run |

A faster loop passes more of the follower's white noise to the held output, and the read-noise row
on signoff's extraction is missed above about 2.3 uA. At 2 uA gain 64 on signoff's extraction met
its row with a 50 e- read at every corner and crossing. So the amplifier stays at 2 uA. Gain 64 on
the stand-in, and with a 20 e- read, came within its row once the upper NMOS cascode took a bias of
its own and the interval became 1.9 us (design note on gain 64 at small signals). With the 1.4 V
reference and the present amplifier and interval, read noise at ff_hot is 2.95 e- (noise bench, CI
run of commit 1572f2e).

## Stability

The stability bench now drives azp and vref as well. In the reset states the plates sit on vref,
and in the amplifying states a first operating point finds the shift that puts amp at vref (0.85 V
at gain 1, 1.4 V at gain 64) before the loop is measured there. The lowest margin of the six
states is 70.0 deg at ss_cold (stability bench, CI run of commit 1572f2e); with two diodes on the
upper NMOS cascode's gate it was 74.9 deg at ff_hot (CI run of commit b339bc3). The planted fault
with the reset-phase load at a tenth of its size still fails the row (faults check of
signoff/column.toml).
