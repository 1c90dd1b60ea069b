# comread readout logic through the stock flow

set flow_folder [file dirname [file normalize [info script]]]
set platform ihp-sg13g2
set design comread_readout
set variant signoff

proc fail {message} {
    puts stderr "flow.tcl: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {open $path r} channel]} {
        error "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc number {text what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "$what is not a number: '$text'"
    }
    return $text
}

# Read a flow metrics file into a dictionary. A key can appear more than
# once (check_antennas runs twice after routing), so the last value wins.
proc read_metrics {path} {
    set metrics {}
    foreach {- key value} [regexp -all -inline -line {^\s*"([^"]+)":\s*([^,\s]+),?\s*$} [read_text $path]] {
        dict set metrics $key $value
    }
    return $metrics
}

proc metric {metrics key path} {
    if {![dict exists $metrics $key]} {
        error "missing $key in $path"
    }
    return [number [dict get $metrics $key] "$key in $path"]
}

# worst slack of each corner, from the tables of corner_slack.tcl
proc read_corner_slacks {path} {
    set slacks {}
    set corner ""
    set delay ""
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        switch -regexp -matchvar match -- $line {
            {^Corner: (\S+)$} {
                set corner [lindex $match 1]
                set delay ""
            }
            {^Path delay: (max|min)$} {
                set delay [lindex $match 1]
            }
            {^$} - {^Group\s+Slack$} - {^-+$} {}
            {^(\S+)\s+(\S+)$} {
                lassign $match - group value
                if {$corner eq "" || $delay eq ""} {
                    error "slack of $group before its corner in $path"
                }
                set value [number $value "slack of $group at $corner ($delay) in $path"]
                if {![dict exists $slacks $corner $delay] || $value < [dict get $slacks $corner $delay]} {
                    dict set slacks $corner $delay $value
                }
            }
            default {
                error "unparsed line in $path: '$line'"
            }
        }
    }
    return $slacks
}

# figures of a finished flow
proc read_figures {work} {
    global platform design variant
    set logs [file join $work logs $platform $design $variant]
    set reports [file join $work reports $platform $design $variant]

    # routing and antenna violations after detailed routing
    set path [file join $logs 5_2_route.json]
    set route [read_metrics $path]
    set violations [expr {[metric $route detailedroute__route__drc_errors $path]
                          + [metric $route detailedroute__antenna__violating__nets $path]}]
    if {$violations != int($violations)} {
        error "violation count is not whole in $path: $violations"
    }

    # worst slack over the corners
    set path [file join $reports 6_corner_slack.rpt]
    set slacks [read_corner_slacks $path]
    foreach corner {slow fast} {
        foreach delay {max min} {
            if {![dict exists $slacks $corner $delay]} {
                error "no $delay slack at the $corner corner in $path"
            }
            lappend worst($delay) [dict get $slacks $corner $delay]
        }
    }

    # areas after the final report
    set path [file join $logs 6_report.json]
    set final [read_metrics $path]
    set design_area [metric $final finish__design__instance__area__stdcell $path]
    set core_area [metric $final finish__design__core__area $path]

    return [list \
        violations [expr {int($violations)}] \
        setup_slack_ns [tcl::mathfunc::min {*}$worst(max)] \
        hold_slack_ns [tcl::mathfunc::min {*}$worst(min)] \
        design_area_um2 $design_area \
        core_area_um2 $core_area]
}

proc print_figures {work} {
    if {[catch {read_figures $work} figures]} {
        fail $figures
    }
    foreach {name value} $figures {
        puts "$name = $value"
    }
}

# stock flow under the run folder
proc run_flow {folder} {
    global env flow_folder variant
    if {![info exists env(FLOW_HOME)] || $env(FLOW_HOME) eq ""} {
        fail "FLOW_HOME is not set"
    }
    set flow_home $env(FLOW_HOME)
    if {![file exists [file join $flow_home Makefile]]} {
        fail "no flow Makefile in $flow_home"
    }

    set work [file join $folder orfs]
    file delete -force $work
    file mkdir $work
    set log [file join $folder flow.log]
    # Detailed routing is the longest step, and in a whole sign-off run it
    # shares the machine with the analog benches, so it gets four threads.
    set command [list make -C $flow_home \
        DESIGN_CONFIG=[file join $flow_folder config.mk] \
        WORK_HOME=$work FLOW_VARIANT=$variant NUM_CORES=4 finish]
    puts "running the flow in $work, log in $log"

    set start [clock seconds]
    set output [open $log w]
    set input [open |[concat $command [list 2>@1]] r]
    while {[gets $input line] >= 0} {
        puts $output $line
        if {[regexp {^Running \S+, stage (\S+)} $line -> stage]} {
            puts "stage $stage"
            flush stdout
        }
    }
    close $output
    if {[catch {close $input} message]} {
        puts stderr [join [lrange [split [read_text $log] \n] end-30 end] \n]
        fail "the flow failed after [expr {[clock seconds] - $start}] s, see $log"
    }
    puts "flow finished in [expr {[clock seconds] - $start}] s"
    return $work
}

# read an existing work folder, or run the flow in the run folder
if {[lindex $argv 0] eq "--read"} {
    if {[llength $argv] != 2} {
        fail "usage: tclsh flow/flow.tcl --read WORK_FOLDER"
    }
    print_figures [lindex $argv 1]
    exit 0
}

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set folder $env(SIGNOFF_DIR)
} elseif {[llength $argv] == 1} {
    set folder [lindex $argv 0]
} else {
    fail "usage: tclsh flow/flow.tcl \[RUN_FOLDER | --read WORK_FOLDER\], or set SIGNOFF_DIR"
}
file mkdir $folder
print_figures [run_flow [file normalize $folder]]
