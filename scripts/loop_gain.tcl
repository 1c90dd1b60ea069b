# loop gain, phase margin and gain margin from Middlebrook's double injection

source [file join [file dirname [info script]] figures.tcl]

set pi [expr {acos(-1.0)}]

# loads and input levels that benches/buffer_pm.sp sweeps, one loop_<load>_<level>.dat each
set buffer_loads {unloaded line}
set buffer_levels {1v00 1v25 1v50 1v75 2v09}

# gain margin given to a loop whose phase never reaches -180 degrees in its sweep
set no_phase_crossing_db 100.0

# complex arithmetic on {re im} pairs
proc complex_multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]]
}
proc complex_divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    if {$d == 0} {
        error "division by zero in the loop gain"
    }
    return [list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]]
}

# T = (Tv*Ti - 1) / (Tv + Ti + 2)
proc combine {tv ti} {
    lassign [complex_multiply $tv $ti] pr pi_
    lassign $tv vr vi
    lassign $ti ir ii
    return [complex_divide [list [expr {$pr - 1.0}] $pi_] \
        [list [expr {$vr + $ir + 2.0}] [expr {$vi + $ii}]]]
}

# frequency, |T| and unwrapped phase in degrees for each row of a sweep
proc loop_points {rows} {
    global pi
    set points {}
    set phase_previous {}
    set offset 0.0
    foreach row $rows {
        lassign $row frequency vr vi frequency2 ir ii
        if {$frequency != $frequency2} {
            error "voltage and current injection sweeps differ at $frequency Hz"
        }
        lassign [combine [list $vr $vi] [list $ir $ii]] tr ti
        set magnitude [expr {hypot($tr, $ti)}]
        set phase [expr {atan2($ti, $tr) * 180.0 / $pi}]

        # unwrap the phase along the sweep
        if {$phase_previous ne {}} {
            while {$phase + $offset - $phase_previous > 180.0} { set offset [expr {$offset - 360.0}] }
            while {$phase + $offset - $phase_previous < -180.0} { set offset [expr {$offset + 360.0}] }
        }
        set phase [expr {$phase + $offset}]
        set phase_previous $phase
        lappend points [list $frequency $magnitude $phase]
    }
    return $points
}

# unity-gain frequency, phase margin, gain margin and low-frequency gain of a loop-gain sweep
proc loop_figures {rows} {
    set points [loop_points $rows]
    lassign [lindex $points 0] first_frequency first_magnitude first_phase
    if {$first_magnitude <= 1.0} {
        error "loop gain is below unity at the first frequency"
    }
    if {abs($first_phase) > 135.0} {
        error "loop gain starts with [format %.0f $first_phase] degrees: positive feedback or swapped injection"
    }
    set result [dict create dc_db [expr {20.0 * log10($first_magnitude)}]]

    # first crossing of unity, interpolated in log frequency and log magnitude
    set previous [lindex $points 0]
    foreach point [lrange $points 1 end] {
        lassign $previous f0 m0 p0
        lassign $point f1 m1 p1
        if {$m0 > 1.0 && $m1 <= 1.0} {
            set fraction [expr {log($m0) / (log($m0) - log($m1))}]
            dict set result ugf_hz [expr {exp(log($f0) + $fraction * (log($f1) - log($f0)))}]
            dict set result pm_deg [expr {180.0 + $p0 + $fraction * ($p1 - $p0)}]
            break
        }
        set previous $point
    }
    if {![dict exists $result ugf_hz]} {
        error "loop gain never falls to unity in the sweep"
    }

    # take the lowest margin over every crossing of -180 degrees, interpolated in phase
    set previous [lindex $points 0]
    foreach point [lrange $points 1 end] {
        lassign $previous f0 m0 p0
        lassign $point f1 m1 p1
        if {($p0 + 180.0) * ($p1 + 180.0) <= 0.0 && $p0 != $p1} {
            set fraction [expr {($p0 + 180.0) / ($p0 - $p1)}]
            set margin [expr {-20.0 * log10($m0) - $fraction * 20.0 * (log10($m1) - log10($m0))}]
            if {![dict exists $result gm_db] || $margin < [dict get $result gm_db]} {
                dict set result gm_db $margin
            }
        }
        set previous $point
    }
    lassign [lindex $points end] last_frequency last_magnitude last_phase
    dict set result last_hz $last_frequency
    dict set result last_db [expr {20.0 * log10($last_magnitude)}]
    dict set result last_deg $last_phase
    return $result
}

