* 4T pixel with a thin-oxide PMOS follower in its own n-well
.subckt pixel col pd sn rst tx sel vrst vsfd vdda vss

* transfer and reset
XTX sn tx pd vss sg13_hv_nmos w=0.3u l=0.6u ad=0.25p pd=2.0u as=0.1p ps=1.3u $ kit minimum W for the least tx kick, L of 0.6 um for less leakage from a full diode at ff and 105 C; the drain is the floating diffusion, sized for conversion gain
XRST vrst rst sn vss sg13_hv_nmos w=0.3u l=0.45u as=0.01p ps=0.3u ad=0.1p pd=1.3u $ kit minimum; its source shares the diffusion drawn on XTX

* follower, source tied to its own n-well
XSF vsfd sn src src sg13_lv_pmos w=0.3u l=0.13u $ short L at 1 uA: VSG near 0.5 V keeps gate tunnelling near 0.1 pA at tt

* row select
XSEL col sel src vss sg13_hv_nmos w=1u l=0.45u $ W of 1 um keeps its noise under the follower's. A PMOS with its well on vdda sits at its threshold on a 1.4 V line
.ends pixel
