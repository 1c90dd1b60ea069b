# column model parameters and figures

source [file join [file dirname [info script]] figures.tcl]

namespace eval model {
    # nominal chain gain (Cint/Ca times CDS) and full scale at the integration node, V
    variable chain_gain 0.5
    variable full_scale 1.95
    # rows of the chain bench, each a pixel preset to its own level
    variable chain_rows {0 1 2 3 4 5 6}
    # fewest calibration points of the pixel's efficiency, and the closest
    # that one may come to a frame pixel's current, as a fraction of it
    variable fewest_points 6
    variable guard 0.03
    # largest difference of the model's Cint from the frame's measured one, %
    variable cint_tolerance_pct 1.0
}

# deck text with the corner's header and the cells' netlists in place of
# the deck's own cell includes. Bench files are read in, so that $ROOT in
# them (the sequencer's d_cosim path) becomes the project's root.
proc model::deck_lines {root source cells} {
    set channel [open [file join $root $source] r]
    set lines [split [read $channel] \n]
    close $channel
    set text {}
    foreach line $lines {
        if {[regexp {^\.include\s+circuits/(\w+)\.spice\s*$} $line -> cell] && $cell in $cells} {
            continue
        }
        if {[regexp {^\.include\s+((benches|circuits)/\S+)\s*$} $line -> path]} {
            lappend text "* $path" {*}[deck_lines $root $path $cells]
            continue
        }
        lappend text [string map [list {$ROOT} $root] $line]
    }
    return $text
}

proc model::corner_deck {root source cells header netlist {parameters {}}} {
    set lines [deck_lines $root $source $cells]
    set head [list [lindex $lines 0] ".include \"$header\"" ".include \"$netlist\""]
    dict for {name value} $parameters {
        lappend head [format ".param %s = %.9e" $name $value]
    }
    return [join [list {*}$head {*}[lrange $lines 1 end]] \n]
}

# refuse an ngspice log that reports an error or an aborted run
# A stop condition interrupts the run on purpose, once, before a resume.
proc model::check_log {source log} {
    set stopped 0
    foreach line [split $log \n] {
        if {[regexp {condition met: stop} $line]} {
            set stopped 1
        } elseif {$stopped && [regexp {^\s*tran simulation interrupted\s*$} $line]} {
            set stopped 0
        } elseif {[regexp -nocase {^\s*(error|fatal)\y|timestep too small|simulation interrupted|aborted} $line]} {
            error "$source: $line"
        }
    }
}

# start ngspice on run.sp in a folder, returning the pipe that finish_deck closes
proc model::start_deck {folder} {
    return [open |[list sh -c "cd '$folder' && ngspice -b run.sp > run.log 2>&1"] r]
}

# wait for a started run, refuse a failed one, and return its log
proc model::finish_deck {pipe folder source} {
    set status [catch {close $pipe} message]
    set channel [open [file join $folder run.log] r]
    set log [read $channel]
    close $channel
    if {$status} {
        error "ngspice failed on $source: $message"
    }
    check_log $source $log
    return $log
}

# run run.sp in a folder with ngspice, refuse a failed run, and return the log
proc model::simulate_deck {folder source} {
    return [finish_deck [start_deck $folder] $folder $source]
}

# least-squares straight line through x and y, as {slope intercept}
proc model::line_fit {xs ys} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "a line fit needs two or more x, y pairs"
    }
    set sx 0.0
    set sy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set mx [expr {$sx / $count}]
    set my [expr {$sy / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {$sxx <= 0.0} {
        error "a line fit needs two or more distinct x"
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$my - $slope * $mx}]]
}

# largest distance of the points from a line, in the unit of y
proc model::line_residual {xs ys slope intercept} {
    set worst 0.0
    foreach x $xs y $ys {
        set worst [expr {max($worst, abs($y - ($intercept + $slope * $x)))}]
    }
    return $worst
}

# refuse a calibration with too few points
proc model::need_points {points} {
    variable fewest_points
    if {[llength $points] < $fewest_points} {
        error "[llength $points] calibration points, fewer than $fewest_points"
    }
}

# calibration currents that integrate the given signals on Cint in Tint
proc model::calibration_currents {signals c_int tint} {
    if {!([string is double -strict $c_int] && $c_int > 0 && [string is double -strict $tint] && $tint > 0)} {
        error "Cint and Tint must be positive numbers"
    }
    need_points $signals
    set currents {}
    set last 0.0
    foreach signal $signals {
        if {![string is double -strict $signal]} {
            error "calibration signal is not a number: $signal"
        }
        if {$signal <= $last} {
            error "calibration signals must be positive and rise: $signals"
        }
        set last $signal
        lappend currents [expr {$signal * $c_int / $tint}]
    }
    return $currents
}

