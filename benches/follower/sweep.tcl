#!/usr/bin/env tclsh
# Follower sweep: gate current, noise charge and gate shot noise against size and current
# usage: tclsh benches/follower/sweep.tcl RUN_FOLDER OUTPUT.md OUTPUT.png

if {[llength $argv] != 3} {
    puts stderr "usage: sweep.tcl RUN_FOLDER OUTPUT.md OUTPUT.png"
    exit 2
}
lassign $argv run table_file plot_file
if {![info exists env(PDK_ROOT)] || ![file isdirectory $env(PDK_ROOT)/ihp-sg13g2]} {
    puts stderr "sweep: PDK_ROOT does not hold ihp-sg13g2"
    exit 1
}
set models $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice

# Points and conditions
set widths {0.15 0.3 0.5 1.0}
set lengths {0.13 0.2 0.3}
set currents {0.5 1 2}
set chosen {0.3 0.13 1}
set corners {
    tt     {tt 27}
    ff_hot {ff 105}
    ss_hot {ss 105}
}
# Sense node without the follower (from the pixel's conversion gain), line load, read timing
set c_fixed 0.86e-15
set c_line 2.5e-12
set tx_and_gap 0.5e-6
set amplifier_lag 0.3e-6
set q 1.602e-19
set gate_v 0.72
set drain_v 0.5

file mkdir $run
set spiceinit [open [file join $run .spiceinit] w]
puts $spiceinit "set num_threads=1"
puts $spiceinit "set ng_nomodcheck"
foreach osdi {psp103.osdi psp103_nqs.osdi} {
    puts $spiceinit "osdi $models/osdi/$osdi"
}
close $spiceinit

# One deck a point
proc Deck {run models corner process temp w l current gate_v drain_v} {
    set name [format "%s_w%s_l%s_i%s" $corner $w $l $current]
    set channel [open [file join $run $name.sp] w]
    puts $channel "follower point $name"
    puts $channel ".lib $models/models/cornerMOSlv.lib mos_$process"
    puts $channel ".temp $temp"
    puts $channel ".option reltol=1e-4 abstol=1e-15"
    puts $channel "Vg g 0 $gate_v ac 1"
    puts $channel "Vgate g gi 0"
    puts $channel "Vd d 0 $drain_v"
    puts $channel "Ib 0 s ${current}u"
    puts $channel "X1 d gi s s sg13_lv_pmos w=${w}u l=${l}u"
    puts $channel "Cline s 0 2.5p"
    puts $channel ".control"
    puts $channel "op"
    puts $channel "let gate_current = -i(Vgate)"
    puts $channel "let vsg = v(s) - $gate_v"
    puts $channel "print gate_current vsg @n.x1.nsg13_lv_pmos\[gm\] @n.x1.nsg13_lv_pmos\[cgg\]"
    puts $channel "noise v(s) Vg dec 10 10 100meg"
    puts $channel "setplot noise1"
    puts $channel "wrdata $name.spectrum onoise_spectrum"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
    return $name
}

set names {}
foreach {corner setting} $corners {
    lassign $setting process temp
    foreach w $widths {
        foreach l $lengths {
            foreach current $currents {
                lappend names [Deck $run $models $corner $process $temp $w $l $current $gate_v $drain_v]
            }
        }
    }
}

# Run, a few at a time
set jobs 4
set pending $names
set running {}
while {[llength $pending] || [llength $running]} {
    while {[llength $running] < $jobs && [llength $pending]} {
        set name [lindex $pending 0]
        set pending [lrange $pending 1 end]
        lappend running [list $name [open "|sh -c {cd $run && ngspice -b $name.sp > $name.log 2>&1; echo \$?}" r]]
    }
    set first [lindex $running 0]
    set running [lrange $running 1 end]
    lassign $first name pipe
    set status [string trim [read $pipe]]
    close $pipe
    if {$status ne "0"} {
        puts stderr "sweep: ngspice failed on $name (see $run/$name.log)"
        exit 1
    }
}

# Operating point and spectrum of one run
proc Point {run name} {
    set channel [open [file join $run $name.log] r]
    set text [read $channel]
    close $channel
    foreach {key pattern} {gate_current {gate_current = (\S+)} vsg {vsg = (\S+)} gm {\[gm\] = (\S+)} cgg {\[cgg\] = (\S+)}} {
        if {![regexp $pattern $text -> value] || ![string is double -strict $value]} {
            error "no $key in $name.log"
        }
        dict set point $key $value
    }
    set channel [open [file join $run $name.spectrum] r]
    set values [regexp -all -inline {\S+} [read $channel]]
    close $channel
    if {[llength $values] < 20 || [llength $values] % 2} {
        error "$name.spectrum is short or garbled"
    }
    dict set point spectrum $values
    return $point
}

# Double-sampled noise: S(f) weighted by 4 sin^2(pi f Ts), trapezoids over the sweep
proc Sampled {spectrum ts} {
    set sum 0.0
    set previous {}
    foreach {f s} $spectrum {
        set weighted [expr {$s * $s * 4.0 * pow(sin(3.141592653589793 * $f * $ts), 2)}]
        if {$previous ne ""} {
            lassign $previous pf ps
            set sum [expr {$sum + 0.5 * ($weighted + $ps) * ($f - $pf)}]
        }
        set previous [list $f $weighted]
    }
    return [expr {sqrt($sum)}]
}

