# column model parameters and figures

source [file join [file dirname [info script]] figures.tcl]

namespace eval model {
    # nominal chain gain (Cint/Ca times CDS) and full scale at the integration node, V
    variable chain_gain 0.5
    variable full_scale 1.95
    # rows of the chain bench, each a pixel preset to its own level
    variable chain_rows {0 1 2 3}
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

proc model::corner_deck {root source cells header netlist} {
    set lines [deck_lines $root $source $cells]
    return [join [list [lindex $lines 0] ".include \"$header\"" ".include \"$netlist\"" {*}[lrange $lines 1 end]] \n]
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

# pixel: reset level, efficiency and turn-off step at three currents
proc model::pixel_parameters {values c_int} {
    set tint [expr {[figures::need $values tint_us] * 1e-6}]
    if {$tint <= 0 || $c_int <= 0} {
        error "integration time and Cint must be positive"
    }
    figures::need_exactly $values before {0 1 2 3}
    figures::need_exactly $values after {0 1 2 3}
    figures::need_exactly $values current {1 2 3}
    set v_reset [figures::need $values v_reset_v]
    set result [dict create V_RESET $v_reset \
        STEP_DARK [expr {[figures::need $values after0_v] - [figures::need $values before0_v]}]]
    foreach pixel {1 2 3} level {LOW MID HIGH} {
        set current [expr {[figures::need $values current${pixel}_na] * 1e-9}]
        if {$current <= 0} {
            error "current of pixel $pixel must be positive"
        }
        set before [figures::need $values before${pixel}_v]
        set after [figures::need $values after${pixel}_v]
        dict set result CURRENT_$level $current
        dict set result ETA_$level [expr {($before - $v_reset) * $c_int / ($current * $tint)}]
        dict set result STEP_$level [expr {$after - $before}]
    }
    if {!([dict get $result CURRENT_LOW] < [dict get $result CURRENT_MID]
          && [dict get $result CURRENT_MID] < [dict get $result CURRENT_HIGH])} {
        error "pixel currents must rise from pixel 1 to pixel 3"
    }
    return $result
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

    set mean 0.0
    foreach reset $resets {
        set mean [expr {$mean + $reset / [llength $resets]}]
    }
    return [dict create V_CON $v_con V_AMP_RESET $mean TRANSFER_GAIN [expr {-$slope}] \
        V_SELECT $select V_CLAMP $v_clamp CDS_GAIN $cds_gain CDS_OFFSET $cds_offset \
        BUFFER_GAIN $buffer_gain BUFFER_OFFSET $buffer_offset]
}

# every parameter of the model, with Ca from the transfer gain and loop gain
proc model::parameters {pixel_values chain_values c_int loop_db} {
    if {$c_int <= 0} {
        error "Cint must be positive"
    }
    set loop_gain [expr {10.0 ** ($loop_db / 20.0)}]
    set result [pixel_parameters $pixel_values $c_int]
    set chain [chain_parameters $chain_values]
    set transfer [dict get $chain TRANSFER_GAIN]
    dict unset chain TRANSFER_GAIN
    dict set result C_INT $c_int
    set result [dict merge $result $chain]
    dict set result LOOP_GAIN $loop_gain
    dict set result C_A [expr {$c_int / ($transfer * (1.0 + 1.0 / $loop_gain))}]
    return $result
}

# the model's parameter package, in the order of the design values
proc model::write_package {path parameters source} {
    set names {V_RESET C_INT CURRENT_LOW CURRENT_MID CURRENT_HIGH ETA_LOW ETA_MID ETA_HIGH
        STEP_DARK STEP_LOW STEP_MID STEP_HIGH V_CON V_AMP_RESET C_A LOOP_GAIN V_SELECT
        V_CLAMP CDS_GAIN CDS_OFFSET BUFFER_GAIN BUFFER_OFFSET}
    set channel [open $path w]
    puts $channel "// comread model parameters, generated by scripts/model.tcl from $source"
    puts $channel ""
    puts $channel "package comread_parameters;"
    foreach name $names {
        if {![dict exists $parameters $name]} {
            close $channel
            error "missing model parameter $name"
        }
        puts $channel [format "    parameter real %-13s = %.9e;" $name [dict get $parameters $name]]
    }
    puts $channel "endpackage"
    close $channel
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
    set worst 0.0
    foreach signal $signals output $outputs {
        set residual [expr {abs($output - ($intercept + $slope * $signal))}]
        set worst [expr {max($worst, $residual)}]
    }
    return [dict create \
        gain_error_pct [expr {(-$slope / $chain_gain - 1.0) * 100.0}] \
        offset_mv [expr {($zero - $intercept) / $chain_gain * 1000.0}] \
        inl_pct [expr {$worst / (-$slope * $full_scale) * 100.0}]]
}
