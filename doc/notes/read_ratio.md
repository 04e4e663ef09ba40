# Read ratio: the photodiode node's swing on the sense node

The read bench takes three sequencer-driven reads (0, 100 and 1000 e-) at gain 8, and the
dark-subtracted held outputs must be in a ratio of 10 within 2 %. In the clean-clone CI run of
commit 1572f2e the ratio on signoff's extraction is 10.226, 10.163 and 10.171 at tt, ss_cold and
ff_hot (power-up bench 10.224, 10.163 and 10.168), so tt is still over 10.2 and the row is open.
The sections below run in the order the causes were found: the coupling between the photodiode
node and the sense node, which was first seen as 10.410, 10.247 and 10.360 (before the fallback
leak was removed), and last the amplifier's upper cascode at the gain-8 output levels.

## Cause

The charge is lost before the transfer, through the capacitance between the photodiode node and
the sense node (C_ps). The extraction gives 10.35 aF of Metal1 coupling between the pd contact and
the sense node strap, and XTX adds a little of its own.

After the shutter the bench photodiode is empty and its node (pd) floats at about 0.41 V, 0.26 V
above the pinning level. Above the pinning level the store adds almost nothing, so pd is only the
drawn XTX source junction and its wiring, about 0.23 fF, and every electron lowers it by 0.7 mV.
Once pd reaches the pinning level (about 370 e- at tt) the store's 2 fF takes the rest and pd hardly
moves. The sense node is then reset with pd already lowered by the signal, so vrst puts C_ps times
that swing onto the sense node, and when tx merges the two nodes this charge cancels part of the
signal:

| read | pd swing before the read | lost through 10.35 aF | share |
|---|---|---|---|
| 100 e- | 70 mV | 4.5 e- | 4.5 % |
| 1000 e- | 0.31 V, stopped at the pinning level | 20 e- | 2.0 % |

Small signals lose a fixed share and large ones only what the swing down to the pinning level
costs, so the ratio comes out near (1 - 0.020) / (1 - 0.045) times 10, about 10.26, before XTX's
own share. The bench store holds only cmin (0.01 fF) above the pinning level, so the drawn junction
carries the whole swing. We keep the bench model, because the drawn core should work with a diode
whose node can swing.

## How it was found

Two decks outside the tree were used, both on the extracted core at tt: the core alone with ideal
row controls through 1 kOhm, and the whole column with the sequencer's windows as PWL sources
instead of the co-simulated sequencer. The second reproduces the read bench (10.32 on the sense
node, against 10.29 in the read bench). They took 0.5 and 3 to 5 minutes for three to eight reads.

- The follower is not the cause. With its source and n-well at 1.426 V and its drain at 0.5 V, its
  gate capacitance (operating point, extracted geometry) is 15.8 aF at a gate of 1.42 V and 17.3 aF
  at 1.56 V. With the gate above the n-well the surface is depleted, and the change over the whole
  transfer is 0.1 % of the merged node (about 1.7 fF).
- Through the photodiode, the merged node (sense node and pd while tx is high) moved 90.3, 91.0,
  91.0, 91.4, 92.9 and 94.7 uV/e for 25, 50, 100, 200, 500 and 1000 e- (whole-column deck). The same
  charges put straight on the merged node while tx was high moved it by 97.4 and 97.2 uV/e at 100
  and 1000 e-, and the line then gave a ratio of 9.95. So everything from the merged node on is
  linear, and the loss is in the charge that reaches it: 6.6 % of 100 e- and 2.6 % of 1000 e-.
- Exposing after rst falls, with the sense node floating, left the merged node without the loss
  (core-alone deck). The reset sample then sees the coupling instead, so the double-sampled step
  keeps the error, and the order of exposure and reset does not help.
- Deleting the 10.35 aF capacitor between pd and sn from a copy of the extraction brought the
  whole-column deck from 10.32 to 10.01 at the line.
- With the row selected throughout, the core-alone deck gave 10.02. The photodiode there is left
  near 0.48 V and reaches the pinning level only near 475 e-, so the large read loses more and the
  two shares nearly match. This is why the core-alone cg bench showed a smaller error.

## Attempts

