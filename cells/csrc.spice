* cascoded PMOS column current source with enable and idle clamp
.subckt csrc col col_en col_en_b vsfd ib_sf ib_cas vdda vss

* references
XREF mid ib_sf vdda vdda sg13_hv_pmos w=1u l=8u $ long and narrow: low gm keeps the mirror's noise current small
XREFC ib_sf ib_cas mid vdda sg13_hv_pmos w=2u l=1u $ reference cascode, same density as the output cascode
XCAS ib_cas ib_cas vdda vdda sg13_hv_pmos w=0.5u l=12u $ weak diode for the cascode gate, leaves about 0.3 V across XMAIN

* gate capacitors
* The caps sit straight on the diode nodes. A pseudo-resistor between them lost its channel
* to body effect at the mirror-gate level and took microseconds to settle after power-up.
XCF ib_sf vdda cap_cmim w=20u l=20u $ 0.6 pF, holds the mirror gate against the output's kick
XCC ib_cas vdda cap_cmim w=10u l=10u $ 0.15 pF on the cascode gate

* output, six units of the reference
XMAIN drain ib_sf vdda vdda sg13_hv_pmos w=6u l=8u $ 6 uA from 1 uA: the line must slew 1.3 V from the clamp within 1 us
XCASO out ib_cas drain vdda sg13_hv_pmos w=12u l=1u $ cascode, 6x XREFC

* enable, current steering and idle clamp
* While disabled the source's current is steered into vsfd instead of being cut off, so the
* cascode and mirror gates keep their levels and the line gets the full 6 uA at once.
XEN col col_en_b out vdda sg13_hv_pmos w=2u l=0.5u $ series switch, drops under 20 mV at 6 uA
XDUMP out col_en_b vsfd vss sg13_hv_nmos w=0.3u l=0.6u $ takes the 6 uA while disabled
XCL col col_en_b vsfd vss sg13_hv_nmos w=0.3u l=0.6u $ holds the line at vsfd while col_en is low
XWOUT out vss cparasitic c=5f $ source to line wiring
.ends csrc
