# Read noise per photo-electron and the follower's drain level

Once the noise bench took its conversion through the transfer gate (design note on the noise
holds, transfer efficiency 0.81 to 0.82), read noise at ff_hot came out at 3.035 e- per
photo-electron, over the specification's 3 e-. The follower made 2.99 e- of it. Its share splits
into flicker (2.00 e-), the shot noise of the two halves of its gate-to-channel tunnelling current
(igd 1.77 e-, igs 1.32 e-) and channel thermal noise (0.26 e-). Flicker falls and the shot noise
rises with gate area, and at W 0.3 um, L 0.13 um the two are about equal, so a size change does
not help (follower sweep and design note on the follower's gate current).

The source-side half of the tunnelling falls when the drain comes up towards the gate. We raised
vsfd, the follower's drain reference, from 0.5 V.

| vsfd | read noise, ff_hot | follower | flicker | igd | igs | DC gate current into sn |
|---|---|---|---|---|---|---|
| 0.5 V | 3.035 e- | 2.99 e- | 2.00 e- | 1.77 e- | 1.32 e- | 109 fA |
| 0.7 V | 2.921 e- | 2.88 e- | 2.03 e- | 1.80 e- | 0.91 e- | 182 fA |
| 0.8 V | 2.852 e- | 2.81 e- | 2.04 e- | 1.81 e- | 0.57 e- | 240 fA |

These are noise bench runs at ff_hot on the tree of commit 1e24cbe with vsfd changed in the deck
and its figures split by device generator. The net DC gate current grows, but its shot noise is
counted per half, and the halves no longer add up to the net current.

## What a higher drain costs

The follower must stay in saturation over the signal, so the line's lowest level is vsfd plus
its saturation voltage, and the sense node's usable range ends higher. At ff_hot the follower's
source-gate voltage is smallest and the margin thinnest. The read bench at ff_hot (tree of commit
064153d, gmin 1e-15 S) shows the 1000 e- read compressed as vsfd rises, which pulls the 1000/100 e-
ratio down.

| vsfd | read ratio, ff_hot | follower's largest pair, ff_hot |
|---|---|---|
| 0.7 V | 10.169 | 1.06 V |
| 0.8 V | 10.009 | 0.96 V |

vsfd is 0.7 V. Read noise is then 2.94 e- at ff_hot and 1.92 e- at ss_cold (noise bench on the
same tree), and the follower keeps about 0.1 V more saturation margin than at 0.8 V. The
follower's pairs fall by about 0.2 V, which gives the thin-oxide rating more room.

The noise bench's operating point of the amplification phase then failed at ss_cold and fell
back to a transient one with amp railed (it did so at 0.7 V and 0.8 V with the default Newton
limit, and at 0.8 V with 1000 iterations). With option itl1=5000 before that operating point,
gmin stepping converges at every vsfd tried.

## Tried and dropped

- More gmin or source steps (gminsteps 50 or 100, srcsteps 50) for the operating point above:
  the stepping still failed at ss_cold with vsfd at 0.8 V.
