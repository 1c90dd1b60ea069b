# sequencer.tcl on logs of earlier runs

# Copy the known logs into a run folder, replacing one of them or leaving
# it out. The cases are kept as .txt, because the project ignores *.log.
proc sequencer_case {name {log ""} {replacement ""}} {
    global cases scratch
    set folder [file join $scratch sequencer_$name]
    file mkdir $folder
    foreach path [glob -directory [file join $cases sequencer known] *.txt] {
        file copy -force $path [file join $folder [file rootname [file tail $path]].log]
    }
    if {$log eq ""} {
        return $folder
    }
    if {$replacement eq ""} {
        file delete [file join $folder $log]
    } else {
        file copy -force [file join $cases sequencer $replacement] [file join $folder $log]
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
