# Measurements on ngspice tables and logs for the column benches

package require Tcl 8.6
package provide measure 1.0

namespace eval measure {
    # A log value printed twice agrees with itself within this, because echo
    # prints six significant digits and print or meas print seven.
    variable print_agreement 1e-5

    # Largest step in ln(f) over which cds_noise takes psd^2 as linear
    variable noise_step 0.01
}

# Input checks

proc measure::Number {text where} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "$where: \"$text\" is not a finite number"
    }
    set value [expr {double($text)}]
    if {abs($value) > 1.7976931348623157e308} {
        error "$where: \"$text\" is not a finite number"
    }
    return $value
}

proc measure::Numbers {values where} {
    if {[catch {llength $values} count] || $count == 0} {
        error "$where: no data"
    }
    set result {}
    foreach value $values {
        lappend result [Number $value $where]
    }
    return $result
}

# Checked scale and values, scale non-decreasing
proc measure::Series {times values where} {
    set times [Numbers $times "$where: times"]
    set values [Numbers $values "$where: values"]
    if {[llength $times] != [llength $values]} {
        error "$where: [llength $times] times but [llength $values] values"
    }
    if {[llength $times] < 2} {
        error "$where: at least two points are needed"
    }
    set previous [lindex $times 0]
    foreach t [lrange $times 1 end] {
        if {$t < $previous} {
            error "$where: times decrease at $t"
        }
        set previous $t
    }
    return [list $times $values]
}

proc measure::ReadLines {path where} {
    if {![file isfile $path]} {
        error "$where: no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [split [string map [list \r ""] $text] \n]
}

# Tables and logs

# wrdata table (wr_vecnames, wr_singlescale) as a dict of columns, scale first
proc measure::read_table {path} {
    return [ReadColumns $path read_table 0]
}

# A .noise spectra table: as read_table, but generators that ngspice writes
# under one name (a device's two flicker sources, say) are added in power
proc measure::read_spectra {path} {
    return [ReadColumns $path read_spectra 1]
}

proc measure::ReadColumns {path caller merge} {
    set where "$caller: $path"
    set lines [ReadLines $path $where]

    set index 0
    while {$index < [llength $lines] && [string trim [lindex $lines $index]] eq ""} {
        incr index
    }
    if {$index == [llength $lines]} {
        error "$where: empty file"
    }
    set names [regexp -all -inline {\S+} [lindex $lines $index]]
    foreach name $names {
        if {![catch {Number $name ""}]} {
            error "$where: line [expr {$index + 1}] is data, not a header of vector names (wr_vecnames unset)"
        }
    }

    # A complex vector gets two columns of the same name, and without
    # wr_singlescale every vector repeats the scale. We read neither.
    # "wrdata all" writes the scale once more as a plain vector, which
    # is dropped where it equals the scale in every row.
    set scale [lindex $names 0]
    set repeats {}
    set merged {}
    set columns [dict create]
    set position 0
    foreach name $names {
        if {$position > 0 && $name eq $scale && [llength $repeats] == 0} {
            lappend repeats $position
        } elseif {[dict exists $columns $name]} {
            if {!$merge || $name eq $scale} {
                error "$where: column \"$name\" appears twice (a complex vector, or wr_singlescale unset)"
            }
            lappend merged $position
        } else {
            dict set columns $name {}
        }
        incr position
    }

    set rows 0
    set ended 0
    foreach line [lrange $lines [expr {$index + 1}] end] {
        incr index
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            set ended 1
            continue
        }
        if {$ended} {
            error "$where: data continues after a blank line at line [expr {$index + 1}] (a sweep of several blocks)"
        }
        if {[llength $fields] != [llength $names]} {
            error "$where: line [expr {$index + 1}] has [llength $fields] columns, the header has [llength $names]"
        }
        set position 0
        foreach name $names field $fields {
            set value [Number $field "$where: line [expr {$index + 1}]"]
            if {$position in $repeats} {
                if {$value != [lindex [dict get $columns $scale] end]} {
                    error "$where: line [expr {$index + 1}]: the second \"$scale\" column differs from the scale"
                }
            } elseif {$position in $merged} {
                set column [dict get $columns $name]
                lset column end [expr {hypot([lindex $column end], $value)}]
                dict set columns $name $column
            } else {
                dict lappend columns $name $value
            }
            incr position
        }
        incr rows
    }
    if {$rows == 0} {
        error "$where: no data rows"
    }
    return $columns
}

