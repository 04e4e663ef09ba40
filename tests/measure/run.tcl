#!/usr/bin/env tclsh
# Tests of the measurement library

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root benches measure]
package require measure 1.0
set cases [file join $root tests cases measure]

set passed 0
set failed 0

# Harness

proc test {name body} {
    if {[catch {apply [list {} $body ::]} message]} {
        puts "FAIL $name: $message"
        incr ::failed
    } else {
        puts "PASS $name"
        incr ::passed
    }
}

proc case {name} {
    return [file join $::cases $name]
}

proc near {actual expected tolerance} {
    if {abs($actual - $expected) > $tolerance * abs($expected)} {
        error "got $actual, expected $expected within [expr {100.0 * $tolerance}]%"
    }
}

proc far {actual expected tolerance} {
    if {abs($actual - $expected) <= $tolerance * abs($expected)} {
        error "got $actual, which should differ from $expected by more than [expr {100.0 * $tolerance}]%"
    }
}

proc same {actual expected} {
    if {$actual ne $expected} {
        error "got \"$actual\", expected \"$expected\""
    }
}

# The message is matched too, so that an unrelated error cannot pass.
proc raises {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        error "no error from {$script}"
    }
    if {![string match $pattern $message]} {
        error "wrong error \"$message\", expected \"$pattern\""
    }
}

# RC noise reference

set boltzmann 1.380649e-23
set pi [expr {acos(-1)}]

proc rc_spectrum {points_per_decade} {
    set resistance 1e5
    set capacitance 1e-12
    set white [expr {4 * $::boltzmann * 300 * $resistance}]
    for {set i 0} {$i <= 10 * $points_per_decade} {incr i} {
        set f [expr {10.0 ** ($i / double($points_per_decade))}]
        lappend freqs $f
        lappend psd [expr {sqrt($white / (1 + (2 * $::pi * $f * $resistance * $capacitance) ** 2))}]
    }
    return [list $freqs $psd]
}

proc ktc {temperature} {
    return [expr {$::boltzmann * $temperature / 1e-12}]
}

# Double-sampled variance of the 100 ns RC
proc cds_variance {ts temperature} {
    return [expr {2 * [ktc $temperature] * (1 - exp(-$ts / 100e-9))}]
}

# Synthetic waveforms

# Flat at start until t0, then an exponential of time constant tau to final
proc exponential {start final t0 tau} {
    for {set i 0} {$i <= 3000} {incr i} {
        set t [expr {$i * 1e-9}]
        lappend times $t
        if {$t < $t0} {
            lappend values $start
        } else {
            lappend values [expr {$final + ($start - $final) * exp(-($t - $t0) / $tau)}]
        }
    }
    return [list $times $values]
}

set pairs_table [dict create \
    time {0 1 2 3} \
    a {1.0 1.5 1.2 1.1} \
    b {0.5 0.6 0.4 0.9} \
    c {0.8 1.4 2.5 1.0}]

# Tables

test table_ngspice_rc_step {
    set table [measure::read_table [case rc_step.txt]]
    same [dict keys $table] {time v(outs) v(outr)}
    same [llength [dict get $table time]] 65

    # The 1 V ramp from 1 to 2 ns into 1 ns and 2 ns RCs, seen at 6 ns
    set times [dict get $table time]
    near [measure::value_at $times [dict get $table v(outs)] 6e-9] [expr {1 - (exp(1) - 1) * exp(-5)}] 1e-3
    near [measure::value_at $times [dict get $table v(outr)] 6e-9] [expr {1 - 2 * (exp(0.5) - 1) * exp(-2.5)}] 1e-3
}

test table_missing_file {
    raises {measure::read_table [case no_such_table.txt]} "*no file*"
}

test table_garbled_number {
    raises {measure::read_table [case table_garbled.txt]} "*line 4*\"2.0000O000e-12\" is not a finite number*"
}

test table_truncated_row {
    raises {measure::read_table [case table_truncated.txt]} "*line 7 has 2 columns, the header has 3"
}

test table_without_header {
    raises {measure::read_table [case table_headless.txt]} "*not a header*"
}

test table_header_only {
    raises {measure::read_table [case table_empty.txt]} "*no data rows"
}

test table_complex_vector {
    raises {measure::read_table [case table_complex.txt]} "*column \"v(outs)\" appears twice*"
}

