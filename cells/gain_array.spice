* capacitive gain array, gain = 64 / (1 + code), with the amplifier's reset-phase load
.subckt gain_array col sum amp vref az azp azp_b iso iso_b g0 g1 g2 g3 g4 g5 g0_b g1_b g2_b g3_b g4_b g5_b vdda vss

* input switch
* iso opens this gate around the transfer pulse. The tx edge kicks the line by up to a few hundred
* mV, which at gain 64 would rail the amplifier. With the input plate floating the amplifier holds
* its reset state, and once the gate closes again the plate is back on the line exactly, so the held
* output depends on the line at the two samples alone.
XMisn col iso_b line_in vss sg13_hv_nmos w=1u l=0.45u ng=1  $ passes the low end of the line; closed at both samples, so its kick cancels
XMisp col iso line_in vdda sg13_hv_pmos w=1u l=0.4u ng=1  $ PMOS half, its charge opposes the NMOS's when the gate opens

* input capacitor
* Every unit has its top plate toward sum. The bottom plate (Metal5) is the one coupled to the
* substrate, so it goes to the driven node line_in, where that capacitance costs little.
XCin1 sum line_in cap_cmim w=2u l=2u  $ unit, 2 um square is 6.3 fF (kit minimum 1.14 um)
XCin2 sum line_in cap_cmim w=2u l=2u
XCin3 sum line_in cap_cmim w=2u l=2u
XCin4 sum line_in cap_cmim w=2u l=2u
XCin5 sum line_in cap_cmim w=2u l=2u
XCin6 sum line_in cap_cmim w=2u l=2u
XCin7 sum line_in cap_cmim w=2u l=2u
XCin8 sum line_in cap_cmim w=2u l=2u
XCin9 sum line_in cap_cmim w=2u l=2u
XCin10 sum line_in cap_cmim w=2u l=2u
XCin11 sum line_in cap_cmim w=2u l=2u
XCin12 sum line_in cap_cmim w=2u l=2u
XCin13 sum line_in cap_cmim w=2u l=2u
XCin14 sum line_in cap_cmim w=2u l=2u
XCin15 sum line_in cap_cmim w=2u l=2u
XCin16 sum line_in cap_cmim w=2u l=2u
XCin17 sum line_in cap_cmim w=2u l=2u
XCin18 sum line_in cap_cmim w=2u l=2u
XCin19 sum line_in cap_cmim w=2u l=2u
XCin20 sum line_in cap_cmim w=2u l=2u
XCin21 sum line_in cap_cmim w=2u l=2u
XCin22 sum line_in cap_cmim w=2u l=2u
XCin23 sum line_in cap_cmim w=2u l=2u
XCin24 sum line_in cap_cmim w=2u l=2u
XCin25 sum line_in cap_cmim w=2u l=2u
XCin26 sum line_in cap_cmim w=2u l=2u
XCin27 sum line_in cap_cmim w=2u l=2u
XCin28 sum line_in cap_cmim w=2u l=2u
XCin29 sum line_in cap_cmim w=2u l=2u
XCin30 sum line_in cap_cmim w=2u l=2u
XCin31 sum line_in cap_cmim w=2u l=2u
XCin32 sum line_in cap_cmim w=2u l=2u
XCin33 sum line_in cap_cmim w=2u l=2u
XCin34 sum line_in cap_cmim w=2u l=2u
XCin35 sum line_in cap_cmim w=2u l=2u
XCin36 sum line_in cap_cmim w=2u l=2u
XCin37 sum line_in cap_cmim w=2u l=2u
XCin38 sum line_in cap_cmim w=2u l=2u
XCin39 sum line_in cap_cmim w=2u l=2u
XCin40 sum line_in cap_cmim w=2u l=2u
XCin41 sum line_in cap_cmim w=2u l=2u
XCin42 sum line_in cap_cmim w=2u l=2u
XCin43 sum line_in cap_cmim w=2u l=2u
XCin44 sum line_in cap_cmim w=2u l=2u
XCin45 sum line_in cap_cmim w=2u l=2u
XCin46 sum line_in cap_cmim w=2u l=2u
XCin47 sum line_in cap_cmim w=2u l=2u
XCin48 sum line_in cap_cmim w=2u l=2u
XCin49 sum line_in cap_cmim w=2u l=2u
XCin50 sum line_in cap_cmim w=2u l=2u
XCin51 sum line_in cap_cmim w=2u l=2u
XCin52 sum line_in cap_cmim w=2u l=2u
XCin53 sum line_in cap_cmim w=2u l=2u
XCin54 sum line_in cap_cmim w=2u l=2u
XCin55 sum line_in cap_cmim w=2u l=2u
XCin56 sum line_in cap_cmim w=2u l=2u
XCin57 sum line_in cap_cmim w=2u l=2u
XCin58 sum line_in cap_cmim w=2u l=2u
XCin59 sum line_in cap_cmim w=2u l=2u
XCin60 sum line_in cap_cmim w=2u l=2u
XCin61 sum line_in cap_cmim w=2u l=2u
XCin62 sum line_in cap_cmim w=2u l=2u
XCin63 sum line_in cap_cmim w=2u l=2u
XCin64 sum line_in cap_cmim w=2u l=2u