# Requested "name = value" figures from an ngspice log. Names match without
# regard to case because ngspice lowercases meas names.
proc measure::read_log {path names} {
    variable print_agreement
    set where "read_log: $path"
    if {[catch {llength $names} count] || $count == 0} {
        error "read_log: no names requested"
    }
    set lines [ReadLines $path $where]

    set printed [dict create]
    set failed [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {[regexp -nocase {^\s*\.?meas(ure)?\s+\S+\s+(\S+)\s.*failed!?\s*$} $line -> - name]} {
            dict set failed [string tolower $name] $number
        } elseif {[regexp {^\s*([^\s=]+)\s*=\s*(\S*)} $line -> name value]} {
            dict lappend printed [string tolower $name] [list $number $value]
        }
    }

    set result [dict create]
    foreach name $names {
        set key [string tolower $name]

        # A failed meas keeps the value of an earlier run, so any value
        # printed for it cannot be trusted.
        if {[dict exists $failed $key]} {
            error "$where: meas $name failed on line [dict get $failed $key]"
        }
        if {![dict exists $printed $key]} {
            error "$where: $name is not in the log"
        }

        set first {}
        foreach entry [dict get $printed $key] {
            lassign $entry line text
            set value [Number $text "$where: line $line: $name"]
            if {$first eq ""} {
                set first $value
                set first_line $line
            } elseif {abs($value - $first) > $print_agreement * max(abs($value), abs($first))} {
                error "$where: $name is $first on line $first_line but $value on line $line"
            }
        }
        dict set result $name $first
    }
    return $result
}

# Waveforms

proc measure::value_at {times values t} {
    lassign [Series $times $values value_at] times values
    set t [Number $t "value_at: t"]
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$t < $first || $t > $last} {
        error "value_at: $t is outside the data, $first to $last"
    }

    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] < $t} {
            set low $middle
        } else {
            set high $middle
        }
    }

    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# First time from t_from on that stays within tolerance of the last value
proc measure::settle_time {times values t_from tolerance} {
    lassign [Series $times $values settle_time] times values
    set t_from [Number $t_from "settle_time: t_from"]
    set tolerance [Number $tolerance "settle_time: tolerance"]
    if {$tolerance <= 0} {
        error "settle_time: tolerance $tolerance is not positive"
    }
    set start [value_at $times $values $t_from]
    set final [lindex $values end]

    # Points from t_from on
    set point_times [list $t_from]
    set deviations [list [expr {$start - $final}]]
    foreach t $times v $values {
        if {$t > $t_from} {
            lappend point_times $t
            lappend deviations [expr {$v - $final}]
        }
    }

    # Last excursion outside the band
    set k [expr {[llength $deviations] - 1}]
    while {$k >= 0 && abs([lindex $deviations $k]) <= $tolerance} {
        incr k -1
    }
    if {$k < 0} {
        return $t_from
    }

    set d0 [lindex $deviations $k]
    set d1 [lindex $deviations $k+1]
    set t0 [lindex $point_times $k]
    set t1 [lindex $point_times $k+1]
    set edge [expr {$d0 > 0 ? $tolerance : -$tolerance}]
    return [expr {$t0 + ($edge - $d0) / ($d1 - $d0) * ($t1 - $t0)}]
}

# Label, magnitude and scale value of the largest |v(a) - v(b)|
proc measure::worst_pair {table pairs} {
    if {[catch {dict size $table} size] || $size == 0} {
        error "worst_pair: the table is not a dict of columns"
    }
    if {[catch {llength $pairs} count] || $count == 0} {
        error "worst_pair: no pairs"
    }
    set scale_name [lindex [dict keys $table] 0]
    set scale [Numbers [dict get $table $scale_name] "worst_pair: $scale_name"]

    set worst {}
    foreach pair $pairs {
        if {[llength $pair] != 3} {
            error "worst_pair: \"$pair\" is not {label node_a node_b}"
        }
        lassign $pair label node_a node_b
        foreach node [list $node_a $node_b] {
            if {![dict exists $table $node]} {
                error "worst_pair: $label: no column $node in the table"
            }
        }
        set values_a [Numbers [dict get $table $node_a] "worst_pair: $node_a"]
        set values_b [Numbers [dict get $table $node_b] "worst_pair: $node_b"]
        if {[llength $values_a] != [llength $scale] || [llength $values_b] != [llength $scale]} {
            error "worst_pair: $label: columns differ in length from $scale_name"
        }

        foreach t $scale a $values_a b $values_b {
            set difference [expr {abs($a - $b)}]
            if {$worst eq "" || $difference > [lindex $worst 1]} {
                set worst [list $label $difference $t]
            }
        }
    }
    return $worst
}