test table_without_single_scale {
    raises {measure::read_table [case table_unscaled.txt]} "*column \"time\" appears twice*"
}

test table_all_vectors {
    set table [measure::read_table [case table_all_vectors.txt]]
    same [dict keys $table] {frequency inoise_spectrum onoise_r1 onoise_r1_1overf onoise_r1_thermal onoise_spectrum}
    same [llength [dict get $table frequency]] 7
}

test spectra_repeated_generator {
    set table [measure::read_spectra [case spectra_repeated_generator.txt]]
    same [dict keys $table] {frequency onoise_m1 onoise_m1_flicker onoise_spectrum}
    near [lindex [dict get $table onoise_m1_flicker] 0] 5.0e-9 1e-12
    near [lindex [dict get $table onoise_m1_flicker] 1] 1.3e-9 1e-12
    raises {measure::read_table [case spectra_repeated_generator.txt]} "*\"onoise_m1_flicker\" appears twice*"
}

test table_repeated_scale_differs {
    raises {measure::read_table [case table_scale_differs.txt]} "*line 3*second \"frequency\" column differs*"
}

# Logs

test log_ngspice_rc_step {
    set figures [measure::read_log [case rc_step.log] {tcross vend onoise_total}]
    same [dict keys $figures] {tcross vend onoise_total}
    near [dict get $figures tcross] 2.238802e-9 1e-9
    near [dict get $figures vend] 0.999793 1e-9
    near [dict get $figures onoise_total] 6.408893e-05 1e-9
}

test log_prints_that_agree {
    set figures [measure::read_log [case figures.log] {CG_UV_PER_E power_uw}]
    near [dict get $figures CG_UV_PER_E] 132.5 1e-12
    near [dict get $figures power_uw] 73.1 1e-12
}

test log_missing_file {
    raises {measure::read_log [case no_such.log] {tcross}} "*no file*"
}

test log_missing_name {
    raises {measure::read_log [case rc_step.log] {tcross offset_mv}} "*offset_mv is not in the log"
}

test log_failed_meas {
    raises {measure::read_log [case rc_step.log] {tcross nothere}} "*meas nothere failed on line *"
}

test log_failed_value {
    raises {measure::read_log [case figures.log] {read_time_us}} "*read_time_us: \"failed\" is not a finite number*"
}

test log_nan {
    raises {measure::read_log [case figures.log] {ratio}} "*ratio: \"nan\" is not a finite number*"
}

test log_complex_value {
    raises {measure::read_log [case figures.log] {gain_error_pct}} "*gain_error_pct: \"0.000000e+00,1.000000e+00\" is not*"
}

test log_empty_value {
    raises {measure::read_log [case figures.log] {sf_stress_v}} "*sf_stress_v: \"\" is not a finite number*"
}

test log_printed_twice {
    raises {measure::read_log [case figures.log] {offset_mv}} "*offset_mv is 0.41 on line 6 but 0.52 on line 7"
}

test log_no_names {
    raises {measure::read_log [case rc_step.log] {}} "*no names requested"
}

# Interpolation

test value_at_linear {
    set times {0 1 2 4}
    set values {0 10 -10 -30}
    near [measure::value_at $times $values 0.25] 2.5 1e-12
    near [measure::value_at $times $values 3] -20 1e-12
    near [measure::value_at $times $values 4] -30 1e-12
    near [measure::value_at $times $values 1] 10 1e-12
}

test value_at_outside {
    raises {measure::value_at {0 1 2} {0 1 2} -0.1} "*outside the data*"
    raises {measure::value_at {0 1 2} {0 1 2} 2.1} "*outside the data*"
}

test value_at_bad_input {
    raises {measure::value_at {0 1 2} {0 1} 0.5} "*3 times but 2 values"
    raises {measure::value_at {0 2 1} {0 1 2} 0.5} "*times decrease*"
    raises {measure::value_at {0 1 2} {0 1.o 2} 0.5} "*\"1.o\" is not a finite number*"
    raises {measure::value_at {} {} 0.5} "*no data"
}

# Settling

test settle_rising_exponential {
    lassign [exponential 0.7 1.2 1e-6 100e-9] times values
    near [measure::settle_time $times $values 0 1e-3] [expr {1e-6 + 100e-9 * log(0.5 / 1e-3)}] 3e-4
}

