# column model against the transistors

source [file join [file dirname [info script]] model_figures.tcl]
source [file join [file dirname [info script]] mux.tcl]

set root [pwd]
set cells {pixel dibias colamp cds outbuf lvlshift colsel}
set model_sources [list model/comread_pixel.sv model/comread_colamp.sv model/comread_cds.sv \
    model/comread_outbuf.sv model/comread_mux.sv model/comread_column.sv rtl/comread_seq.sv \
    rtl/comread_colscan.sv rtl/comread_readout.sv benches/model_tb.sv]
# integration span of the INL sweep in V, and its number of points
set span_low 0.60
set span_high 1.95
set span_points 56

# Calibration signals in V, one a lit pixel of benches/model_pixel.sp. They
# span the sweep with a point beyond each end, and 2.25 V covers the frame's
# P3 at fast_hot (2.16 V). Each stays 4% or more from every frame pixel at
# the four corners, whose signals spread with Cint.
set calibration_signals {0.50 0.75 0.90 1.05 1.55 1.65 2.05 2.25}
# Calibration segments with a check pixel in benches/model_pixel.sp, from 0
# for 0.50 to 0.75 V. The frame's P1, P2 and P4 lie in segments 0, 3 and 5 at
# every corner, and only fast_hot's P3 reaches one of the other four; the
# bench fails if a segment holds neither a frame pixel nor a check.
set checked_segments {1 2 4 6}
# integration time of the pixel deck, s
set calibration_tint 1.5e-3
# frame pixels, P0 without charge
set frame_pixels {0 1 2 3 4}

proc need_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set: run this as a command bench of signoff"
    }
    return $::env($name)
}

# write one deck into its own folder
proc write_deck {name source parameters} {
    global folder root cells
    set run [file join $folder $name]
    file mkdir $run
    set channel [open [file join $run run.sp] w]
    puts $channel [model::corner_deck $root $source $cells [need_env SIGNOFF_HEADER] \
        [need_env SIGNOFF_NETLIST] $parameters]
    close $channel
    return $run
}

# run one deck in its own folder; a failed run or an error in its log fails
proc simulate {name source {parameters {}}} {
    set run [write_deck $name $source $parameters]
    puts "simulating $name ($source)"
    return [figures::parse [model::simulate_deck $run $source]]
}

# the model for a list of pixel currents, with the corner's package
proc run_model {name currents} {
    global folder root model_sources
    set sources [list [file join $folder comread_parameters.sv]]
    foreach source $model_sources {
        lappend sources [file join $root $source]
    }
    puts "running the model: $name, [llength $currents] pixels"
    return [model::run [file join $folder $name] $sources $currents]
}

