* cross-coupled level shifter, vddl pulses to vdda
.subckt level_shift in out out_b vddl vdda vss wfoot=2u lfoot=0.45u

* input inverter on vddl
XNI in_b in vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum logic inverter
XPI in_b in vddl vddl sg13_lv_pmos w=0.6u l=0.13u $ 2x for equal edges

* latch
XNL set in vss vss sg13_hv_nmos w=2u l=0.6u $ wide: must beat XPR with only 1.08 V of gate drive at ss and -40 C
XNR reset in_b vss vss sg13_hv_nmos w=2u l=0.6u $ as XNL
XPL set reset vdda vdda sg13_hv_pmos w=0.3u l=1u $ weak and long so the pull-downs win
XPR reset set vdda vdda sg13_hv_pmos w=0.3u l=1u $ as XPL

* power-up bias
* With vddl absent both pull-downs are off, so the latch would come up at random.
* These caps tie set to vdda and reset to vss during the ramp, so it powers up with out low.
XCSET set vdda cap_cmim w=2u l=2u $ 6 fF, about 5x the latch node
XCRST reset vss cap_cmim w=2u l=2u $ 6 fF

* output buffers
XNO out set foot vss sg13_hv_nmos w=0.6u l=0.6u $ drives a 50 fF line in a few ns
XNF foot vddl vss vss sg13_hv_nmos w={wfoot} l={lfoot} $ foot at vddl: wide by default, starved where a slow fall is wanted
XPO out set vdda vdda sg13_hv_pmos w=1.2u l=0.5u $ 2x for equal edges
XNOB out_b reset vss vss sg13_hv_nmos w=0.6u l=0.6u $ as XNO
XPOB out_b reset vdda vdda sg13_hv_pmos w=1.2u l=0.5u $ as XPO
.ends level_shift
