dunlin column: two dark reads, the first after the column source has run with no row selected
.include cells/column_core.spice
.include cells/column.spice
.include benches/photodiode.spice
.include benches/reference.spice

* column source on from ton, the row selected at t0, a normal read at t1
.param ton=1u t0=9u t1=17u
.csparam t0={t0}
.csparam t1={t1}

* supplies, references and bias currents
Vdda vdda 0 {vdd}
Vddl vddl 0 {vddl}
Vrst vrst 0 1.1
Vsfd vsfd 0 0.7
Vref vref 0 {vref_for(7)}
Isf ib_sf 0 1u
Iota ib_ota 0 2u
Icas ib_cas 0 1u

* Controls at vddl level through 1 kOhm, with the sequencer's read windows from t0 and t1.
* col_en comes on at ton, 8 us before the first select, which is the fault the line keeper covers.
* The transfer gate stays off, so both reads are dark.
Ven enp 0 PWL(0 0 {ton} 0 {ton+2n} {vddl} {t0+6.5u} {vddl} {t0+6.5u+2n} 0
+ {t1} 0 {t1+2n} {vddl} {t1+6.5u} {vddl} {t1+6.5u+2n} 0)
Vsel selp 0 PULSE(0 {vddl} {t0} 2n 2n 6.5u {t1-t0})
Vrstp rstp 0 PULSE({vddl} 0 {t0+1u} 2n 2n 5.5u {t1-t0})
Vaz azs 0 PULSE({vddl} 0 {t0+2.5u} 2n 2n 4u {t1-t0})
Vazp azps 0 PULSE({vddl} 0 {t0+2.6u} 2n 2n 3.9u {t1-t0})
Vshrt shrtp 0 PULSE(0 {vddl} {t0+2.6u} 2n 2n 1.5u {t1-t0})
Vshrb shrbp 0 PULSE({vddl} 0 {t0+4u} 2n 2n 0.2u {t1-t0})
Viso isop 0 PULSE(0 {vddl} {t0+4.1u} 2n 2n 0.5u {t1-t0})
Vshst shstp 0 PULSE(0 {vddl} {t0+4.2u} 2n 2n 1.8u {t1-t0})
Vshsb shsbp 0 PULSE({vddl} 0 {t0+5.9u} 2n 2n 0.2u {t1-t0})
Vtx txp 0 0
Ren enp col_en 1k
Rsel selp sel 1k
Rrstp rstp rst 1k
Raz azs az 1k
Razp azps azp 1k
Rshrt shrtp shr_t 1k
Rshrb shrbp shr_b 1k
Riso isop iso 1k
Rshst shstp shs_t 1k
Rshsb shsbp shs_b 1k
Rtx txp tx 1k

* gain 8, code 7
Vgon gon 0 {vddl}
Rg0 gon g0 1k
Rg1 gon g1 1k
Rg2 gon g2 1k
Rg3 0 g3 1k
Rg4 0 g4 1k
Rg5 0 g5 1k

XPD pd clr 0 photodiode
Vclr clr 0 0

XCOL pd sn col sum amp outs outr rst tx iso sel col_en az azp shr_b shr_t shs_b shs_t
+ g0 g1 g2 g3 g4 g5 vrst vsfd vref ib_sf ib_ota ib_cas vddl vdda 0 column

Cnexts outs 0 50f
Cnextr outr 0 50f

.save v(col) v(sn) v(vsfd) v(vrst) v(xcol.xcore.xpix_src) v(xcol.keeper) v(outs) v(outr)

.control
tran 10n 24.5u 0 10n

* pixel follower, every pair over the whole run
let gate_source = abs(v(sn) - v(xcol.xcore.xpix_src))
let gate_drain = abs(v(sn) - v(vsfd))
let source_drain = abs(v(xcol.xcore.xpix_src) - v(vsfd))
meas tran gate_source_max max gate_source
meas tran gate_drain_max max gate_drain
meas tran source_drain_max max source_drain
let worst = max(gate_source_max, max(gate_drain_max, source_drain_max))
echo "sf_stress_v = $&worst"

* keeper follower, every pair over the whole run
let keeper_gate_source = abs(v(vrst) - v(xcol.keeper))
let keeper_gate_drain = abs(v(vrst) - v(vsfd))
let keeper_source_drain = abs(v(xcol.keeper) - v(vsfd))
meas tran keeper_gs_max max keeper_gate_source
meas tran keeper_gd_max max keeper_gate_drain
meas tran keeper_sd_max max keeper_source_drain
let keeper_worst = max(keeper_gs_max, max(keeper_gd_max, keeper_sd_max))
echo "keeper_stress_v = $&keeper_worst"
meas tran keeper_low min v(xcol.keeper)
echo "keeper_low_v = $&keeper_low"

* line when the row is selected, and its drift over the microsecond before
let t_before = t0 - 1u
meas tran line_select find v(col) at=$&t0
meas tran line_before find v(col) at=$&t_before
let drift = (line_select - line_before) * 1e3
echo "line_drift_mv = $&drift"

* line at each read's samples, and held output before the next read
let t_reset = t0 + 4u
let t_signal = t0 + 5.9u
let t_hold = t0 + 7.2u
meas tran reset_0 find v(col) at=$&t_reset
meas tran signal_0 find v(col) at=$&t_signal
meas tran outs_0 find v(outs) at=$&t_hold
meas tran outr_0 find v(outr) at=$&t_hold
let t_reset = t1 + 4u
let t_signal = t1 + 5.9u
let t_hold = t1 + 7.2u
meas tran reset_1 find v(col) at=$&t_reset
meas tran signal_1 find v(col) at=$&t_signal
meas tran outs_1 find v(outs) at=$&t_hold
meas tran outr_1 find v(outr) at=$&t_hold
let step_0 = (signal_0 - reset_0) * 1e3
let step_1 = (signal_1 - reset_1) * 1e3
let held_0 = (outs_0 - outr_0) * 1e3
let held_1 = (outs_1 - outr_1) * 1e3
let reset_shift = (reset_0 - reset_1) * 1e3
let step_shift = step_0 - step_1
let held_shift = held_0 - held_1
echo "dark_step_0_mv = $&step_0"
echo "dark_step_1_mv = $&step_1"
echo "held_0_mv = $&held_0"
echo "held_1_mv = $&held_1"
echo "reset_shift_mv = $&reset_shift"
echo "dark_step_shift_mv = $&step_shift"
echo "held_shift_mv = $&held_shift"
.endc
.end
