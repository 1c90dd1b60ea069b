# test-mode readback against Cinj/Ca times the step

source [file join [file dirname [info script]] figures.tcl]

# nominal Cinj/Ca and CDS gain
set injection_ratio 0.5
set cds_gain 0.5

# pixels that the test-mode bench reads
set pixels {0 1 2 3}

proc readback_errors {values} {
    global injection_ratio cds_gain pixels
    set step [figures::need $values step_v]
    if {$step == 0} {
        error "the test step is zero"
    }
    set expected [expr {$cds_gain * $injection_ratio * $step}]

    # each pixel's test frame against its own Tint = 0 frame
    figures::need_exactly $values test $pixels
    figures::need_exactly $values ref $pixels
    set errors {}
    foreach pixel $pixels {
        set test [figures::need $values test${pixel}_v]
        set reference [figures::need $values ref${pixel}_v]
        lappend errors [expr {abs(($reference - $test) / $expected - 1.0) * 100.0}]
    }
    return $errors
}

figures::main {
    set folder [figures::run_folder $argv]
    set errors [readback_errors [figures::read_log [file join $folder run.log]]]
    foreach pixel $pixels error $errors {
        figures::emit readback${pixel}_pct $error
    }
    figures::emit readback_error_pct [tcl::mathfunc::max {*}$errors]
}
