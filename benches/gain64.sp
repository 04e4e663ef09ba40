dunlin column: closed-loop gain at gain 64 from 0 and 50 e- reads
.include cells/column_core.spice
.include cells/column.spice
.include benches/photodiode.spice
.include benches/sequencer_drive.spice

.param q=1.602e-19
.param t0=4u t1=12u

* supplies, references and bias currents
Vdda vdda 0 {vdd}
Vddl vddl 0 {vddl}
Vrst vrst 0 1.1
Vsfd vsfd 0 1.1
Isf ib_sf 0 1u
Iota ib_ota 0 1.5u
Icas ib_cas 0 1u

* 10 MHz clock, reset and two start pulses
Vclk clk 0 PULSE(0 {vddl} 100n 2n 2n 48n 100n)
Vreset reset_n 0 PWL(0 {vddl} 10n {vddl} 12n 0 150n 0 152n {vddl})
Vstart start 0 PWL(0 0 {t0-52n} 0 {t0-50n} {vddl} {t0+50n} {vddl} {t0+52n} 0
+ {t1-52n} 0 {t1-50n} {vddl} {t1+50n} {vddl} {t1+52n} 0)
Vtxen tx_en 0 {vddl}
XSEQ clk reset_n start tx_en rst tx sel col_en az shr_b shr_t shs_b shs_t done vddl 0 sequencer_drive

* gain 64, code 0
Rg0 0 g0 1k
Rg1 0 g1 1k
Rg2 0 g2 1k
Rg3 0 g3 1k
Rg4 0 g4 1k
Rg5 0 g5 1k

* photodiode: shutter reset and exposure before each read
XPD pd clr 0 photodiode
Vclr clr 0 PWL(0 0 {t0-1.5u} 0 {t0-1.49u} {vddl} {t0-1.3u} {vddl} {t0-1.29u} 0
+ {t1-1.5u} 0 {t1-1.49u} {vddl} {t1-1.3u} {vddl} {t1-1.29u} 0)
Iph pd 0 PWL(0 0 {t1-1u} 0 {t1-0.99u} {50*q/0.1u} {t1-0.89u} {50*q/0.1u} {t1-0.88u} 0)

XCOL pd sn col sum amp outs outr rst tx sel col_en az shr_b shr_t shs_b shs_t
+ g0 g1 g2 g3 g4 g5 vrst vsfd ib_sf ib_ota ib_cas vddl vdda 0 column

Cnexts outs 0 50f
Cnextr outr 0 50f

.control
tran 10n 20u 0 10n
* the line is taken where each bottom-plate switch opens, which is where each sample is taken
let k = 0
while k < 2
  let n = k + 1
  meas tran t_reset when v(shr_b)=0.6 fall=$&n
  meas tran t_signal when v(shs_b)=0.6 fall=$&n
  meas tran col_reset find v(col) at=t_reset
  meas tran col_signal find v(col) at=t_signal
  let t_hold = t_signal + 1.2u
  meas tran outs_hold find v(outs) at=$&t_hold
  meas tran outr_hold find v(outr) at=$&t_hold
  meas tran amp_low min v(amp) from=t_reset to=t_signal
  meas tran amp_high max v(amp) from=t_reset to=t_signal
  let held = outs_hold - outr_hold
  let line = col_signal - col_reset
  echo "held_$&k = $&held"
  echo "line_$&k = $&line"
  echo "amp_low_$&k = $&amp_low"
  echo "amp_high_$&k = $&amp_high"
  let k = k + 1
end
.endc
.end