# refuse a calibration that repeats a frame pixel's current or is too short
proc model::check_calibration {currents frame_currents} {
    variable guard
    need_points $currents
    foreach frame $frame_currents {
        if {!([string is double -strict $frame] && $frame > 0)} {
            error "frame pixel current is not a positive number: $frame"
        }
        foreach current $currents {
            if {abs($current - $frame) <= $guard * $frame} {
                error [format "calibration current %.4g nA is within %.0f%% of the frame pixel's %.4g nA" \
                    [expr {$current * 1e9}] [expr {$guard * 100}] [expr {$frame * 1e9}]]
            }
        }
    }
}

# refuse currents outside the calibration, where the model holds the end
# point's efficiency instead of interpolating
proc model::check_bracket {calibration currents label} {
    need_points $calibration
    foreach current [concat $calibration $currents] {
        if {!([string is double -strict $current] && $current > 0)} {
            error "$label: current is not a positive number: $current"
        }
    }
    set sorted [lsort -real $calibration]
    set lowest [lindex $sorted 0]
    set highest [lindex $sorted end]
    foreach current $currents {
        if {$current < $lowest || $current > $highest} {
            error [format "%s current %.4g nA lies outside the calibration, %.4g to %.4g nA" \
                $label [expr {$current * 1e9}] [expr {$lowest * 1e9}] [expr {$highest * 1e9}]]
        }
    }
}

# check currents in the middle, in ln(I), of the listed calibration segments
# Segment k runs from calibration current k to k+1, counted from 0. Every
# other segment must hold a frame pixel, so that no stretch of the
# interpolated efficiency goes untested.
proc model::check_currents {calibration segments frame_currents} {
    need_points $calibration
    set last 0.0
    foreach current $calibration {
        if {!([string is double -strict $current] && $current > $last)} {
            error "calibration currents must be positive and rise: $calibration"
        }
        set last $current
    }
    foreach frame $frame_currents {
        if {!([string is double -strict $frame] && $frame > 0)} {
            error "frame pixel current is not a positive number: $frame"
        }
    }
    set count [expr {[llength $calibration] - 1}]
    foreach segment $segments {
        if {!([string is integer -strict $segment] && $segment >= 0 && $segment < $count)} {
            error "no calibration segment $segment: there are $count, from 0"
        }
    }

    set checks {}
    for {set segment 0} {$segment < $count} {incr segment} {
        set low [lindex $calibration $segment]
        set high [lindex $calibration $segment+1]
        if {$segment in $segments} {
            lappend checks [expr {sqrt($low * $high)}]
            continue
        }
        set held 0
        foreach frame $frame_currents {
            if {$frame > $low && $frame < $high} {
                set held 1
            }
        }
        if {!$held} {
            error [format "calibration segment %d, %.4g to %.4g nA, holds neither a frame pixel nor a check current" \
                $segment [expr {$low * 1e9}] [expr {$high * 1e9}]]
        }
    }
    if {[llength $checks] == 0} {
        error "no check currents"
    }
    return $checks
}

# largest difference of the model's integration node (vint<n>_v) from the
# bench's (check<n>_v) over the check pixels 1 to count, in mV
proc model::check_node_mv {model bench count} {
    if {!([string is integer -strict $count] && $count > 0)} {
        error "the check pixel count must be a positive integer: $count"
    }
    set numbers {}
    for {set number 1} {$number <= $count} {incr number} {
        lappend numbers $number
    }
    figures::need_exactly $bench check $numbers
    set worst 0.0
    foreach number $numbers {
        set difference [expr {[figures::need $model vint${number}_v] - [figures::need $bench check${number}_v]}]
        set worst [expr {max($worst, abs($difference))}]
    }
    return [expr {$worst * 1000.0}]
}

# difference of the model's Cint from the frame's measured Cint, in %
# Cint cancels out of the model, whose efficiency is computed on it, so only
# this comparison can find a wrong one.
proc model::cint_difference_pct {c_int frame} {
    variable cint_tolerance_pct
    set measured [expr {[figures::need $frame cint_measured_pf] * 1e-12}]
    if {!([string is double -strict $c_int] && $c_int > 0 && $measured > 0)} {
        error "Cint must be positive: model $c_int F, frame $measured F"
    }
    set difference [expr {abs($c_int - $measured) / $measured * 100.0}]
    if {$difference > $cint_tolerance_pct} {
        error [format "the model's Cint %.4f pF is %.2f%% from the frame's measured %.4f pF, more than %.1f%%" \
            [expr {$c_int * 1e12}] $difference [expr {$measured * 1e12}] $cint_tolerance_pct]
    }
    return $difference
}

