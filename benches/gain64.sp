dunlin column: closed-loop gain at gain 64 from 0, 20 and 50 e- reads
.include cells/column_core.spice
.include cells/column.spice
.include benches/photodiode.spice
.include benches/sequencer_drive.spice
.include benches/reference.spice

.param q=1.602e-19
.param tw=4u t0=12u t1=20u t2=28u

* gain code and the charge of the larger signal read, which signoff sim --at can set; the smaller
* read takes 0.4 of it, where a dim scene's signal lies
.param code=0 charge=50 small={0.4*charge}
.csparam code={code}
.csparam charge={charge}
.csparam small={small}

* supplies, references and bias currents
Vdda vdda 0 {vdd}
Vddl vddl 0 {vddl}
Vrst vrst 0 1.1
Vsfd vsfd 0 0.7
Vref vref 0 {vref_for(code)}
Isf ib_sf 0 1u
Iota ib_ota 0 2u
Icas ib_cas 0 1u

* 10 MHz clock, reset and four start pulses: a read that warms up the sample capacitors, then
* the dark read and the two signal reads
Vclk clk 0 PULSE(0 {vddl} 100n 2n 2n 48n 100n)
Vreset reset_n 0 PWL(0 {vddl} 10n {vddl} 12n 0 150n 0 152n {vddl})
Vstart start 0 PWL(0 0 {tw-52n} 0 {tw-50n} {vddl} {tw+50n} {vddl} {tw+52n} 0
+ {t0-52n} 0 {t0-50n} {vddl} {t0+50n} {vddl} {t0+52n} 0
+ {t1-52n} 0 {t1-50n} {vddl} {t1+50n} {vddl} {t1+52n} 0
+ {t2-52n} 0 {t2-50n} {vddl} {t2+50n} {vddl} {t2+52n} 0)
Vtxen tx_en 0 {vddl}
XSEQ clk reset_n start tx_en shutter rst tx iso sel col_en az azp shr_b shr_t shs_b shs_t done vddl 0 sequencer_drive

* gain 64/(1 + code), static pins through 1 kOhm
Vg0 gs0 0 {vddl*(code - 2*floor(code/2))}
Vg1 gs1 0 {vddl*(floor(code/2) - 2*floor(code/4))}
Vg2 gs2 0 {vddl*(floor(code/4) - 2*floor(code/8))}
Vg3 gs3 0 {vddl*(floor(code/8) - 2*floor(code/16))}
Vg4 gs4 0 {vddl*(floor(code/16) - 2*floor(code/32))}
Vg5 gs5 0 {vddl*(floor(code/32) - 2*floor(code/64))}
Rg0 gs0 g0 1k
Rg1 gs1 g1 1k
Rg2 gs2 g2 1k
Rg3 gs3 g3 1k
Rg4 gs4 g4 1k
Rg5 gs5 g5 1k

* photodiode: shutter reset and exposure before each read
XPD pd clr 0 photodiode
Vshutter shutter 0 PWL(0 0 {tw-1.5u} 0 {tw-1.49u} {vddl} {tw-1.2u} {vddl} {tw-1.19u} 0
+ {t0-1.5u} 0 {t0-1.49u} {vddl} {t0-1.2u} {vddl} {t0-1.19u} 0
+ {t1-1.5u} 0 {t1-1.49u} {vddl} {t1-1.2u} {vddl} {t1-1.19u} 0
+ {t2-1.5u} 0 {t2-1.49u} {vddl} {t2-1.2u} {vddl} {t2-1.19u} 0)
Vclr clr 0 0
Iph pd 0 PWL(0 0 {t1-1u} 0 {t1-0.99u} {small*q/0.1u} {t1-0.89u} {small*q/0.1u} {t1-0.88u} 0
+ {t2-1u} 0 {t2-0.99u} {charge*q/0.1u} {t2-0.89u} {charge*q/0.1u} {t2-0.88u} 0)

XCOL pd sn col sum amp outs outr rst tx iso sel col_en az azp shr_b shr_t shs_b shs_t
+ g0 g1 g2 g3 g4 g5 vrst vsfd vref ib_sf ib_ota ib_cas vddl vdda 0 column

Cnexts outs 0 50f
Cnextr outr 0 50f

.control
* the largest step stays below the sequencer's output delay
tran 10n 36u 0 2n
echo "gain_code = $&code"
echo "signal_electrons = $&charge"
echo "small_signal_electrons = $&small"
* the line is taken where each bottom-plate switch opens, which is where each sample is taken
let k = 0
while k < 3
  let n = k + 2
  meas tran t_reset when v(shr_b)=0.6 fall=$&n
  meas tran t_signal when v(shs_b)=0.6 fall=$&n
  meas tran col_reset find v(col) at=t_reset
  meas tran col_signal find v(col) at=t_signal
  let t_hold = t_signal + 1.2u
  meas tran outs_hold find v(outs) at=$&t_hold
  meas tran outr_hold find v(outr) at=$&t_hold
  meas tran amp_reset find v(amp) at=t_reset
  meas tran amp_low min v(amp) from=t_reset to=t_signal
  meas tran amp_high max v(amp) from=t_reset to=t_signal
  let held = outs_hold - outr_hold
  let line = col_signal - col_reset
  echo "held_$&k = $&held"
  echo "line_$&k = $&line"
  echo "amp_reset_$&k = $&amp_reset"
  echo "amp_low_$&k = $&amp_low"
  echo "amp_high_$&k = $&amp_high"
  let k = k + 1
end
.endc
.end
