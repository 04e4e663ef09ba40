dunlin column: conversion gain at the column line, 0 and 1000 e- through the transfer gate
.include cells/column_core.spice
.include benches/photodiode.spice
.include benches/reference.spice

.param q=1.602e-19
* three reads, 8 us apart: dark, 1000 e- through tx, dark with 1000 e- put straight on sn
.param t0=2u t1=10u t2=18u

* supplies, references and bias currents
Vdda vdda 0 {vdd}
Vrst vrst 0 1.1
Vsfd vsfd 0 0.7
Vref vref 0 {vref_for(63)}
Isf ib_sf 0 1u
Iota ib_ota 0 2u
Icas ib_cas 0 1u

* row and column controls at vdda level through 1 kOhm, read timing of the sequencer
Vsel selp 0 PWL(0 0 {t0-10n} 0 {t0} {vdd} {t2+7u} {vdd} {t2+7.01u} 0)
Rsel selp sel 1k
Vselb selbp 0 PWL(0 {vdd} {t0-10n} {vdd} {t0} 0 {t2+7u} 0 {t2+7.01u} {vdd})
Rselb selbp sel_b 1k
Ven enp 0 PWL(0 0 {t0-10n} 0 {t0} {vdd} {t2+7u} {vdd} {t2+7.01u} 0)
Ren enp col_en 1k
Venb enbp 0 PWL(0 {vdd} {t0-10n} {vdd} {t0} 0 {t2+7u} 0 {t2+7.01u} {vdd})
Renb enbp col_en_b 1k
Vrstp rstp 0 PULSE({vdd} 0 {t0+1u} 2n 2n 5.2u 8u)
Rrstp rstp rst 1k
Vrstbp rstbp 0 PULSE(0 {vdd} {t0+1u} 2n 2n 5.2u 8u)
Rrstbp rstbp rst_b 1k
Vtxp txp txs PULSE(0 {vdd} {t0+4.2u} 2n 2n 0.2u 8u)
Rtxp txp tx 1k
Vaz az 0 {vdd}
Vazb az_b 0 0

* photodiode: the row's electronic shutter (tx under reset) before each read
XPD pd clr 0 photodiode
Vclr clr 0 0
Vtxs txs 0 PULSE(0 {vdd} {t0-1.5u} 2n 2n 0.3u 8u)
Iph pd 0 PWL(0 0 {t1-1u} 0 {t1-0.99u} {1000*q/0.1u} {t1-0.89u} {1000*q/0.1u} {t1-0.88u} 0)
Isn sn 0 PWL(0 0 {t2+4.6u} 0 {t2+4.61u} {1000*q/0.1u} {t2+4.71u} {1000*q/0.1u} {t2+4.72u} 0)

XCORE col pd sn sum amp rst rst_b tx sel sel_b col_en col_en_b az az_b vrst vsfd ib_sf ib_cas ib_ota vdda 0 column_core
XROWS col vrst vsfd vdda 0 pixel_rows
* Cin of the gain array, 64 units, on the held summing node
Vg gon 0 {vdd}
XGAIN col sum amp vref az az 0 0 gon gon gon gon gon gon gon 0 0 0 0 0 0 vdda 0 gain_array

.control
let starts = vector(3)
let starts[0] = 2e-6
let starts[1] = 10e-6
let starts[2] = 18e-6
* The node between the boost's select and enable switches floats while both are open, and the
* DC operating point fails. We go straight to the transient operating point, because after
* failed gmin and source stepping the sense node and photodiode drift by a few mV/us.
optran 0 0 0 100n 10u 0
tran 10n 26u 0 10n
let k = 0
while k < 3
  let ta = starts[k] + 4.0e-6
  let tb = starts[k] + 5.9e-6
  meas tran sna find v(sn) at=$&ta
  meas tran snb find v(sn) at=$&tb
  meas tran cola find v(col) at=$&ta
  meas tran colb find v(col) at=$&tb
  let dsn = snb - sna
  let dcol = colb - cola
  echo "sn_step_$&k = $&dsn"
  echo "col_step_$&k = $&dcol"
  let k = k + 1
end
.endc
.end
