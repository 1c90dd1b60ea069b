# column model against the transistors

source [file join [file dirname [info script]] model_figures.tcl]

set root [pwd]
set cells {pixel dibias colamp cds outbuf lvlshift}
set model_sources [list model/comread_pixel.sv model/comread_colamp.sv model/comread_cds.sv \
    model/comread_outbuf.sv model/comread_column.sv rtl/comread_seq.sv benches/model_tb.sv]
# integration span of the INL sweep in V, and its number of points
set span_low 0.60
set span_high 1.95
set span_points 56

proc need_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set: run this as a command bench of signoff"
    }
    return $::env($name)
}

# run one deck in its own folder; a failed run or an error in its log fails
proc simulate {name source} {
    global folder root cells
    set run [file join $folder $name]
    file mkdir $run
    set channel [open [file join $run run.sp] w]
    puts $channel [model::corner_deck $root $source $cells [need_env SIGNOFF_HEADER] [need_env SIGNOFF_NETLIST]]
    close $channel
    puts "simulating $name ($source)"
    set status [catch {exec sh -c "cd '$run' && ngspice -b run.sp > run.log 2>&1"} message]
    set channel [open [file join $run run.log] r]
    set log [read $channel]
    close $channel
    if {$status} {
        error "ngspice failed on $source: $message"
    }
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b|timestep too small|simulation interrupted|aborted} $line]} {
            error "$source: $line"
        }
    }
    return [figures::read_log [file join $run run.log]]
}

# the model for a list of pixel currents, with the corner's package
proc run_model {name currents} {
    global folder root model_sources
    set run [file join $folder $name]
    file mkdir $run
    set channel [open [file join $run currents.txt] w]
    foreach current $currents {
        puts $channel [format %.9e $current]
    }
    close $channel
    set sources [list [file join $folder comread_parameters.sv]]
    foreach source $model_sources {
        lappend sources [file join $root $source]
    }
    puts "running the model: $name, [llength $currents] pixels"
    exec iverilog -g2012 -Pmodel_tb.ROWS=[llength $currents] -o [file join $run model.vvp] {*}$sources
    exec sh -c "cd '$run' && vvp -n model.vvp > run.log 2>&1"
    return [figures::read_log [file join $run run.log]]
}

figures::main {
    set folder [figures::run_folder $argv]

    # pixel, capacitance, chain and loop gain at this corner
    set pixel_values [simulate pixel benches/model_pixel.sp]
    set cint [simulate cint benches/model_cint.sp]
    set chain [simulate chain benches/model_chain.sp]
    simulate loop benches/colamp_pm.sp
    exec tclsh [file join $root scripts loop_gain.tcl] [file join $folder loop] > [file join $folder loop post.log]
    set loop_db [figures::need [figures::read_log [file join $folder loop post.log]] loop_dc_transfer_db]

    foreach pixel {1 2 3} {
        figures::emit detector_bias${pixel}_mv [figures::need $pixel_values detector_bias${pixel}_mv]
    }
    set c_int [expr {[figures::need $cint cint_pf] * 1e-12}]
    set parameters [model::parameters $pixel_values $chain $c_int $loop_db]
    model::write_package [file join $folder comread_parameters.sv] $parameters \
        "block simulations at corner [need_env SIGNOFF_CORNER]"
    dict for {name value} $parameters {
        figures::emit [string tolower $name] $value
    }

    # transistor frame, and the model on its inputs
    set frame [simulate frame benches/frame.sp]
    set pixels {0 1 2 3}
    set currents [list 0.0]
    foreach pixel {1 2 3} {
        lappend currents [expr {[figures::need $frame current${pixel}_na] * 1e-9}]
    }
    set model [run_model model_frame $currents]
    if {abs([figures::need $model tint_us] - [figures::need $frame tint_us]) > 0.2} {
        error "model Tint [figures::need $model tint_us] us differs from the frame's [figures::need $frame tint_us] us"
    }
    foreach pixel $pixels {
        figures::emit model_vout${pixel}_v [figures::need $model vout${pixel}_v]
        figures::emit transistor_vout${pixel}_v [figures::need $frame vout${pixel}_v]
    }
    figures::emit agreement_pct [model::agreement_pct $model $frame $pixels]

    # gain error, offset and INL: transistors at the frame's pixels, model over the span
    set tint [expr {[figures::need $frame tint_us] * 1e-6}]
    set c_nominal [expr {[figures::need $frame cint_pf] * 1e-12}]
    set zero [figures::need $frame vout0_v]
    set signals {}
    set outputs {}
    foreach pixel {1 2 3} current [lrange $currents 1 end] {
        lappend signals [expr {$current * $tint / $c_nominal}]
        lappend outputs [figures::need $frame vout${pixel}_v]
    }
    dict for {name value} [model::transfer_figures $signals $outputs $zero] {
        figures::emit transistor_$name $value
    }
    set signals {}
    set currents {}
    for {set point 0} {$point < $span_points} {incr point} {
        set signal [expr {$span_low + ($span_high - $span_low) * $point / ($span_points - 1)}]
        lappend signals $signal
        lappend currents [expr {$signal * $c_nominal / $tint}]
    }
    set sweep [run_model model_span [linsert $currents 0 0.0]]
    set outputs {}
    for {set point 1} {$point <= $span_points} {incr point} {
        lappend outputs [figures::need $sweep vout${point}_v]
    }
    set figures [model::transfer_figures $signals $outputs [figures::need $sweep vout0_v]]
    figures::emit model_gain_error_pct [dict get $figures gain_error_pct]
    figures::emit model_offset_mv [dict get $figures offset_mv]
    figures::emit inl_pct [dict get $figures inl_pct]
}
