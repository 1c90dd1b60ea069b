# sequencer.tcl on logs of earlier runs

# Copy the known logs into a run folder, replacing some of them or leaving
# one out (a log with no replacement). The cases are kept as .txt, because
# the project ignores *.log.
proc sequencer_case {name args} {
    global cases scratch
    set folder [file join $scratch sequencer_$name]
    file mkdir $folder
    foreach path [glob -directory [file join $cases sequencer known] *.txt] {
        file copy -force $path [file join $folder [file rootname [file tail $path]].log]
    }
    foreach {log replacement} $args {
        if {$replacement eq ""} {
            file delete [file join $folder $log]
        } else {
            file copy -force [file join $cases sequencer $replacement] [file join $folder $log]
        }
    }
    return $folder
}

set known [sequencer_case known]
expect_figure "failed checks summed over the bench runs" sequencer.tcl [list -logs $known] failures 8 0
expect_figure "unknown bits summed over the reset runs" sequencer.tcl [list -logs $known] unknown_outputs 4 0
expect_failure "garbled count" sequencer.tcl \
    [list -logs [sequencer_case garbled short.log garbled.txt]] "garbled line in short.log"
expect_failure "reset test without its count" sequencer.tcl \
    [list -logs [sequencer_case missing reset_rows4.log missing.txt]] "missing figure unknown_outputs"
expect_failure "log that stops early" sequencer.tcl \
    [list -logs [sequencer_case early rows512.log early.txt]] "rows512.log stops before the end"
expect_failure "lost log" sequencer.tcl [list -logs [sequencer_case lost reset_rows512.log]] "cannot read"
expect_failure "lost log of a scan run" sequencer.tcl \
    [list -logs [sequencer_case lost_scan groups3_cycles4.log]] "cannot read"
expect_failure "lost log of the reset test at three groups" sequencer.tcl \
    [list -logs [sequencer_case lost_reset_groups reset_groups3.log]] "cannot read"

# counts of a known size, zero, and summed over several logs
set clean [sequencer_case clean rows4.log clean_rows4.txt reset_rows4.log clean_reset_rows4.txt]
expect_figure "no failed check in any bench run" sequencer.tcl [list -logs $clean] failures 0 0
expect_figure "no unknown bit in any reset run" sequencer.tcl [list -logs $clean] unknown_outputs 0 0
set summed [sequencer_case summed short.log three_failures.txt reset_rows512.log two_unknown.txt]
expect_figure "8 and 3 failed checks in two bench runs" sequencer.tcl [list -logs $summed] failures 11 0
expect_figure "4 and 2 unknown bits in two reset runs" sequencer.tcl [list -logs $summed] unknown_outputs 6 0

# count lines missing, doubled or garbled
expect_failure "bench run without its count" sequencer.tcl \
    [list -logs [sequencer_case no_count short.log no_failures_line.txt]] "missing figure failures in short.log"
expect_failure "count printed twice" sequencer.tcl \
    [list -logs [sequencer_case twice equal.log failures_twice.txt]] "printed 2 times in equal.log"
expect_failure "garbled unknown count" sequencer.tcl \
    [list -logs [sequencer_case garbled_unknown reset_rows4.log garbled_unknown.txt]] "garbled line in reset_rows4.log"
expect_failure "no logs at all" sequencer.tcl [list -logs $scratch/sequencer_none] "cannot read"
