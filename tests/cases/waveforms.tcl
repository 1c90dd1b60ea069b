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
