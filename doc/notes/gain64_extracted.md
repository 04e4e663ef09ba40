# Gain 64 on the extracted core (open)

With the core simulated from its extraction, the gain64 bench misses its 3 % at ss_cold and ff_hot
(figures in signoff/pending). On the schematic core with the third revision's operation it read
+1.48, +0.24 and -1.74 %. The bench takes the closed-loop gain as the change of the held output
over the change of the line at the two bottom-plate edges, between a dark read and a 50 e- read.

What was measured:

- The loop gain at gain 64 is 36.5 dB at ff_hot at the bench's operating point (stability bench,
  amplifying state, schematic amplifier), which alone costs about 1.5 %.
- A faster amplifier (ib_ota 3 uA instead of 1.5 uA) moved ff_hot from -9.3 to -2.8 %, but the
  lowest phase margin at ss_cold fell to 54 deg against the 60 deg row.
- Longer sample windows (Ts 3.0 us instead of 2.0 us, the reset sample moved 1 us earlier) moved
  ff_hot from -9.3 to -6.5 % but tt from -2.2 to -5.0 %. An error that grows with the time after
  the transfer points at a drift rather than at settling.
- At ff_hot the sense node keeps falling by 2 to 3 mV/us for microseconds after tx falls, and the
  line and the amplifier follow it. The photodiode node is left below the sense node by the fast
  tx fall, and the off transfer gate's subthreshold current at 105 C carries its charge over.

Not yet done: a bench that separates the drift of the dark and the 50 e- reads from the
amplifier's own error, and a run of the amplifier alone in the gain-64 loop at the output levels
the bench reaches (about 1.4 V dark and 1.9 V for 50 e- at ff_hot).
