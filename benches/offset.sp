dunlin column: reset-reset read at gain 1, offset referred to the pixel output
.include cells/column_core.spice
.include cells/column.spice
.include benches/photodiode.spice
.include benches/sequencer_drive.spice

.param t0=1u

* supplies, references and bias currents
Vdda vdda 0 {vdd}
Vddl vddl 0 {vddl}
Vrst vrst 0 1.1
Vsfd vsfd 0 0.7
Vref vref 0 0.85
Isf ib_sf 0 1u
Iota ib_ota 0 3u
Icas ib_cas 0 1u

* 10 MHz clock, reset and one start pulse with the transfer suppressed
Vclk clk 0 PULSE(0 {vddl} 100n 2n 2n 48n 100n)
Vreset reset_n 0 PWL(0 {vddl} 10n {vddl} 12n 0 150n 0 152n {vddl})
Vstart start 0 PWL(0 0 {t0-52n} 0 {t0-50n} {vddl} {t0+50n} {vddl} {t0+52n} 0)
Rtxen 0 tx_en 1k
Rshutter 0 shutter 1k
XSEQ clk reset_n start tx_en shutter rst tx iso sel col_en az azp shr_b shr_t shs_b shs_t done vddl 0 sequencer_drive

* gain 1, code 63
Vgon gon 0 {vddl}
Rg0 gon g0 1k
Rg1 gon g1 1k
Rg2 gon g2 1k
Rg3 gon g3 1k
Rg4 gon g4 1k
Rg5 gon g5 1k

* photodiode, idle: these reads have no transfer
XPD pd clr 0 photodiode
Vclr clr 0 0

XCOL pd sn col sum amp outs outr rst tx iso sel col_en az azp shr_b shr_t shs_b shs_t
+ g0 g1 g2 g3 g4 g5 vrst vsfd vref ib_sf ib_ota ib_cas vddl vdda 0 column

Cnexts outs 0 50f
Cnextr outr 0 50f

.control
* the largest step stays below the sequencer's output delay
tran 10n 7.9u 0 2n
meas tran outs_hold find v(outs) at=7.8u
meas tran outr_hold find v(outr) at=7.8u
let offset_mv = (outs_hold - outr_hold)*1e3
echo "offset_mv = $&offset_mv"
.endc
.end