* input plate load
* While iso is open the plate floats, and without this load the feedback factor at gain 1 rises
* near 1, where the amplifier's phase margin was lowest. It also takes up part of the input
* switch's charge when the gate opens.
XCx line_in vss cap_cmim w=25u l=25u  $ about 0.95 pF, over twice the input capacitor

* fixed feedback unit
XCfix sum fb cap_cmim w=2u l=2u  $ unit, gain 64 at code 0

* output reference
* While az is high the amplifier's own switch ties amp to sum, and the feedback plates (fb) sit on
* vref instead of on amp. When the plates rejoin amp, the loop takes amp to vref, so the output
* starts each read at the reference rather than at the input device's gate-source voltage. The
* reference switch opens with az, and the plates rejoin amp only when azp falls one clock later.
* If the two paths overlapped, amp would be tied to vref and sum at once and the summing node
* would keep the error, multiplied by the noise gain.
XMref fb az vref vss sg13_hv_nmos w=0.6u l=0.45u ng=1  $ small for little charge on fb, 3 to 8 kOhm at the references used
XMfbn fb azp_b amp vss sg13_hv_nmos w=4u l=0.45u ng=1  $ about 1 kOhm, in series with 0.4 pF at gain 1
XMfbp fb azp amp vdda sg13_hv_pmos w=8u l=0.4u ng=1  $ carries the upper half of amp's swing

* feedback bank g0, 1 unit
* A deselected bank has its summing-side plate tied to fb through a transmission gate, so
* it holds no charge, never floats and does not load the output. Its select switch then sees
* a negative gate-source voltage and leaks almost nothing into sum.
XMsel0 sum g0 plate0 vss sg13_hv_nmos w=0.3u l=0.6u ng=1  $ width grows with the bank, about 0.3 ns
XMtien0 plate0 g0_b fb vss sg13_hv_nmos w=0.3u l=0.6u ng=1  $ minimum, holds a DC level only
XMtiep0 plate0 g0 fb vdda sg13_hv_pmos w=0.3u l=0.5u ng=1  $ minimum, passes fb near VDDA
XCf0_1 plate0 fb cap_cmim w=2u l=2u  $ unit

* feedback bank g1, 2 units
XMsel1 sum g1 plate1 vss sg13_hv_nmos w=0.3u l=0.6u ng=1  $ width grows with the bank, about 0.3 ns
XMtien1 plate1 g1_b fb vss sg13_hv_nmos w=0.3u l=0.6u ng=1  $ minimum, holds a DC level only
XMtiep1 plate1 g1 fb vdda sg13_hv_pmos w=0.3u l=0.5u ng=1  $ minimum, passes fb near VDDA
XCf1_1 plate1 fb cap_cmim w=2u l=2u  $ unit
XCf1_2 plate1 fb cap_cmim w=2u l=2u

