# Extracted core: the photodiode side of tx, and the shutter through the pixel

The drawn core passes DRC and LVS (signoff/column_core.toml). With the third revision's operation
(tx driven to VDDA with a 0.1 us fall, the bench photodiode cleared to its pinning level by a bench
switch before each exposure) the extracted core's dark read moved the line by -114 to -119 mV
between the samples in the core-alone cg bench, where the schematic moved it by about -2 mV. A
pedestal that size rails the amplifier at gain 64.

## Cause

Waveforms of the extracted cg bench at tt show it. While tx is high its channel sits near 2.4 V, so
the transfer gate is in triode and the photodiode node follows the sense node up to about 1.5 V.
When tx falls the node is cut off near 0.44 V, well above the bench photodiode's pinning level
(0.15 V). Every charge on that node between the pinning level and 0.44 V has then gone to the sense
node: the drawn tx source junction (as 0.10 um2, ps 1.28 um, about 0.19 fF), the gate overlap and
the wiring on pd. The bench clear put the node back to the pinning level before the next exposure,
so every read moved that charge again.

In the schematic the same charge moves, but the devices carry pre_layout=1, whose larger overlap
pushes the node back below the pinning level as tx falls, and the two terms happened to cancel.
Signoff's extraction writes pre_layout=0 on every device, and Magic adds no fringe capacitance
back. Removing only the tx source junction from a copy of the extracted netlist still gave -121 mV,
so the junction alone is not the cause.

## Fix

The row is now emptied by its own electronic shutter: while the sequencer is idle (rst high), tx
follows the new input shutter, and the benches pulse it for 0.3 us, 1.5 us before each read. The
photodiode node is then left by the shutter in the same state in which the read's transfer leaves
it, so in the dark no charge moves between the node and the sense node. The bench clear is held
low in every column bench, and the first read no longer depends on where the photodiode started.

With the shutter, tx falls in a few ns again (the level shifter's normal foot). A slow fall left
more of the channel's charge on the photodiode side and raised the pedestal.

| extracted core-alone cg bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| bench clear, tx fall 0.1 us (third revision) | -114 mV | -114 mV | -119 mV |
| shutter through tx, fall 0.1 us | +16.1 mV | +12.6 mV | +17.9 mV |
| shutter through tx, fall 2 ns | +7.2 mV | +5.4 mV | +6.9 mV |

The last row is the core-alone cg bench of signoff/column_core.toml on this tree; the other two are
copies of its extracted deck with the sources changed (dark step at the line between the samples).
The conversion gain through tx is 190, 185 and 193 uV/e- in the last row.

## What is left

The transfer is not complete. The photodiode node is cut off at a level that follows the sense node,
so after a bright read it ends lower than after a dark one, and about 16 % of the charge stays on it
until the next shutter empties it (transfer_error_pct of the cg bench, -16.4 % at tt against charge
put straight on the sense node). The loss is close to linear, and the shutter keeps it out of the
next read. The noise bench measures this loss with 100 e- and refers its noise through it, which
multiplies read noise by about 1.23 and puts ff_hot at 3.04 e- (design note on holding the floating
nodes for .noise).

The read ratio is not met. In the column's read bench at tt the 100 e- read is about 4 % short of a
tenth of the 1000 e- read (ratio 10.41). The shortfall is already there while tx is high, when the
sense node and the photodiode node are one node lifted to about 1.5 V: 100 e- move it by 9.16 mV
and 1000 e- by 94.7 mV (ratio 10.34). The follower is off then, with its gate 0.05 to 0.14 V above
its source and n-well, but its gate capacitance is not the cause. The charge is lost before the
transfer, through the coupling between the photodiode node and the sense node (design note on the
read ratio). The core-alone cg bench, with four reads (dark, 100 e-, 1000 e-, dark) and the last one
as the dark reference, gives a smaller error.

| core-alone reads, tx fall | tt | ff_hot |
|---|---|---|
| 2 ns | 10.15 | 10.09 |
| 50 ns | 10.08 | 10.01 |
| 200 ns | 9.99 | 10.08 |
| 500 ns | 10.04 | 10.02 |

A slower fall also moves the pedestal at the line from +5 mV to between -12 and -24 mV, which
would take the amplifier to its low limit at gain 64, so the fall stays fast. The first dark read
of that bench, which starts with the line at the idle clamp, is 2.1 to 2.3 mV above the last. The
column's reads all start from the sequencer's idle state, and its power-up bench shows the first
and a later dark read agree within 0.2 mV.

## Tried and dropped

- tx high at 1.1 V from a reference (a tx driver on its own supply), so that the channel lies between
  the pinning level and the sense node and the photodiode node stops at the channel potential. The
  pedestal fell to -4 to -7 mV, but an empty photodiode node then sits at the barrier, and small
  charges flow over it in subthreshold: 50 e- read as 2 to 15 e- in 0.3 us, a dead zone of about
  50 e-. The plan's review found the same with 100 e- (1000 e- against 100 e- in a ratio of 17 to 28).
- vrst 1.3 V with vsfd 0.7 V, tried with the reference above: the line sat near VDDA during reset at
  ss_cold, and the select device could no longer pass it. Both stay at 1.1 V and 0.5 V.
- A coupling capacitor from tx to pd: the pedestal moves by about 1 mV per aF, so no value holds at
  every corner.
