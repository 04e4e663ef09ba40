* dunlin readout column: core, other rows, gain array, double sampling and level shifters
.subckt column pd sn col sum amp outs outr rst tx iso sel col_en az azp shr_b shr_t shs_b shs_t
+ g0 g1 g2 g3 g4 g5 vrst vsfd vref ib_sf ib_ota ib_cas vddl vdda vss

* signal path
XCORE col pd sn sum amp rst_h rst_b tx_h sel_h sel_b col_en_h col_en_b az_h az_b vrst vsfd ib_sf ib_cas ib_ota vdda vss column_core
XROWS col vrst vsfd vdda vss pixel_rows
XGAIN col sum amp vref az_h azp_h azp_b iso_h iso_b g0_h g1_h g2_h g3_h g4_h g5_h g0_b g1_b g2_b g3_b g4_b g5_b vdda vss gain_array
XCDS amp outs outr shr_t_h shr_t_b shr_b_h shr_b_b shs_t_h shs_t_b shs_b_h shs_b_b vdda vss cds

* line keeper
* With the column source on and no row selected the line would rise to VDDA, and the next select
* would put about 2.2 V on the follower's source. This dummy row is selected whenever the column's
* row is not, and its follower's gate sits on vrst, so it holds the line where a selected row in
* reset would. Its select is open during every read.
XKEEPSELECT col sel_b keeper vss sg13_hv_nmos w=1u l=0.6u $ the pixel's select at the rated length, as its gate sits at VDDA whenever the row is idle
XKEEPER vsfd vrst keeper keeper sg13_lv_pmos w=0.3u l=0.13u $ same as the pixel follower, so the line rests at the follower's idle level at every corner
XKEEPCAP keeper vss cap_cmim w=6u l=6u $ about 60 fF, holds the node near ground against the select's kick when sel_b falls

* sequencer pulses to vdda
XLRST rst rst_h rst_b vddl vdda vss level_shift
XLTX tx tx_h tx_b vddl vdda vss level_shift
XLISO iso iso_h iso_b vddl vdda vss level_shift
XLSEL sel sel_h sel_b vddl vdda vss level_shift
XLEN col_en col_en_h col_en_b vddl vdda vss level_shift
XLAZ az az_h az_b vddl vdda vss level_shift
XLAZP azp azp_h azp_b vddl vdda vss level_shift
XLRT shr_t shr_t_h shr_t_b vddl vdda vss level_shift
XLRB shr_b shr_b_h shr_b_b vddl vdda vss level_shift
XLST shs_t shs_t_h shs_t_b vddl vdda vss level_shift
XLSB shs_b shs_b_h shs_b_b vddl vdda vss level_shift

* static gain code to vdda
XLG0 g0 g0_h g0_b vddl vdda vss level_shift
XLG1 g1 g1_h g1_b vddl vdda vss level_shift
XLG2 g2 g2_h g2_b vddl vdda vss level_shift
XLG3 g3 g3_h g3_b vddl vdda vss level_shift
XLG4 g4 g4_h g4_b vddl vdda vss level_shift
XLG5 g5 g5_h g5_b vddl vdda vss level_shift

* row and control wiring
XWRST rst_h vss cparasitic c=20f $ reset line across the pixel row
XWTX tx_h vss cparasitic c=20f $ transfer line across the pixel row
XWISO iso_h vss cparasitic c=5f $ input switch gates
XWSEL sel_h vss cparasitic c=20f $ select line across the pixel row
XWEN col_en_b vss cparasitic c=10f $ enable and clamp gates
XWAZ az_h vss cparasitic c=10f $ amplifier reset gate
XWAZP azp_b vss cparasitic c=5f $ feedback plate switch gates
XWSUM sum vss cparasitic c=3f $ summing node between array and amplifier
XWAMP amp vss cparasitic c=20f $ amplifier output to the gain array and sample gates
.ends column
