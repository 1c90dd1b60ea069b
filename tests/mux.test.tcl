# multiplexer bench figures

# settling error at the read, 3 ns before a 300 ns slot ends on the 2 ns grid
proc mux_error_pct {step slew tau} {
    set value [mux_settle 0.0 $step 296.5e-9 $slew $tau]
    return [expr {abs($step - $value) / 0.975 * 100.0}]
}

set full [expr {2.09 - 1.00}]
set fast [mux_error_pct $full 1e7 30e-9]
set slow [mux_error_pct $full 1e7 45e-9]

write_mux_case $scratch/mux_known 1e7 {30e-9 30e-9 30e-9 30e-9}
expect_figure "full-scale step settles as its equation" mux.tcl $scratch/mux_known line_settling_pct $fast [expr {0.02 * $fast}]
expect_figure "rising full-scale step" mux.tcl $scratch/mux_known line_settling_rise_pct $fast [expr {0.02 * $fast}]
expect_figure "lag of a full-scale step" mux.tcl $scratch/mux_known lag_pct [expr {$fast * 0.975 / $full}] [expr {0.02 * $fast}]
expect_figure "slew rate" mux.tcl "-model $scratch/mux_known" slew_rise_v_per_us 10.0 0.01
expect_figure "falling slew rate" mux.tcl "-model $scratch/mux_known" slew_fall_v_per_us 10.0 0.01
expect_figure "tail time constant" mux.tcl "-model $scratch/mux_known" tau_rise_ns 30.0 0.3
expect_figure "falling tail time constant" mux.tcl "-model $scratch/mux_known" tau_fall_ns 30.0 0.3
expect_figure "slot open for 300 ns" mux.tcl $scratch/mux_known slot_open_ns 300.0 1.0
expect_figure "four slots judged" mux.tcl $scratch/mux_known slots 4 0

write_mux_case $scratch/mux_slow_line2 1e7 {30e-9 45e-9 30e-9 30e-9}
write_mux_case $scratch/mux_slow_line1 1e7 {45e-9 30e-9 30e-9 30e-9}
expect_figure "slower rising line 2 is the worst" mux.tcl $scratch/mux_slow_line2 line_settling_pct $slow [expr {0.02 * $slow}]
# line 1 falls from where its first slot, from 0 V, left it
set left [mux_settle 0.0 2.09 298e-9 1e7 45e-9]
set falling [expr {abs([mux_settle $left 1.00 296.5e-9 1e7 45e-9] - 1.00) / 0.975 * 100.0}]
expect_figure "slower falling line 1 is the worst" mux.tcl $scratch/mux_slow_line1 line_settling_pct $falling [expr {0.02 * $falling}]

set crosstalk [expr {0.002 / 0.975 * 100.0}]
write_mux_case $scratch/mux_crosstalk_a 1e7 {30e-9 30e-9 30e-9 30e-9} {{3 0 1 0.002} {4 0 1 0.001}}
write_mux_case $scratch/mux_crosstalk_b 1e7 {30e-9 30e-9 30e-9 30e-9} {{3 0 1 0.001} {4 0 1 0.002}}
expect_figure "held line 2 mV off, then 1 mV" mux.tcl $scratch/mux_crosstalk_a crosstalk_pct $crosstalk 0.001
expect_figure "held line 1 mV off, then 2 mV" mux.tcl $scratch/mux_crosstalk_b crosstalk_pct $crosstalk 0.001

write_mux_case $scratch/mux_no_row 1e7 {30e-9 30e-9 30e-9 30e-9} {} 0
expect_failure "no row scanned" mux.tcl $scratch/mux_no_row "fewer than the 1 rows judged"
write_mux_case $scratch/mux_unsettled 1e7 {30e-9 60e-9 30e-9 30e-9}
expect_failure "a tail that never reaches 0.5 mV" mux.tcl "-model $scratch/mux_unsettled" "never settled"
expect_failure "missing waveform" mux.tcl $scratch/nothing "cannot read"
file mkdir $scratch/mux_garbled
set channel [open $scratch/mux_garbled/mux.dat w]
puts $channel "0.0 [string repeat {0.0 } 17]0.0"
puts $channel "1e-9 [string repeat {0.0 } 17]nan?"
close $channel
expect_failure "garbled waveform" mux.tcl $scratch/mux_garbled "not a number"

# a line that never gets near its level still has its settling figure, and
# the model's fit refuses it
write_mux_case $scratch/mux_stuck 1e7 {3e-6 3e-6 3e-6 3e-6}
lassign [run_script mux.tcl $scratch/mux_stuck] status output
set value [figure $output line_settling_pct]
check "a stuck line's settling figure" [expr {$status == 0 && $value ne "" && $value > 50.0}] $output
expect_failure "no model fit for a stuck line" mux.tcl "-model $scratch/mux_stuck" "never settled"

# both figure sets from one reading, as the model bench takes them
source [file join $root scripts mux.tcl]
set both [mux::figures $scratch/mux_known both]
check "settling and line model from one reading" [expr {[dict exists $both line_settling_pct]
    && [dict exists $both tau_rise_ns] && abs([dict get $both tau_rise_ns] - 30.0) < 0.3}] $both
expect_error "unknown figure set" {mux::figures $scratch/mux_known all} "unknown figure set all"
