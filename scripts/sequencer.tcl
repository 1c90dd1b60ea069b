# sequencer testbench and reset test in Icarus

source [file join [file dirname [info script]] figures.tcl]

namespace eval sequencer {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    variable rtl_sources {rtl/comread_seq.sv rtl/comread_colscan.sv rtl/comread_readout.sv}
    variable bench_sources [concat model/nominal_parameters.sv $rtl_sources {
        model/comread_pixel.sv model/comread_colamp.sv model/comread_cds.sv
        model/comread_outbuf.sv model/comread_mux.sv model/comread_column.sv benches/sequencer_tb.sv
    }]
    variable reset_sources [concat $rtl_sources benches/sequencer_reset.sv]

    # runs and their parameters
    # The runs at other scan sizes take the short reset phase, which the
    # scan does not depend on.
    variable bench_runs {
        rows4           {}
        short           {RESET_CYCLES=200 PRESET_CYCLES=100 SETTLE_CYCLES=11}
        equal           {RESET_CYCLES=200 PRESET_CYCLES=200}
        groups2_cycles2 {GROUPS=2 COLUMN_CYCLES=2 RESET_CYCLES=200 PRESET_CYCLES=100}
        groups2_cycles3 {GROUPS=2 COLUMN_CYCLES=3 RESET_CYCLES=200 PRESET_CYCLES=100}
        groups3_cycles2 {GROUPS=3 COLUMN_CYCLES=2 RESET_CYCLES=200 PRESET_CYCLES=100}
        groups3_cycles3 {GROUPS=3 COLUMN_CYCLES=3 RESET_CYCLES=200 PRESET_CYCLES=100}
        groups3_cycles4 {GROUPS=3 COLUMN_CYCLES=4 RESET_CYCLES=200 PRESET_CYCLES=100}
        rows512         {ROWS=512 GROUPS=160 COLUMN_CYCLES=4 ONE_FRAME=1}
    }
    variable reset_runs {
        reset_rows4    {}
        reset_groups3  {GROUPS=3 COLUMN_CYCLES=2}
        reset_rows512  {ROWS=512 GROUPS=160 COLUMN_CYCLES=4}
    }

    # parameters that elaboration must refuse, and the message it gives
    variable refusals {
        preset_above_reset {RESET_CYCLES=200 PRESET_CYCLES=300} "PRESET_CYCLES must not exceed RESET_CYCLES"
        no_preset          {RESET_CYCLES=200 PRESET_CYCLES=0}   "RESET_CYCLES and PRESET_CYCLES must be at least 1"
        no_reset           {RESET_CYCLES=0 PRESET_CYCLES=0}     "RESET_CYCLES and PRESET_CYCLES must be at least 1"
        short_row          {ROW_CYCLES=49}                      "ROW_CYCLES must equal 42 + GROUPS*COLUMN_CYCLES"
        long_row           {ROW_CYCLES=51}                      "ROW_CYCLES must equal 42 + GROUPS*COLUMN_CYCLES"
        old_row            {GROUPS=3 ROW_CYCLES=50}             "ROW_CYCLES must equal 42 + GROUPS*COLUMN_CYCLES"
        no_groups          {GROUPS=0}                           "GROUPS must be at least 1"
        short_slot         {COLUMN_CYCLES=1}                    "COLUMN_CYCLES must be 2 to 4"
        long_slot          {COLUMN_CYCLES=5}                    "COLUMN_CYCLES must be 2 to 4"
        short_settle       {SETTLE_CYCLES=10}                   "SETTLE_CYCLES must be at least 11"
    }
}

# print a tool's output, indented and tagged with the run
proc sequencer::echo {name text} {
    if {[string trim $text] eq ""} {
        return
    }
    foreach line [split [string trimright $text \n] \n] {
        puts "    $name: $line"
    }
}

# compile one run, returning {status output}
proc sequencer::compile {folder name top sources parameters} {
    variable root
    set command [list iverilog -g2012 -o [file join $folder $name.vvp]]
    foreach parameter $parameters {
        lappend command -P$top.$parameter
    }
    foreach source $sources {
        lappend command [file join $root $source]
    }
    set status [catch {exec {*}$command 2>@1} output]
    regsub {\n?child process exited abnormally$} $output "" output
    echo $name $output
    return [list $status $output]
}

proc sequencer::simulate {folder name} {
    set log [file join $folder $name.log]
    set status [catch {exec vvp -n [file join $folder $name.vvp] >& $log} message]
    if {[file readable $log]} {
        set channel [open $log r]
        echo $name [read $channel]
        close $channel
    }
    if {$status != 0} {
        error "$name: vvp failed: $message"
    }
    return $log
}

