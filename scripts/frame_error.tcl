# frame signal error against I*Tint/Cint

source [file join [file dirname [info script]] figures.tcl]

# nominal chain gain (Cint/Ca times CDS) and full scale in volts
set chain_gain 0.5
set full_scale 1.95

# lit pixels that the frame bench reads, after the zero-charge pixel 0
set lit_pixels {1 2 3 4}

# largest change of the zero-charge pixel's integration node over Tint, mV
set p0_change_limit 1.0

proc frame_errors {values} {
    global chain_gain full_scale lit_pixels
    set tint [expr {[figures::need $values tint_us] * 1e-6}]
    set cint [expr {[figures::need $values cint_pf] * 1e-12}]
    set reference [figures::need $values vout0_v]
    if {$tint <= 0 || $cint <= 0} {
        error "integration time and Cint must be positive"
    }

    # each lit pixel against the zero-charge pixel
    figures::need_exactly $values vout [list 0 {*}$lit_pixels]
    set errors {}
    foreach pixel $lit_pixels {
        set output [figures::need $values vout${pixel}_v]
        set current [expr {[figures::need $values current${pixel}_na] * 1e-9}]
        set measured [expr {($reference - $output) / $chain_gain}]
        set expected [expr {$current * $tint / $cint}]
        lappend errors [expr {abs($measured - $expected) / $full_scale * 100.0}]
    }
    return $errors
}

# refuse a zero-charge reference that moved over Tint
proc check_reference {values} {
    global p0_change_limit
    set change [figures::need $values p0_change_mv]
    if {abs($change) > $p0_change_limit} {
        error [format "P0 changed by %.3g mV over Tint, more than %.3g mV" $change $p0_change_limit]
    }
}

# the dark pixel's integrated signal against its own current, in % of FS
proc dark_error {values} {
    global full_scale
    set tint [expr {[figures::need $values tint_us] * 1e-6}]
    set cint [expr {[figures::need $values cint_pf] * 1e-12}]
    set current [expr {[figures::need $values dark_current_na] * 1e-9}]
    set measured [expr {[figures::need $values dark_change_mv] * 1e-3}]
    set expected [expr {$current * $tint / $cint}]
    return [expr {abs($measured - $expected) / $full_scale * 100.0}]
}

# arguments: [-lit "PIXEL ..."] [run folder]; -lit names the lit pixels of
# a bench that reads other ones than the frame
figures::main {
    if {[lindex $argv 0] eq "-lit"} {
        set lit_pixels [lindex $argv 1]
        set argv [lrange $argv 2 end]
        if {[llength $lit_pixels] == 0 || 0 in $lit_pixels} {
            error "-lit needs one or more lit pixels, and pixel 0 is the reference"
        }
    }
    set folder [figures::run_folder $argv]
    set values [figures::read_log [file join $folder run.log]]
    set errors [frame_errors $values]
    check_reference $values
    foreach pixel $lit_pixels error $errors {
        figures::emit pixel${pixel}_error_pct $error
    }
    figures::emit dark_error_pct [dark_error $values]
    figures::emit signal_error_pct [tcl::mathfunc::max {*}$errors]
}
