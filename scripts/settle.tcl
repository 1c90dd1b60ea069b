# settling time after row select

source [file join [file dirname [info script]] figures.tcl]

# 0.1% of the full-scale output step (0.5 * 1.95 V)
set band [expr {0.001 * 0.5 * 1.95}]
# the sample switch opens 2.5 us after select; the final value is taken just before
set window 2.45e-6

# rows that the settling bench selects
set rows_read {0 1}
# the lit pixel's integration node before readout, below which its step is no full-scale step
set full_scale_floor 1.8

# value of a sampled waveform at time t, by linear interpolation
proc value_at {rows t} {
    set previous [lindex $rows 0]
    foreach row $rows {
        lassign $row time value
        if {$time >= $t} {
            lassign $previous time0 value0
            if {$time == $time0} {
                return $value
            }
            return [expr {$value0 + ($value - $value0) * ($t - $time0) / ($time - $time0)}]
        }
        set previous $row
    }
    error "waveform ends before [format %.3g $t] s"
}

# time from the edge until the waveform stays within the band of its final value
proc settle_time {rows edge} {
    global band window
    set end [expr {$edge + $window}]
    set final [value_at $rows $end]
    set outside {}
    set following {}
    foreach row $rows next [lrange $rows 1 end] {
        lassign $row time value
        if {$time > $end} {
            break
        }
        if {$time > $edge && abs($value - $final) > $band} {
            set outside $row
            set following $next
        }
    }
    if {$outside eq {}} {
        return 0.0
    }

    # interpolate to the band edge between the last outside point and the next one
    lassign $outside time0 value0
    lassign $following time1 value1
    set error0 [expr {abs($value0 - $final)}]
    set error1 [expr {abs($value1 - $final)}]
    if {$error1 >= $error0} {
        return [expr {$time1 - $edge}]
    }
    set fraction [expr {($error0 - $band) / ($error0 - $error1)}]
    return [expr {$time0 + $fraction * ($time1 - $time0) - $edge}]
}

figures::main {
    set folder [figures::run_folder $argv]
    set values [figures::read_log [file join $folder run.log]]
    set rows [figures::read_columns [file join $folder settle.dat] 2]
    figures::need_exactly $values t_sel $rows_read
    set lit [figures::need $values intg_fs_v]
    if {$lit < $full_scale_floor} {
        error "the full-scale pixel reached only $lit V before readout"
    }
    set times {}
    foreach row $rows_read {
        set edge [expr {[figures::need $values t_sel${row}_us] * 1e-6}]
        set time [settle_time $rows $edge]
        figures::emit settle_row${row}_us [expr {$time * 1e6}]
        lappend times $time
    }
    figures::emit settle_time_us [expr {[tcl::mathfunc::max {*}$times] * 1e6}]
}
