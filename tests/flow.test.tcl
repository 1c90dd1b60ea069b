# flow.tcl on reports of an earlier flow run

set flow_script [file join $root flow flow.tcl]

# Lay the known reports out as a flow work folder, replacing one of them
# or leaving it out.
proc flow_case {name {report ""} {replacement ""}} {
    global cases scratch
    set work [file join $scratch flow_$name]
    set places {
        5_2_route.json logs
        6_report.json logs
        6_corner_slack.rpt reports
    }
    foreach {file kind} $places {
        set folder [file join $work $kind ihp-sg13g2 comread_readout signoff]
        file mkdir $folder
        if {$file ne $report} {
            file copy -force [file join $cases flow known $file] $folder
        } elseif {$replacement ne ""} {
            file copy -force [file join $cases flow $replacement] [file join $folder $file]
        }
    }
    return $work
}

proc run_flow_script {arguments} {
    global flow_script
    set status [catch {exec tclsh $flow_script {*}$arguments 2>@1} output]
    return [list $status $output]
}

proc expect_flow_figure {label work name expected tolerance} {
    lassign [run_flow_script [list --read $work]] status output
    set value [figure $output $name]
    set ok [expr {$status == 0 && $value ne "" && abs($value - $expected) <= $tolerance}]
    check $label $ok "status $status, $name = '$value', expected $expected: $output"
}

proc expect_flow_failure {label arguments reason} {
    lassign [run_flow_script $arguments] status output
    set ok [expr {$status != 0 && [string first $reason $output] >= 0}]
    check $label $ok "expected a failure saying '$reason', got status $status: $output"
}

# known run
set known [flow_case known]
expect_flow_figure "clean routing" $known violations 0 0
expect_flow_figure "setup slack of the known run" $known setup_slack_ns 75.8423 1e-6
expect_flow_figure "hold slack of the known run" $known hold_slack_ns 0.1181 1e-6
expect_flow_figure "cell area without fill" $known design_area_um2 49451.5 1e-6
expect_flow_figure "core area" $known core_area_um2 135870 1e-6
lassign [run_flow_script [list --read $known]] status output
check "five figures, one a line" [expr {$status == 0 && [llength [split [string trim $output] \n]] == 5}] $output

# worst corner in both orders
set slow [flow_case slow_worse 6_corner_slack.rpt slow_worse.rpt]
expect_flow_figure "setup, slow corner worse" $slow setup_slack_ns 3.25 1e-6
expect_flow_figure "hold, slow corner worse" $slow hold_slack_ns 0.042 1e-6
set fast [flow_case fast_worse 6_corner_slack.rpt fast_worse.rpt]
expect_flow_figure "setup, fast corner worse" $fast setup_slack_ns 2.5 1e-6
expect_flow_figure "hold, fast corner worse" $fast hold_slack_ns 0.031 1e-6

# violations after antenna repair, the last count of each kind
expect_flow_figure "routing and antenna violations" \
    [flow_case violations 5_2_route.json violations.json] violations 5 0

# reports that must be refused
expect_flow_failure "missing corner report" \
    [list --read [flow_case no_report 6_corner_slack.rpt]] "cannot read"
expect_flow_failure "missing routing metrics" \
    [list --read [flow_case no_route 5_2_route.json]] "cannot read"
expect_flow_failure "garbled slack" \
    [list --read [flow_case garbled 6_corner_slack.rpt garbled.rpt]] "not a number"
expect_flow_failure "corner left out" \
    [list --read [flow_case no_fast 6_corner_slack.rpt no_fast.rpt]] "no max slack at the fast corner"
expect_flow_failure "corner without hold paths" \
    [list --read [flow_case no_paths 6_corner_slack.rpt no_paths.rpt]] "unparsed line"
expect_flow_failure "missing core area" \
    [list --read [flow_case no_core_area 6_report.json no_core_area.json]] "missing finish__design__core__area"

# flows that cannot start or stop with an error
proc expect_run_failure {label flow_home reason} {
    global scratch flow_script
    set status [catch {
        exec env -u SIGNOFF_DIR FLOW_HOME=$flow_home \
            tclsh $flow_script [file join $scratch flow_run] 2>@1
    } output]
    check $label [expr {$status != 0 && [string first $reason $output] >= 0}] \
        "expected a failure saying '$reason', got status $status: $output"
}

expect_run_failure "no flow to run" [file join $scratch nothing] "no flow Makefile"
set broken [file join $scratch flow_broken]
file mkdir $broken
set channel [open [file join $broken Makefile] w]
puts $channel "finish:\n\t@echo Running synth.tcl, stage 1_synth\n\t@exit 2"
close $channel
expect_run_failure "flow that stops with an error" $broken "the flow failed"
