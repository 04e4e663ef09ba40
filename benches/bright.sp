dunlin column: follower terminal pairs for a bright pixel, the select meeting a low sense node and a saturated transfer
.include cells/column_core.spice
.include benches/photodiode.spice
.include benches/reference.spice

.param q=1.602e-19
.param t0=2u t1=10u

* supplies, references and bias currents
Vdda vdda 0 {vdd}
Vrst vrst 0 1.1
Vsfd vsfd 0 0.7
Vref vref 0 {vref_for(63)}
Isf ib_sf 0 1u
Iota ib_ota 0 2u
Icas ib_cas 0 1u

* Two cases. From 0 to t1 the row is selected while its sense node sits at 0.4 V, as a bright
* pixel's would if rst were not held at idle: rst stays low until t0 + 1 us. From t1 on, a normal
* read transfers 20,000 e-, far beyond what the sense node can take.
Vsel selp 0 PWL(0 0 {t0-10n} 0 {t0} {vdd} {t0+6u} {vdd} {t0+6.01u} 0 {t1-10n} 0 {t1} {vdd})
Rsel selp sel 1k
Vselb selbp 0 PWL(0 {vdd} {t0-10n} {vdd} {t0} 0 {t0+6u} 0 {t0+6.01u} {vdd} {t1-10n} {vdd} {t1} 0)
Rselb selbp sel_b 1k
Ven enp 0 PWL(0 0 {t0-10n} 0 {t0} {vdd} {t0+6u} {vdd} {t0+6.01u} 0 {t1-10n} 0 {t1} {vdd})
Ren enp col_en 1k
Venb enbp 0 PWL(0 {vdd} {t0-10n} {vdd} {t0} 0 {t0+6u} 0 {t0+6.01u} {vdd} {t1-10n} {vdd} {t1} 0)
Renb enbp col_en_b 1k
Vrstp rstp 0 PWL(0 0 {t0+1u} 0 {t0+1.002u} {vdd} {t1+1u} {vdd} {t1+1.002u} 0)
Rrstp rstp rst 1k
Vrstbp rstbp 0 PWL(0 {vdd} {t0+1u} {vdd} {t0+1.002u} 0 {t1+1u} 0 {t1+1.002u} {vdd})
Rrstbp rstbp rst_b 1k
Vtxp txp 0 PWL(0 0 {t1-1.5u} 0 {t1-1.498u} {vdd} {t1-1.2u} {vdd} {t1-1.198u} 0
+ {t1+4.2u} 0 {t1+4.202u} {vdd} {t1+4.4u} {vdd} {t1+4.402u} 0)
Rtxp txp tx 1k
Vaz az 0 {vdd}
Vazb az_b 0 0

* photodiode: the row's electronic shutter (tx under reset), then 20,000 e- before the second read
XPD pd clr 0 photodiode
Vclr clr 0 0
Iph pd 0 PWL(0 0 {t1-1u} 0 {t1-0.99u} {20000*q/0.1u} {t1-0.89u} {20000*q/0.1u} {t1-0.88u} 0)

XCORE col pd sn sum amp rst rst_b tx sel sel_b col_en col_en_b az az_b vrst vsfd ib_sf ib_cas ib_ota vdda 0 column_core
XROWS col vrst vsfd vdda 0 pixel_rows
Vg gon 0 {vdd}
XGAIN col sum amp vref az az 0 0 gon gon gon gon gon gon gon 0 0 0 0 0 0 vdda 0 gain_array

* the sense node starts low, as after a bright exposure with rst released
.ic v(sn)=0.4

.control
* The node between the boost's select and enable switches floats while both are open, and the
* DC operating point fails. We go straight to the transient operating point, because after
* failed gmin and source stepping the sense node and photodiode drift by a few mV/us.
optran 0 0 0 100n 10u 0
tran 10n 18u 0 10n
let gate_source = abs(v(sn) - v(xcore.xpix_src))
let gate_drain = abs(v(sn) - v(vsfd))
let source_drain = abs(v(xcore.xpix_src) - v(vsfd))
meas tran gs_select max gate_source from=0 to=8u
meas tran gd_select max gate_drain from=0 to=8u
meas tran sd_select max source_drain from=0 to=8u
meas tran gs_saturated max gate_source from=8u to=18u
meas tran gd_saturated max gate_drain from=8u to=18u
meas tran sd_saturated max source_drain from=8u to=18u
meas tran sn_low min v(sn) from=14u to=18u
let worst = max(max(gs_select, gd_select), max(sd_select, max(gs_saturated, max(gd_saturated, sd_saturated))))
echo "sf_stress_v = $&worst"
echo "sn_saturated_v = $&sn_low"
.endc
.end
