# Gain 64 at small signals

The gain64 bench reads 0, 20 and 50 e- after a warm-up read, and its post judges the worse of the
two signal reads. When the bench first took the 20 e- read (commit bc0b554, whose 50 e- read gave
-0.29 %), that read came out 4.77 % low at ff_hot on signoff's extraction and about 5 % low at tt
on the stand-in.

## Cause

The upper NMOS cascode XM2b had its gate on casc_p, the PMOS cascode bias, which sits about
1.07 V below VDDA (2.56 V at ff_hot). From there XM2b stayed in triode for any output below about
1.95 V, which at ff_hot is the whole gain-64 range: in the waveforms below mid_n is within 11 to
63 mV of amp from 0.99 to 1.56 V. In triode XM2b joins mid_n to amp, so the ten 10 um drains of
XM2 and XM2b's own channel load the output, and the loop is slowest exactly where the dark and
small reads settle.

Each read starts with a large step. When iso closes at clock 47, two clocks after tx falls, the
line is still about 38 mV above its settled level, the output dips by about 0.5 V and then
recovers. With mid_n on the output that recovery ran with a time constant of 0.35 to 0.4 us, where
the stability bench gives 0.24 us at the reset level, and every read was about 50 mV short at the
signal sample. How short depended on the output level, so dark subtraction left part of it, and
for the 50 e- read the dark and signal shortfalls happened to nearly cancel. Waveforms of the
gain64 bench at ff_hot on commit bc0b554, dark read, times from the read's start:

| time | 4.7 us (iso closes) | 5.0 us | 5.4 us | 6.0 us (signal sample) | 6.5 us |
|---|---|---|---|---|---|
| line above its level at 6.5 us | 37.4 mV | 6.7 mV | 1.4 mV | 0.1 mV | 0 |
| amp | 1.559 V | 0.989 V | 1.156 V | 1.339 V | 1.386 V |
| mid_n | 1.496 V | 0.978 V | 1.142 V | 1.315 V | 1.358 V |

The 20 e- read's output, less the dark read's, was 108 mV at 5.0 us, 181 mV at 5.4 us and 222 mV
at the sample, against 237 mV for 64 times its line step, while the 50 e- read, whose output sits
higher, came within 2 % of its step by the sample.

The cause was first shown on a copy of the ff_hot run folder with XM2b's gate on a fixed source
and nothing else changed: 1.6 V gave -1.68 % (20 e-) and -1.59 % (50 e-), 1.9 V gave -1.42 % and
-1.45 %.

## Fix

XM2b's gate was moved to casc_b, fed by XM12, a third copy of the amplifier's reference, into two
diode-connected NMOS above ground (XM13, a tenth of XM2b, and XM14). mid_n then sat near the level
of the lower diode, and XM2b stayed in saturation from about 1.1 V up at every supply. Below that
level it cost the 1000/100 e- ratio at gain 8 at ss_cold, so casc_b now comes from one long diode
instead, which keeps mid_n near 0.75 V at ss_cold and near 0.89 V at ff_hot (design note on the
read ratio). The figures in this section are from the two diodes. Their levels from an operating
point of the amplifier alone (schematic, output near the reset level):

| corner | casc_b | mid_n | XM2's drain-source voltage |
|---|---|---|---|
| tt | 1.91 V | 0.94 V | 0.60 V |
| ss_cold | 2.02 V | 0.96 V | 0.68 V |
| ff_hot | 1.77 V | 0.90 V | 0.50 V |
| ff, 105 C, 2.97 V | 1.77 V | 0.90 V | 0.50 V |

With the upper cascode fixed and the timing as it was, gain 64 at ff_hot on signoff's extraction
was -1.58 % (20 e-) and -1.51 % (50 e-), and the two reads agreed within 0.55 % at every corner
(whole `signoff run signoff/column.toml` on a copy of the tree). The part that is left is mostly static:
the 0.07 fF between amp and sum in the drawn core adds to the 6.3 fF feedback unit.

The loop is now as fast below the reset level as at it, so at the signal sample it also passes
more of the follower's white noise: read noise at ff_hot went from 2.92 to 3.02 e- (whole
`signoff run signoff/column.toml` on a copy of the tree with the amplifier change alone). Three
ways back under 3 e- were tried at ff_hot, each `signoff sim` of the noise and gain64 benches on a
copy of that tree with the one change, the noise bench's interval following the sequencer:

| change | read noise | gain 64, worse read |
|---|---|---|
| none (sample capacitors 12 um square, 0.22 pF) | 3.021 e- | -1.58 % |
| sample capacitors 13 um | 3.000 e- | -2.06 % |
| sample capacitors 14 um | 2.978 e- | -2.64 % |
| sample capacitors 16 um | 2.913 e- | -3.99 % |
| sample capacitors 18 um | 2.857 e- | -5.88 % |
| vsfd 0.8 V | 2.945 e- | -1.54 % |
| signal sample at clock 58, interval 1.8 us | 2.885 e- | -2.78 % |
| signal sample at clock 59, interval 1.9 us | 2.955 e- | -2.10 % |
| tx 42 to 44, iso closes at 46, signal sample at 59 | 2.949 e- | -1.86 % |
| iso closes at 46, signal sample at 59 | 2.947 e- | -1.21 % |

