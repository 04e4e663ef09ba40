# Transfer gate: dark pedestal and signal loss

**Pedestal.** With the new, smaller sense node the dark read moved the line by +13.4 mV at
ss_cold, +6.9 mV at tt and -3.0 mV at ff_hot (cg bench, 2 ns tx edges). A positive step at the
line drives the gain-64 amplifier down from its reset level of about 0.8 V, and 13 mV is 0.86 V
there, which rails it. The cause is the transfer gate's channel charge: when tx falls fast, part
of the channel's electrons goes into the photodiode instead of the sense node. A falling edge of
about 0.1 us lets the channel drain to the sense node, the higher of its two ends. In the cg bench
a 100 ns fall gave +5.1, -3.8 and -17 mV, all inside the gain-64 range.

The tx level shifter got that edge from a starved foot under its output pull-down: an
sg13_hv_nmos at W 0.3 um, L 7 um with its gate on vddl, which gave 56 ns, 81 ns and 156 ns at
ff_hot, tt and ss_cold into the row line. A first version used an sg13_lv_nmos foot, which
stopped the noise bench's transient with "timestep too small" at the photodiode's clear edge.

The starved foot is gone again. On the extracted core, with the photodiode emptied by the row's
shutter through tx instead of the bench clear, a fast fall gives +7.2, +5.4 and +6.9 mV at tt,
ss_cold and ff_hot and the 0.1 us fall +16, +13 and +18 mV (design note on the extracted core).
The tx shifter now has the same wide foot as the others.

**Signal loss.** At W 0.3 um and L 0.45 um the transfer gate read 1000 e- 5.6 % lower than 100 e-
at ff_hot, while the same charges put straight on the sense node after tx differed by 1.2 %
(a pixel bench of seven reads at tt and ff_hot, outside the tree). A full photodiode sits just
below its pinning level, so the off transfer gate's subthreshold current at 105 C drains part of
its charge into the sense node before the reset sample, where it is subtracted, and the loss grows
with the charge. At L 0.6 um the same reads differ by 1.3 % at ff_hot.

**Kit minimum.** The first column drew tx and rst at W 0.15 um. The kit's thick-oxide devices have
a minimum W of 0.3 um (nmosHV_minW in the kit's PCell settings), below which the model is not
meant to be used; every thick-oxide device in the column is now at least 0.3 um wide.
