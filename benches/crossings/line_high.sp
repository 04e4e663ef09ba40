dunlin column core: two dark reads, the first started with the column line at VDDA
.include cells/column_core.spice
.include benches/photodiode.spice

* supplies, references and bias currents, as in the core-alone cg bench
Vdda vdda 0 {vdd}
Vrst vrst 0 1.1
Vsfd vsfd 0 0.5
Isf ib_sf 0 1u
Iota ib_ota 0 1.5u
Icas ib_cas 0 1u

* row and column controls at vdda level through 1 kOhm, reads at 0 and 8 us with tx held off
Vsel selp 0 PWL(0 {vdd} 15u {vdd} 15.01u 0)
Rsel selp sel 1k
Ven enp 0 PWL(0 {vdd} 15u {vdd} 15.01u 0)
Ren enp col_en 1k
Venb enbp 0 PWL(0 0 15u 0 15.01u {vdd})
Renb enbp col_en_b 1k
Vrstp rstp 0 PULSE({vdd} 0 1u 2n 2n 6u 8u)
Rrstp rstp rst 1k
Vrstbp rstbp 0 PULSE(0 {vdd} 1u 2n 2n 6u 8u)
Rrstbp rstbp rst_b 1k
Vtx tx 0 0
Vaz az 0 {vdd}
Vazb az_b 0 0

XPD pd clr 0 photodiode
Vclr clr 0 0

XCORE col pd sn sum amp rst rst_b tx sel col_en col_en_b az az_b vrst vsfd ib_sf ib_cas ib_ota vdda 0 column_core
XCline col 0 cap_cmim w=41u l=41u

* The first read starts at time 0 with the row selected and the column source on. The idle clamp
* would pull the line to vsfd within a microsecond, so the line is held at VDDA through the
* operating point instead and let go at time 0.
.ic v(col)={vdd}

.control
tran 10n 16u 0 10n

* follower terminal pairs over the whole run
let gate_source = abs(v(sn) - v(xcore.xpix_src))
let gate_drain = abs(v(sn) - v(vsfd))
let source_drain = abs(v(xcore.xpix_src) - v(vsfd))
meas tran gate_source_max max gate_source from=0 to=16u
meas tran gate_drain_max max gate_drain from=0 to=16u
meas tran source_drain_max max source_drain from=0 to=16u
let worst = max(gate_source_max, max(gate_drain_max, source_drain_max))
echo "sf_stress_v = $&worst"

* line at the start, and at each read's reset and signal samples
meas tran line_start find v(col) at=0
meas tran reset_0 find v(col) at=4u
meas tran signal_0 find v(col) at=6u
meas tran reset_1 find v(col) at=12u
meas tran signal_1 find v(col) at=14u
let step_0 = (signal_0 - reset_0) * 1e3
let step_1 = (signal_1 - reset_1) * 1e3
let reset_shift = (reset_0 - reset_1) * 1e3
let step_shift = step_0 - step_1
echo "dark_step_0_mv = $&step_0"
echo "dark_step_1_mv = $&step_1"
echo "reset_shift_mv = $&reset_shift"
echo "dark_step_shift_mv = $&step_shift"
.endc
.end