# the one count that a log ends with
# The "$finish called" line is printed by vvp itself, so a log without it
# stopped before the testbench reached its end.
proc sequencer::read_count {path name} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set values {}
    set finished 0
    foreach line [split $text \n] {
        set line [string trimright $line \r]
        if {[regexp "^\\s*${name}\\M" $line]} {
            if {![regexp "^${name} = (\\d+)\$" $line -> value]} {
                error "garbled line in [file tail $path]: $line"
            }
            lappend values $value
        } elseif {[string match {*$finish called*} $line]} {
            set finished 1
        }
    }

    if {!$finished} {
        error "[file tail $path] stops before the end of its simulation"
    }
    if {[llength $values] == 0} {
        error "missing figure $name in [file tail $path]"
    }
    if {[llength $values] > 1} {
        error "figure $name printed [llength $values] times in [file tail $path]"
    }
    return [scan [lindex $values 0] %d]
}

# A refusal is a failed check unless elaboration stops with its own message.
proc sequencer::check_refusals {folder} {
    variable bench_sources
    variable refusals
    set failures 0
    foreach {name parameters message} $refusals {
        puts "compiling $name ([join $parameters {, }]), which must be refused"
        lassign [compile $folder $name sequencer_tb $bench_sources $parameters] status output
        if {$status == 0} {
            puts "FAIL $name: elaboration accepted [join $parameters {, }]"
            incr failures
        } elseif {[string first $message $output] < 0} {
            puts "FAIL $name: the compile failed without saying \"$message\""
            incr failures
        } else {
            puts "$name: refused as expected"
        }
    }
    return $failures
}

# Yosys must elaborate the readout with its native front end as well as
# with slang, because a flow may use either.
proc sequencer::check_front_ends {folder} {
    variable root
    variable rtl_sources
    set paths [lmap source $rtl_sources {file join $root $source}]
    set failures 0
    foreach {name command} {native "read_verilog -sv" slang "read_slang"} {
        puts "reading the readout with Yosys, $name front end"
        set script "$command $paths; hierarchy -check -top comread_readout; proc"
        set log [file join $folder yosys_$name.log]
        if {[catch {exec yosys -q -l $log -p $script 2>@1} output]} {
            set reason [lindex [split [string trim $output] \n] end]
            if {[file readable $log]} {
                set channel [open $log r]
                regexp -line {ERROR.*$} [read $channel] reason
                close $channel
            }
            puts "FAIL yosys $name front end: $reason"
            incr failures
        }
    }
    return $failures
}

# compile and run every case, returning {failures unknown_outputs}
proc sequencer::run {folder} {
    variable bench_sources
    variable reset_sources
    variable bench_runs
    variable reset_runs

    set failures 0
    foreach {name parameters} $bench_runs {
        puts "compiling $name"
        if {[lindex [compile $folder $name sequencer_tb $bench_sources $parameters] 0] != 0} {
            error "$name did not compile"
        }
        puts "running $name"
        incr failures [read_count [simulate $folder $name] failures]
    }
    incr failures [check_refusals $folder]
    incr failures [check_front_ends $folder]

    set unknown 0
    foreach {name parameters} $reset_runs {
        puts "compiling $name"
        if {[lindex [compile $folder $name sequencer_reset $reset_sources $parameters] 0] != 0} {
            error "$name did not compile"
        }
        puts "running $name"
        incr unknown [read_count [simulate $folder $name] unknown_outputs]
    }
    return [list $failures $unknown]
}

# counts from the logs of an earlier run, without simulating
proc sequencer::read_logs {folder} {
    variable bench_runs
    variable reset_runs
    set failures 0
    foreach {name parameters} $bench_runs {
        incr failures [read_count [file join $folder $name.log] failures]
    }
    set unknown 0
    foreach {name parameters} $reset_runs {
        incr unknown [read_count [file join $folder $name.log] unknown_outputs]
    }
    return [list $failures $unknown]
}

figures::main {
    if {[lindex $argv 0] eq "-logs"} {
        if {[llength $argv] != 2} {
            error "usage: tclsh scripts/sequencer.tcl ?FOLDER? | -logs FOLDER"
        }
        lassign [sequencer::read_logs [lindex $argv 1]] failures unknown
    } else {
        set folder [file normalize [figures::run_folder $argv]]
        file mkdir $folder
        lassign [sequencer::run $folder] failures unknown
    }
    puts "failures = $failures"
    puts "unknown_outputs = $unknown"
}
