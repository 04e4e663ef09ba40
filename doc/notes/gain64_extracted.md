# Gain 64 on the extracted core

With the core simulated from its extraction, the gain64 bench read -2.23, -4.16 and -9.29 % at tt,
ss_cold and ff_hot against the 3 % row. On the schematic core it had been within 2 %. The bench
takes the closed-loop gain as the change of the held output over the change of the line at the two
bottom-plate edges, between a dark read and a 50 e- read.

## Cause

Two faults added up.

- The drawn amplifier coupled its output to its summing node through 0.31 fF of wiring (Cw3 in the
  extraction). That capacitance sits in parallel with the 6.3 fF feedback unit, so gain 64 lost
  4.7 % at every corner. The amp bus of the input row ran across the gate of XM1, which is the
  summing node, on its way from the channel to XM2b and the reset switch.
- At ff_hot the amplifier was too slow for the interval. At 1.5 uA its loop at gain 64 crossed unity
  at 0.55 MHz, and its loop gain at the reset level was 36.5 dB. When the input switch closed, the
  line was still about 35 mV above its settled level after the transfer pulse, so the output fell to
  its low limit and had not come back by the signal sample.

## Fix

- The input row now holds XM2b and the reset switch on the channel side of XM1, with the amp and
  sum buses at the two ends of the row. The coupling fell to 0.074 fF.
- The amplifier runs at 2 uA (20 uA in the output branch), which lifts the loop's unity-gain
  frequency at gain 64 to 0.66 MHz at ff_hot and 1.19 MHz at ss_cold.
- A 0.95 pF MIM capacitor loads the input plate of the gain array. While iso is open the plate
  floats, and the feedback factor at gain 1 then rose near 1, where the phase margin was lowest
  (62 deg at ss_cold, 59 deg at ss with best-case passives). With the load the lowest margins are
  69.6 deg at ss_cold and 66.3 deg at that crossing, at 2 uA.

| gain64 bench, extracted core | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1.5 uA, first layout | -2.23 % | -4.16 % | -9.29 % |
| 1.5 uA, plate load | -2.09 % | -4.55 % | -9.62 % |
| 2 uA, plate load | -3.17 % | -3.92 % | -2.71 % |
| 3 uA, plate load | -4.01 % | -3.53 % | -1.76 % |
| 2 uA, plate load, new input row | +1.22 % | -0.76 % | -0.36 % |

The last row is the gain64 bench in CI's run of signoff/column.toml on commit 216bea3. The others
are the same bench on copies of the tree with the bias and cells changed. At the crossings of the
record made then, the error stayed between -2.67 % (ff with worst-case passives) and +2.67 % (ff,
105 C, VDDA 2.97 V); doc/crossings.md holds the present record.

## Tried and dropped

- A 3 uA bias without the plate load: -2.8 % at ff_hot, but 54 deg of phase margin at ss_cold.
- Longer sample windows (Ts 3.0 us): -6.5 % at ff_hot, -5.0 % at tt.
- The input switch closed later (4.9 and 5.1 us after the start instead of 4.7 us): -10.6 % and
  -13.3 % at ff_hot. The line settles better, but the amplifier has less time before the sample.
- The column source steered to vsfd during the transfer pulse, so that the line holds its level:
  on the schematic core at ff_hot the sense node then came back 6.7 mV higher and the dark read
  railed the amplifier (-36 %).
- More current also lowers the loop gain at the reset level (31 dB at ff_hot at 3 uA) and made tt
  worse, which is why the bias stops at 2 uA.

## After the fallback leak was removed

The figures above were taken while the co-simulated benches leaked through ngspice's gmin from
every node (design note on the operating point). With gmin at 1e-15 S the dark read moves the
line by +1.3 to +2.7 mV instead of about -5 mV, so the gain-64 output goes below its reset level
of about 0.84 V in the dark read and dips to 0.40 V between the samples, where the amplifier's gain
is too low. CI's run of commit 5481a15 gives -4.70, -0.52 and -7.08 % at tt, ss_cold and ff_hot.
The gain64 bench at tt gives -4.98 % with vsfd at 0.5 V and gmin at 1e-15 S, and +1.06 % with vsfd
at 0.7 V and the default gmin, so the leak hid the loss and vsfd did not cause it. This is open in
signoff/pending.

