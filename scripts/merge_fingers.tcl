# parallel MOS fingers of an extracted netlist, merged with m

# Magic writes every finger of a drawn transistor as its own instance. Fingers
# with the same nets and geometry are exactly parallel, so one instance with m
# simulates them with a fraction of the device evaluations.

proc merge_fingers {text} {
    set order {}
    set groups [dict create]
    set lines {}
    set subcircuit 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s} $line]} {
            set subcircuit 1
        }
        if {[string match "+*" [string trimleft $line]]} {
            error "continuation line, which this merge does not join: $line"
        }
        set fields [regexp -all -inline {\S+} $line]
        if {![regexp -nocase {^X\S*\s+(\S+\s+){4}sg13_\S+} $line]} {
            lappend lines [list text $line]
            continue
        }

        # split nets, model and parameters
        lassign $fields name drain gate source bulk model
        set parameters [dict create]
        foreach field [lrange $fields 6 end] {
            if {![regexp {^([A-Za-z_]+)=(\S+)$} $field -> key value]} {
                error "unparsed parameter '$field' in: $line"
            }
            dict set parameters [string tolower $key] $value
        }
        if {[dict exists $parameters m]} {
            error "instance $name already has m"
        }

        # name drain and source in one order, with their junctions
        if {[string compare $drain $source] > 0} {
            lassign [list $source $drain] drain source
            foreach {a b} {ad as pd ps} {
                if {[dict exists $parameters $a] && [dict exists $parameters $b]} {
                    set swap [dict get $parameters $a]
                    dict set parameters $a [dict get $parameters $b]
                    dict set parameters $b $swap
                }
            }
        }
        set key [list $drain $gate $source $bulk $model [lsort -stride 2 -index 0 $parameters]]
        if {[dict exists $groups $key]} {
            dict set groups $key count [expr {[dict get $groups $key count] + 1}]
        } else {
            dict set groups $key [dict create name $name count 1]
            lappend lines [list device $key]
        }
    }
    if {!$subcircuit} {
        error "no .subckt in the netlist"
    }

    # write each group once, with its count
    set output {}
    set devices 0
    foreach entry $lines {
        lassign $entry kind value
        if {$kind eq "text"} {
            lappend output $value
            continue
        }
        lassign $value drain gate source bulk model parameters
        set line "[dict get $groups $value name] $drain $gate $source $bulk $model"
        dict for {key number} $parameters {
            append line " $key=$number"
        }
        set count [dict get $groups $value count]
        if {$count > 1} {
            append line " m=$count"
        }
        lappend output $line
        incr devices $count
    }
    return [list [join $output \n] $devices [llength [dict keys $groups]]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh merge_fingers.tcl EXTRACTED MERGED"
        exit 2
    }
    lassign $argv source target
    if {[catch {
        set channel [open $source r]
        set text [read $channel]
        close $channel
        lassign [merge_fingers $text] merged devices instances
        set channel [open $target w]
        puts -nonewline $channel $merged
        close $channel
    } message]} {
        puts stderr "error: $message"
        exit 1
    }
    puts "[file tail $source]: $devices MOS fingers into $instances instances"
}
