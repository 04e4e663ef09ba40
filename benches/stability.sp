* column amplifier loop stability in six states: amplifying, amplifying with the input switch open and in reset, at gains 1 and 64
.include benches/reference.spice

* supplies, bias and control levels
vsupply vdda 0 {vdd}
iota ib_ota 0 2u
vaz az 0 0
vazb az_b 0 {vdd}
vazp azp 0 0
vazpb azp_b 0 {vdd}
vref vref 0 {vref_for(63)}
.csparam vref_gain1={vref_for(63)}
.csparam vref_gain64={vref_for(0)}
vselect select 0 {vdd}
vselectb select_b 0 0
viso iso 0 0
visob iso_b 0 {vdd}

* amplifier with the loop probe at its output
* The amplifier's own reset switch sits between its output and its input, inside the subcircuit,
* where the reset loop would bypass the probe. So its gate is held low here, and a second instance
* of the same switch cell, on the far side of the probe, closes the loop in reset. The dummy switch
* keeps its real gate.
xota sum amp_ota 0 az_b ib_ota vdda 0 ota
vprobe amp_ota amp dc 0 ac 0
iprobe 0 amp dc 0 ac 0
xreset amp az sum 0 ota_reset_switch

* code 63 (gain 1, every feedback bank selected) or code 0 (gain 64), set by vselect and vselectb
xarray col sum amp vref az azp azp_b iso iso_b select select select select select select select_b select_b
+ select_b select_b select_b select_b vdda 0 gain_array

* CDS sample capacitor behind its top-plate gate; 1e12 ohm while the sample switches are open
rgate amp sample 3k
xsample sample 0 cap_cmim w=12u l=12u

* The 70 kOhm and 2.1 pF stand for the pixel follower at 1 uA (1/gm at tt) and for the line.
vline line 0 1.4
rline line col 70k
cline col 0 2.1p

* The summing node has no DC path in the circuit, so this resistor holds its level without noise.
* The operating point does not converge through 1e13 ohm alone while the feedback switches are on,
* so the inductor pins sum to amp less vshift at DC and gives way to the resistor above 1 Hz. In
* reset vshift is 0, as the amplifier's own switch ties the two. In the amplifying states it is set
* from a first operating point so that amp sits at vref, where a read starts.
rhold amp sum 1e13 noisy=0
vshift amp amp_shift dc 0
lhold amp_shift sum 1e13

* The gain array's reset-load plate floats while az is low and keeps the reset level, which is
* amp's level here. It is held there the same way, by name inside the array, so the operating
* point has a DC path for it; the hold is open above 1 Hz.
rhold_plate amp xarray.az_plate 1e13 noisy=0
lhold_plate amp xarray.az_plate 1e13

* While iso is open the input capacitor's plate floats at the line's level; held the same way.
rhold_input col xarray.line_in 1e13 noisy=0
lhold_input col xarray.line_in 1e13

.control
* Six states, k = 1 to 6: amplifying at gain 1 and 64, in reset at gain 1 and 64, then amplifying
* with the input switch open at gain 1 and 64. While az is high the output is tied to the summing
* node, the feedback factor is near 1 and the sample switches are open, so the load is lightest.
* While iso is open the input capacitor no longer loads the summing node, so the feedback factor
* rises at every gain.
op
set vdd_set = "$&v(vdda)"
foreach k 1 2 3 4 5 6
  if $k le 2 or $k ge 5
    alter vaz dc = 0
    alter vazb dc = $vdd_set
    alter vazp dc = 0
    alter vazpb dc = $vdd_set
    alter rgate = 3k
    set phase = amplifying
    set amplifying = 1
  else
    alter vaz dc = $vdd_set
    alter vazb dc = 0
    alter vazp dc = $vdd_set
    alter vazpb dc = 0
    alter rgate = 1e12
    set phase = reset
    set amplifying = 0
  end
  if $k ge 5
    alter viso dc = $vdd_set
    alter visob dc = 0
    set phase = "amplifying, input switch open"
  else
    alter viso dc = 0
    alter visob dc = $vdd_set
  end
  if $k eq 1 or $k eq 3 or $k eq 5
    alter vselect dc = $vdd_set
    alter vselectb dc = 0
    alter vref dc = $&vref_gain1
    set gain = 1
  else
    alter vselect dc = 0
    alter vselectb dc = $vdd_set
    alter vref dc = $&vref_gain64
    set gain = 64
  end
  echo "state $k: $phase at gain $gain"
  alter vshift dc = 0
  op
  if $amplifying eq 1
    let shift = v(vref) - v(sum)
    alter vshift dc = $&shift
    op
  end
  let vdd_now = v(vdda)
  let amp_now = v(amp)
  let out_of_range = (amp_now lt 0.3) + (amp_now gt vdd_now - 0.5)
  echo "sum_level_v = $&v(sum)"
  echo "amp_level_v = $&amp_now"
  if out_of_range gt 0
    echo "error: in state $k amp sits at $&amp_now V, outside 0.3 V to VDDA - 0.5 V, so the loop is not measured"
    quit 1
  end

  * voltage injection
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 40 1 1g
  let loop_voltage = -v(amp_ota) / v(amp)
  set voltage_plot = "$curplot"

  * current injection
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 40 1 1g
  let loop_current = -i(vprobe) / (i(vprobe) + 1)

  * Middlebrook's combination of the two injections
  let loop = ({$voltage_plot}.loop_voltage * loop_current - 1) / ({$voltage_plot}.loop_voltage + loop_current + 2)
  let loop_db = db(loop)
  let loop_phase = 180 / pi * cph(loop)
  let ugf_hz = -1
  meas ac ugf_hz when loop_db = 0 fall = 1
  if ugf_hz lt 0
    echo "error: in state $k the loop gain never falls through 0 dB, so there is no phase margin"
    quit 1
  end
  meas ac phase_at_ugf find loop_phase at = ugf_hz
  let phase_margin = 180 + phase_at_ugf
  let ugf_mhz = ugf_hz / 1e6
  meas ac dc_loop_gain_db find loop_db at = 100
  echo "ugf_mhz = $&ugf_mhz"
  * every state is judged: each value printed under this name is held to the row
  echo "phase_margin_deg = $&phase_margin"
end
.endc
.end