test settle_falling_exponential {
    lassign [exponential 2.0 1.5 1e-6 100e-9] times values
    near [measure::settle_time $times $values 0.5e-6 2e-3] [expr {1e-6 + 100e-9 * log(0.5 / 2e-3)}] 3e-4
}

test settle_last_exit_after_glitch {
    set times {0 1 2 3 4 5 6 7 8}
    set values {0 0.5 1 1 1 1.2 1 1 1}
    near [measure::settle_time $times $values 0 0.05] 5.75 1e-12
    near [measure::settle_time $times $values 5.5 0.05] 5.75 1e-12
    near [measure::settle_time $times $values 7 0.05] 7 1e-12
}

test settle_bad_input {
    raises {measure::settle_time {0 1 2} {0 1 1} 3 0.1} "*outside the data*"
    raises {measure::settle_time {0 1 2} {0 1 1} 0 0} "*not positive"
    raises {measure::settle_time {0 1 2} {0 1 1} 0 -0.1} "*not positive"
}

# Terminal pairs

test worst_pair_larger_first {
    set worst [measure::worst_pair $::pairs_table {{ab a b}}]
    same [lindex $worst 0] ab
    near [lindex $worst 1] 0.9 1e-9
    near [lindex $worst 2] 1 1e-12
}

test worst_pair_larger_second {
    set worst [measure::worst_pair $::pairs_table {{ba b a}}]
    same [lindex $worst 0] ba
    near [lindex $worst 1] 0.9 1e-9
    near [lindex $worst 2] 1 1e-12
}

test worst_pair_negative_difference {
    set worst [measure::worst_pair $::pairs_table {{ab a b} {ac a c}}]
    same [lindex $worst 0] ac
    near [lindex $worst 1] 1.3 1e-9
    near [lindex $worst 2] 2 1e-12
}

test worst_pair_missing_node {
    raises {measure::worst_pair $::pairs_table {{ab a b} {ad a d}}} "*ad: no column d in the table"
}

# Reads

test dark_subtract_pedestal {
    set signals [measure::dark_subtract {0 0.300 100 0.312 1000 0.420}]
    same [dict keys $signals] {100 1000}
    near [dict get $signals 100] 0.012 1e-9
    near [dict get $signals 1000] 0.120 1e-9
}

test ratio_pedestal {
    near [measure::ratio {0 0.300 100 0.312 1000 0.420} 1000 100] 10.0 1e-9
    near [measure::ratio {1000 0.420 100 0.312 0 0.300} 1000 100] 10.0 1e-9
    near [measure::ratio {0 0.300 100 0.312 1000 0.420} 100 1000] 0.1 1e-9
}

test ratio_falling_output {
    near [measure::ratio {1000 1.380 0 1.500 100 1.488} 1000 100] 10.0 1e-9
}

test dark_missing_zero_read {
    raises {measure::dark_subtract {100 0.312 1000 0.420}} "*no read at 0 e-"
    raises {measure::ratio {100 0.312 1000 0.420} 1000 100} "*no read at 0 e-"
}

test dark_only_zero_read {
    raises {measure::dark_subtract {0 0.300}} "*no signal read"
}

test dark_twice_same_charge {
    raises {measure::dark_subtract {0 0.300 0.0 0.301 100 0.312}} "*two reads at 0.0 e-*"
}

test ratio_missing_read {
    raises {measure::ratio {0 0.300 100 0.312 1000 0.420} 500 100} "*no signal read at 500 e-"
}

test ratio_no_low_signal {
    raises {measure::ratio {0 0.300 100 0.300 1000 0.420} 1000 100} "*100 e- has no signal"
}

test conversion_gain_both_directions {
    near [measure::conversion_gain 0.300 0.420 1000] 120.0 1e-9
    near [measure::conversion_gain 2.000 1.850 1000] 150.0 1e-9
}

test conversion_gain_bad_electrons {
    raises {measure::conversion_gain 0.3 0.42 0} "*electrons 0.0 is not positive"
    raises {measure::conversion_gain 0.3 0.42 -100} "*not positive"
    raises {measure::conversion_gain 0.3 0.4x2 100} "*\"0.4x2\" is not a finite number*"
}

# Noise

test integrate_psd_rc {
    lassign [rc_spectrum 20] freqs psd
    near [expr {[measure::integrate_psd $freqs $psd] ** 2}] [ktc 300] 0.01
}

