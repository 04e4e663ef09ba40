# Follower gate current: noise and gain-64 range (open)

The noise bench measures 3.9 pA of DC current into the sense node at tt, 1.0 pA at ss_cold
and 13.6 pA at ff_hot, almost all of it gate tunnelling in the thin-oxide follower. The plan
took 0.2 pA from a device at 1.5 uA with 0.7 V gate-source. Our follower runs at 6 uA with
W 0.15 um and L 1 um, so its gate-source voltage is 1.23 V, and the current rises steeply
with that voltage. Over the 2.5 us between the samples it gives:

- shot noise of about 7 e- at tt, the largest part of the 9.1 e- read-noise estimate;
- a drift of about 9 mV on the sense node at tt and 20 mV at ff_hot, which the amplifier
  turns into 0.6 to 1.3 V at gain 64, enough to drive it into its lower rail.

Single-device sweeps show the way out: at 6 uA, W 0.3 um and L 0.3 um draw 0.53 pA at 0.75 V,
and W 1 um with L 0.15 um draws 0.62 pA at 0.55 V. Those short followers lost linearity in a
first pixel-level check (1000/100 e- ratio 9.43 to 9.79 against 9.83 for the present one),
so the change waits for a pixel redesign that keeps the read ratio. The read_noise and
gain64_accuracy rows stay in signoff/pending until then.
