# column model figures

source [file join $root scripts model_figures.tcl]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# bound of a row of the project's sign-off configuration
proc row_max {name} {
    global root
    set channel [open [file join $root signoff comread.toml] r]
    set text [read $channel]
    close $channel
    foreach block [split [string map {{[[} \x01} $text] \x01] {
        if {[regexp -line "^name = \"$name\"\$" $block] && [regexp -line {^max = (\S+)$} $block -> value]} {
            return $value
        }
    }
    error "signoff/comread.toml has no row $name with a max"
}

lassign [model::line_fit {0 1 2 3} {1 3 5 7}] slope intercept
check "line through four points" [expr {[near $slope 2.0 1e-12] && [near $intercept 1.0 1e-12]}] "$slope $intercept"
expect_error "line fit with one point" {model::line_fit {1} {2}} "two or more x, y pairs"
expect_error "line fit with equal x" {model::line_fit {1 1} {2 3}} "distinct x"

# calibration: signals on 0.5 pF over 1.5 ms, a third of a nanoampere a volt
set signals {0.50 0.75 0.90 1.05 1.55 1.65 2.05 2.25}
set calibration [model::calibration_currents $signals 0.5e-12 1.5e-3]
check "calibration current of 1.05 V" [near [lindex $calibration 3] 0.35e-9 1e-18] $calibration
check "one current a signal" [expr {[llength $calibration] == 8}] $calibration
expect_error "five calibration points" {model::calibration_currents {0.5 0.8 1.1 1.4 2.0} 0.5e-12 1.5e-3} \
    "fewer than 6"
expect_error "garbled calibration signal" {model::calibration_currents {0.5 0.8 1.1 1,4 1.7 2.0} 0.5e-12 1.5e-3} \
    "not a number: 1,4"
expect_error "calibration signals out of order" {model::calibration_currents {0.5 1.1 0.8 1.4 1.7 2.0} 0.5e-12 1.5e-3} \
    "must be positive and rise"
expect_error "calibration without Cint" {model::calibration_currents $signals "" 1.5e-3} "must be positive numbers"

# frame pixels against the calibration, the near one first and last
check "calibration clear of the frame" \
    [expr {![catch {model::check_calibration $calibration {0.212e-9 0.437e-9 0.65e-9}} message]}] $message
expect_error "calibration at a frame current" {model::check_calibration $calibration {0.212e-9 0.35e-9}} \
    "within 3% of the frame pixel's 0.35 nA"
expect_error "calibration 2% from a frame current, near pixel first" \
    {model::check_calibration $calibration {0.357e-9 0.212e-9 0.437e-9}} "0.357 nA"
expect_error "calibration 2% from a frame current, near pixel last" \
    {model::check_calibration $calibration {0.212e-9 0.437e-9 0.357e-9}} "0.357 nA"
check "calibration 5% from a frame current" \
    [expr {![catch {model::check_calibration $calibration {0.212e-9 0.3675e-9}} message]}] $message
expect_error "calibration of five points" {model::check_calibration [lrange $calibration 0 4] {0.212e-9}} \
    "fewer than 6"
expect_error "garbled frame current" {model::check_calibration $calibration {0.212e-9 0.4x}} "not a positive number"

# model's Cint against the frame's measured 0.5025 pF
set frame [figures::read_log $cases/model/frame/run.log]
check "Cint 0.5% under the frame's" [near [model::cint_difference_pct 0.5e-12 $frame] [expr {0.0025 / 0.5025 * 100.0}] 1e-9] \
    [model::cint_difference_pct 0.5e-12 $frame]
set measured [dict create cint_measured_pf 0.5]
check "Cint 0.9% over the frame's" [near [model::cint_difference_pct 0.5045e-12 $measured] 0.9 1e-9] ""
check "Cint 0.9% under the frame's" [near [model::cint_difference_pct 0.4955e-12 $measured] 0.9 1e-9] ""
expect_error "Cint 1.1% over the frame's" {model::cint_difference_pct 0.5055e-12 $measured} "1.10% from the frame's"
expect_error "Cint 1.1% under the frame's" {model::cint_difference_pct 0.4945e-12 $measured} "1.10% from the frame's"
expect_error "frame without its measured Cint" {model::cint_difference_pct 0.5e-12 [dict remove $frame cint_measured_pf]} \
    "missing figure cint_measured_pf"
expect_error "garbled measured Cint" {model::cint_difference_pct 0.5e-12 [dict create cint_measured_pf 0.5p]} \
    "cint_measured_pf is not a number"
expect_error "model without Cint" {model::cint_difference_pct "" $frame} "Cint must be positive"

# calibration currents bracketing the frame's and the INL sweep's
set frame_currents {}
foreach pixel {1 2 3 4} {
    lappend frame_currents [expr {[figures::need $frame current${pixel}_na] * 1e-9}]
}
check "frame inside the calibration" \
    [expr {![catch {model::check_bracket $calibration $frame_currents "frame pixel"} message]}] $message
proc sweep {c_int} {
    set currents {}
    for {set point 0} {$point < 56} {incr point} {
        lappend currents [expr {(0.60 + 1.35 * $point / 55) * $c_int / 1.5e-3}]
    }
    return $currents
}
check "sweep on the calibration's Cint inside it" \
    [expr {![catch {model::check_bracket $calibration [sweep 0.5e-12] "INL sweep"} message]}] $message
expect_error "sweep on a 20% larger Cint, past the top" {model::check_bracket $calibration [sweep 0.6e-12] "INL sweep"} \
    "nA lies outside the calibration, 0.1667 to 0.75 nA"
expect_error "sweep on a 20% smaller Cint, under the bottom" \
    {model::check_bracket $calibration [sweep 0.4e-12] "INL sweep"} "INL sweep current 0.16 nA lies outside"
expect_error "frame pixel under the first calibration point, listed last" \
    {model::check_bracket $calibration [list {*}$frame_currents 0.16e-9] "frame pixel"} "frame pixel current 0.16 nA"
expect_error "frame pixel over the last calibration point, listed first" \
    {model::check_bracket $calibration [list 0.76e-9 {*}$frame_currents] "frame pixel"} "frame pixel current 0.76 nA"
expect_error "garbled frame current in the bracket" {model::check_bracket $calibration {0.3e-9 x} "frame pixel"} \
    "not a positive number: x"
expect_error "bracket of a short calibration" {model::check_bracket [lrange $calibration 0 4] $frame_currents "frame pixel"} \
    "fewer than 6"

# check currents in the middle of the segments without a frame pixel
set checks [model::check_currents $calibration {1 2 4 6} $frame_currents]
check "four check currents" [expr {[llength $checks] == 4}] $checks
check "check current between 0.75 and 0.90 V" \
    [near [lindex $checks 0] [expr {sqrt(0.75 * 0.90) / 3.0 * 1e-9}] 1e-20] $checks
check "check current between 2.05 and 2.25 V" \
    [near [lindex $checks 3] [expr {sqrt(2.05 * 2.25) / 3.0 * 1e-9}] 1e-20] $checks
expect_error "segment without a frame pixel or a check" \
    {model::check_currents $calibration {1 2 4 6} [lrange $frame_currents 0 0]} "segment 3, 0.35 to 0.5167 nA"
expect_error "no frame pixels" {model::check_currents $calibration {1 2 4 6} {}} "segment 0"
expect_error "segment past the last" {model::check_currents $calibration {1 2 4 7} $frame_currents} \
    "no calibration segment 7"
expect_error "garbled segment" {model::check_currents $calibration {1 x} $frame_currents} "no calibration segment x"

# pixel: efficiency 0.99 at the first point and 1.02 at the last, a turn-off
# step of 1 mV a point, and a dark pixel that drifts 2 mV over Tint and
# steps 0.5 mV
set values [figures::read_log $cases/model/pixel/run.log]
set pixel [model::pixel_parameters $values $calibration 0.5e-12]
set etas [dict get $pixel CALIBRATION_ETA]
check "efficiency at the first point" [near [lindex $etas 0] 0.99 1e-9] $etas
check "efficiency in the middle" [near [lindex $etas 4] 1.0 1e-9] $etas
check "efficiency at the last point" [near [lindex $etas 7] 1.02 1e-9] $etas
set steps [dict get $pixel CALIBRATION_STEP]
check "turn-off steps, dark with its drift and lit" [expr {[near [dict get $pixel STEP_DARK] 0.0025 1e-9]
    && [near [lindex $steps 0] 0.001 1e-9] && [near [lindex $steps 7] 0.008 1e-9]}] $pixel
check "calibration currents kept" [expr {[dict get $pixel CALIBRATION_CURRENT] eq $calibration}] $pixel
expect_error "garbled pixel level" \
    {model::pixel_parameters [figures::read_log $cases/model/pixel_garbled/run.log] $calibration 0.5e-12} \
    "before5_v is not a number"
expect_error "missing pixel" {model::pixel_parameters [dict remove $values after5_v] $calibration 0.5e-12} \
    "missing figure for after5"
expect_error "more pixels than calibration currents" \
    {model::pixel_parameters $values [lrange $calibration 0 6] 0.5e-12} "unexpected figure for before8"
expect_error "five calibration currents" \
    {model::pixel_parameters $values [lrange $calibration 0 4] 0.5e-12} "fewer than 6"
expect_error "calibration currents out of order" \
    {model::pixel_parameters $values [lreplace $calibration 2 2 0.2e-9] 0.5e-12} "must be positive and rise"

# corner deck with the calibration currents as parameters
set deck [model::corner_deck $cases/model/deck benches/top.sp {pixel colamp} /h.spice /n.spice {current1 1.5e-10 current2 2e-10}]
set lines [split $deck \n]
check "parameters after the header and netlist" [expr {[lindex $lines 3] eq ".param current1 = 1.500000000e-10"
    && [lindex $lines 4] eq ".param current2 = 2.000000000e-10"}] $deck

# ngspice logs: a stop and its resume pass, errors and lone interruptions fail
set stop_log "40: condition met: stop  when time > 9e-06\n\ntran simulation interrupted\nvout0 = 2.1"
check "stop condition then resume" [expr {![catch {model::check_log deck $stop_log} message]}] $message
expect_error "interruption without a stop" {model::check_log deck "tran simulation interrupted"} \
    "deck: tran simulation interrupted"
expect_error "second interruption after one stop" {model::check_log deck "$stop_log\ntran simulation interrupted"} \
    "simulation interrupted"
expect_error "timestep too small" {model::check_log deck "doAnalyses: TRAN:  Timestep too small"} "Timestep too small"
expect_error "error line" {model::check_log deck "Error: unknown parameter (current9)"} "unknown parameter"

# residual of a line: 1 mV off at the third point
check "line residual" [near [model::line_residual {0 1 2} {0 1 2.001} 1.0 0.0] 0.001 1e-12] ""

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
check "straight chain has no residual" [near [dict get $chain FIT_RESIDUAL] 0.0 1e-12] $chain

# chain span against the frame's largest integration node, 2.38 V at fast_hot
check "chain to 2.6 V" [near [model::chain_top $values 2.38] 2.6 1e-12] ""
check "chain's top level in a middle row" [near [model::chain_top [dict replace $values pix3_v 2.7] 2.38] 2.7 1e-12] ""
expect_error "chain short of the frame" {model::chain_top $values 2.65} \
    "drives the pixel to 2.600 V, short of the frame's largest integration node 2.650 V"
expect_error "chain without its top row" {model::chain_top [dict remove $values pix6_v] 2.38} "missing figure for pix6"
expect_error "frame without its largest node" {model::chain_top $values ""} "is not a number"

# A bow d on the second of seven evenly spaced points leaves 5/7 d there.
# The CDS bow moves the hold level and the output together, the amplifier
# bow moves the step with the CDS and buffer following, and the buffer bow
# moves the output alone.
proc bowed_chain {values row amplifier cds buffer} {
    dict set values amp${row}_v [expr {[dict get $values amp${row}_v] + $amplifier}]
    dict set values hold${row}_v [expr {[dict get $values hold${row}_v] + 0.5 * $amplifier + $cds}]
    dict set values out${row}_v [expr {[dict get $values out${row}_v] + 0.5 * $amplifier + $cds + $buffer}]
    return $values
}
foreach {label amplifier cds buffer expected} {
    "amplifier bow alone"          0.0021 0      0      0.0015
    "CDS bow alone"                0      0.0021 0      0.0015
    "buffer bow alone"             0      0      0.0021 0.0015
    "CDS bow above buffer bow"     0      0.0021 0.0007 0.0015
    "buffer bow above CDS bow"     0      0.0007 0.0021 0.0015
    "amplifier bow above CDS bow"  0.0042 0.0007 0      0.0030
} {
    set bowed [model::chain_parameters [bowed_chain $values 1 $amplifier $cds $buffer]]
    check "chain fit residual, $label" [near [dict get $bowed FIT_RESIDUAL] $expected 1e-5] \
        [dict get $bowed FIT_RESIDUAL]
}

# an amplifier bow either side of the project's row on the residual
set bound [row_max model_chain_fit]
foreach {label share passes} {"within" 0.9 1 "beyond" 1.1 0} {
    set bowed [model::chain_parameters [bowed_chain $values 1 [expr {$share * $bound * 1.4e-3}] 0 0]]
    set residual [expr {[dict get $bowed FIT_RESIDUAL] * 1000.0}]
    check "chain fit residual $label the project's row" \
        [expr {[near $residual [expr {$share * $bound}] 1e-6] && ($residual <= $bound) == $passes}] \
        "$residual mV against $bound mV"
}

# output line from the multiplexer bench's figures
set line_figures [dict create slew_rise_v_per_us 12.5 slew_fall_v_per_us 8.0 tau_rise_ns 25.0 \
    tau_fall_ns 40.0 injection_mv -1.5]
set line [model::mux_parameters $line_figures]
check "line slews and time constants in SI units" [expr {[near [dict get $line MUX_SLEW_RISE] 12.5e6 1e-3]
    && [near [dict get $line MUX_SLEW_FALL] 8.0e6 1e-3] && [near [dict get $line MUX_TAU_RISE] 25e-9 1e-18]
    && [near [dict get $line MUX_TAU_FALL] 40e-9 1e-18] && [near [dict get $line MUX_INJECTION] -1.5e-3 1e-12]}] $line
expect_error "line without its falling slew" {model::mux_parameters [dict remove $line_figures slew_fall_v_per_us]} \
    "missing figure slew_fall_v_per_us"
expect_error "line with a negative time constant" {model::mux_parameters [dict replace $line_figures tau_rise_ns -25]} \
    "tau_rise_ns must be positive"

# Ca from the transfer gain and a 60 dB loop gain
set all [dict merge [model::parameters [figures::read_log $cases/model/pixel/run.log] $calibration $values 0.5e-12 60.0] \
    $line]
check "Ca with a finite loop gain" [near [dict get $all C_A] [expr {0.5e-12 / 1.001}] 1e-18] [dict get $all C_A]
model::write_package $scratch/comread_parameters.sv $all "test values"
set channel [open $scratch/comread_parameters.sv r]
set package [read $channel]
close $channel
check "package holds every scalar parameter" [expr {[regexp -all {parameter real} $package] == 18}] $package
check "package holds the eight points" [expr {[regexp -line {CALIBRATION_POINTS = 8;$} $package]
    && [regexp -line {CALIBRATION_ETA \[CALIBRATION_POINTS\] = '\{9\.90*e-01, (1\.0+e\+00, ){6}1\.020*e\+00\};$} $package]}] \
    $package
expect_error "package with a parameter missing" \
    {model::write_package $scratch/broken.sv [dict remove $all C_A] "test"} "missing model parameter C_A"
expect_error "package with a point missing" \
    {model::write_package $scratch/broken.sv [dict set all CALIBRATION_STEP [lrange $steps 1 end]] "test"} \
    "CALIBRATION_STEP holds 7 points"

# agreement: 1 mV and 3 mV apart, in both orders, against 0.975 V of full scale
set model [dict create vout0_v 2.100 vout1_v 1.800]
set transistor [dict create vout0_v 2.101 vout1_v 1.803]
check "agreement, worse pixel second" [near [model::agreement_pct $model $transistor {0 1}] [expr {0.3 / 0.975}] 1e-9] ""
set transistor [dict create vout0_v 2.097 vout1_v 1.801]
check "agreement, worse pixel first" [near [model::agreement_pct $model $transistor {0 1}] [expr {0.3 / 0.975}] 1e-9] ""
expect_error "agreement with a pixel missing" {model::agreement_pct $model [dict create vout0_v 2.1] {0 1}} \
    "missing figure for vout1"

# agreement either side of the project's 0.25 %FS: 2.4 and 2.6 mV apart
set inside [model::agreement_pct $model [dict create vout0_v 2.100 vout1_v 1.8024] {0 1}]
set outside [model::agreement_pct $model [dict create vout0_v 2.100 vout1_v 1.8026] {0 1}]
check "agreement of 2.4 mV" [near $inside [expr {0.24 / 0.975}] 1e-9] $inside
check "agreement of 2.4 mV meets the project's row" [expr {$inside <= [row_max model_agreement_tight]}] $inside
check "agreement of 2.6 mV fails the project's row" [expr {$outside > [row_max model_agreement_tight]}] $outside

# The model in Icarus with a flat efficiency, then with the efficiency bent
# between the calibration points at 1.05 and 1.55 V: 1.02 at 1.55 V. Pixel 2
# integrates 1.3 V, between the two, and moves by the bend's share at its
# ln(I), times its signal I Tint/Cint and the chain gain. Pixel 1 at 0.60 V
# lies below the bend and stays.
set model_parameters [dict create V_RESET 0.2 C_INT 0.5e-12 STEP_DARK 0.0 V_CON 1.4 V_AMP_RESET 1.4 \
    C_A 0.5e-12 LOOP_GAIN 1e4 V_SELECT 0.0 V_CLAMP 1.5 CDS_GAIN 0.5 CDS_OFFSET 0.0 BUFFER_GAIN 1.0 \
    BUFFER_OFFSET 0.0 MUX_SLEW_RISE 1e12 MUX_SLEW_FALL 1e12 MUX_TAU_RISE 1e-9 MUX_TAU_FALL 1e-9 \
    MUX_INJECTION 0.0 CALIBRATION_CURRENT $calibration CALIBRATION_ETA {1 1 1 1 1 1 1 1} \
    CALIBRATION_STEP {0 0 0 0 0 0 0 0}]
set tint 1.5e-3
set c_int 0.5e-12
set pixel_signals {0.0 0.60 1.30}
set pixel_currents [lmap signal $pixel_signals {expr {$signal * $c_int / $tint}}]

proc run_test_model {name parameters currents} {
    global root scratch
    set folder [file join $scratch model_$name]
    file mkdir $folder
    model::write_package [file join $folder comread_parameters.sv] $parameters "test values"
    set sources [list [file join $folder comread_parameters.sv]]
    foreach source {model/comread_pixel.sv model/comread_colamp.sv model/comread_cds.sv model/comread_outbuf.sv
            model/comread_mux.sv model/comread_column.sv rtl/comread_seq.sv rtl/comread_colscan.sv
            rtl/comread_readout.sv benches/model_tb.sv} {
        lappend sources [file join $root $source]
    }
    return [model::run [file join $folder run] $sources $currents]
}

set flat [run_test_model flat $model_parameters $pixel_currents]
check "model Tint of 1.5 ms" [near [figures::need $flat tint_us] 1500.0 0.1] $flat
check "flat efficiency against itself" [near [model::agreement_pct $flat $flat {0 1 2}] 0.0 1e-12] $flat

# The line at the end of each 300 ns slot, from the level the last slot
# left, first settling on a 150 ns time constant, then slewing at 0.5 V/us.
# The line of the runs above settles within 1 ns, so their outputs are the
# buffer's.
proc expected_line {outputs next} {
    set line 0.0
    set result {}
    foreach output $outputs {
        set line [{*}$next $line $output]
        lappend result $line
    }
    return $result
}
proc settled {line output} { return [expr {$output - ($output - $line) * exp(-2.0)}] }
proc slewed {line output} {
    set reach [expr {0.5e6 * 300e-9}]
    if {abs($output - $line) <= $reach} {
        error "the slew test step must exceed [expr {$reach}] V"
    }
    return [expr {$line + ($output > $line ? $reach : -$reach)}]
}
set outputs [lmap pixel {0 1 2} {figures::need $flat vout${pixel}_v}]
foreach {label name changes next} {
    "line settling over its slot" slow_line
        {MUX_TAU_RISE 150e-9 MUX_TAU_FALL 150e-9 MUX_SLEW_RISE 1e12 MUX_SLEW_FALL 1e12} settled
    "line slewing through its slot" slewing_line
        {MUX_TAU_RISE 10e-9 MUX_TAU_FALL 10e-9 MUX_SLEW_RISE 0.5e6 MUX_SLEW_FALL 0.5e6} slewed
} {
    set run [run_test_model $name [dict replace $model_parameters {*}$changes] $pixel_currents]
    set expected [expected_line $outputs $next]
    set ok 1
    foreach pixel {0 1 2} value $expected {
        if {![near [figures::need $run vout${pixel}_v] $value 1e-6]} {
            set ok 0
        }
    }
    check $label $ok "expected $expected: $run"
}

set gain [expr {1.0 / (1.0 + 1.0 / 1e4) * 0.5}]
set share [expr {log(1.30 / 1.05) / log(1.55 / 1.05)}]
set expected [expr {0.02 * $share * 1.30 * $gain / (0.5 * 1.95) * 100.0}]
set bent [run_test_model bent [dict replace $model_parameters CALIBRATION_ETA {1 1 1 1 1.02 1 1 1}] $pixel_currents]
check "efficiency bent between two points moves agreement" \
    [near [model::agreement_pct $bent $flat {0 1 2}] $expected 1e-4] \
    "[model::agreement_pct $bent $flat {0 1 2}] %FS, expected $expected"
check "pixel below the bend stays" [near [figures::need $bent vout1_v] [figures::need $flat vout1_v] 1e-9] $bent
check "the bend lowers the output" [expr {[figures::need $bent vout2_v] < [figures::need $flat vout2_v]}] $bent

# a 2 mV turn-off step at 1.55 V, linear in I: half of it at 1.30 V
set stepped [run_test_model stepped [dict replace $model_parameters CALIBRATION_STEP {0 0 0 0 0.002 0 0 0}] \
    $pixel_currents]
set expected [expr {0.002 * (1.30 - 1.05) / (1.55 - 1.05) * $gain / (0.5 * 1.95) * 100.0}]
check "turn-off step between two points moves agreement" \
    [near [model::agreement_pct $stepped $flat {0 1 2}] $expected 1e-5] \
    "[model::agreement_pct $stepped $flat {0 1 2}] %FS, expected $expected"

# The model's integration node at the check currents, against the pixel
# case, which holds VRST + I Tint/Cint there. A bend of the efficiency at
# 0.90 V moves the checks on either side by half of it, most at 0.97 V.
set bench [figures::read_log $cases/model/pixel/run.log]
set flat_checks [run_test_model check_flat $model_parameters [linsert $checks 0 0.0]]
check "dark pixel at the reset level" [near [figures::need $flat_checks vint0_v] 0.2 1e-9] $flat_checks
check "flat efficiency at the check currents" [expr {[model::check_node_mv $flat_checks $bench 4] < 0.005}] \
    [model::check_node_mv $flat_checks $bench 4]
set differences {}
foreach {name bend expected} {large 0.02 9.7211 inside 0.0008 0.3888 outside 0.0012 0.5833} {
    set bent [run_test_model check_$name [dict replace $model_parameters \
        CALIBRATION_ETA [list 1 1 [expr {1.0 + $bend}] 1 1 1 1 1]] [linsert $checks 0 0.0]]
    dict set differences $name [model::check_node_mv $bent $bench 4]
    check "efficiency bent by $bend at 0.90 V, at the check currents" \
        [near [dict get $differences $name] $expected 0.005] "[dict get $differences $name] mV, expected $expected"
}
check "bend of 0.08% meets the project's row" \
    [expr {[dict get $differences inside] <= [row_max model_midsegment]}] $differences
check "bend of 0.12% fails the project's row" \
    [expr {[dict get $differences outside] > [row_max model_midsegment]}] $differences
set nodes [dict create vint1_v 1.0 vint2_v 1.2]
check "check node, worse pixel first" \
    [near [model::check_node_mv $nodes [dict create check1_v 1.0006 check2_v 1.1996] 2] 0.6 1e-9] ""
check "check node, worse pixel second" \
    [near [model::check_node_mv $nodes [dict create check1_v 0.9996 check2_v 1.2006] 2] 0.6 1e-9] ""
expect_error "bench without a check pixel" {model::check_node_mv $flat_checks [dict remove $bench check3_v] 4} \
    "missing figure for check3"
expect_error "model without a check pixel" {model::check_node_mv [dict remove $flat_checks vint2_v] $bench 4} \
    "missing figure vint2_v"
expect_error "no check pixels" {model::check_node_mv $flat_checks $bench 0} "must be a positive integer"

expect_error "model with a garbled current" {run_test_model garbled $model_parameters {0.0 2e-10 0.4n}} \
    "expected floating-point number"
set folder [file join $scratch model_no_package]
expect_error "model without its package" \
    {model::run $folder [list [file join $folder comread_parameters.sv] [file join $root model/comread_pixel.sv]] {0.0}} \
    "comread_parameters.sv: No such file"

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