Each attempt changes only the pixel's drawing in layout/column_core.py (coordinates below are the
pixel's own); DRC and LVS of signoff/column_core.toml pass on each (signoff run --only drc,lvs).
The figures are from the column's benches on this tree with the attempt's drawing, extracted core,
other cells from their schematics. The dark step is the line's move between the two samples of the
dark read, which must stay within about 10 mV to keep gain 64 off its limits.

| drawing | pd to sn | pd to tx | sn to the shield | read ratio tt | ss_cold | ff_hot | dark step tt | 1000 e- signal tt |
|---|---|---|---|---|---|---|---|---|
| as drawn | 10.35 aF | 6.3 aF | | 10.410 | 10.247 | 10.360 | -3.1 mV | 1.4887 V |
| 1: tx strap over the gate | none extracted | 44.1 aF | 55.5 aF | 10.012 | | | -17.9 mV | 1.4709 V |
| 2: shield on vsfd | 3.1 aF | 3.5 aF | 64.7 aF | 10.171 | 10.024 | 10.111 | -0.4 mV | 1.4150 V |
| 3: shield on the follower's source | 3.1 aF | 2.9 aF | 99.3 aF | 7.685 | | | +31.1 mV | 1.5328 V |

1. The Metal1 strap that brings tx to its gate contact was carried on over the gate, from y -0.09 to
   0.6 um, between the pd contact and the sense node strap. The coupling between pd and sn dropped
   below what the extraction reports, and the ratio came to 10.012 at tt. But pd to tx rose from 6.3
   to 44 aF and sn to tx from 15 to 55 aF, and the dark step moved from -3.1 to -17.9 mV, where a
   slow tx fall already took the amplifier to its limit at gain 64 (design note on the extracted
   core). Dropped. Narrower straps kept 25 to 32 aF to pd (one gave 10.15 in the whole-column deck)
   and were not run further.
2. A Metal1 shield on vsfd, a static node, in the same gap: a strip from (0.49, 0.1) to (0.75, 1.1)
   and a tab from (0.15, 0.9) to (0.55, 1.7) with a Via1 at (0.35, 1.5) onto the vsfd Metal2. It
   leaves 3.1 aF between pd and sn, and pd to tx falls to 3.5 aF. The read ratio is 10.171, 10.024
   and 10.111 at tt, ss_cold and ff_hot, and the dark step stays small (-0.4, -1.3 and -1.9 mV). The
   follower's largest pair stays at 1.250, 1.309 and 1.223 V. But the shield adds about 50 aF
   between the sense node and vsfd, which is not bootstrapped, so the 1000 e- signal drops 5 % at
   tt, and read noise per electron rises by about as much. The gain64 bench at ff_hot then gave
   -5.48 % against -0.36 % on the drawing as it is (gain64_accuracy, within 3 %), with the dark held
   output at gain 64 moved from 0.261 to 0.098 V. At tt it gave +1.21 %, as the drawing as it is
   (+1.22 %). Dropped for gain 64 and for the lost conversion gain. Why gain 64 moved at ff_hot was
   not looked into: the line's 50 e- step changed by only 2 %, so the amplifier's gain at the lower
   output level is the first suspect.
3. The same kind of shield on the follower's source, the n-well tie strap carried down the gap from
   (0.43, 2.5) to y 0.1, so that the coupling to the sense node is bootstrapped after the transfer.
   But pd then couples to the line by 39 aF, and the line moves from the idle clamp (0.5 V) to the
   reset level between the shutter and the transfer. The read's transfer then moved charge in the
   dark: a dark step of +31 mV at the line and a ratio of 7.685 at tt. Dropped.

The same runs show what a fix must hold to. pd must not gain coupling to tx or to a node that
moves between the shutter and the transfer (the line), and the sense node must not gain much
capacitance that the follower does not bootstrap, so a shield must sit on a static node and stay
clear of the sense node strap. In attempt 2 moving the strip by 0.08 to
0.14 um changed the coupling to the sense node by less than 12 aF (extraction only).

## Tried and dropped

- Raising vrst within the follower's rating: the empty pd level follows vrst, but moving the point
  where pd reaches the pinning level from 370 to beyond 1000 e- would take pd 0.7 V above the pinning
  level, which the rating does not leave. Not run.
