# column model figures

source [file join $root scripts model_figures.tcl]

# expect a body to fail with the given reason
proc expect_error {label body reason} {
    set status [catch {uplevel 1 $body} message]
    check $label [expr {$status != 0 && [string first $reason $message] >= 0}] \
        "expected an error saying '$reason', got status $status: $message"
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

lassign [model::line_fit {0 1 2 3} {1 3 5 7}] slope intercept
check "line through four points" [expr {[near $slope 2.0 1e-12] && [near $intercept 1.0 1e-12]}] "$slope $intercept"
expect_error "line fit with one point" {model::line_fit {1} {2}} "two or more x, y pairs"
expect_error "line fit with equal x" {model::line_fit {1 1} {2 3}} "distinct x"

# pixel: 0.6 V ideal at 0.2 nA for 1.5 ms on 0.5 pF, 0.594 V seen
set pixel [model::pixel_parameters [figures::read_log $cases/model/pixel/run.log] 0.5e-12]
check "efficiency at the low current" [near [dict get $pixel ETA_LOW] 0.99 1e-9] [dict get $pixel ETA_LOW]
check "efficiency at the high current" [near [dict get $pixel ETA_HIGH] 1.0 1e-9] [dict get $pixel ETA_HIGH]
check "turn-off steps, dark and lit" [expr {[near [dict get $pixel STEP_DARK] 0.0005 1e-9]
    && [near [dict get $pixel STEP_LOW] 0.002 1e-9] && [near [dict get $pixel STEP_HIGH] 0.004 1e-9]}] $pixel
check "currents in amperes" [near [dict get $pixel CURRENT_MID] 0.425e-9 1e-18] [dict get $pixel CURRENT_MID]
expect_error "garbled pixel level" {model::pixel_parameters [figures::read_log $cases/model/pixel_garbled/run.log] 0.5e-12} \
    "before2_v is not a number"
set values [figures::read_log $cases/model/pixel/run.log]
expect_error "missing pixel" {model::pixel_parameters [dict remove $values after3_v] 0.5e-12} "missing figure for after3"
expect_error "currents out of order" {model::pixel_parameters [dict replace $values current1_na 0.5] 0.5e-12} \
    "must rise"

# chain: transfer gain 1, select step 5 mV, CDS gain 0.5 with 1 mV, buffer 2 mV
set chain [model::chain_parameters [figures::read_log $cases/model/chain/run.log]]
check "transfer gain" [near [dict get $chain TRANSFER_GAIN] 1.0 1e-9] [dict get $chain TRANSFER_GAIN]
check "select step" [near [dict get $chain V_SELECT] 0.005 1e-9] [dict get $chain V_SELECT]
check "CDS gain and offset" [expr {[near [dict get $chain CDS_GAIN] 0.5 1e-9]
    && [near [dict get $chain CDS_OFFSET] 0.001 1e-9]}] $chain
check "buffer gain and offset" [expr {[near [dict get $chain BUFFER_GAIN] 1.0 1e-9]
    && [near [dict get $chain BUFFER_OFFSET] 0.002 1e-9]}] $chain
set values [figures::read_log $cases/model/chain/run.log]
set swapped $values
foreach row {0 1 2 3} {
    dict set swapped amp${row}_v [expr {2.8 - [dict get $values amp${row}_v]}]
}
expect_error "amplifier that does not invert" {model::chain_parameters $swapped} "must invert"
expect_error "missing row" {model::chain_parameters [dict remove $values hold2_v]} "missing figure for hold2"

# Ca from the transfer gain and a 60 dB loop gain
set all [model::parameters [figures::read_log $cases/model/pixel/run.log] $values 0.5e-12 60.0]
check "Ca with a finite loop gain" [near [dict get $all C_A] [expr {0.5e-12 / 1.001}] 1e-18] [dict get $all C_A]
model::write_package $scratch/comread_parameters.sv $all "test values"
set channel [open $scratch/comread_parameters.sv r]
set package [read $channel]
close $channel
check "package holds every parameter" [expr {[regexp -all {parameter real} $package] == 22}] $package
expect_error "package with a parameter missing" \
    {model::write_package $scratch/broken.sv [dict remove $all C_A] "test"} "missing model parameter C_A"

# agreement: 1 mV and 3 mV apart, in both orders, against 0.975 V of full scale
set model [dict create vout0_v 2.100 vout1_v 1.800]
set transistor [dict create vout0_v 2.101 vout1_v 1.803]
check "agreement, worse pixel second" [near [model::agreement_pct $model $transistor {0 1}] [expr {0.3 / 0.975}] 1e-9] ""
set transistor [dict create vout0_v 2.097 vout1_v 1.801]
check "agreement, worse pixel first" [near [model::agreement_pct $model $transistor {0 1}] [expr {0.3 / 0.975}] 1e-9] ""
expect_error "agreement with a pixel missing" {model::agreement_pct $model [dict create vout0_v 2.1] {0 1}} \
    "missing figure for vout1"

# transfer: 1% gain error, 10 mV offset, and a 3.9 mV bow in the middle
set signals {0.6 1.2 1.8}
set outputs {}
foreach signal $signals bow {0 0.0039 0} {
    lappend outputs [expr {2.1 - 0.505 * $signal + $bow}]
}
set straight [model::transfer_figures $signals [list [expr {2.1 - 0.505 * 0.6}] [expr {2.1 - 0.505 * 1.2}] [expr {2.1 - 0.505 * 1.8}]] 2.105]
check "gain error of a straight line" [near [dict get $straight gain_error_pct] 1.0 1e-9] $straight
check "offset at the integration node" [near [dict get $straight offset_mv] 10.0 1e-6] $straight
check "no INL on a straight line" [near [dict get $straight inl_pct] 0.0 1e-9] $straight
set bowed [model::transfer_figures $signals $outputs 2.105]
check "INL of a bow" [near [dict get $bowed inl_pct] [expr {0.0026 / (0.505 * 1.95) * 100.0}] 1e-6] $bowed
expect_error "output rising with the signal" {model::transfer_figures {0 1} {1 2} 1} "must fall"

# corner deck: cells dropped, bench files read in with the root in place
set deck [model::corner_deck $cases/model/deck benches/top.sp {pixel colamp} /h.spice /n.spice]
set lines [split $deck \n]
check "header and netlist after the title" [expr {[lindex $lines 0] eq "* test deck"
    && [lindex $lines 1] eq {.include "/h.spice"} && [lindex $lines 2] eq {.include "/n.spice"}}] $deck
check "cell include dropped" [expr {[string first "pixel.spice" $deck] < 0}] $deck
check "circuit above the cells read in" [string match "*.subckt column A*" $deck] $deck
check "root in the d_cosim path" [string match "*\"$cases/model/deck/build/rtl/x.vvp\"*" $deck] $deck
expect_error "missing bench file" {model::corner_deck $cases/model/deck benches/none.sp {} /h /n} "couldn't open"

# the command refuses to run outside signoff
set status [catch {exec env -u SIGNOFF_HEADER -u SIGNOFF_NETLIST tclsh [file join $root scripts model.tcl] $scratch 2>@1} output]
check "model bench without a header" [expr {$status != 0 && [string first "SIGNOFF_HEADER is not set" $output] >= 0}] $output
