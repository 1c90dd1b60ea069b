# loop gain and phase margin from Middlebrook's double injection

source [file join [file dirname [info script]] figures.tcl]

set pi [expr {acos(-1.0)}]

# input levels that benches/buffer_pm.sp sweeps, one loop_<level>.dat each
set buffer_levels {1v00 1v25 1v50 1v75 2v09}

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

# unity-gain frequency, phase margin and low-frequency gain of a loop-gain sweep
proc loop_figures {rows} {
    set points [loop_points $rows]
    lassign [lindex $points 0] first_frequency first_magnitude first_phase
    if {$first_magnitude <= 1.0} {
        error "loop gain is below unity at the first frequency"
    }
    if {abs($first_phase) > 135.0} {
        error "loop gain starts with [format %.0f $first_phase] degrees: positive feedback or swapped injection"
    }

    # first crossing of unity, interpolated in log frequency and log magnitude
    set previous [lindex $points 0]
    foreach point [lrange $points 1 end] {
        lassign $previous f0 m0 p0
        lassign $point f1 m1 p1
        if {$m0 > 1.0 && $m1 <= 1.0} {
            set fraction [expr {log($m0) / (log($m0) - log($m1))}]
            set crossing [expr {exp(log($f0) + $fraction * (log($f1) - log($f0)))}]
            set phase [expr {$p0 + $fraction * ($p1 - $p0)}]
            return [dict create ugf_hz $crossing pm_deg [expr {180.0 + $phase}] \
                dc_db [expr {20.0 * log10($first_magnitude)}]]
        }
        set previous $point
    }
    error "loop gain never falls to unity in the sweep"
}

# sweep files of every buffer level, and no others
proc level_files {folder levels} {
    set files {}
    foreach level $levels {
        set path [file join $folder loop_$level.dat]
        if {![file exists $path]} {
            error "missing loop_$level.dat in $folder"
        }
        lappend files $path
    }
    foreach path [glob -nocomplain -directory $folder loop_*.dat] {
        if {[string range [file rootname [file tail $path]] 5 end] ni $levels} {
            error "unexpected [file tail $path] in $folder"
        }
    }
    return $files
}

# arguments: [-worst NAME] [run folder]; NAME takes the lowest margin over the buffer levels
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
        set files [level_files $folder $buffer_levels]
    } else {
        set files [lsort [glob -nocomplain -directory $folder loop_*.dat]]
    }
    if {[llength $files] == 0} {
        error "no loop_*.dat file in $folder"
    }
    set margins {}
    foreach path $files {
        set name [string range [file rootname [file tail $path]] 5 end]
        set result [loop_figures [figures::read_columns $path 6]]
        figures::emit pm_${name}_deg [dict get $result pm_deg]
        figures::emit ugf_${name}_mhz [expr {[dict get $result ugf_hz] / 1e6}]
        figures::emit loop_dc_${name}_db [dict get $result dc_db]
        lappend margins [dict get $result pm_deg]
    }
    if {$worst_name ne ""} {
        figures::emit $worst_name [tcl::mathfunc::min {*}$margins]
    }
}