- The column source's boost kept on while tx is high, so that the line follows the lift and the
  follower's gate sits elsewhere on its C-V curve: 10.372 at tt, and the follower's source-drain
  pair reached 1.68 V against its 1.5 V rating (read bench on a copy of the tree with a behavioural
  enable, not a design). This fits the cause: the follower's gate capacitance changes by only
  1.5 aF over the transfer.
- A slower tx fall and tx high at 1.1 V from a reference are in the design note on the extracted
  core. Both leave pd at another level after the transfer, which moves the point where it reaches
  the pinning level, and both were dropped for the pedestal and for a dead zone.

## After the fallback leak was removed

The attempts above ran with ngspice's default gmin, which left a leak of about 2 mV/us on the sense
node in every co-simulated bench and put the read bench's dark reference off (design note on the
operating point). With gmin at 1e-15 S and vsfd at 0.7 V (design note on the follower's drain
level) the read and power-up benches agree: at tt both give 10.263, with held outputs within
0.1 mV of each other (read and powerup benches, tree of commit c767cec). The ratio at ff_hot is
10.169 on the same tree. The coupling between the photodiode node and the sense node is still
10.35 aF, and at tt the ratio stays above 10.2.

Shrinking the photodiode's Metal1 to its contact's enclosure, or shortening the sense-node strap,
changed that coupling by 0.5 aF or less (extraction only), so neither was simulated.

## The amplifier's upper cascode at the gain-8 levels

When the upper NMOS cascode XM2b took its gate from two diodes above ground (commit c9d1e4f, design
note on gain 64 at small signals) and the interval became 1.9 us with a 0.2 us transfer pulse
(commit b339bc3), the ratio at ss_cold on signoff's extraction went from 10.151 to 10.204, over the
limit; 10.188 of it came with the bias alone. At gain 8 a read starts at vref = 0.85 V, and at
ss_cold the dark read settles at 0.83 V, the 100 e- read at 0.97 V and the 1000 e- read at 2.28 V.
With two diodes, mid_n sat near 0.96 V at ss_cold, so XM2b was in triode below about 1.1 V: at
the signal sample mid_n was 23 and 54 mV under amp in the dark and 100 e- reads.

The read bench's waveforms split the ratio into the line's steps, the amplifier's steps and the
held outputs (each level taken 40 ns before its bottom plate opens, read bench at ss_cold on
signoff's extraction, `signoff sim signoff/column.toml read --corner ss_cold` on copies of the
tree):

| XM2b's gate | line | amp | held | amp's gain, 100 e- | 1000 e- |
|---|---|---|---|---|---|
| two diodes (tree of commit ebe2a8d) | 10.128 | 10.155 | 10.204 | 7.961 | 7.982 |
| one diode, 0.3/10 um (now) | 10.128 | 10.130 | 10.163 | 7.983 | 7.985 |

The gains are the amplifier's dark-subtracted step over the line's. With XM2b in triode, which
hangs mid_n, with XM2's wide drain, on amp, the 100 e- read came out 0.26 % below the 1000 e- one.
The summing node's move between the samples, dark subtracted, was 17 uV against 7 uV now, which
accounts for about 0.09 mV of the 0.38 mV that the 100 e- step has gained; why an amplifier with
about 82 dB of DC gain at 0.83 V (amp_range bench) leaves the rest at the sample was not analysed
further. With one long diode XM2b's gate sits near 1.77 V at the three corners and mid_n near
0.75 V at ss_cold, 95 and 225 mV under amp in the dark and 100 e- reads (XM2b's saturation voltage
there is about 0.15 V), and the amplifier's two gains agree within 0.03 %.

What the held outputs add beyond the amplifier's steps, 0.3 to 0.5 % at ss_cold, comes from the
hold: the signal sample's top-plate transmission gate opens onto the floating bottom plate, and the
bottom plate is then grounded again. The 1000 e- read's signal sample ends 12.5 mV above amp, with
either bias, against -0.2 to -0.5 mV for the 100 e- read's and about -1 mV for each reset sample.
That part is not mended here.