test cds_rc_long_interval {
    lassign [rc_spectrum 20] freqs psd
    near [expr {[measure::cds_noise $freqs $psd 2.5e-6] ** 2}] [cds_variance 2.5e-6 300] 0.01
}

test cds_rc_short_interval {
    lassign [rc_spectrum 20] freqs psd
    near [expr {[measure::cds_noise $freqs $psd 50e-9] ** 2}] [cds_variance 50e-9 300] 0.01
}

test cds_rc_interval_off_by_two {
    lassign [rc_spectrum 20] freqs psd
    far [expr {[measure::cds_noise $freqs $psd 25e-9] ** 2}] [cds_variance 50e-9 300] 0.1
    far [expr {[measure::cds_noise $freqs $psd 100e-9] ** 2}] [cds_variance 50e-9 300] 0.1
}

# At 5 points a decade the weight swings many times between two points above 1/ts
test cds_rc_coarse_grid {
    lassign [rc_spectrum 5] freqs psd
    near [expr {[measure::cds_noise $freqs $psd 2.5e-6] ** 2}] [cds_variance 2.5e-6 300] 0.02
    near [expr {[measure::cds_noise $freqs $psd 50e-9] ** 2}] [cds_variance 50e-9 300] 0.02
}

# White noise from 1 MHz to 1 GHz with ts = 1 us puts both points on zeros of
# the weight, so a weight sampled at the points would give nothing.
test cds_weight_between_points {
    near [expr {[measure::cds_noise {1e6 1e9} {1e-8 1e-8} 1e-6] ** 2}] [expr {2 * 1e-16 * (1e9 - 1e6)}] 1e-6
}

test noise_ngspice_rc {
    set spectrum [measure::read_table [case rc_noise.txt]]
    set freqs [dict get $spectrum frequency]
    set psd [dict get $spectrum onoise_spectrum]
    set total [dict get [measure::read_log [case rc_step.log] {onoise_total}] onoise_total]
    near [measure::integrate_psd $freqs $psd] $total 1e-4
    near [expr {[measure::integrate_psd $freqs $psd] ** 2}] [ktc 300.15] 0.02
    near [expr {[measure::cds_noise $freqs $psd 50e-9] ** 2}] [cds_variance 50e-9 300.15] 0.02
}

test noise_bad_input {
    raises {measure::cds_noise {1 10 5} {1e-8 1e-8 1e-8} 1e-6} "*positive and ascending*"
    raises {measure::cds_noise {0 10 100} {1e-8 1e-8 1e-8} 1e-6} "*positive and ascending*"
    raises {measure::cds_noise {1 10 100} {1e-8 -1e-8 1e-8} 1e-6} "*negative density*"
    raises {measure::cds_noise {1 10 100} {1e-8 1e-8} 1e-6} "*3 frequencies but 2 densities"
    raises {measure::cds_noise {1 10 100} {1e-8 1e-8 1e-8} 0} "*ts 0.0 is not positive"
    raises {measure::integrate_psd {1 10 100} {1e-8 nan 1e-8}} "*\"nan\" is not a finite number*"
}

# Statistics

test stats_known {
    set result [measure::stats {1 2 3 4}]
    near [dict get $result mean] 2.5 1e-12
    near [dict get $result sigma] [expr {sqrt(5.0 / 3)}] 1e-12
    near [dict get $result min] 1 1e-12
    near [dict get $result max] 4 1e-12
}

test stats_bad_input {
    raises {measure::stats {1.5}} "*at least two values*"
    raises {measure::stats {}} "*no data"
    raises {measure::stats {1 Inf}} "*\"Inf\" is not a finite number*"
}

# Netlist flattening

package require netlist 1.0

proc netlist_case {name} {
    return [file join $::root tests cases netlist $name]
}

test netlist_flatten_two_levels {
    set subckts [netlist::read_subckts [list [netlist_case two_level.spice]]]
    set leaves [netlist::flatten $subckts outer x {p q 0}]
    same [llength $leaves] 6
    same [lindex $leaves 0] {x.xi1.xm1 sg13_hv_nmos {p x.mid 0 0}}
    same [lindex $leaves 1] {x.xi1.xm2 sg13_hv_pmos {p x.mid x.mid 0}}
    same [lindex $leaves 2] {x.xi1.xc1 cap_cmim {p 0}}
    same [lindex $leaves 3] {x.xi2.xm1 sg13_hv_nmos {x.mid q 0 0}}
}

