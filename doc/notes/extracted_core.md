# Extracted core: the dark pedestal grows to about -115 mV (open)

The drawn core passes DRC and LVS (signoff/column_core.toml), and its extracted conversion gain is
178 to 184 uV/e- against 208 uV/e- at tt for the schematic without wire loads. In the same
core-alone cg bench the extracted core's dark read moves the line by -114 to -119 mV between the
samples at the three corners, where the schematic moves it by about -2 mV (signoff sim
signoff/column_core.toml cg, with and without --schematic, tt). A pedestal that size rails the
amplifier at gain 64, so signoff/column.toml still simulates the schematic.

Most of the difference is the kit's pre_layout switch, not the wiring. The extracted netlist sets
pre_layout=0 on every device, and the kit's models then shorten each device's overlap length
(by 10 nm of 64 nm on sg13_hv_nmos, 9 nm of 29 nm on sg13_lv_pmos) and drop its outer fringe
capacitance, which the kit's own extraction would add back as wiring. Magic's capacitance-only
extraction does not. Runs of the same bench with hand-edited copies of the extracted netlist
(outside the tree, tt): every wiring capacitor removed, -82 mV; pre_layout=0 removed from every
device, wiring kept, -52 mV; the pixel's four devices without pre_layout=0 and no wiring, -1.8 mV,
which is the schematic's figure.

The sensitivity itself is the pixel's. While tx is high its channel potential (gate minus
threshold, about 1.6 V at tt) sits above the sense node's reset level (0.68 V), so the sense node
empties into the channel and is pulled up to about 1.63 V, and after tx falls it settles where
the channel's charge split leaves it, only weakly tied to where it started. A transfer gate driven
to vrst instead of vdda keeps its channel between the photodiode's pinning level and the sense
node. In the same benches it gave schematic pedestals of -1.1, +0.1 and -27 mV at tt, ss_cold and
ff_hot, but the extracted core still gave -67, -26 and -114 mV, and 21 % of the charge stayed in
the photodiode at ss_cold (transfer_error_pct), so it was not kept.
The next step is a transfer-gate high level, or a sense-node reset level, that orders the
potentials at every corner.
