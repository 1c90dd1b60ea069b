# frame signal error against I*Tint/Cint

source [file join [file dirname [info script]] figures.tcl]

# nominal chain gain (Cint/Ca times CDS) and full scale in volts
set chain_gain 0.5
set full_scale 1.95

proc frame_errors {values} {
    global chain_gain full_scale
    set tint [expr {[figures::need $values tint_us] * 1e-6}]
    set cint [expr {[figures::need $values cint_pf] * 1e-12}]
    set reference [figures::need $values vout0_v]
    if {$tint <= 0 || $cint <= 0} {
        error "integration time and Cint must be positive"
    }

    # each lit pixel against the zero-charge pixel
    set errors {}
    for {set pixel 1} {[dict exists $values vout${pixel}_v]} {incr pixel} {
        set output [figures::need $values vout${pixel}_v]
        set current [expr {[figures::need $values current${pixel}_na] * 1e-9}]
        set measured [expr {($reference - $output) / $chain_gain}]
        set expected [expr {$current * $tint / $cint}]
        lappend errors [expr {abs($measured - $expected) / $full_scale * 100.0}]
    }
    if {[llength $errors] == 0} {
        error "no lit pixel in the log"
    }
    return $errors
}

figures::main {
    set folder [figures::run_folder $argv]
    set errors [frame_errors [figures::read_log [file join $folder run.log]]]
    set pixel 1
    foreach error $errors {
        figures::emit pixel${pixel}_error_pct $error
        incr pixel
    }
    figures::emit signal_error_pct [tcl::mathfunc::max {*}$errors]
}