Attempts, each on a copy of the tree with only XM13's size changed (the diode from casc_b to
ground, XM14 removed) and DRC and LVS of signoff/column_core.toml passing:

| diode | read ratio, ss_cold | tt | ff_hot | stand-in ratio, ff_hot | stand-in read noise, ff_hot | runs |
|---|---|---|---|---|---|---|
| two diodes (commit b339bc3) | 10.204 | 10.261 | 10.164 | 9.787 | 3.291 e- | CI |
| 0.3/6 um | 10.172 | | | | | read bench |
| 0.3/7 um | 10.171 | 10.228 | 10.133 | 9.740 | 3.320 e- | whole `signoff run` |
| 0.3/9 um | 10.168 | | | 9.776 | | read and read_pre_layout benches |
| 0.3/10 um (taken) | 10.163 | 10.226 | 10.171 | 9.791 | 3.328 e- | CI of commit 1572f2e |

A change that worsened a listed miss by over a tenth was left out: for a ratio a tenth of its
error from 10, for read noise a tenth of the figure. The 0.3/7 um diode puts mid_n at 0.58 V at
ss_cold and 0.72 V at ff_hot, and XM2b leaves triode by about 0.85 V at the three corners. It met
the row at ss_cold, but it took the stand-in's ratio at ff_hot, a listed miss, from 9.787 to
9.740, 0.047 down against a tenth of 0.213. On the stand-in at ff_hot the line's steps are in a
ratio of 9.717; with XM2b in triode there the amplifier added 0.35 % and lifted the ratio towards
10, and with the amplifier linear at ff_hot too the held ratio falls back towards the line's. So
the shorter diodes were left out, and the 0.3/10 um diode moves mid_n at ss_cold and leaves it at
ff_hot near where two diodes had it (0.89 V against 0.88 V with amp at 1.0 V). On the stand-in at
ff_hot the amplifier's gains for the 100 and 1000 e- reads stay 0.39 % apart (0.35 % before).

With the 0.3/10 um diode the ratio at tt, a listed miss, fell from 10.261 to 10.226, and the
stand-in's ratio at ff_hot rose from 9.787 to 9.791. The stand-in's read noise at ff_hot rose from
3.291 to 3.328 e-, 1.1 %. Its noise on the sense node is the same, 2.877 e- with either bias (the
noise bench on the stand-in at ff_hot, run on the tree of commit ebe2a8d and in CI of commit
1572f2e); the transfer efficiency that refers it to photo-electrons fell from 0.874 to 0.865,
because the 100 e- read's sense-node step, taken 0.1 us before the signal sample, is -16.99 mV
against -17.18 mV, while the step from the same charge put straight on the sense node is -19.65 mV
in both. Why the amplifier's bias changes the 100 e- read's step on the sense node was not
analysed. On signoff's extraction the transfer efficiency is 0.821, 0.813 and 0.815 at tt, ss_cold
and ff_hot, and read noise 2.23, 1.88 and 2.95 e-.

At the crossings of the specification's ranges (`make crossings` on a clean clone of commit
0fd1423, run of 2026-12-23 06:07 UTC, doc/crossings.md) the ratio is 10.195 at ss_cold_3v63,
10.236 at ss_hot and 10.192 at ff_hot_2v97 (read bench) and 10.193 at vddl_low (power-up bench),
against 10.238, 10.238, 10.186 and 10.227 with two diodes (a run on commit b339bc3 stopped after 7
cases). ss_hot is still over. The same record shows what the one long diode costs elsewhere, each
still within its row: gain 64 at ss_hot -2.52 % against -2.18 % with two diodes, and the lowest
phase margin at ff_cold 65.5 deg against 73.0 deg (crossings.tcl with those cases alone, on a copy
of commit ebe2a8d); ff_wcs gave -2.76 % against -2.78 %.

Two diodes with a wider lower one (XM14 at 1 to 8 um wide, 1 um long) were looked at in a DC sweep
of the amplifier alone only: mid_n stays at 0.72 to 0.80 V at ss_cold, because the lower diode's
threshold, highest in the cold, sets it, while at ff_hot mid_n falls to 0.52 to 0.68 V, 0.13 to
0.28 V over stack_n, which takes XM2 towards the edge of its own saturation.