Larger sample capacitors narrow the band, but they slow gain 64 about as fast as they lower the
noise. vsfd at 0.8 V lowers the source-side half of the follower's gate tunnelling (design note on
the follower's drain), but in the whole run it took the stand-in's read noise at ff_hot from 3.38
to 3.55 e- and its 1000/100 e- ratio from 9.77 to 9.28, with the follower near the edge of
saturation on the kit's whole model. A shorter interval cuts the shot noise of the follower's gate
current, which grows with it, and costs gain 64 only the settling time that it removes. With the loop now linear over the recovery,
iso can close at clock 46 and give the output the same 1.3 us to settle as before. With the
0.3 us transfer pulse that is one clock after tx falls, which was not enough on the stand-in: the
clean-clone CI run of commit c9d1e4f gave +4.85 to +8.01 % there (its waveforms were not
examined). A transfer pulse of 0.2 us lets the line rise less while the sense node is kicked and
leaves two clocks again between tx and iso. So tx is high from clock 42 to 44, iso closes at 46 and
the signal sample is taken at 59, and the interval is 1.9 us. The shorter pulse moved the
noise bench's transfer efficiency at ff_hot from 0.813 to 0.814.

## Where it stands

Gain 64 in the clean-clone CI run of commit 1572f2e, with casc_b on one long diode, whose row
takes the worse of the two reads at each corner:

| netlist | read | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| signoff's extraction | 20 e- | -1.85 % | -1.58 % | -1.82 % |
| signoff's extraction | 50 e- | -1.47 % | -1.11 % | -1.61 % |
| stand-in | 20 e- | -0.36 % | -1.53 % | +0.36 % |
| stand-in | 50 e- | -1.32 % | -1.65 % | -1.11 % |

Read noise in the same run is 2.23, 1.88 and 2.95 e- on signoff's extraction and 2.61, 2.21 and
3.33 e- on the stand-in. With two diodes the 1000/100 e- ratio at ss_cold had gone from 10.151 to
10.204 (10.188 with the cascode bias alone); with one long diode it is 10.163, and the read_ratio
row is open in signoff/pending at tt only (design note on the read ratio).

At the crossings (`make crossings` on a clean clone of commit 0fd1423, run of 2026-12-23 06:07
UTC, doc/crossings.md) gain 64 meets its row in all six cases, worst at ss_hot, -2.22 % (20 e-)
and -2.52 % (50 e-), and at ff with worst-case passives, -2.76 % (20 e-). With two diodes on
casc_b the same cases gave -1.47 and -2.18 % at ss_hot and -2.78 % at ff_wcs (crossings.tcl with
those two cases alone, on a copy of commit ebe2a8d), so the one long diode took 0.34 % from the
margin at ss_hot. An earlier run of `make crossings` on commit b339bc3 was stopped after 7 of its
32 cases for want of time.

## Tried before the cause was found

Each run below is `signoff sim signoff/column.toml gain64 --corner ff_hot` on a copy of commit
bc0b554, with XM2b still gated from casc_p and the one change given. Read noise is the noise bench
at ff_hot on the same copy.

| change | 20 e- | 50 e- | read noise |
|---|---|---|---|
| none | -4.77 % | -0.29 % | 2.92 e- |
| iso closes at clock 48 | -5.36 % | -1.58 % | not run |
| iso closes at clock 49 | -6.37 % | -2.85 % | not run |
| iso closes at clock 46 | -4.76 % | +1.00 % | not run |
| tx 42 to 44, iso closes at 46 | -6.09 % | -2.21 % | not run |
| tx 42 to 44, iso closes at 47 | -6.56 % | -3.06 % | not run |
| tx 42 to 46, iso closes at 47 | -1.52 % | +3.33 % | not run |
| tx 42 to 46, iso closes at 48 | -0.51 % | +1.28 % | 2.92 e- |
| tx 42 to 47, iso closes at 49 | +4.84 % | +1.70 % | not run |
| no input plate load | -4.34 % | -0.43 % | not run |
| sample capacitors 0.16 pF | -3.37 % | +0.67 % | not run |
| sample capacitors 0.11 pF | -2.45 % | +1.27 % | 2.99 e- |
| no plate load, sample capacitors 0.11 pF | -2.61 % | +0.75 % | not run |
| column source parted from the line while tx is high (two devices by hand in the extracted netlist) | -7.90 % | -7.40 % | not run |

The longer transfer pulse met the row at three corners only by balancing the dark and signal
shortfalls: one clock more of tx turned the 20 e- read to +4.84 %. Parting the column source from
the line kept the line from following the transfer gate's kick, but the sense node then came back
7 mV higher and the line rose back slowly on the 1 uA source.
