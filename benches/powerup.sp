dunlin column: reads of 0, 100, 1000 and 0 e- at gain 8 after a power-up ramp of VDDA with VDDL absent
.include cells/column_core.spice
.include cells/column.spice
.include benches/photodiode.spice
.include benches/sequencer_drive.spice
.include benches/reference.spice

.param q=1.602e-19
.param t0=8u t1=16u t2=24u t3=32u

* supplies, references and bias currents
* VDDA ramps up first, VDDL follows 2 us after it is settled
Vdda vdda 0 PWL(0 0 2u {vdd})
Vddl vddl 0 PWL(0 0 4u 0 4.5u {vddl})
Vrst vrst 0 1.1
Vsfd vsfd 0 0.7
Vref vref 0 {vref_for(7)}
Isf ib_sf 0 1u
Iota ib_ota 0 2u
Icas ib_cas 0 1u

* 10 MHz clock once VDDL is up, reset, and four start pulses on rising edges at t0 to t3
Vclk clk 0 PULSE(0 {vddl} 4.6u 2n 2n 48n 100n)
Vreset reset_n 0 PWL(0 0 4.5u 0 4.6u {vddl} 4.7u {vddl} 4.702u 0 4.85u 0 4.852u {vddl})
Vstart start 0 PWL(0 0 {t0-52n} 0 {t0-50n} {vddl} {t0+50n} {vddl} {t0+52n} 0
+ {t1-52n} 0 {t1-50n} {vddl} {t1+50n} {vddl} {t1+52n} 0
+ {t2-52n} 0 {t2-50n} {vddl} {t2+50n} {vddl} {t2+52n} 0
+ {t3-52n} 0 {t3-50n} {vddl} {t3+50n} {vddl} {t3+52n} 0)
Vtxen tx_en 0 {vddl}
XSEQ clk reset_n start tx_en shutter rst tx iso sel col_en az azp shr_b shr_t shs_b shs_t done vddl 0 sequencer_drive

* gain 8, code 7, static pins through 1 kOhm
Vgon gon 0 PWL(0 0 4u 0 4.5u {vddl})
Rg0 gon g0 1k
Rg1 gon g1 1k
Rg2 gon g2 1k
Rg3 0 g3 1k
Rg4 0 g4 1k
Rg5 0 g5 1k

* photodiode: shutter reset 1.5 us and exposure 1 us before each read, both after
* the previous read's transfer
XPD pd clr 0 photodiode
Vshutter shutter 0 PWL(0 0 {t0-1.5u} 0 {t0-1.49u} {vddl} {t0-1.2u} {vddl} {t0-1.19u} 0
+ {t1-1.5u} 0 {t1-1.49u} {vddl} {t1-1.2u} {vddl} {t1-1.19u} 0
+ {t2-1.5u} 0 {t2-1.49u} {vddl} {t2-1.2u} {vddl} {t2-1.19u} 0
+ {t3-1.5u} 0 {t3-1.49u} {vddl} {t3-1.2u} {vddl} {t3-1.19u} 0)
Vclr clr 0 0
Iph pd 0 PWL(0 0 {t1-1u} 0 {t1-0.99u} {100*q/0.1u} {t1-0.89u} {100*q/0.1u} {t1-0.88u} 0
+ {t2-1u} 0 {t2-0.99u} {1000*q/0.1u} {t2-0.89u} {1000*q/0.1u} {t2-0.88u} 0)

XCOL pd sn col sum amp outs outr rst tx iso sel col_en az azp shr_b shr_t shs_b shs_t
+ g0 g1 g2 g3 g4 g5 vrst vsfd vref ib_sf ib_ota ib_cas vddl vdda 0 column

* next stage: comparator inputs of the converter that follows
Cnexts outs 0 50f
Cnextr outr 0 50f

.save v(outs) v(outr) v(sn) v(col) v(amp) v(vdda) v(vddl) v(done)

.control
set wr_vecnames
set wr_singlescale
tran 10n 39.1u 0 2n
echo "read_start_0 = 8e-6"
echo "read_start_1 = 16e-6"
echo "read_start_2 = 24e-6"
echo "read_start_3 = 32e-6"
echo "read_electrons_0 = 0"
echo "read_electrons_1 = 100"
echo "read_electrons_2 = 1000"
echo "read_electrons_3 = 0"
wrdata powerup_wave.txt v(outs) v(outr) v(sn) v(col) v(amp) v(vdda) v(vddl)
.endc
.end
