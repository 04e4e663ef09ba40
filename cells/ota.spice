* column amplifier, cascoded common-source with reset switch
.subckt ota sum amp az az_b ib_ota vdda vss

* load reference
* The load mirror runs at L = 4 um so its gm, and with it the share of the reference diode's noise
* that the 1:10 mirror copies into the output, stays low. The gate capacitance of the long devices
* and the MIM capacitor, against the diode's own resistance, filter what is left above a few hundred kHz.
XMref ib_ota ib_ota vdda vdda sg13_hv_pmos w=8u l=4u ng=1        $ 1/10 of XM4, takes the 2 uA
XCfilt vdda ib_ota cap_cmim w=36u l=36u                          $ 1.9 pF, sits over the amplifier

* output branch, vss to vdda
XM1 stack_n sum vss vss sg13_hv_nmos w=20u l=1.8u ng=2           $ VGS puts sum at 0.65 to 0.84 V
XM2 mid_n casc_n stack_n vss sg13_hv_nmos w=100u l=2.5u ng=10    $ gain at the reset level, ff_hot
XM2b amp casc_b mid_n vss sg13_hv_nmos w=20u l=1u ng=2           $ keeps XM2 out of avalanche
XM3b amp casc_n mid_p vdda sg13_hv_pmos w=40u l=0.5u ng=4        $ low drop in triode near the top
XM3 mid_p casc_p stack_p vdda sg13_hv_pmos w=80u l=1u ng=8       $ low VDSAT, 0.5 V for XM3 and XM4
XM4 stack_p ib_ota vdda vdda sg13_hv_pmos w=80u l=4u ng=8        $ 20 uA, long for low gm

* The upper cascodes XM2b and XM3b split the drain voltage of XM2 and XM3. Each one goes into triode
* near its own end of the swing, where the other pair carries the gain, and keeps its partner below
* the impact-ionization knee at the far end, where that current would cap the gain near 65 dB.

* NMOS cascode bias
XM5 casc_n ib_ota vdda vdda sg13_hv_pmos w=8u l=4u ng=1          $ copy of XMref, 2 uA
XM6 casc_n casc_n bias_n vss sg13_hv_nmos w=10u l=2.5u ng=1      $ XM2 at 1/10 of its current
XM7 bias_n casc_n vss vss sg13_hv_nmos w=0.3u l=2u ng=1          $ triode, sets XM1 drain near 0.3 V

* NMOS upper cascode bias
* The gate of XM2b is one long diode above ground, run far above its threshold. Its threshold and
* its overdrive move against each other over the corners, so casc_b stays near 1.77 V at all three,
* and mid_n, a gate-source voltage of XM2b below it, is lowest in the cold: about 0.75, 0.81 and
* 0.89 V at ss_cold, tt and ff_hot. XM2b then leaves triode near 0.9 V at ss_cold, where the gain-8
* reads settle from vref = 0.85 V, and near 1.0 V at tt and 1.1 V at ff_hot. In triode it hangs
* mid_n, with XM2's wide drain, on amp, and a read's gain depends on the level it settles at. A
* shorter diode lowers mid_n at ff_hot too, and with it the stand-in's 1000/100 e- ratio there
* (design note on the read ratio).
XM12 casc_b ib_ota vdda vdda sg13_hv_pmos w=8u l=4u ng=1         $ copy of XMref, 2 uA
XM13 casc_b casc_b vss vss sg13_hv_nmos w=0.3u l=10u ng=1        $ 1.1 V over its threshold at 2 uA

* PMOS cascode bias
XM8 sink_n casc_n vss vss sg13_hv_nmos w=0.3u l=2u ng=1          $ copy of XM7
XM9 casc_p casc_n sink_n vss sg13_hv_nmos w=10u l=2.5u ng=1      $ copy of XM6, 2 uA
XM10 casc_p casc_p bias_p vdda sg13_hv_pmos w=8u l=1u ng=1       $ XM3 at 1/10 of its current
XM11 bias_p casc_p vdda vdda sg13_hv_pmos w=0.5u l=1u ng=1       $ triode, sets XM4 drain near 0.25 V

* reset switch
XAZ amp az sum vss ota_reset_switch
XMdummy sum az_b sum vss sg13_hv_nmos w=0.3u l=0.6u ng=1         $ half of XMaz, takes back its charge
.ends ota

* The reset switch is a cell of its own so that the stability bench can close the reset loop
* through the same device on the far side of its probe.
.subckt ota_reset_switch amp az sum vss
XMaz amp az sum vss sg13_hv_nmos w=0.6u l=0.6u ng=1              $ rated length, about 10 kOhm
.ends ota_reset_switch