test netlist_pairs_skip_shorted_terminals {
    set subckts [netlist::read_subckts [list [netlist_case two_level.spice]]]
    set pairs [netlist::mos_pairs [netlist::flatten $subckts outer x {p q 0}] {sg13_hv_nmos sg13_hv_pmos}]
    same [llength $pairs] 20
    same [lindex $pairs 0] {{x.xi1.xm1 dg} p x.mid}
    same [lsearch -all -inline -index 0 $pairs {x.xi1.xm2 gs}] {}
    same [lsearch -inline -index 0 $pairs {x.xi2.xm2 sb}] {{x.xi2.xm2 sb} q 0}
}

test netlist_flat_below_prefix {
    same [netlist::flat_below {x.xc.xa.n x.xc.top x.other.n 0} x.xc.] {x.xc.xa_n x.xc.top x.other.n 0}
    same [netlist::flat_below {x.xc.xa.xb.n} x.xc.] {x.xc.xa_xb_n}
    same [netlist::flat_below {} x.xc.] {}
}

test netlist_instance_of {
    set subckts [netlist::read_subckts [list [netlist_case two_level.spice]]]
    same [netlist::instance_of $subckts inner cap_cmim] xc1
    raises {netlist::instance_of $subckts outer inner} "*has 2 instances of inner, not one"
    raises {netlist::instance_of $subckts inner outer} "*has 0 instances of outer, not one"
    raises {netlist::instance_of $subckts missing inner} "*no subcircuit missing"
}

test netlist_bad_input {
    raises {netlist::read_subckts [list [netlist_case no_such.spice]]} "*no file*"
    raises {netlist::read_subckts [list [netlist_case unterminated.spice]]} "*ends inside .subckt open"
    set subckts [netlist::read_subckts [list [netlist_case two_level.spice]]]
    raises {netlist::flatten $subckts missing x {a b}} "*no subcircuit missing"
    raises {netlist::flatten $subckts outer x {p q}} "*connects 2 nets to outer, which has 3 ports"
    set short [netlist::read_subckts [list [netlist_case three_terminals.spice]]]
    raises {netlist::mos_pairs [netlist::flatten $short short x {a b 0}] sg13_hv_nmos} "*has 3 terminals, not 4"
}

# Pre-layout geometry

source [file join $root benches measure pre_layout.tcl]

test pre_layout_every_device {
    set text "X1 d g s b sg13_hv_nmos w=1u l=0.45u pre_layout=0\nX2 d g s b sg13_lv_pmos w=0.3u PRE_LAYOUT = 0 l=0.13u\nX3 a b cap_cmim w=6u l=6u\n"
    same [pre_layout::whole_model $text] "X1 d g s b sg13_hv_nmos w=1u l=0.45u pre_layout=1\nX2 d g s b sg13_lv_pmos w=0.3u pre_layout=1 l=0.13u\nX3 a b cap_cmim w=6u l=6u\n"
}

test pre_layout_none_in_netlist {
    raises {pre_layout::whole_model "X1 d g s b sg13_hv_nmos w=1u l=0.45u\n"} "*holds no pre_layout=0"
    raises {pre_layout::whole_model "X1 d g s b sg13_hv_nmos w=1u l=0.45u pre_layout=1\n"} "*holds no pre_layout=0"
    raises {pre_layout::whole_model ""} "*holds no pre_layout=0"
}

test pre_layout_other_value_left {
    raises {pre_layout::whole_model "X1 d g s b sg13_hv_nmos pre_layout=0\nX2 d g s b sg13_hv_nmos pre_layout=0.0\n"} "*1 with pre_layout=0.0"
}