# pixel: reset level, and efficiency and turn-off step at each calibration current
proc model::pixel_parameters {values currents c_int} {
    set tint [expr {[figures::need $values tint_us] * 1e-6}]
    if {$tint <= 0 || $c_int <= 0} {
        error "integration time and Cint must be positive"
    }
    need_points $currents
    set count [llength $currents]
    set pixels {}
    for {set pixel 0} {$pixel <= $count} {incr pixel} {
        lappend pixels $pixel
    }
    figures::need_exactly $values before $pixels
    figures::need_exactly $values after $pixels

    set v_reset [figures::need $values v_reset_v]
    set etas {}
    set steps {}
    set last 0.0
    foreach current $currents pixel [lrange $pixels 1 end] {
        if {![string is double -strict $current] || $current <= $last} {
            error "calibration currents must be positive and rise: $currents"
        }
        set last $current
        set before [figures::need $values before${pixel}_v]
        lappend etas [expr {($before - $v_reset) * $c_int / ($current * $tint)}]
        lappend steps [expr {[figures::need $values after${pixel}_v] - $before}]
    }
    # The dark pixel's step is taken from the reset level, so that it keeps
    # the dark node's drift over Tint, which no efficiency carries.
    return [dict create V_RESET $v_reset \
        STEP_DARK [expr {[figures::need $values after0_v] - $v_reset}] \
        CALIBRATION_CURRENT $currents CALIBRATION_ETA $etas CALIBRATION_STEP $steps]
}

# highest pixel level of the chain bench, which must lie beyond the frame's
# largest integration node, so that the chain's fit spans every frame pixel
proc model::chain_top {values largest} {
    variable chain_rows
    figures::need_exactly $values pix $chain_rows
    if {![string is double -strict $largest]} {
        error "the frame's largest integration node is not a number: $largest"
    }
    set top [figures::need $values pix[lindex $chain_rows 0]_v]
    foreach row $chain_rows {
        set top [expr {max($top, [figures::need $values pix${row}_v])}]
    }
    if {$top <= $largest} {
        error [format "the chain bench drives the pixel to %.3f V, short of the frame's largest integration node %.3f V" \
            $top $largest]
    }
    return $top
}

# amplifier, CDS and buffer from the chain bench's rows
proc model::chain_parameters {values} {
    variable chain_rows
    set v_con [figures::need $values vcon_v]
    set v_clamp [figures::need $values vclamp_v]
    foreach prefix {pix amp_reset amp hold out} {
        figures::need_exactly $values $prefix $chain_rows
    }
    set inputs {}
    set steps {}
    set holds {}
    set outputs {}
    set resets {}
    foreach row $chain_rows {
        set reset [figures::need $values amp_reset${row}_v]
        set hold [figures::need $values hold${row}_v]
        lappend resets $reset
        lappend inputs [expr {[figures::need $values pix${row}_v] - $v_con}]
        lappend steps [expr {[figures::need $values amp${row}_v] - $reset}]
        lappend holds $hold
        lappend outputs [figures::need $values out${row}_v]
    }

    # Vo - Vo,reset = -Gt (V - VCON) + Vselect
    lassign [line_fit $inputs $steps] slope select
    if {$slope >= 0} {
        error "the amplifier's transfer must invert"
    }
    # Vh = VCLAMP + Gcds (Vo - Vo,reset) + offset
    set clamped {}
    foreach hold $holds {
        lappend clamped [expr {$hold - $v_clamp}]
    }
    lassign [line_fit $steps $clamped] cds_gain cds_offset
    # Vout = gain Vh + offset
    lassign [line_fit $holds $outputs] buffer_gain buffer_offset

    # largest residual of the three fits
    set residual [expr {max([line_residual $inputs $steps $slope $select],
        [line_residual $steps $clamped $cds_gain $cds_offset],
        [line_residual $holds $outputs $buffer_gain $buffer_offset])}]

    set mean 0.0
    foreach reset $resets {
        set mean [expr {$mean + $reset / [llength $resets]}]
    }
    return [dict create V_CON $v_con V_AMP_RESET $mean TRANSFER_GAIN [expr {-$slope}] \
        V_SELECT $select V_CLAMP $v_clamp CDS_GAIN $cds_gain CDS_OFFSET $cds_offset \
        BUFFER_GAIN $buffer_gain BUFFER_OFFSET $buffer_offset FIT_RESIDUAL $residual]
}

# every parameter of the model, with Ca from the transfer gain and loop gain
# The result also holds the chain's TRANSFER_GAIN and FIT_RESIDUAL, which
# the package leaves out.
proc model::parameters {pixel_values currents chain_values c_int loop_db} {
    if {$c_int <= 0} {
        error "Cint must be positive"
    }
    set loop_gain [expr {10.0 ** ($loop_db / 20.0)}]
    set result [pixel_parameters $pixel_values $currents $c_int]
    dict set result C_INT $c_int
    set result [dict merge $result [chain_parameters $chain_values]]
    dict set result LOOP_GAIN $loop_gain
    dict set result C_A [expr {$c_int / ([dict get $result TRANSFER_GAIN] * (1.0 + 1.0 / $loop_gain))}]
    return $result
}