# Reads

# Checked reads as a list of {electrons key output}, sorted by electrons
proc measure::Reads {reads where} {
    if {[catch {dict size $reads} size] || $size == 0} {
        error "$where: no reads"
    }
    set entries {}
    set seen [dict create]
    dict for {key output} $reads {
        set electrons [Number $key "$where: electrons"]
        if {$electrons < 0} {
            error "$where: negative electron count $key"
        }
        if {[dict exists $seen $electrons]} {
            error "$where: two reads at $electrons e- ([dict get $seen $electrons] and $key)"
        }
        dict set seen $electrons $key
        lappend entries [list $electrons $key [Number $output "$where: read at $key e-"]]
    }
    return [lsort -real -index 0 $entries]
}

# Reads less the 0 e- read, which is left out
proc measure::dark_subtract {reads} {
    set entries [Reads $reads dark_subtract]
    if {[lindex $entries 0 0] != 0} {
        error "dark_subtract: no read at 0 e-"
    }
    if {[llength $entries] < 2} {
        error "dark_subtract: only the 0 e- read, no signal read"
    }

    set dark [lindex $entries 0 2]
    set result [dict create]
    foreach entry [lrange $entries 1 end] {
        lassign $entry electrons key output
        dict set result $key [expr {$output - $dark}]
    }
    return $result
}

proc measure::ratio {reads hi lo} {
    set signals [dark_subtract $reads]
    set high [Signal $signals $hi]
    set low [Signal $signals $lo]
    if {$low == 0} {
        error "ratio: the read at $lo e- has no signal"
    }
    return [expr {$high / $low}]
}

proc measure::Signal {signals electrons} {
    set wanted [Number $electrons "ratio: electrons"]
    dict for {key signal} $signals {
        if {double($key) == $wanted} {
            return $signal
        }
    }
    error "ratio: no signal read at $electrons e-"
}

# Microvolts per electron from the magnitude of the change from dark. The
# sense node falls with signal and the amplifier output rises, and both give
# a positive gain.
proc measure::conversion_gain {dark signal electrons} {
    set dark [Number $dark "conversion_gain: dark"]
    set signal [Number $signal "conversion_gain: signal"]
    set electrons [Number $electrons "conversion_gain: electrons"]
    if {$electrons <= 0} {
        error "conversion_gain: electrons $electrons is not positive"
    }
    return [expr {1e6 * abs($signal - $dark) / $electrons}]
}

# Noise

proc measure::Spectrum {freqs psd where} {
    set freqs [Numbers $freqs "$where: freqs"]
    set psd [Numbers $psd "$where: psd"]
    if {[llength $freqs] != [llength $psd]} {
        error "$where: [llength $freqs] frequencies but [llength $psd] densities"
    }
    if {[llength $freqs] < 2} {
        error "$where: at least two frequencies are needed"
    }
    set previous 0
    foreach f $freqs density $psd {
        if {$f <= $previous} {
            error "$where: frequencies must be positive and ascending, $f follows $previous"
        }
        if {$density < 0} {
            error "$where: negative density $density at $f Hz"
        }
        set previous $f
    }
    return [list $freqs $psd]
}

proc measure::LogMean {a b} {
    if {$a == $b} {
        return $a
    }
    set r [expr {$b / $a}]
    if {abs($r - 1) < 1e-6} {
        return [expr {$a * ($r + 1) / 2}]
    }
    return [expr {($b - $a) / log($r)}]
}

