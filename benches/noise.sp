dunlin column: read noise at gain 64, .noise weighted by the double-sampling transfer, per electron through tx
.include cells/column_core.spice
.include cells/column.spice
.include benches/photodiode.spice
.include benches/reference.spice

* The controls play a dark read up to just before the signal sample. For the small-signal
* runs each is then set to its level in the amplification phase.
.param t0=2u hi={vddl}
.param q=1.602e-19 electrons=100
.csparam electrons={electrons}
.csparam charge_current={electrons*q/0.1u}

* supplies, references and bias currents
Vdda vdda 0 {vdd}
Vddl vddl 0 {vddl}
Vrst vrst 0 1.1
Vsfd vsfd 0 0.7
Vref vref 0 {vref_for(0)}
Isf ib_sf 0 1u
Iota ib_ota 0 2u
Icas ib_cas 0 1u

* read sequence through 1 kOhm, 2 ns edges
Vsel selp 0 pwl(0 0 {t0} 0 {t0+2n} {hi})
Rsel selp sel 1k
Ven enp 0 pwl(0 0 {t0} 0 {t0+2n} {hi})
Ren enp col_en 1k
Vrstp rstp 0 pwl(0 {hi} {t0+1u} {hi} {t0+1u+2n} 0)
Rrstp rstp rst 1k
Vazs azs 0 pwl(0 {hi} {t0+2.5u} {hi} {t0+2.5u+2n} 0)
Razs azs az 1k
Vazps azps 0 pwl(0 {hi} {t0+2.6u} {hi} {t0+2.6u+2n} 0)
Razps azps azp 1k
Vrtp rtp 0 pwl(0 0 {t0+2.6u} 0 {t0+2.6u+2n} {hi} {t0+4.1u} {hi} {t0+4.1u+2n} 0)
Rrtp rtp shr_t 1k
Vrbp rbp 0 pwl(0 {hi} {t0+4u} {hi} {t0+4u+2n} 0 {t0+4.2u} 0 {t0+4.2u+2n} {hi})
Rrbp rbp shr_b 1k
Visop isop 0 pwl(0 0 {t0+4.1u} 0 {t0+4.1u+2n} {hi} {t0+4.6u} {hi} {t0+4.6u+2n} 0)
Risop isop iso 1k
Vtxp txp 0 pwl(0 0 0.5u 0 0.502u {hi} 0.8u {hi} 0.802u 0 {t0+4.2u} 0 {t0+4.2u+2n} {hi} {t0+4.4u} {hi} {t0+4.4u+2n} 0)
Rtxp txp tx 1k
Vstp stp 0 pwl(0 0 {t0+4.2u} 0 {t0+4.2u+2n} {hi})
Rstp stp shs_t 1k
Vsbp sbp 0 pwl(0 {hi})
Rsbp sbp shs_b 1k

* gain 64, code 0
Rg0 0 g0 1k
Rg1 0 g1 1k
Rg2 0 g2 1k
Rg3 0 g3 1k
Rg4 0 g4 1k
Rg5 0 g5 1k

* a photodiode emptied by the row's electronic shutter (tx under reset) at 0.5 us
XPD pd clr 0 photodiode
Vclr clr 0 0

XCOL pd sn col sum amp outs outr rst tx iso sel col_en az azp shr_b shr_t shs_b shs_t
+ g0 g1 g2 g3 g4 g5 vrst vsfd vref ib_sf ib_ota ib_cas vddl vdda 0 column

Cnexts outs 0 50f
Cnextr outr 0 50f

