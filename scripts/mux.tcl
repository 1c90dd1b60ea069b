# output line settling from the multiplexer bench

source [file join [file dirname [info script]] figures.tcl]

namespace eval mux {
    # 0.1% of this is the line settling row's band: the 1.95 V signal
    # through the CDS gain of 0.5
    variable full_scale 0.975

    # columns of mux.dat after time: the four selects, the four line ends,
    # the eight buffer outputs and two hold nodes
    variable selects {selt0 selt1 selb0 selb1}
    variable column_count 19

    variable rows_judged 1
    variable groups 2

    # read this long before a select edge, and the release this long after
    variable before 2e-9
    variable after 30e-9

    # a step above this is full scale, one below victim_step holds its level
    variable full_step 0.9
    variable victim_step 0.01

    # The settling tail is fitted between these errors. Above about 10 mV
    # the tail is slower, because the line still rings against the buffer,
    # and the model is read at the end of the slot, far below it.
    variable tail_high 0.003
    variable tail_low 0.0005
}

# column index in mux.dat of a select, a line end or a buffer output
proc mux::select_column {name} {
    variable selects
    set index [lsearch -exact $selects $name]
    if {$index < 0} {
        error "no select $name"
    }
    return [expr {1 + $index}]
}
proc mux::line_column {line} { return [expr {4 + $line}] }
proc mux::buffer_column {column} { return [expr {9 + $column}] }

# value of one column at time t, by linear interpolation
proc mux::value_at {rows column t} {
    set low 0
    set high [expr {[llength $rows] - 1}]
    if {$t < [lindex $rows $low 0] || $t > [lindex $rows $high 0]} {
        error "time [format %.4g $t] s is outside the run"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $rows $middle 0] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $rows $low 0]
    set t1 [lindex $rows $high 0]
    set v0 [lindex $rows $low $column]
    set v1 [lindex $rows $high $column]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# rising and falling crossings of half the column's high level, as {rise fall} pairs