# output line from the multiplexer bench's figures, in SI units
proc model::mux_parameters {values} {
    set result {}
    foreach {name figure scale} {
        MUX_SLEW_RISE slew_rise_v_per_us 1e6
        MUX_SLEW_FALL slew_fall_v_per_us 1e6
        MUX_TAU_RISE tau_rise_ns 1e-9
        MUX_TAU_FALL tau_fall_ns 1e-9
    } {
        set value [figures::need $values $figure]
        if {$value <= 0} {
            error "$figure must be positive, not $value"
        }
        dict set result $name [expr {$value * $scale}]
    }
    dict set result MUX_INJECTION [expr {[figures::need $values injection_mv] * 1e-3}]
    return $result
}

# the model's parameter package, in the order of the design values
proc model::write_package {path parameters source} {
    set scalars {V_RESET C_INT STEP_DARK V_CON V_AMP_RESET C_A LOOP_GAIN V_SELECT
        V_CLAMP CDS_GAIN CDS_OFFSET BUFFER_GAIN BUFFER_OFFSET
        MUX_SLEW_RISE MUX_SLEW_FALL MUX_TAU_RISE MUX_TAU_FALL MUX_INJECTION}
    set points {CALIBRATION_CURRENT CALIBRATION_ETA CALIBRATION_STEP}
    foreach name [concat $scalars $points] {
        if {![dict exists $parameters $name]} {
            error "missing model parameter $name"
        }
    }
    set count [llength [dict get $parameters CALIBRATION_CURRENT]]
    foreach name $points {
        if {[llength [dict get $parameters $name]] != $count} {
            error "$name holds [llength [dict get $parameters $name]] points, CALIBRATION_CURRENT $count"
        }
    }

    set lines [list "// comread model parameters, generated by scripts/model.tcl from $source" "" \
        "package comread_parameters;"]
    foreach name $scalars {
        lappend lines [format "    parameter real %-13s = %.9e;" $name [dict get $parameters $name]]
    }
    lappend lines "" [format "    parameter int  %-13s = %d;" CALIBRATION_POINTS $count]
    foreach name $points {
        set values [lmap value [dict get $parameters $name] {format %.9e $value}]
        lappend lines "    const real $name \[CALIBRATION_POINTS\] = '{[join $values {, }]};"
    }
    lappend lines "endpackage"

    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# the model in Icarus for a list of pixel currents, in its own folder
# Sources are the parameter package, then the model and its testbench.
proc model::run {folder sources currents} {
    file mkdir $folder
    set channel [open [file join $folder currents.txt] w]
    foreach current $currents {
        puts $channel [format %.9e $current]
    }
    close $channel
    exec iverilog -g2012 -Pmodel_tb.ROWS=[llength $currents] -o [file join $folder model.vvp] {*}$sources
    if {[catch {exec sh -c "cd '$folder' && vvp -n model.vvp > run.log 2>&1"}]} {
        set reason "no log"
        if {[file readable [file join $folder run.log]]} {
            set channel [open [file join $folder run.log] r]
            set reason [string trim [read $channel]]
            close $channel
        }
        error "the model failed in $folder: $reason"
    }
    return [figures::read_log [file join $folder run.log]]
}

# largest output difference over the pixels, in % of the full-scale output signal
proc model::agreement_pct {model transistor pixels} {
    variable chain_gain
    variable full_scale
    figures::need_exactly $model vout $pixels
    figures::need_exactly $transistor vout $pixels
    set worst 0.0
    foreach pixel $pixels {
        set difference [expr {abs([figures::need $model vout${pixel}_v] - [figures::need $transistor vout${pixel}_v])}]
        set worst [expr {max($worst, $difference)}]
    }
    return [expr {$worst / ($chain_gain * $full_scale) * 100.0}]
}

# gain error, offset at the integration node and INL of outputs against signals
# Signals are the ideal integrated voltages I*Tint/Cint, and zero is the ideal
# output at zero signal.
proc model::transfer_figures {signals outputs zero} {
    variable chain_gain
    variable full_scale
    lassign [line_fit $signals $outputs] slope intercept
    if {$slope >= 0} {
        error "the output must fall as the signal rises"
    }
    set worst [line_residual $signals $outputs $slope $intercept]
    return [dict create \
        gain_error_pct [expr {(-$slope / $chain_gain - 1.0) * 100.0}] \
        offset_mv [expr {($zero - $intercept) / $chain_gain * 1000.0}] \
        inl_pct [expr {$worst / (-$slope * $full_scale) * 100.0}]]
}
