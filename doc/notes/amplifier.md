# Amplifier and gain array, first cut

Each item was met while sizing the amplifier against the stability bench and dev decks of
its own (gain sweep, closed-loop steps, noise at gain 64).

- The DC gain stopped near 62 to 66 dB at the top of the output range. The single NMOS
  cascode reached impact ionization at a drain-source voltage near 2.5 V. A second NMOS
  cascode (XM2b) splits that voltage.
- At the reset level at ff_hot the gain was about 76 dB: only 0.65 V was left for the NMOS
  stack, and the PMOS cascode avalanched at 2.7 V. Fix: the upper PMOS cascode XM3b, XM2 at
  100/2.5 um, and the triode device that sets XM1's drain at L = 2 um. The lowest DC gain is
  now 81.3 dB (ff_hot).
- A resistor-and-capacitor filter on the load mirror's gate made the noise worse. A kit
  resistor of about 60 kOhm alone gave 0.36 e- at gain 64; a useful filter would need about
  0.5 GOhm. Fix: a long-L mirror with the MIM capacitor straight on the diode node, 0.27 e-.
- Feedback banks that were tied to vss when deselected loaded amp with 0.4 pF at gain 64 and
  leaked about 6 pA/um through their select switches at ff_hot. They are now tied to amp by a
  transmission gate.
- A transmission-gate PMOS with its bulk on amp put a junction in parallel with the feedback
  capacitor: -0.7 % gain error at gain 8. Its bulk is on vdda now.
- XM1 at L = 3 um put 175 fF on the summing node and gain 64 settled too slowly (-4.8 % at
  1.6 us). It is 20/1.8 um now.
- In an ngspice control block, < and > are redirections; comparisons use lt and gt.
