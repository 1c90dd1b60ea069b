# synthetic waveforms with known answers

set pi [expr {acos(-1.0)}]

# output after two row selects: a rising step at 10 us, a falling one at 20 us
proc write_settle_case {folder tau_rise tau_fall} {
    file mkdir $folder
    set channel [open [file join $folder settle.dat] w]
    for {set index 0} {$index <= 6000} {incr index} {
        set time [expr {$index * 5e-9}]
        if {$time < 10e-6} {
            set value 1.5
        } elseif {$time < 20e-6} {
            set value [expr {2.1 - 0.6 * exp(-($time - 10e-6) / $tau_rise)}]
        } else {
            set value [expr {1.125 + (2.1 - 1.125) * exp(-($time - 20e-6) / $tau_fall)}]
        }
        puts $channel [format "%.9e %.9e" $time $value]
    }
    close $channel
    set channel [open [file join $folder run.log] w]
    puts $channel "t_sel0_us = 10"
    puts $channel "t_sel1_us = 20"
    puts $channel "intg_fs_v = 2.15"
    close $channel
}

# loop gain T = A / ((1 + s/w1)(1 + s/w2)) crossing unity at 10 MHz with the
# given margin, seen through injection points of source-to-load impedance ratio r
proc write_loop_case {path margin ratio {sign 1.0}} {
    global pi
    set crossing [expr {2 * $pi * 10e6}]
    set first [expr {2 * $pi * 1e3}]
    set lag1 [expr {atan($crossing / $first)}]
    set lag2 [expr {(180.0 - $margin) * $pi / 180.0 - $lag1}]
    set second [expr {$crossing / tan($lag2)}]
    set gain [expr {sqrt(1.0 + pow($crossing / $first, 2)) * sqrt(1.0 + pow($crossing / $second, 2))}]
    file mkdir [file dirname $path]
    set channel [open $path w]
    for {set index 0} {$index <= 160} {incr index} {
        set frequency [expr {10.0 * pow(10.0, $index / 20.0)}]
        set w [expr {2 * $pi * $frequency}]
        # (1 + j w/w1)(1 + j w/w2) = (1 - w^2/(w1 w2)) + j w (1/w1 + 1/w2)
        set dr [expr {1.0 - $w * $w / ($first * $second)}]
        set di [expr {$w * (1.0 / $first + 1.0 / $second)}]
        set d [expr {$dr * $dr + $di * $di}]
        set tr [expr {$sign * $gain * $dr / $d}]
        set ti [expr {-$sign * $gain * $di / $d}]
        set vr [expr {$tr * (1 + $ratio) + $ratio}]
        set vi [expr {$ti * (1 + $ratio)}]
        set ir [expr {$tr * (1 + 1.0 / $ratio) + 1.0 / $ratio}]
        set ii [expr {$ti * (1 + 1.0 / $ratio)}]
        puts $channel [format "%.9e %.9e %.9e %.9e %.9e %.9e" $frequency $vr $vi $frequency $ir $ii]
    }
    close $channel
}

# Multiplexer bench output: rows of two groups on four lines. Each
# line slews at slew V/s to within slew*tau of its column's buffer output and
# then settles with time constant tau, from 150 to 450 ns after its row starts,
# and 400 ns later for group 1, on a 2 ns grid. taus gives each line's tau; offsets adds a level to one
# line's target in one slot, as {line row group volts}.
proc mux_level {column row} {
    # dark, full scale and mid span at H, as benches/mux.sp holds them
    set patterns {
        {2.09 1.00 1.50 1.50 1.00 2.09 1.50 1.50}
        {1.50 1.50 2.09 1.00 1.50 1.50 1.00 2.09}
    }
    return [lindex $patterns [expr {$row % 2}] $column]
}

proc mux_settle {start final time slew tau} {
    set step [expr {$final - $start}]
    set sign [expr {$step >= 0 ? 1.0 : -1.0}]
    set knee [expr {abs($step) - $slew * $tau}]
    if {$knee <= 0} {
        return [expr {$final - $step * exp(-$time / $tau)}]
    }
    set slewing [expr {$knee / $slew}]
    if {$time < $slewing} {
        return [expr {$start + $sign * $slew * $time}]
    }
    return [expr {$final - $sign * $slew * $tau * exp(-($time - $slewing) / $tau)}]
}

proc write_mux_case {folder slew taus {offsets {}} {rows 2}} {
    file mkdir $folder
    set step 2e-9
    set end [expr {1e-6 + $rows * 5e-6 + 1e-6}]
    set line_values {0.0 0.0 0.0 0.0}
    set line_starts {0.0 0.0 0.0 0.0}
    set was_open {0 0}
    set channel [open [file join $folder mux.dat] w]
    for {set index 0} {$index * $step <= $end} {incr index} {
        set time [expr {$index * $step}]
        set row [expr {int(floor(($time - 1e-6) / 5e-6))}]
        set in_row [expr {$time - 1e-6 - $row * 5e-6}]
        set fields [list $time]
        set open_groups {}
        foreach group {0 1} {
            set open [expr {$row >= 0 && $row < $rows && $in_row >= 0.15e-6 + 0.4e-6 * $group
                && $in_row < 0.45e-6 + 0.4e-6 * $group}]
            lappend open_groups $open
        }
        # selects: top then bottom, each group 0 then 1
        foreach edge {t b} {
            foreach open $open_groups {
                lappend fields [expr {$open ? 1.2 : 0.0}]
            }
        }
        set buffers {}
        for {set column 0} {$column < 8} {incr column} {
            lappend buffers [mux_level $column [expr {max($row, 0)}]]
        }
        for {set line 1} {$line <= 4} {incr line} {
            set value [lindex $line_values [expr {$line - 1}]]
            foreach group {0 1} {
                if {[lindex $open_groups $group]} {
                    set slot_time [expr {$in_row - 0.15e-6 - 0.4e-6 * $group}]
                    if {![lindex $was_open $group]} {
                        lset line_starts [expr {$line - 1}] $value
                    }
                    set final [lindex $buffers [expr {4 * $group + $line - 1}]]
                    foreach offset $offsets {
                        lassign $offset offset_line offset_row offset_group volts
                        if {$offset_line == $line && $offset_row == $row && $offset_group == $group} {
                            set final [expr {$final + $volts}]
                        }
                    }
                    set value [mux_settle [lindex $line_starts [expr {$line - 1}]] $final $slot_time \
                        $slew [lindex $taus [expr {$line - 1}]]]
                }
            }
            lset line_values [expr {$line - 1}] $value
            lappend fields $value
        }
        set was_open $open_groups
        lappend fields {*}$buffers 1.5 1.5
        puts $channel [join [lmap field $fields {format %.9e $field}] " "]
    }
    close $channel
}
