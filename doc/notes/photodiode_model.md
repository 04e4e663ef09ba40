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

## Clear edge and the charge left at the pinning level

The shutter was an ngspice switch (sw, 1 kOhm on). At ff_hot the noise bench stopped at its clear
edge with "timestep too small", and the read benches' runs were slowed by it. It is now a
conductance of 1 mS times a logistic step of 20 mV width in clr, which is the same switch without
the jump. The clear pulls the store to its pinning level, where the soft knee still holds
cpd knee ln 2, about 86 e-. At ff_hot these leak through the off transfer gate between the
samples and set most of the dark pedestal (-15 mV at the line). A clear to 60 mV above the pinning
level empties the store, and then the dark pedestal at ff_hot is +13 mV at the line, which rails
the amplifier at gain 64 (gain64 bench at ff_hot on a copy of the tree, -39 %).

## The row's shutter replaces the bench clear

The column benches now hold clr low and empty the photodiode through the pixel itself: a shutter
pulse on tx while rst is high, 1.5 us before each read (design note on the extracted core). The
diode then starts every exposure in the state a transfer leaves it in, with the soft knee emptied
through tx, so the 86 e- left by the clear no longer set the dark pedestal. The clear stays in the
model for benches of the photodiode alone.
