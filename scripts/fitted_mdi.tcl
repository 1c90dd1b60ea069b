# deck with the injection transistors at the fitted model

source [file join [file dirname [info script]] model_figures.tcl]

namespace eval fitted {
    # devices of the pixel that carry the fitted model: MDI's two halves,
    # the only hv PMOS whose gate is the pixel's VG port
    variable cell pixel
    variable gate VG
    variable count 2
}

# The extraction sets pre_layout=0 on every MOS, which shortens the hv PMOS
# gate overlap so that its capacitance is not counted twice. Gate-induced
# drain leakage follows the overlap, so MDI leaks less than half of what the
# fitted model gives. Set MDI's halves back to pre_layout=1; the extracted
# wiring still carries the overlap capacitance.
proc fitted::netlist {text} {
    variable cell
    variable gate
    variable count

    # join continued lines, so that each device is one line
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set inside 0
    set found 0
    set changed 0
    set result {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            set found 1
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && [string match x* $first] && [llength $words] >= 6
                && [lindex $words 2] eq $gate && [lindex $words 5] eq "sg13_hv_pmos"} {
            if {[regexp {\ypre_layout=\S+} $line]} {
                regsub {\ypre_layout=\S+} $line pre_layout=1 line
            } else {
                append line " pre_layout=1"
            }
            incr changed
        }
        lappend result $line
    }
    if {!$found} {
        error "no subcircuit $cell in the netlist"
    }
    if {$changed != $count} {
        error "$changed hv PMOS on $gate in $cell, expected $count"
    }
    return [join $result \n]
}

# .param lines of the corner's header, which the deck's own defaults must
# not override
proc fitted::header_parameters {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.param\s} $line]} {
            lappend lines $line
        }
    }
    return $lines
}

# arguments: deck [post script with its arguments]; the folder is SIGNOFF_DIR
# The tests source this file for its procedures, so run only as a script.
if {[file normalize $argv0] ne [file normalize [info script]]} {
    return
}
figures::main {
    set root [pwd]
    set cells {pixel dibias colamp cds outbuf lvlshift}
    if {[llength $argv] < 1} {
        error "usage: fitted_mdi.tcl deck ?post script and arguments?"
    }
    set source [lindex $argv 0]
    set post [lrange $argv 1 end]
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set: run this as a command bench of signoff"
        }
    }
    set folder $::env(SIGNOFF_DIR)

    # write the netlist with MDI at the fitted model
    puts "setting MDI to the fitted model in $::env(SIGNOFF_NETLIST)"
    set channel [open $::env(SIGNOFF_NETLIST) r]
    set text [read $channel]
    close $channel
    set netlist [file join $folder fitted_cells.spice]
    set channel [open $netlist w]
    puts $channel [fitted::netlist $text]
    close $channel

    # put the corner's parameters back after the deck's defaults
    set lines [model::deck_lines $root $source $cells]
    set body {}
    set placed 0
    foreach line [lrange $lines 1 end] {
        if {!$placed && [regexp -nocase {^\s*\.(control|end)\y} $line]} {
            lappend body {*}[fitted::header_parameters $::env(SIGNOFF_HEADER)]
            set placed 1
        }
        lappend body $line
    }
    set deck [file join $folder run.sp]
    set channel [open $deck w]
    puts $channel [join [list [lindex $lines 0] ".include \"$::env(SIGNOFF_HEADER)\"" \
        ".include \"$netlist\"" {*}$body] \n]
    close $channel

    # run it, refuse a failed run, and pass its figures on
    puts "simulating $source"
    dict for {name value} [figures::parse [model::simulate_deck $folder $source]] {
        puts "$name = $value"
    }

    if {[llength $post] > 0} {
        puts "running [lindex $post 0]"
        puts [exec tclsh {*}$post $folder]
    }
}
