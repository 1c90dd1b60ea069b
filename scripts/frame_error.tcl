# frame signal error against I*Tint/Cint

source [file join [file dirname [info script]] figures.tcl]

# nominal chain gain (Cint/Ca times CDS) and full scale in volts
set chain_gain 0.5
set full_scale 1.95

# lit pixels that the frame bench reads, after the zero-charge pixel 0
set lit_pixels {1 2 3 4}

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
    set errors [frame_errors [figures::read_log [file join $folder run.log]]]
    foreach pixel $lit_pixels error $errors {
        figures::emit pixel${pixel}_error_pct $error
    }
    figures::emit signal_error_pct [tcl::mathfunc::max {*}$errors]
}