# Rms over the grid, psd^2 log-log between points, linear next to a zero
proc measure::integrate_psd {freqs psd} {
    lassign [Spectrum $freqs $psd integrate_psd] freqs psd
    set variance 0.0
    for {set i 0} {$i < [llength $freqs] - 1} {incr i} {
        set f1 [lindex $freqs $i]
        set f2 [lindex $freqs $i+1]
        set s1 [expr {[lindex $psd $i] ** 2}]
        set s2 [expr {[lindex $psd $i+1] ** 2}]
        if {$s1 == 0 || $s2 == 0} {
            set variance [expr {$variance + ($s1 + $s2) / 2 * ($f2 - $f1)}]
        } else {
            set variance [expr {$variance + log($f2 / $f1) * [LogMean [expr {$s1 * $f1}] [expr {$s2 * $f2}]]}]
        }
    }
    return [expr {sqrt($variance)}]
}

# Rms voltage of the double-sampled output,
#   sigma^2 = integral of psd(f)^2 * 4 sin^2(pi f ts) df.
# psd^2 is interpolated log-log between the grid points, as in integrate_psd.
# The weight oscillates with period 1/ts, far faster than a log grid at high
# frequency, so sampling it at the points is wrong. We cut every interval into
# steps of at most noise_step in ln(f), take psd^2 as linear over each step and
# integrate the weight against it in closed form.
proc measure::cds_noise {freqs psd ts} {
    variable noise_step
    lassign [Spectrum $freqs $psd cds_noise] freqs psd
    set ts [Number $ts "cds_noise: ts"]
    if {$ts <= 0} {
        error "cds_noise: ts $ts is not positive"
    }
    set pi [expr {acos(-1)}]
    set omega [expr {2 * $pi * $ts}]

    set variance 0.0
    for {set i 0} {$i < [llength $freqs] - 1} {incr i} {
        set f1 [lindex $freqs $i]
        set f2 [lindex $freqs $i+1]
        set s1 [expr {[lindex $psd $i] ** 2}]
        set s2 [expr {[lindex $psd $i+1] ** 2}]
        set span [expr {log($f2 / $f1)}]
        set steps [expr {max(1, int(ceil($span / $noise_step)))}]

        set a $f1
        set sa $s1
        for {set j 1} {$j <= $steps} {incr j} {
            if {$j == $steps} {
                set b $f2
                set sb $s2
            } else {
                set b [expr {$f1 * exp($span * $j / $steps)}]
                if {$s1 == 0 || $s2 == 0} {
                    set sb [expr {$s1 + ($s2 - $s1) * ($b - $f1) / ($f2 - $f1)}]
                } else {
                    set sb [expr {$s1 * exp(log($s2 / $s1) * $j / $steps)}]
                }
            }
            set variance [expr {$variance + [CdsStep $a $b $sa $sb $omega]}]
            set a $b
            set sa $sb
        }
    }
    return [expr {sqrt($variance)}]
}

# Integral of (sa..sb linear) * 2 (1 - cos(omega f)) over [a, b], written
# about the midpoint so that no two large terms cancel at low frequency.
proc measure::CdsStep {a b sa sb omega} {
    set h [expr {$b - $a}]
    set phase [expr {$omega * ($a + $b) / 2}]
    set mean [expr {($sa + $sb) / 2}]
    set slope [expr {($sb - $sa) / $h}]
    set z [expr {$omega * $h / 2}]

    # 1 - sin(z)/z and (sin z - z cos z)/z^2
    if {$z < 0.1} {
        set z2 [expr {$z * $z}]
        set sinc_gap [expr {$z2 / 6 * (1 - $z2 / 20 * (1 - $z2 / 42))}]
        set odd [expr {$z / 3 * (1 - $z2 / 10 * (1 - $z2 / 28))}]
    } else {
        set sinc_gap [expr {1 - sin($z) / $z}]
        set odd [expr {(sin($z) - $z * cos($z)) / ($z * $z)}]
    }

    set weight [expr {2 * sin($phase / 2) ** 2 + cos($phase) * $sinc_gap}]
    return [expr {2 * $mean * $h * $weight + $slope * $h * $h * sin($phase) * $odd}]
}

# Statistics

proc measure::stats {values} {
    set values [Numbers $values stats]
    set n [llength $values]
    if {$n < 2} {
        error "stats: at least two values are needed, got $n"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $n}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [dict create \
        mean $mean \
        sigma [expr {sqrt($squares / ($n - 1))}] \
        min [tcl::mathfunc::min {*}$values] \
        max [tcl::mathfunc::max {*}$values]]
}
