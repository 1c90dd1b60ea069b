# bench figure helpers

namespace eval figures {}

# read every "name = number" line of a log
proc figures::read_log {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [figures::parse $text]
}

# every "name = number" line of a script's output
proc figures::parse {text} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

# one figure, which must be present and numeric
proc figures::need {values name} {
    if {![dict exists $values $name]} {
        error "missing figure $name"
    }
    set value [dict get $values $name]
    if {![string is double -strict $value]} {
        error "figure $name is not a number: $value"
    }
    return [expr {double($value)}]
}

# require PREFIX<n>_ figures for exactly the listed n
proc figures::need_exactly {values prefix numbers} {
    set found {}
    foreach name [dict keys $values] {
        if {[regexp "^${prefix}(\\d+)_\[a-z\]+\$" $name -> number]} {
            lappend found [scan $number %d]
        }
    }
    foreach number $numbers {
        if {$number ni $found} {
            error "missing figure for ${prefix}${number}"
        }
    }
    foreach number $found {
        if {$number ni $numbers} {
            error "unexpected figure for ${prefix}${number}"
        }
    }
}

# whitespace-separated numeric columns, as ngspice wrdata writes them
proc figures::read_columns {path count} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set rows {}
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < $count} {
            close $channel
            error "$path line $number: expected $count columns"
        }
        set row {}
        foreach field [lrange $fields 0 [expr {$count - 1}]] {
            if {![string is double -strict $field]} {
                close $channel
                error "$path line $number: not a number: $field"
            }
            lappend row [expr {double($field)}]
        }
        lappend rows $row
    }
    close $channel
    if {[llength $rows] == 0} {
        error "$path holds no data"
    }
    return $rows
}

proc figures::emit {name value} {
    puts [format "%s = %.6g" $name $value]
}

# run folder of a bench: first argument, else SIGNOFF_DIR
proc figures::run_folder {argv} {
    if {[llength $argv] > 0} {
        return [lindex $argv 0]
    }
    if {[info exists ::env(SIGNOFF_DIR)]} {
        return $::env(SIGNOFF_DIR)
    }
    error "no run folder given and SIGNOFF_DIR is not set"
}

# run a script body, turning any error into a message and exit status 1
proc figures::main {body} {
    if {[catch {uplevel 1 $body} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
