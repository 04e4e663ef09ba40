dunlin column: reset-reset read at gain 1, offset referred to the pixel output
.include cells/column_core.spice
.include cells/column.spice
.include benches/photodiode.spice
.include benches/reference.spice

* The read is played from sources at the sequencer's timing instead of the co-simulation, which
* the read bench covers. Each edge starts 4 ns after the clock edge that sets it and lasts 2 ns,
* where the co-simulated sequencer's bridges put it, at k clocks of 100 ns from the start at t0.
.param t0=1u clock=100n lag=4n edge=2n
.func at(k) {t0 + k*clock + lag}

* supplies, references and bias currents
Vdda vdda 0 {vdd}
Vddl vddl 0 {vddl}
Vrst vrst 0 1.1
Vsfd vsfd 0 0.7
Vref vref 0 {vref_for(63)}
Isf ib_sf 0 1u
Iota ib_ota 0 2u
Icas ib_cas 0 1u

* one read with the transfer suppressed, vddl levels through 1 kOhm
Vsel_drive sel_drive 0 PWL(0 0 {at(0)} 0 {at(0)+edge} {vddl} {at(65)} {vddl} {at(65)+edge} 0)
Rsel_drive sel_drive sel 1k
Vcol_en_drive col_en_drive 0 PWL(0 0 {at(0)} 0 {at(0)+edge} {vddl} {at(65)} {vddl} {at(65)+edge} 0)
Rcol_en_drive col_en_drive col_en 1k
Vrst_drive rst_drive 0 PWL(0 {vddl} {at(10)} {vddl} {at(10)+edge} 0 {at(65)} 0 {at(65)+edge} {vddl})
Rrst_drive rst_drive rst 1k
Vaz_drive az_drive 0 PWL(0 {vddl} {at(25)} {vddl} {at(25)+edge} 0 {at(65)} 0 {at(65)+edge} {vddl})
Raz_drive az_drive az 1k
Vazp_drive azp_drive 0 PWL(0 {vddl} {at(26)} {vddl} {at(26)+edge} 0 {at(65)} 0 {at(65)+edge} {vddl})
Razp_drive azp_drive azp 1k
Vshr_t_drive shr_t_drive 0 PWL(0 0 {at(26)} 0 {at(26)+edge} {vddl} {at(41)} {vddl} {at(41)+edge} 0)
Rshr_t_drive shr_t_drive shr_t 1k
Vshr_b_drive shr_b_drive 0 PWL(0 {vddl} {at(40)} {vddl} {at(40)+edge} 0 {at(42)} 0 {at(42)+edge} {vddl})
Rshr_b_drive shr_b_drive shr_b 1k
Viso_drive iso_drive 0 PWL(0 0 {at(41)} 0 {at(41)+edge} {vddl} {at(46)} {vddl} {at(46)+edge} 0)
Riso_drive iso_drive iso 1k
Vtx_drive tx_drive 0 0
Rtx_drive tx_drive tx 1k
Vshs_t_drive shs_t_drive 0 PWL(0 0 {at(42)} 0 {at(42)+edge} {vddl} {at(60)} {vddl} {at(60)+edge} 0)
Rshs_t_drive shs_t_drive shs_t 1k
Vshs_b_drive shs_b_drive 0 PWL(0 {vddl} {at(59)} {vddl} {at(59)+edge} 0 {at(61)} 0 {at(61)+edge} {vddl})
Rshs_b_drive shs_b_drive shs_b 1k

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
tran 10n 7.9u 0 10n
meas tran outs_hold find v(outs) at=7.8u
meas tran outr_hold find v(outr) at=7.8u
let offset_mv = (outs_hold - outr_hold)*1e3
echo "offset_mv = $&offset_mv"
.endc
.end
