# extracted pixel's test-mode readback

source [file join [file dirname [info script]] figures.tcl]

# nominal Cinj/Cint
set injection_ratio 0.5

# integration-node change against Cinj/Cint times the ramp's step
proc readback_figures {values} {
    global injection_ratio
    set step [figures::need $values step_v]
    if {$step == 0} {
        error "the test step is zero"
    }
    set test [figures::need $values intg_test_v]
    set reference [figures::need $values intg_ref_v]
    set change [expr {$test - $reference}]
    set error [expr {abs($change / ($injection_ratio * $step) - 1.0) * 100.0}]
    return [dict create change_mv [expr {$change * 1e3}] readback_error_pct $error]
}

figures::main {
    set folder [figures::run_folder $argv]
    set result [readback_figures [figures::read_log [file join $folder run.log]]]
    dict for {name value} $result {
        figures::emit $name $value
    }
}
