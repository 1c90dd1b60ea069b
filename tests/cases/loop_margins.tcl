# loop gains with a known gain margin

# T = A / ((1 + s/w1)(1 + s/w2)^2) with w1 at 1 kHz and the double pole w2 at
# the given frequency, A chosen so that |T| is the given margin below unity
# where the phase reaches -180 degrees, seen through injection points of
# source-to-load impedance ratio 0.1
proc write_margin_case {path margin {pole 100e6}} {
    set pi [expr {acos(-1.0)}]
    set first [expr {2 * $pi * 1e3}]
    set second [expr {2 * $pi * $pole}]

    # find the phase crossing by bisection in log frequency
    set low [expr {log($first)}]
    set high [expr {log(100.0 * $second)}]
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        set w [expr {exp($middle)}]
        if {atan($w / $first) + 2.0 * atan($w / $second) < $pi} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set w [expr {exp($low)}]
    set gain [expr {pow(10.0, -$margin / 20.0) * sqrt(1.0 + pow($w / $first, 2)) * (1.0 + pow($w / $second, 2))}]

    # write both injections at 20 points a decade from 10 Hz to 1 GHz
    set ratio 0.1
    file mkdir [file dirname $path]
    set channel [open $path w]
    for {set index 0} {$index <= 160} {incr index} {
        set frequency [expr {10.0 * pow(10.0, $index / 20.0)}]
        set w [expr {2 * $pi * $frequency}]
        set tr $gain
        set ti 0.0
        foreach corner [list $first $second $second] {
            # divide by (1 + j w/corner)
            set d [expr {1.0 + pow($w / $corner, 2)}]
            set re [expr {($tr + $ti * $w / $corner) / $d}]
            set ti [expr {($ti - $tr * $w / $corner) / $d}]
            set tr $re
        }
        set vr [expr {$tr * (1 + $ratio) + $ratio}]
        set vi [expr {$ti * (1 + $ratio)}]
        set ir [expr {$tr * (1 + 1.0 / $ratio) + 1.0 / $ratio}]
        set ii [expr {$ti * (1 + 1.0 / $ratio)}]
        puts $channel [format "%.9e %.9e %.9e %.9e %.9e %.9e" $frequency $vr $vi $frequency $ir $ii]
    }
    close $channel
}

# one sweep for each buffer load and level: margins is a list of load and
# five values, each a phase margin (two-pole loop, no phase crossing), "gN"
# for a gain margin of N dB, or "-" for no file
proc write_level_case {folder margins} {
    foreach {load values} $margins {
        foreach level {1v00 1v25 1v50 1v75 2v09} value $values {
            set path $folder/loop_${load}_$level.dat
            if {$value eq "-"} {
                continue
            } elseif {[string index $value 0] eq "g"} {
                write_margin_case $path [string range $value 1 end]
            } else {
                write_loop_case $path $value 0.1
            }
        }
    }
}
