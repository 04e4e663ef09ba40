# Bench photodiode: the pinned store

A pinned photodiode holds electrons only below its pinning level and is empty above it, so a
transfer must stop once the diode is empty. A linear capacitor on pd let the transfer gate
pull charge from it for as long as it conducted, and shared the sense node with the diode.

Two behavioural versions of the store failed numerically. A B source with ddt() of the
charge diverged on the knee, and the C(v) dv/dt form through a sense capacitor stopped with
"timestep too small" at the transfer-gate edges once the whole column was in the deck.

Fix: the store is a small Verilog-A model (benches/va/pinned_pd.va, built by make with
OpenVAF) whose charge is cmin (v - vpin) - (cpd - cmin) knee ln(1 + exp((vpin - v)/knee)).
It is part of the bench, not of the IP.

The transfer gate still sends part of its channel charge back into the diode when it turns
off, because a quasi-static MOS model splits the channel charge between its terminals. That
charge shows up in the next read as lag. The bench empties the diode before each exposure,
as the shutter reset does in the array, so reads do not carry charge into each other. With
the pinning level at 0.3 V the dark pedestal on the sense node was 9 mV, and at 0.15 V it is
under 1 mV at the typical corner and 16 mV at ff_hot, inside the 20 mV budget. The pinning
level stays at least 0.5 V below the sense node's reset level (about 1.0 V).