* feedback bank g2, 4 units
XMsel2 sum g2 plate2 vss sg13_hv_nmos w=0.3u l=0.6u ng=1  $ width grows with the bank, about 0.3 ns
XMtien2 plate2 g2_b fb vss sg13_hv_nmos w=0.3u l=0.6u ng=1  $ minimum, holds a DC level only
XMtiep2 plate2 g2 fb vdda sg13_hv_pmos w=0.3u l=0.5u ng=1  $ minimum, passes fb near VDDA
XCf2_1 plate2 fb cap_cmim w=2u l=2u  $ unit
XCf2_2 plate2 fb cap_cmim w=2u l=2u
XCf2_3 plate2 fb cap_cmim w=2u l=2u
XCf2_4 plate2 fb cap_cmim w=2u l=2u

* feedback bank g3, 8 units
XMsel3 sum g3 plate3 vss sg13_hv_nmos w=0.6u l=0.6u ng=1  $ width grows with the bank, about 0.3 ns
XMtien3 plate3 g3_b fb vss sg13_hv_nmos w=0.3u l=0.6u ng=1  $ minimum, holds a DC level only
XMtiep3 plate3 g3 fb vdda sg13_hv_pmos w=0.3u l=0.5u ng=1  $ minimum, passes fb near VDDA
XCf3_1 plate3 fb cap_cmim w=2u l=2u  $ unit
XCf3_2 plate3 fb cap_cmim w=2u l=2u
XCf3_3 plate3 fb cap_cmim w=2u l=2u
XCf3_4 plate3 fb cap_cmim w=2u l=2u
XCf3_5 plate3 fb cap_cmim w=2u l=2u
XCf3_6 plate3 fb cap_cmim w=2u l=2u
XCf3_7 plate3 fb cap_cmim w=2u l=2u
XCf3_8 plate3 fb cap_cmim w=2u l=2u

* feedback bank g4, 16 units
XMsel4 sum g4 plate4 vss sg13_hv_nmos w=1.2u l=0.6u ng=1  $ width grows with the bank, about 0.3 ns
XMtien4 plate4 g4_b fb vss sg13_hv_nmos w=0.3u l=0.6u ng=1  $ minimum, holds a DC level only
XMtiep4 plate4 g4 fb vdda sg13_hv_pmos w=0.3u l=0.5u ng=1  $ minimum, passes fb near VDDA
XCf4_1 plate4 fb cap_cmim w=2u l=2u  $ unit
XCf4_2 plate4 fb cap_cmim w=2u l=2u
XCf4_3 plate4 fb cap_cmim w=2u l=2u
XCf4_4 plate4 fb cap_cmim w=2u l=2u
XCf4_5 plate4 fb cap_cmim w=2u l=2u
XCf4_6 plate4 fb cap_cmim w=2u l=2u
XCf4_7 plate4 fb cap_cmim w=2u l=2u
XCf4_8 plate4 fb cap_cmim w=2u l=2u
XCf4_9 plate4 fb cap_cmim w=2u l=2u
XCf4_10 plate4 fb cap_cmim w=2u l=2u
XCf4_11 plate4 fb cap_cmim w=2u l=2u
XCf4_12 plate4 fb cap_cmim w=2u l=2u
XCf4_13 plate4 fb cap_cmim w=2u l=2u
XCf4_14 plate4 fb cap_cmim w=2u l=2u
XCf4_15 plate4 fb cap_cmim w=2u l=2u
XCf4_16 plate4 fb cap_cmim w=2u l=2u

