* bottom-plate double sampling, reset and signal samples held on grounded caps
.subckt cds amp outs outr shr_t shr_t_b shr_b shr_b_b shs_t shs_t_b shs_b shs_b_b vdda vss

* reset sample
XTRN amp shr_t outr vss sg13_hv_nmos w=1u l=0.6u $ top-plate gate, NMOS half, passes the low end
XTRP amp shr_t_b outr vdda sg13_hv_pmos w=2u l=0.5u $ PMOS half, passes the top of the 0.6 to 2.5 V range
XCR outr botr cap_cmim w=12u l=12u $ 0.22 pF: kT/C about 0.01 e- at gain 64, and a load light enough for gain 64 to settle
XBR botr shr_b vss vss sg13_hv_nmos w=0.5u l=0.6u $ bottom-plate switch, small for little injected charge
XPR botr vss cparasitic c=11f $ bottom plate to substrate, 5% of the MIM

* signal sample
XTSN amp shs_t outs vss sg13_hv_nmos w=1u l=0.6u $ as XTRN
XTSP amp shs_t_b outs vdda sg13_hv_pmos w=2u l=0.5u $ as XTRP
XCS outs bots cap_cmim w=12u l=12u $ as XCR
XBS bots shs_b vss vss sg13_hv_nmos w=0.5u l=0.6u $ as XBR
XPS bots vss cparasitic c=11f $ as XPR

* wiring
XWR outr vss cparasitic c=10f $ top plate to the output pin
XWS outs vss cparasitic c=10f $ as XWR
.ends cds