* Holds for the small-signal runs. They carry no noise. sn and sum float in the
* amplification phase, so each is held at its transient level through 1e13 H, which passes
* the DC gate current and leaves the node free above a few hertz, damped by 1e13 ohm. The
* 1e15 ohm in series keeps each hold open during the transient and is set to 1 ohm after it.
* The inductors are 1 uH during the transient and set to 1e13 H after it: at 1e13 H the fast
* transfer-gate edges stopped the transient with "timestep too small".
* Both sample top plates float between samples.
Rswsn sn snl 1e15 noisy=0
Lsn snl snhold 1u
Rsn sn snhold 1e13 noisy=0
Vsnhold snhold 0 dc 1.1
Rswsum sum suml 1e15 noisy=0
Lsum suml servo 1u
Rsum sum servo 1e13 noisy=0
Vservo servo amp dc 0
* The gain array's reset-load plate floats while az is low too, at the reset level. It is held
* by name inside the array at amp's level, through 1e13 H, once the 1e15 ohm is set to 1 ohm.
* The column source's mirror gate sits on its capacitor while az is low, so its noise is frozen
* and the same at both samples. It is tied to its transient level for the small-signal runs.
Rswheld xcol.xcore.xsrc_held heldhold 1e15 noisy=0
Vheldhold heldhold 0 dc 2.2
Rswplate xcol.xgain.az_plate platel 1e15 noisy=0
Lplate platel amp 1u
Rplate xcol.xgain.az_plate amp 1e13 noisy=0
* Held outputs: the next stage's input leakage, 1e12 ohm, gives them a DC path. It droops a held
* 0.5 pF by under 20 uV over a read, and without it the operating point does not converge.
Routr outr 0 1e12 noisy=0
Routs outs 0 1e12 noisy=0
Isig 0 sn dc 0 ac 0

* charge for the transfer efficiency, each switched on by its gain in .control: into the
* photodiode 1 us into the exposure, or straight on sn 0.1 us after tx has fallen
Vphoto photo 0 pwl(0 0 1u 0 1.01u 1 1.11u 1 1.12u 0)
Gphoto pd 0 photo 0 0
Vdirect direct 0 pwl(0 0 {t0+4.6u} 0 {t0+4.61u} 1 {t0+4.71u} 1 {t0+4.72u} 0)
Gdirect sn 0 direct 0 0

.control
* transfer efficiency: the read past the transfer up to 0.1 us before the signal sample, once with
* charge through tx and once with the same charge straight on sn, each against the dark read at
* the same instant. The dark read runs last, and the holds below take their levels from it.
set charge_current = "$&charge_current"
alter @Gphoto[gain] = $charge_current
tran 10n 8u 0 10n
meas tran sn_photo find v(sn) at=7.9u
meas tran col_photo find v(col) at=7.9u
set photo_plot = $curplot
alter @Gphoto[gain] = 0

alter @Gdirect[gain] = $charge_current
tran 10n 8u 0 10n
meas tran sn_direct find v(sn) at=7.9u
meas tran col_direct find v(col) at=7.9u
set direct_plot = $curplot
alter @Gdirect[gain] = 0

* Dark read, and the levels 0.1 us before the reset sample, where amp is near its reset level.
* The charge pulses are removed too, so that their edges no longer set time steps.
alter @Vphoto[pwl] = [ 0 0 ]
alter @Vdirect[pwl] = [ 0 0 ]
tran 10n 8u 0 10n
meas tran sn_dark find v(sn) at=7.9u
meas tran col_dark find v(col) at=7.9u
let sn_step_photo_mv = ({$photo_plot}.sn_photo - sn_dark) * 1e3
let sn_step_direct_mv = ({$direct_plot}.sn_direct - sn_dark) * 1e3
let col_step_photo_mv = ({$photo_plot}.col_photo - col_dark) * 1e3
let col_step_direct_mv = ({$direct_plot}.col_direct - col_dark) * 1e3
echo "transfer_electrons = $&electrons"
echo "sn_step_photo_mv = $&sn_step_photo_mv"
echo "sn_step_direct_mv = $&sn_step_direct_mv"
echo "col_step_photo_mv = $&col_step_photo_mv"
echo "col_step_direct_mv = $&col_step_direct_mv"
if sn_step_direct_mv gt -1
  echo "error: the charge put on sn moves it by $&sn_step_direct_mv mV, not down by at least 1 mV, so no transfer efficiency is taken"
  quit 1
