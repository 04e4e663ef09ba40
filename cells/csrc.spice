* cascoded PMOS column source with a sampled mirror gate and a settling boost
.subckt csrc col col_en col_en_b rst_b sel_b az_b vsfd ib_sf ib_cas vdda vss

* references
XREF mid ib_sf vdda vdda sg13_hv_pmos w=1u l=8u $ same as XMAIN for a 1:1 copy
XREFC ib_sf ib_cas mid vdda sg13_hv_pmos w=2u l=1u $ sets XREF's drain where XCASO sets XMAIN's
XCAS ib_cas ib_cas vdda vdda sg13_hv_pmos w=0.5u l=12u $ weak diode, splits the headroom about evenly between XMAIN and XCASO at ss_cold
XCC ib_cas vdda cap_cmim w=10u l=10u $ 0.16 pF, holds the cascode gate against the line's swing

* sampled mirror gate
* XMAIN's gate follows the reference while az is high and is held from the fall of az to the
* end of the read, so the reference's noise is frozen and cancels in the double sampling.
XAZ held az_b ib_sf vdda sg13_hv_pmos w=0.3u l=0.5u $ kit minimum W, its charge on opening lowers the current by 0.05 to 0.15 %
XHOLD held vdda cap_cmim w=20u l=20u $ 0.63 pF, top plate on the held gate

* output
XMAIN drain held vdda vdda sg13_hv_pmos w=1u l=8u $ long and narrow: low gm keeps its noise current small
XCASO out ib_cas drain vdda sg13_hv_pmos w=2u l=1u $ cascode, copy of XREFC

* settling boost
* The boost hangs on the reference, not on the held gate. It stops with rst, 1.5 us before az
* falls, so the reference has recovered from the switching kick when the gate is sampled.
* rst is high at idle as well, so the branch also passes the row select and the enable. With
* the source on and no row selected, the line keeper could not sink the boost.
XBOOST boost ib_sf vdda vdda sg13_hv_pmos w=1u l=1.6u $ about 5.5 uA, short L for little gate charge to kick the reference
XBRST boost_on rst_b boost vdda sg13_hv_pmos w=1u l=0.5u $ rated length, small drop at 5.5 uA
XBSEL boost_sel sel_b boost_on vdda sg13_hv_pmos w=1u l=0.5u $ same as XBRST
XBEN col col_en_b boost_sel vdda sg13_hv_pmos w=1u l=0.5u $ same as XBRST

* enable, current steering and idle clamp
* While disabled the current is steered into vsfd instead of being cut off, so the cascode
* and mirror gates keep their levels.
XEN col col_en_b out vdda sg13_hv_pmos w=1u l=0.5u $ series switch, about 40 mV at 1 uA
XDUMP out col_en_b vsfd vss sg13_hv_nmos w=0.3u l=0.6u $ takes the 1 uA while disabled
XCL col col_en_b vsfd vss sg13_hv_nmos w=0.3u l=0.6u $ holds the line at vsfd while col_en is low
.ends csrc