proc mux::pulses {rows column} {
    set high 0.0
    foreach row $rows {
        set high [expr {max($high, [lindex $row $column])}]
    }
    if {$high <= 0.0} {
        return {}
    }
    set threshold [expr {0.5 * $high}]
    set pulses {}
    set rise {}
    set previous [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        set v0 [lindex $previous $column]
        set v1 [lindex $row $column]
        set t0 [lindex $previous 0]
        set t1 [lindex $row 0]
        if {($v0 < $threshold) != ($v1 < $threshold)} {
            set crossing [expr {$t0 + ($threshold - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            if {$v1 >= $threshold} {
                set rise $crossing
            } elseif {$rise ne {}} {
                lappend pulses [list $rise $crossing]
                set rise {}
            }
        }
        set previous $row
    }
    return $pulses
}

# every judged slot: row, group, line, select edges, the line's levels and
# the level of the previous slot's buffer on the same line
proc mux::slots {rows} {
    variable rows_judged
    variable groups
    variable before
    variable after
    set found {}
    foreach edge {t b} lines {{1 3} {2 4}} {
        for {set group 0} {$group < $groups} {incr group} {
            set name sel$edge$group
            set pulses [pulses $rows [select_column $name]]
            if {[llength $pulses] < $rows_judged} {
                error "$name closed [llength $pulses] times, fewer than the $rows_judged rows judged"
            }
            for {set row 0} {$row < $rows_judged} {incr row} {
                lassign [lindex $pulses $row] open close
                foreach line $lines {
                    set column [expr {4 * $group + $line - 1}]
                    dict set found $line [expr {$row * $groups + $group}] [dict create \
                        row $row group $group line $line column $column open $open close $close \
                        final [value_at $rows [buffer_column $column] [expr {$open - $before}]] \
                        end [value_at $rows [line_column $line] [expr {$close - $before}]] \
                        released [value_at $rows [line_column $line] [expr {$close + $after}]]]
                }
            }
        }
    }

    # The first slot of a line starts from the line as it powered up, and
    # sets the level that the next one steps from.
    set slots {}
    foreach line {1 2 3 4} {
        set previous {}
        foreach index [lsort -integer [dict keys [dict get $found $line]]] {
            set slot [dict get $found $line $index]
            if {$previous ne {}} {
                dict set slot previous [dict get $previous final]
                lappend slots $slot
            }
            set previous $slot
        }
    }
    return $slots
}

# largest slope magnitude of a line within its slot, in V/us
proc mux::slew {rows slot} {
    set column [line_column [dict get $slot line]]
    set open [dict get $slot open]
    set close [dict get $slot close]
    set largest 0.0
    set previous {}
    foreach row $rows {
        set t [lindex $row 0]
        if {$t < $open} {
            continue
        }
        if {$t > $close} {
            break
        }
        if {$previous ne {} && $t > [lindex $previous 0]} {
            set slope [expr {abs([lindex $row $column] - [lindex $previous $column]) / ($t - [lindex $previous 0])}]
            set largest [expr {max($largest, $slope)}]
        }
        set previous $row
    }
    return [expr {$largest * 1e-6}]
}

# time constant of the settling tail, from the last crossings of the two errors
proc mux::tail {rows slot} {
    variable tail_high
    variable tail_low
    set column [line_column [dict get $slot line]]
    set open [dict get $slot open]
    set close [dict get $slot close]
    set final [dict get $slot final]
    set crossed_high {}
    set crossed_low {}
    set previous {}
    foreach row $rows {
        set t [lindex $row 0]
        if {$t < $open} {
            continue
        }
        if {$t > $close} {
            break
        }
        set error [expr {abs([lindex $row $column] - $final)}]
        if {$previous ne {}} {
            lassign $previous t0 error0
            foreach level [list $tail_high $tail_low] name {crossed_high crossed_low} {
                if {$error0 > $level && $error <= $level} {
                    set $name [expr {$t0 + ($error0 - $level) * ($t - $t0) / ($error0 - $error)}]
                }
            }
        }
        set previous [list $t $error]
    }
    if {$crossed_high eq {} || $crossed_low eq {} || $crossed_low <= $crossed_high} {
        error "line [dict get $slot line] in row [dict get $slot row] never settled from\
            [expr {$tail_high * 1e3}] to [expr {$tail_low * 1e3}] mV of its final value"
    }
    return [expr {($crossed_low - $crossed_high) / log($tail_high / $tail_low) * 1e9}]
}

proc mux::mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# settling, lag and crosstalk of the judged slots
proc mux::settling {slots} {
    variable full_scale
    variable full_step
    variable victim_step
    set settling 0.0
    set rising 0.0
    set lag 0.0
    set crosstalk 0.0
    set victims 0
    set open_sum 0.0
    set injection_sum 0.0
    foreach slot $slots {
        dict with slot {}
        set step [expr {$final - $previous}]
        set error [expr {abs($end - $final)}]
        set settling [expr {max($settling, $error / $full_scale * 100.0)}]
        if {$step > $full_step} {
            set rising [expr {max($rising, $error / $full_scale * 100.0)}]
        }
        if {abs($step) > 0.1} {
            set lag [expr {max($lag, $error / abs($step) * 100.0)}]
        }
        if {abs($step) < $victim_step} {
            set crosstalk [expr {max($crosstalk, $error / $full_scale * 100.0)}]
            incr victims
        }
        set open_sum [expr {$open_sum + $close - $open}]
        set injection_sum [expr {$injection_sum + $released - $end}]
    }
    if {$victims == 0} {
        error "no slot holds its line's level against a stepping neighbour"
    }
    set count [llength $slots]
    return [dict create \
        line_settling_pct $settling \
        line_settling_rise_pct $rising \
        lag_pct $lag \
        crosstalk_pct $crosstalk \
        slots $count \
        slot_open_ns [expr {$open_sum / $count * 1e9}] \
        injection_mv [expr {$injection_sum / $count * 1e3}]]
}

# slew rate and settling time constant of the full-scale steps, the
# model's line parameters
proc mux::line_model {rows slots} {
    variable full_step
    set slews {rise {} fall {}}
    set tails {rise {} fall {}}
    foreach slot $slots {
        set step [expr {[dict get $slot final] - [dict get $slot previous]}]
        if {abs($step) > $full_step} {
            set direction [expr {$step > 0 ? "rise" : "fall"}]
            dict lappend slews $direction [slew $rows $slot]
            dict lappend tails $direction [tail $rows $slot]
        }
    }
    set result {}
    foreach direction {rise fall} {
        if {[llength [dict get $slews $direction]] == 0} {
            error "no full-scale [dict get {rise rising fall falling} $direction] step among the slots"
        }
        dict set result slew_${direction}_v_per_us [mean [dict get $slews $direction]]
        dict set result tau_${direction}_ns [mean [dict get $tails $direction]]
    }
    return $result
}

# the bench's figures from its run folder: the settling (model 0), the
# line's slew and time constant (1), or both
proc mux::figures {folder {model 0}} {
    variable column_count
    set rows [figures::read_columns [file join $folder mux.dat] $column_count]
    set slots [slots $rows]
    switch -- $model {
        0 { return [settling $slots] }
        1 { return [line_model $rows $slots] }
        both { return [dict merge [settling $slots] [line_model $rows $slots]] }
        default { error "unknown figure set $model" }
    }
}

# arguments: [-model] [run folder]
if {[file normalize [info script]] ne [file normalize $::argv0]} {
    return
}
figures::main {
    set model 0
    if {[lindex $argv 0] eq "-model"} {
        set model 1
        set argv [lrange $argv 1 end]
    }
    dict for {name value} [mux::figures [figures::run_folder $argv] $model] {
        figures::emit $name $value
    }
}
