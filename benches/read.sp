dunlin column: sequencer-driven reads of 0, 100 and 1000 e- at gain 8 from idle
.include cells/column_core.spice
.include cells/column.spice
.include benches/photodiode.spice
.include benches/sequencer_drive.spice
.include benches/reference.spice
.include benches/read_save.inc

.param q=1.602e-19
.param t0=4u t1=12u t2=20u

* gain code and the charge of the last read, which signoff sim --at can set
.param code=7 charge=1000
.csparam code={code}
.csparam charge={charge}
.csparam charge_low={charge/10}

* supplies, references and bias currents
Vdda vdda 0 {vdd}
Vddl vddl 0 {vddl}
Vrst vrst 0 1.1
Vsfd vsfd 0 0.7
Vref vref 0 {vref_for(code)}
Isf ib_sf 0 1u
Iota ib_ota 0 2u
Icas ib_cas 0 1u

* 10 MHz clock, reset and three start pulses on rising edges at t0, t1, t2
Vclk clk 0 PULSE(0 {vddl} 100n 2n 2n 48n 100n)
Vreset reset_n 0 PWL(0 {vddl} 10n {vddl} 12n 0 150n 0 152n {vddl})
Vstart start 0 PWL(0 0 {t0-52n} 0 {t0-50n} {vddl} {t0+50n} {vddl} {t0+52n} 0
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

* photodiode: shutter reset 1.5 us and exposure 1 us before each read, both after
* the previous read's transfer
XPD pd clr 0 photodiode
Vshutter shutter 0 PWL(0 0 {t0-1.5u} 0 {t0-1.49u} {vddl} {t0-1.2u} {vddl} {t0-1.19u} 0
+ {t1-1.5u} 0 {t1-1.49u} {vddl} {t1-1.2u} {vddl} {t1-1.19u} 0
+ {t2-1.5u} 0 {t2-1.49u} {vddl} {t2-1.2u} {vddl} {t2-1.19u} 0)
Vclr clr 0 0
Iph pd 0 PWL(0 0 {t1-1u} 0 {t1-0.99u} {0.1*charge*q/0.1u} {t1-0.89u} {0.1*charge*q/0.1u} {t1-0.88u} 0
+ {t2-1u} 0 {t2-0.99u} {charge*q/0.1u} {t2-0.89u} {charge*q/0.1u} {t2-0.88u} 0)

XCOL pd sn col sum amp outs outr rst tx iso sel col_en az azp shr_b shr_t shs_b shs_t
+ g0 g1 g2 g3 g4 g5 vrst vsfd vref ib_sf ib_ota ib_cas vddl vdda 0 column

* next stage: comparator inputs of the converter that follows
Cnexts outs 0 50f
Cnextr outr 0 50f

.save i(Vdda) i(Vddl) v(done)

.control
set wr_vecnames
set wr_singlescale
* the largest step stays below the sequencer's output delay
tran 10n 28u 0 2n
let power = -(v(vdda)*i(Vdda) + v(vddl)*i(Vddl))
meas tran power_avg avg power from=4u to=27u
let power_uw = power_avg*1e6
echo "power_uw = $&power_uw"
echo "read_start_0 = 4e-6"
echo "read_start_1 = 12e-6"
echo "read_start_2 = 20e-6"
echo "gain_code = $&code"
echo "read_electrons_0 = 0"
echo "read_electrons_1 = $&charge_low"
echo "read_electrons_2 = $&charge"
* reset level and the amplifier's extremes between the samples of each read
let k = 0
while k < 3
  let n = k + 1
  meas tran t_reset when v(shr_b)=0.6 fall=$&n
  meas tran t_signal when v(shs_b)=0.6 fall=$&n
  meas tran amp_reset find v(amp) at=t_reset
  meas tran amp_low min v(amp) from=t_reset to=t_signal
  meas tran amp_high max v(amp) from=t_reset to=t_signal
  echo "amp_reset_$&k = $&amp_reset"
  echo "amp_low_$&k = $&amp_low"
  echo "amp_high_$&k = $&amp_high"
  let k = k + 1
end
wrdata read_wave.txt v(outs) v(outr) v(sn) v(xcol.xcore.xpix_src) v(vsfd) v(col) v(sum) v(amp) v(done)
* thick-oxide pairs are judged on the 10 ns grid, which keeps the table small
linearize
wrdata read_nodes.txt all
.endc
.end