# sweep files of every buffer load and level, and no others
proc level_files {folder loads levels} {
    set names {}
    foreach load $loads {
        foreach level $levels {
            lappend names ${load}_$level
        }
    }
    set files {}
    foreach name $names {
        set path [file join $folder loop_$name.dat]
        if {![file exists $path]} {
            error "missing loop_$name.dat in $folder"
        }
        lappend files $path
    }
    foreach path [glob -nocomplain -directory $folder loop_*.dat] {
        if {[string range [file rootname [file tail $path]] 5 end] ni $names} {
            error "unexpected [file tail $path] in $folder"
        }
    }
    return $files
}

# arguments: [-worst NAME] [run folder]; NAME takes the lowest phase margin over
# the buffer's loads and levels, and gm_db the lowest gain margin
if {[file normalize [info script]] ne [file normalize $::argv0]} {
    return
}
figures::main {
    set worst_name ""
    if {[lindex $argv 0] eq "-worst"} {
        set worst_name [lindex $argv 1]
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $worst_name]} {
            error "-worst needs a figure name, not '$worst_name'"
        }
        set argv [lrange $argv 2 end]
    }
    set folder [figures::run_folder $argv]
    if {$worst_name ne ""} {
        set files [level_files $folder $buffer_loads $buffer_levels]
    } else {
        set files [lsort [glob -nocomplain -directory $folder loop_*.dat]]
    }
    if {[llength $files] == 0} {
        error "no loop_*.dat file in $folder"
    }
    set phase_margins [dict create]
    set gain_margins [dict create]
    foreach path $files {
        set name [string range [file rootname [file tail $path]] 5 end]
        set result [loop_figures [figures::read_columns $path 6]]
        figures::emit pm_${name}_deg [dict get $result pm_deg]
        figures::emit ugf_${name}_mhz [expr {[dict get $result ugf_hz] / 1e6}]
        figures::emit loop_dc_${name}_db [dict get $result dc_db]

        # state the margin given to a sweep whose phase stays above -180 degrees
        if {[dict exists $result gm_db]} {
            set gain_margin [dict get $result gm_db]
        } else {
            set gain_margin $no_phase_crossing_db
            puts [format "note: %s never reaches -180 degrees up to %.3g Hz (%.1f dB, %.0f degrees there), gain margin given as %.0f dB" \
                $name [dict get $result last_hz] [dict get $result last_db] [dict get $result last_deg] $gain_margin]
        }
        figures::emit gm_${name}_db $gain_margin
        dict set phase_margins $name [dict get $result pm_deg]
        dict set gain_margins $name $gain_margin
    }
    if {$worst_name ne ""} {
        foreach load $buffer_loads {
            set load_phase {}
            set load_gain {}
            foreach level $buffer_levels {
                lappend load_phase [dict get $phase_margins ${load}_$level]
                lappend load_gain [dict get $gain_margins ${load}_$level]
            }
            figures::emit pm_${load}_deg [tcl::mathfunc::min {*}$load_phase]
            figures::emit gm_${load}_db [tcl::mathfunc::min {*}$load_gain]
        }
        figures::emit $worst_name [tcl::mathfunc::min {*}[dict values $phase_margins]]
        figures::emit gm_db [tcl::mathfunc::min {*}[dict values $gain_margins]]
    }
}
