# Gain 64 at small signals

The gain64 bench used to read 0 and 50 e-. A 20 e- read, with nothing else changed, came out
4.77 % low at ff_hot on signoff's extraction, and about 5 % low at tt on the stand-in. The bench
now reads 0, 20 and 50 e- after its warm-up read, and its post judges the worse of the two signal
reads, so the gain64_accuracy row is missed at ff_hot and open in signoff/pending.

## Cause

At gain 64 the amplifier's output is still moving at the signal sample (clock 60). When iso closes
at clock 47, two clocks after tx falls, the line is about 38 mV above its settled level at ff_hot.
The input plate load takes part of that step, and the output dips by about 0.5 V and then
recovers. Two time constants of about the same size set the recovery: the line's own tail, about
0.27 us in the waveforms below (the follower at 1 uA on about 2.6 pF of line, input capacitor and
plate load, slowed by the bootstrap of the sense node), and the gain-64 loop, which crosses over at
0.66 MHz at ff_hot (stability bench), about 0.24 us. At the signal sample the output is still
rising at about 0.2 V/us, and 0.5 us later it is 55 mV higher.

The signal's own part of the line settles in the same tail: the 20 e- read's line is 2.5 mV below
the dark read's 0.1 us after iso closes and 3.7 mV below it at the signal sample. Part of the
signal is lost with the tail, and dark subtraction does not remove it. The shortfall differs from
read to read, and for the 50 e- read at ff_hot it happens to nearly match the dark read's
(-0.29 %). Waveforms of the gain64 bench at ff_hot, 20 e- read:

| time after start | 4.7 us (iso closes) | 5.0 us | 5.4 us | 6.0 us (signal sample) | 6.5 us |
|---|---|---|---|---|---|
| line above its level at 6.5 us | 38 mV | 7.3 mV | 1.5 mV | 0.1 mV | 0 |
| amp | 1.56 V | 1.10 V | 1.34 V | 1.56 V | 1.62 V |

## Tried

Every run below is `signoff sim signoff/column.toml gain64 --corner ff_hot` on a copy of commit
bc0b554 with the one change given, so each has the 20 and 50 e- reads of the bench as it now
stands. Read noise is the noise bench at ff_hot on the same copy, with its sources moved to the
same timing.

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

None of these is taken.

- Closing iso later leaves the loop less time, and closing it earlier starts it from a larger step.
- The longer transfer pulse with iso at clock 48 meets the row at tt (-0.72 and -1.00 %), ss_cold
  (-1.47 and -0.94 %) and ss, 105 C, 3.3 V (-0.08 and -1.52 %), but the output there is 85 to
  90 mV short of its level at the signal sample, more than before. The error is balanced, not
  removed: one clock more of tx turns the 20 e- read to +4.84 %. On the stand-in the same timing
  gives -9.37 % at ff_hot.
- Without the input plate load the lowest phase margin of the six loop states falls to 57.4 deg
  at ss_cold (stability bench), below the 60 deg row.
- Smaller sample capacitors lighten the loop but widen the band that the follower's white noise
  passes through. At 0.11 pF read noise at ff_hot is 2.99 e-, too close to 3 e- for the
  crossings, and the 20 e- read is still 2.45 % low at ff_hot.
- A faster loop by more amplifier current was tried before (design note on the output reference),
  with the same noise penalty.

## Where it stands

Gain 64 needs a loop that is fast while the output recovers and as narrow as now at the signal
sample, where the noise is set. A switched current in the amplifier's output branch, on after iso
closes and off at least 0.5 us before the signal sample, would do that. It is not run yet. It
cannot come through the ib_ota pin, where the 1.9 pF reference filter would slow a step in the
bias too much to undo it before the sample. It means a change to the drawn amplifier and a new
sequencer window, so it waits for a review of the changed plan. Until then the row stays open with
its figure.