end
let transfer_efficiency = sn_step_photo_mv / sn_step_direct_mv
echo "transfer_efficiency = $&transfer_efficiency"

meas tran sn_level find v(sn) at=5.9u
meas tran sum_level find v(sum) at=5.9u
meas tran amp_level find v(amp) at=5.9u
meas tran held_level find v(xcol.xcore.xsrc_held) at=5.9u
let servo_offset = sum_level - amp_level
let vddl_level = v(vddl)[0]
set hi = "$&vddl_level"
set sn_hold = "$&sn_level"
set servo_hold = "$&servo_offset"
set held_hold = "$&held_level"
echo "sn_transient_v = $sn_hold"
alter Vsnhold dc = $sn_hold
alter Vservo dc = $servo_hold
alter Vheldhold dc = $held_hold
alter @Vsel[pwl] = [ 0 $hi ]
alter @Ven[pwl] = [ 0 $hi ]
alter @Vrstp[pwl] = [ 0 0 ]
alter @Vazs[pwl] = [ 0 0 ]
alter @Vazps[pwl] = [ 0 0 ]
alter @Vrtp[pwl] = [ 0 0 ]
alter @Vrbp[pwl] = [ 0 $hi ]
alter @Vtxp[pwl] = [ 0 0 ]
alter @Visop[pwl] = [ 0 0 ]
alter @Vstp[pwl] = [ 0 $hi ]
alter @Vsbp[pwl] = [ 0 $hi ]
alter Rswsn = 1
alter Rswsum = 1
alter Rswplate = 1
alter Rswheld = 1
alter Lsn = 1e13
alter Lsum = 1e13
alter Lplate = 1e13

* The default limit of 100 Newton iterations stopped gmin stepping at ss_cold, which fell back
* to a transient operating point with amp railed. 1000 was enough with vsfd at 0.5 V, 5000 at 0.8 V.
option itl1=5000
op
let sn_op = v(sn)
let sum_op = v(sum)
let amp_op = v(amp)
let vdda_op = v(vdda)
let sn_current_fa = i(Vsnhold)*1e15
echo "sn_current_fa = $&sn_current_fa"
echo "sn_op_v = $&sn_op"
echo "sum_op_v = $&sum_op"
echo "amp_op_v = $&amp_op"
if (amp_op lt 0.3) | (amp_op gt vdda_op - 0.5)
  echo "error: amp sits at $&amp_op V, outside 0.3 V to VDDA - 0.5 V, so the noise is not estimated"
  quit 1
end

* volts at the held output per electron on sn, from the small-signal charge gain at 10 kHz
alter Isig acmag = 1
ac lin 1 10k 10k
let ac_gain_10k = abs(v(outs))
let out_uv_per_e = ac_gain_10k * 2 * pi * 10e3 * 1.602e-19 * 1e6
set ac_gain = "$&ac_gain_10k"
echo "out_uv_per_e = $&out_uv_per_e"
alter Isig acmag = 0

noise v(outs) Isig dec 20 1 1g 1
setplot previous
* ac and noise each find their own operating point. If either fell back to a transient
* operating point, which is not a DC solution, the two gains differ: then nothing is estimated.
* 10 kHz is point 80 of the 20-per-decade sweep from 1 Hz.
if abs(frequency[80] / 10e3 - 1) gt 1e-6
  echo "error: point 80 of the noise sweep is not 10 kHz, so the gains cannot be compared"
  quit 1
end
let noise_gain_10k = onoise_spectrum[80] / inoise_spectrum[80]
let gain_mismatch = abs(noise_gain_10k / $ac_gain - 1)
echo "noise_ac_gain_mismatch = $&gain_mismatch"
if gain_mismatch gt 0.01
  echo "error: the gain at 10 kHz differs by more than 1 % between the ac and noise runs, so their operating points differ and the noise is not estimated"
  quit 1
end
set wr_vecnames
set wr_singlescale
wrdata noise_spectra.txt all
echo "noise estimate: .noise of the amplification phase at outs, weighted by the double-sampling transfer in the post step"
.endc
.end
