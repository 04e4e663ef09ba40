* 4T pixel with a thin-oxide PMOS follower in its own n-well
.subckt pixel col pd sn rst tx sel_b vrst vsfd vdda vss

* transfer and reset
XTX sn tx pd vss sg13_hv_nmos w=0.15u l=0.6u ad=0.3p pd=2.2u as=0.03p ps=0.5u $ minimum width for little channel charge; drain is the floating diffusion
XRST vrst rst sn vss sg13_hv_nmos w=0.15u l=0.6u as=0.03p ps=0.5u ad=0.1p pd=1.3u $ minimum width; its source shares the diffusion drawn on XTX

* sense node wiring
XWSN sn vss cparasitic c=1.2f $ diffusion strap to the follower gate plus added metal, sets cg near 100 uV/e- so 1000 e- stays linear

* follower, source tied to its own n-well
XSF vsfd sn src src sg13_lv_pmos w=0.15u l=1u $ gate area near the flicker optimum; L of 1 um lifts its gain linearity
XWELL src vss cparasitic c=2f $ n-well of about 2.5 um x 2 um to substrate

* row select
XSEL col sel_b src vdda sg13_hv_pmos w=1u l=0.5u $ W of 1 um keeps its noise under the follower's; a PMOS passes a 2 V line at ss
.ends pixel