if {[catch {
    set rows {}
    foreach w $widths {
        foreach l $lengths {
            foreach current $currents {
                # interval from the slowest line of the three corners
                set gm_low Inf
                foreach corner [dict keys $corners] {
                    set point [Point $run [format "%s_w%s_l%s_i%s" $corner $w $l $current]]
                    set gm_low [expr {min($gm_low, [dict get $point gm])}]
                }
                set ts [expr {$tx_and_gap + 5.0 * $c_line / $gm_low + $amplifier_lag}]
                set row [list $w $l $current [expr {$ts * 1e6}]]
                foreach corner {tt ff_hot} {
                    set point [Point $run [format "%s_w%s_l%s_i%s" $corner $w $l $current]]
                    set c_total [expr {$c_fixed + [dict get $point cgg]}]
                    set charge [expr {[Sampled [dict get $point spectrum] $ts] * $c_total / $q}]
                    set shot [expr {sqrt(abs([dict get $point gate_current]) * $ts / $q)}]
                    lappend row [expr {abs([dict get $point gate_current]) * 1e12}] [dict get $point vsg] \
                        $charge $shot [expr {hypot($charge, $shot)}]
                }
                lappend rows $row
            }
        }
    }
} message]} {
    puts stderr "sweep: $message"
    exit 1
}

# Table
set channel [open $table_file w]
puts $channel "# Follower sweep"
puts $channel ""
puts $channel "Generated by benches/follower/sweep.tcl (make follower-sweep); do not edit by hand."
puts $channel "One sg13_lv_pmos with its source on its well, gate at $gate_v V, drain at $drain_v V, 2.5 pF on"
puts $channel "the source. Noise charge is the double-sampled gate-referred noise times C_T / q with C_T ="
puts $channel "[expr {$c_fixed * 1e15}] fF plus the follower's own gate capacitance. Ts is 0.5 us of tx and gap, five line"
puts $channel "time constants at the lowest gm of tt, ff and ss at 105 C, and 0.3 us of amplifier lag."
puts $channel "The chosen point is marked with an asterisk."
puts $channel ""
puts $channel "| W / L (um) | current (uA) | Ts (us) | tt: Ig (pA), VSG (V) | tt: charge, shot, total (e-) | ff_hot: Ig (pA), VSG (V) | ff_hot: charge, shot, total (e-) |"
puts $channel "|---|---|---|---|---|---|---|"
foreach row $rows {
    lassign $row w l current ts ig_tt vsg_tt charge_tt shot_tt total_tt ig_ff vsg_ff charge_ff shot_ff total_ff
    set mark [expr {[list $w $l $current] eq $chosen ? " *" : ""}]
    puts $channel [format "| %s / %s%s | %s | %.2f | %.3f, %.2f | %.2f, %.2f, %.2f | %.3f, %.2f | %.2f, %.2f, %.2f |" \
        $w $l $mark $current $ts $ig_tt $vsg_tt $charge_tt $shot_tt $total_tt $ig_ff $vsg_ff $charge_ff $shot_ff $total_ff]
}
close $channel

# Plot
set data [file join $run sweep.dat]
set channel [open $data w]
set index 0
set chosen_index -1
foreach row $rows {
    lassign $row w l current ts ig_tt vsg_tt charge_tt shot_tt total_tt ig_ff vsg_ff charge_ff shot_ff total_ff
    if {[list $w $l $current] eq $chosen} {
        set chosen_index $index
        set chosen_total $total_ff
    }
    puts $channel "$index \"$w/$l $current\" $charge_tt $shot_tt $total_tt $charge_ff $shot_ff $total_ff"
    incr index
}
close $channel
set script [string map [list @DATA@ $data @OUTPUT@ $plot_file @X@ $chosen_index @Y@ $chosen_total] {
set terminal pngcairo size 1000,480 font ",9" noenhanced
set output "@OUTPUT@"
set grid ytics
set key outside right
set ylabel "e- rms"
set xtics rotate by 90 right
set yrange [0:*]
set title "Follower noise terms: W/L (um) and current (uA)"
set label 1 "chosen" at @X@,@Y@ point pt 2 ps 2 offset 1,1
plot "@DATA@" using 1:3:xtic(2) with linespoints pt 6 lc 1 title "noise charge, tt", \
     "" using 1:4 with linespoints pt 4 lc 2 title "gate shot noise, tt", \
     "" using 1:5 with lines lw 2 lc 3 title "total, tt", \
     "" using 1:6 with linespoints pt 7 lc 1 dt 2 title "noise charge, ff_hot", \
     "" using 1:7 with linespoints pt 5 lc 2 dt 2 title "gate shot noise, ff_hot", \
     "" using 1:8 with lines lw 2 lc 4 title "total, ff_hot"
}]
if {[catch {exec gnuplot << $script} message]} {
    puts stderr "sweep: gnuplot failed: $message"
    exit 1
}
