dunlin column: amplifier output range, open-loop gain against the output level
.include cells/ota.spice

* supplies and bias
Vdda vdda 0 {vdd}
Iota ib_ota 0 2u
Vaz az 0 0
Vazb az_b 0 {vdd}

* The output is stepped by vset. The source on sum follows amp with a gain of 1, which closes a
* DC loop of about 70 dB around the open amplifier, so amp tracks vset within a few mV and the
* gain is taken from the two nodes' slopes.
Vset vset 0 1
Bsum sum 0 v = 0.78 + v(amp) - v(vset)
XAMP sum amp az az_b ib_ota vdda 0 ota
.nodeset v(amp)=0.8 v(sum)=0.78
.csparam vtop={vdd - 0.1}

.control
dc Vset 0.1 $&vtop 2m
let gain = -deriv(v(amp)) / deriv(v(sum))
let gain_db = db(gain)
meas dc bottom_76db_v find v(amp) when gain_db=76 rise=1
meas dc top_76db_v find v(amp) when gain_db=76 fall=last
meas dc bottom_66db_v find v(amp) when gain_db=66 rise=1
meas dc top_66db_v find v(amp) when gain_db=66 fall=last
echo "bottom_76db_v = $&bottom_76db_v"
echo "top_76db_v = $&top_76db_v"
echo "bottom_66db_v = $&bottom_66db_v"
echo "top_66db_v = $&top_66db_v"

* input device's own level, where the reset switch alone would leave amp
let self_difference = v(amp) - v(sum)
meas dc self_reset_v find v(amp) when self_difference=0
echo "self_reset_v = $&self_reset_v"
.endc
.end