test pre_layout_deck_drops_cells {
    set folder [file join [pwd] build tests pre_layout]
    file mkdir $folder
    pre_layout::write_file [file join $folder core.spice] ".subckt core a b\nR1 a b 1k\n.ends core\n"
    pre_layout::write_file [file join $folder drive.spice] ".subckt drive a\nA1 \[a\] \[b\] image\n.model image d_cosim sim_args=\[\"\$ROOT/image.vvp\"\]\n.ends drive\n"
    pre_layout::write_file [file join $folder both.spice] ".subckt core a b\n.ends core\n.subckt other a\n.ends other\n"
    set body ".include core.spice\n.include \"drive.spice\"\n.lib models.lib tt\nX1 n1 n2 core"
    same [pre_layout::expand $body $folder {core}] [list ".subckt drive a" "A1 \[a\] \[b\] image" ".model image d_cosim sim_args=\[\"$folder/image.vvp\"\]" ".ends drive" "" "X1 n1 n2 core"]
    raises {pre_layout::expand ".include both.spice" $folder {core}} "*defines cells of the netlist (core) next to other subcircuits"
    raises {pre_layout::expand ".include missing.spice" $folder {core}} "*no file*"
}

test pre_layout_image_links {
    set folder [file join [pwd] build tests pre_layout.dotted]
    file mkdir $folder
    pre_layout::write_file [file join $folder first.vvp] ""
    pre_layout::write_file [file join $folder second.vvp] ""
    set text ".model a d_cosim simulation=\"ivlng\" sim_args=\[\"$folder/first.vvp\"\] delay=2.5n\n.model b d_cosim sim_args = \[ \"$folder/second.vvp\"\]\nR1 a b 1k"
    lassign [pre_layout::image_links $text] deck links
    same $deck ".model a d_cosim simulation=\"ivlng\" sim_args=\[\"./cosim_image_0\"\] delay=2.5n\n.model b d_cosim sim_args = \[ \"./cosim_image_1\"\]\nR1 a b 1k"
    same $links [list cosim_image_0 $folder/first.vvp cosim_image_1 $folder/second.vvp]
    same [pre_layout::image_links "R1 a b 1k"] [list "R1 a b 1k" {}]
    raises {pre_layout::image_links "sim_args=\[\"$folder/missing.vvp\"\]"} "no co-simulation image *missing.vvp"
}

# Bench post steps, run as signoff runs them