figures::main {
    set folder [figures::run_folder $argv]

    # Cint first, because it scales the calibration currents
    set cint [simulate cint benches/model_cint.sp]
    set c_int [expr {[figures::need $cint cint_pf] * 1e-12}]

    # Start the multiplexer bench beside the rest, because nothing else
    # depends on it. It gives the output line's slew and settling.
    set mux_run [write_deck mux benches/mux.sp {}]
    puts "starting mux (benches/mux.sp)"
    set mux_pipe [model::start_deck $mux_run]

    # transistor frame, whose pixels the calibration must stay clear of
    set frame [simulate frame benches/frame.sp]
    figures::need_exactly $frame vout $frame_pixels
    set currents [list 0.0]
    foreach pixel [lrange $frame_pixels 1 end] {
        lappend currents [expr {[figures::need $frame current${pixel}_na] * 1e-9}]
    }

    # hold the model's Cint to the frame's measured one
    figures::emit cint_difference_pct [model::cint_difference_pct $c_int $frame]

    # build the INL sweep on the frame's Cint and Tint
    set tint [expr {[figures::need $frame tint_us] * 1e-6}]
    set c_nominal [expr {[figures::need $frame cint_pf] * 1e-12}]
    set span_signals {}
    set span_currents {}
    for {set point 0} {$point < $span_points} {incr point} {
        set signal [expr {$span_low + ($span_high - $span_low) * $point / ($span_points - 1)}]
        lappend span_signals $signal
        lappend span_currents [expr {$signal * $c_nominal / $tint}]
    }

    # place the calibration clear of the frame's pixels and around them and the sweep
    set calibration [model::calibration_currents $calibration_signals $c_int $calibration_tint]
    model::check_calibration $calibration [lrange $currents 1 end]
    model::check_bracket $calibration [lrange $currents 1 end] "frame pixel"
    model::check_bracket $calibration $span_currents "INL sweep"
    set checks [model::check_currents $calibration $checked_segments [lrange $currents 1 end]]

    # pixel at the calibration and check currents, then chain and loop gain
    set deck_parameters {}
    set point 0
    foreach current $calibration {
        dict set deck_parameters current[incr point] $current
    }
    set point 0
    foreach current $checks {
        dict set deck_parameters check[incr point] $current
    }
    set pixel_values [simulate pixel benches/model_pixel.sp $deck_parameters]
    set chain [simulate chain benches/model_chain.sp]
    figures::emit chain_top_v [model::chain_top $chain [figures::need $frame intg_max_v]]

    simulate loop benches/colamp_pm.sp
    exec tclsh [file join $root scripts loop_gain.tcl] [file join $folder loop] > [file join $folder loop post.log]
    set loop_db [figures::need [figures::read_log [file join $folder loop post.log]] loop_dc_transfer_db]

    # the output line's slew and settling at this corner
    puts "waiting for mux"
    model::finish_deck $mux_pipe $mux_run benches/mux.sp
    set line [mux::figures [file join $folder mux] both]

    set parameters [dict merge [model::parameters $pixel_values $calibration $chain $c_int $loop_db] \
        [model::mux_parameters $line]]
    model::write_package [file join $folder comread_parameters.sv] $parameters \
        "block simulations at corner [need_env SIGNOFF_CORNER]"
    foreach name {V_RESET C_INT STEP_DARK V_CON V_AMP_RESET TRANSFER_GAIN C_A LOOP_GAIN V_SELECT
            V_CLAMP CDS_GAIN CDS_OFFSET BUFFER_GAIN BUFFER_OFFSET
            MUX_SLEW_RISE MUX_SLEW_FALL MUX_TAU_RISE MUX_TAU_FALL MUX_INJECTION} {
        figures::emit [string tolower $name] [dict get $parameters $name]
    }
    set point 0
    foreach current $calibration eta [dict get $parameters CALIBRATION_ETA] \
            step [dict get $parameters CALIBRATION_STEP] {
        incr point
        figures::emit calibration${point}_na [expr {$current * 1e9}]
        figures::emit eta$point $eta
        figures::emit turn_off_step${point}_mv [expr {$step * 1000.0}]
        figures::emit detector_bias${point}_mv [figures::need $pixel_values detector_bias${point}_mv]
    }
    figures::emit chain_fit_residual_mv [expr {[dict get $parameters FIT_RESIDUAL] * 1000.0}]

    # run the model at the check currents against the pixel bench
    set checked [run_model model_check [linsert $checks 0 0.0]]
    set point 0
    foreach current $checks {
        incr point
        figures::emit check${point}_na [expr {$current * 1e9}]
        figures::emit check${point}_node_mv [expr {([figures::need $checked vint${point}_v] -
            [figures::need $pixel_values check${point}_v]) * 1000.0}]
    }
    figures::emit midsegment_node_mv [model::check_node_mv $checked $pixel_values [llength $checks]]

    # the model on the frame's inputs
    set model [run_model model_frame $currents]
    if {abs([figures::need $model tint_us] - [figures::need $frame tint_us]) > 0.2} {
        error "model Tint [figures::need $model tint_us] us differs from the frame's [figures::need $frame tint_us] us"
    }
    foreach pixel $frame_pixels {
        figures::emit model_vout${pixel}_v [figures::need $model vout${pixel}_v]
        figures::emit transistor_vout${pixel}_v [figures::need $frame vout${pixel}_v]
    }
    figures::emit agreement_pct [model::agreement_pct $model $frame $frame_pixels]

    # gain error, offset and INL: transistors at the frame's pixels, model over the span
    set zero [figures::need $frame vout0_v]
    set signals {}
    set outputs {}
    foreach pixel [lrange $frame_pixels 1 end] current [lrange $currents 1 end] {
        lappend signals [expr {$current * $tint / $c_nominal}]
        lappend outputs [figures::need $frame vout${pixel}_v]
    }
    dict for {name value} [model::transfer_figures $signals $outputs $zero] {
        figures::emit transistor_$name $value
    }
    set sweep [run_model model_span [linsert $span_currents 0 0.0]]
    set outputs {}
    for {set point 1} {$point <= $span_points} {incr point} {
        lappend outputs [figures::need $sweep vout${point}_v]
    }
    set figures [model::transfer_figures $span_signals $outputs [figures::need $sweep vout0_v]]
    figures::emit model_gain_error_pct [dict get $figures gain_error_pct]
    figures::emit model_offset_mv [dict get $figures offset_mv]
    figures::emit inl_pct [dict get $figures inl_pct]
}