* feedback bank g5, 32 units
XMsel5 sum g5 plate5 vss sg13_hv_nmos w=2.4u l=0.6u ng=1  $ width grows with the bank, about 0.3 ns
XMtien5 plate5 g5_b fb vss sg13_hv_nmos w=0.3u l=0.6u ng=1  $ minimum, holds a DC level only
XMtiep5 plate5 g5 fb vdda sg13_hv_pmos w=0.3u l=0.5u ng=1  $ minimum, passes fb near VDDA
XCf5_1 plate5 fb cap_cmim w=2u l=2u  $ unit
XCf5_2 plate5 fb cap_cmim w=2u l=2u
XCf5_3 plate5 fb cap_cmim w=2u l=2u
XCf5_4 plate5 fb cap_cmim w=2u l=2u
XCf5_5 plate5 fb cap_cmim w=2u l=2u
XCf5_6 plate5 fb cap_cmim w=2u l=2u
XCf5_7 plate5 fb cap_cmim w=2u l=2u
XCf5_8 plate5 fb cap_cmim w=2u l=2u
XCf5_9 plate5 fb cap_cmim w=2u l=2u
XCf5_10 plate5 fb cap_cmim w=2u l=2u
XCf5_11 plate5 fb cap_cmim w=2u l=2u
XCf5_12 plate5 fb cap_cmim w=2u l=2u
XCf5_13 plate5 fb cap_cmim w=2u l=2u
XCf5_14 plate5 fb cap_cmim w=2u l=2u
XCf5_15 plate5 fb cap_cmim w=2u l=2u
XCf5_16 plate5 fb cap_cmim w=2u l=2u
XCf5_17 plate5 fb cap_cmim w=2u l=2u
XCf5_18 plate5 fb cap_cmim w=2u l=2u
XCf5_19 plate5 fb cap_cmim w=2u l=2u
XCf5_20 plate5 fb cap_cmim w=2u l=2u
XCf5_21 plate5 fb cap_cmim w=2u l=2u
XCf5_22 plate5 fb cap_cmim w=2u l=2u
XCf5_23 plate5 fb cap_cmim w=2u l=2u
XCf5_24 plate5 fb cap_cmim w=2u l=2u
XCf5_25 plate5 fb cap_cmim w=2u l=2u
XCf5_26 plate5 fb cap_cmim w=2u l=2u
XCf5_27 plate5 fb cap_cmim w=2u l=2u
XCf5_28 plate5 fb cap_cmim w=2u l=2u
XCf5_29 plate5 fb cap_cmim w=2u l=2u
XCf5_30 plate5 fb cap_cmim w=2u l=2u
XCf5_31 plate5 fb cap_cmim w=2u l=2u
XCf5_32 plate5 fb cap_cmim w=2u l=2u

* reset-phase load
* While az is high the amplifier's output is tied to its input (feedback factor near 1) and both
* sample switches are open, so its load is lightest and its loop crosses over near 35 MHz with
* 55 degrees of phase margin. This unit loads amp only while az is high: it halves the crossover,
* and the switch's resistance adds a zero, which lifts the margin to about 75 degrees at gains
* 1 and 64. When az falls the switch opens and the plate keeps the reset level, so the next reset
* takes little charge. Nothing ties the plate while az is low: a tie to vss gated by the
* complementary signal was tried first, but that signal rose before az fell, both devices
* conducted, and the summing node lost enough charge to move amp by 0.9 V at gain 64. A plate on
* the switched side never sees amp's swing, so it cannot be driven below ground.
XMaz_load amp az az_plate vss sg13_hv_nmos w=0.3u l=0.6u ng=1  $ minimum: least charge into amp, about 10 kOhm sets the zero
XCaz_load az_plate vss cap_cmim w=18.2u l=18.2u  $ 0.5 pF, bottom plate on vss

* estimated wiring and bottom plates
XPcol line_in vss cparasitic c=16f  $ 64 bottom plates at 0.2 fF and the input strap
XPline col vss cparasitic c=2f  $ line to the input switch
XPfb fb vss cparasitic c=14f  $ 64 bottom plates at 0.2 fF and the plate strap
XPamp amp vss cparasitic c=6f  $ amp strap to the switches
XPsum sum vss cparasitic c=4f  $ summing-node strap across the array
XPplate0 plate0 vss cparasitic c=0.35f  $ bank strap
XPplate1 plate1 vss cparasitic c=0.4f  $ bank strap
XPplate2 plate2 vss cparasitic c=0.5f  $ bank strap
XPplate3 plate3 vss cparasitic c=0.7f  $ bank strap
XPplate4 plate4 vss cparasitic c=1.1f  $ bank strap
XPplate5 plate5 vss cparasitic c=1.9f  $ bank strap
.ends gain_array