proc post {script folder} {
    set command [list env SIGNOFF_DIR=$folder tclsh [file join $::root benches measure $script]]
    set status [catch {exec {*}$command 2>@1} output]
    return [list $status $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

# Each figure's value and tolerance in a post's output
proc figures_near {output expected} {
    foreach {name value tolerance} $expected {
        near [figure $output $name] $value $tolerance
    }
}

test post_gain64_known_gain {
    lassign [post gain64_post.tcl [file join $::root tests cases posts gain64]] status output
    same $status 0
    figures_near $output {
        closed_loop_gain_small 62.72 1e-4  gain_error_small_pct -2.0 1e-3
        closed_loop_gain_large 63.36 1e-4  gain_error_large_pct -1.0 1e-3
        closed_loop_gain 62.72 1e-4        gain_error_pct -2.0 1e-3
    }
}

test post_gain64_worse_read_judged {
    lassign [post gain64_post.tcl [file join $::root tests cases posts gain64_large_worse]] status output
    same $status 0
    figures_near $output {
        gain_error_small_pct 1.0 1e-3  gain_error_large_pct -4.0 1e-3
        closed_loop_gain 61.44 1e-4    gain_error_pct -4.0 1e-3
    }
}

test post_gain64_needs_both_reads {
    lassign [post gain64_post.tcl [file join $::root tests cases posts gain64_one_read]] status output
    if {$status == 0} {
        error "gain64_post exited 0 without the 50 e- read: $output"
    }
}

test post_cg_known_gain {
    lassign [post cg_post.tcl [file join $::root tests cases posts cg]] status output
    same $status 0
    near [figure $output cg_uv_per_e] 95.0 1e-4
    near [figure $output cg_sn_uv_per_e] 103.0 1e-4
    near [figure $output transfer_error_pct] [expr {(103.0 / 104.4 - 1) * 100}] 1e-3
}

# A noise run folder: the RC spectrum and a log whose last lines are given
proc noise_run {name efficiency_lines} {
    set folder [file join [pwd] build tests posts $name]
    file mkdir $folder
    lassign [rc_spectrum 20] freqs psd
    set channel [open [file join $folder noise_spectra.txt] w]
    puts $channel "frequency frequency onoise_r1 onoise_r1_thermal onoise_spectrum"
    foreach f $freqs p $psd {
        puts $channel "$f $f $p $p $p"
    }
    close $channel
    set channel [open [file join $folder run.log] w]
    puts $channel "out_uv_per_e = 50.0"
    puts $channel "sn_current_fa = 200.0"
    foreach line $efficiency_lines {
        puts $channel $line
    }
    close $channel
    return $folder
}

test post_noise_known_answer {
    lassign [post noise_post.tcl [noise_run noise {"transfer_efficiency = 0.8"}]] status output
    same $status 0
    set sn_electrons [expr {sqrt([cds_variance 2.5e-6 300.0]) / 50e-6}]
    near [figure $output read_noise_sn_e] $sn_electrons 0.01
    near [figure $output read_noise_e] [expr {$sn_electrons / 0.8}] 0.01
    near [figure $output device_sum_e] [expr {$sn_electrons / 0.8}] 0.01
    near [figure $output transfer_efficiency] 0.8 1e-6
    near [figure $output follower_gate_current_fa] 200.0 1e-6
}

test post_noise_efficiency_unread {
    foreach {name lines pattern} {
        noise_efficiency_missing {} "*transfer_efficiency is not in the log*"
        noise_efficiency_garbled {"transfer_efficiency = 0.8l2"} "*\"0.8l2\" is not a finite number*"
        noise_efficiency_empty {"transfer_efficiency = "} "*\"\" is not a finite number*"
    } {
        lassign [post noise_post.tcl [noise_run $name $lines]] status output
        same $status 1
        if {![string match $pattern $output]} {
            error "$name: wrong error \"$output\""
        }
    }
}

test post_noise_efficiency_out_of_range {
    foreach {name efficiency} {noise_efficiency_zero 0 noise_efficiency_negative -0.81 noise_efficiency_high 1.25} {
        lassign [post noise_post.tcl [noise_run $name [list "transfer_efficiency = $efficiency"]]] status output
        same $status 1
        if {![string match "*transfer_efficiency * is outside 0 to 1.2*" $output]} {
            error "$name: wrong error \"$output\""
        }
    }
}

test post_missing_input_fails {
    set empty [file join [pwd] build tests posts empty]
    file mkdir $empty
    foreach script {read_post.tcl cg_post.tcl gain64_post.tcl noise_post.tcl} {
        lassign [post $script $empty] status output
        if {$status == 0} {
            error "$script exited 0 on an empty run folder"
        }
        if {[catch {exec tclsh [file join $::root benches measure $script] 2>@1}] == 0} {
            error "$script exited 0 without SIGNOFF_DIR"
        }
    }
}

# Parallel runs of the record generators

package require runs 1.0

proc ReadFile {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

test runs_pool_outputs_and_logs {
    set folder [file join [pwd] build tests runs]
    file delete -force $folder
    set jobs [list \
        [list first [list sh -c "sleep 0.3; echo one"]] \
        [list second [list sh -c "echo two; exit 3"]] \
        [list kept {} "text kept"] \
        [list third [list sh -c "echo three >&2"]]]
    set results [runs::pool $jobs 2 $folder]
    same [lsort [dict keys $results]] {first kept second third}
    same [string trim [dict get $results first output]] one
    same [string trim [dict get $results second output]] two
    same [dict get $results kept output] "text kept"
    same [string trim [dict get $results third output]] three
    same [string trim [ReadFile [file join $folder first.log]]] one
    same [ReadFile [file join $folder kept.log]] "text kept"
    if {[dict get $results first minutes] < 0} {
        error "negative run time"
    }
}

test runs_pool_unstartable_command {
    set folder [file join [pwd] build tests runs_bad]
    set results [runs::pool [list [list missing [list /no/such/tool x]]] 1 $folder]
    if {![string match "cannot start /no/such/tool*" [dict get $results missing output]]} {
        error "got \"[dict get $results missing output]\""
    }
}

test runs_pool_bad_input {
    set folder [file join [pwd] build tests runs_bad]
    raises {runs::pool [list [list a {sh -c true}]] 0 $folder} "*positive integer*"
    raises {runs::pool [list [list a {sh -c true}] [list a {sh -c true}]] 1 $folder} "*unique*"
    raises {runs::pool [list [list "" {sh -c true}]] 1 $folder} "*unique*"
}

test runs_table {
    same [runs::table {a b} {{1 2} {3 4}}] "| a | b |\n|---|---|\n| 1 | 2 |\n| 3 | 4 |"
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
