# tests of the bench measurement scripts

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set scratch [file join $root build tests]
file delete -force $scratch
file mkdir $scratch
source [file join $cases waveforms.tcl]

set passed 0
set failed 0

# run a script with its arguments, returning {status output}
proc run_script {script arguments} {
    global root
    set status [catch {exec tclsh [file join $root scripts $script] {*}$arguments 2>@1} output]
    return [list $status $output]
}

proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return $value
    }
    return ""
}

proc check {label ok detail} {
    global passed failed
    if {$ok} {
        incr passed
        puts "pass  $label"
    } else {
        incr failed
        puts "FAIL  $label: $detail"
    }
}

# expect a figure within a tolerance
proc expect_figure {label script arguments name expected tolerance} {
    lassign [run_script $script $arguments] status output
    set value [figure $output $name]
    set ok [expr {$status == 0 && $value ne "" && abs($value - $expected) <= $tolerance}]
    check $label $ok "status $status, $name = '$value', expected $expected: $output"
}

# expect the script to refuse its input with the given reason
proc expect_failure {label script arguments reason} {
    lassign [run_script $script $arguments] status output
    set ok [expr {$status != 0 && [string first $reason $output] >= 0}]
    check $label $ok "expected a failure saying '$reason', got status $status: $output"
}

puts "frame_error.tcl"
expect_figure "exact signal gives zero error" frame_error.tcl $cases/frame_exact signal_error_pct 0.0 1e-6
expect_figure "full-scale pixel alone" frame_error.tcl $cases/frame_exact pixel3_error_pct 0.0 1e-6
expect_figure "worst of 1% and 2%" frame_error.tcl $cases/frame_worst_a signal_error_pct 2.0 1e-6
expect_figure "worst of 2% and 1%" frame_error.tcl $cases/frame_worst_b signal_error_pct 2.0 1e-6
expect_failure "missing Cint" frame_error.tcl $cases/frame_missing "missing figure cint_pf"
expect_failure "garbled output value" frame_error.tcl $cases/frame_garbled "not a number"
expect_failure "missing log" frame_error.tcl $scratch/nothing "cannot read"
expect_failure "lost pixel" frame_error.tcl $cases/frame_lost_pixel "missing figure for vout2"
expect_failure "full-scale pixel P4 without its current" frame_error.tcl $cases/frame_lost_p4 "missing figure current4_na"
expect_figure "last row, 3% short of I*Tint/Cint" frame_error.tcl [list -lit 1 $cases/lastrow_known] signal_error_pct 3.0 1e-6
expect_failure "last row read as a whole frame" frame_error.tcl $cases/lastrow_known "missing figure for vout2"
expect_failure "a frame read as a last row" frame_error.tcl [list -lit 1 $cases/frame_exact] "unexpected figure for vout2"
expect_failure "the reference named as lit" frame_error.tcl [list -lit {0 1} $cases/lastrow_known] "pixel 0 is the reference"
expect_figure "dark pixel 38.5 mV above its own 36 mV" frame_error.tcl $cases/frame_dark_known dark_error_pct 1.974359 1e-5
expect_figure "dark pixel on its own current" frame_error.tcl $cases/frame_exact dark_error_pct 0.0 1e-6
expect_figure "P0 within 1 mV over Tint" frame_error.tcl $cases/frame_p0_within signal_error_pct 0.0 1e-6
expect_failure "P0 moved by 1.2 mV over Tint" frame_error.tcl $cases/frame_p0_moved "P0 changed by 1.2 mV"
expect_failure "P0's change missing" frame_error.tcl $cases/frame_p0_missing "missing figure p0_change_mv"

puts "readback.tcl"
expect_figure "exact readback" readback.tcl $cases/readback_exact readback_error_pct 0.0 1e-6
expect_figure "worst of 1% and 2%" readback.tcl $cases/readback_worst_a readback_error_pct 2.0 1e-6
expect_figure "worst of 2% and 1%" readback.tcl $cases/readback_worst_b readback_error_pct 2.0 1e-6
expect_failure "zero step" readback.tcl $cases/readback_zero_step "step is zero"
expect_failure "missing log" readback.tcl $scratch/nothing "cannot read"
expect_failure "lost pixel" readback.tcl $cases/readback_lost_pixel "missing figure for test3"
expect_failure "pixel the bench does not read" readback.tcl $cases/readback_extra_pixel "unexpected figure for test4"

puts "pixel_readback.tcl"
expect_figure "2% short of Cinj/Cint times the step" pixel_readback.tcl $cases/pixel_readback_low readback_error_pct 2.0 1e-6
expect_figure "integration node's change" pixel_readback.tcl $cases/pixel_readback_low change_mv 980.0 1e-3
expect_figure "3% over Cinj/Cint times the step" pixel_readback.tcl $cases/pixel_readback_high readback_error_pct 3.0 1e-6
expect_figure "step of the other sign" pixel_readback.tcl $cases/pixel_readback_reversed readback_error_pct 198.0 1e-6
expect_failure "zero step" pixel_readback.tcl $cases/pixel_readback_zero_step "step is zero"
expect_failure "missing reference frame" pixel_readback.tcl $cases/pixel_readback_missing "missing figure intg_ref_v"
expect_failure "garbled integration node" pixel_readback.tcl $cases/pixel_readback_garbled "not a number"
expect_failure "integration node NaN" pixel_readback.tcl $cases/pixel_readback_nan "Not a Number"
expect_failure "missing log" pixel_readback.tcl $scratch/nothing "cannot read"

puts "noise_total.tcl"
expect_figure "read noise of known terms" noise_total.tcl $cases/noise_known read_noise_uv 165.58 0.05
expect_figure "sampling kTC" noise_total.tcl $cases/noise_known ktc_uv 86.12 0.05
expect_figure "pixel reset kTC" noise_total.tcl $cases/noise_known pixel_ktc_uv 49.72 0.05
expect_failure "operating point off VCLAMP" noise_total.tcl $cases/noise_off_point "operating point"
# 300 uV at the amplifier output is 212.1 uV at OUT over two samples, 1.37 times the estimate
expect_figure "amplifier share" noise_total.tcl $cases/noise_known amplifier_noise_uv 212.13 0.05
expect_failure "amplifier share far above the estimate" noise_total.tcl $cases/noise_amplifier_high "factor of 2"
# capacitors 10% large: every kTC term falls by sqrt(1.1), the amplifier's share stays
expect_figure "sampling kTC, capacitors 1.1 times" noise_total.tcl $cases/noise_cap_scale ktc_uv 82.12 0.05
expect_figure "pixel reset kTC, capacitors 1.1 times" noise_total.tcl $cases/noise_cap_scale pixel_ktc_uv 47.41 0.05
expect_figure "read noise, capacitors 1.1 times" noise_total.tcl $cases/noise_cap_scale read_noise_uv 163.53 0.05
expect_figure "amplifier share, capacitors 1.1 times" noise_total.tcl $cases/noise_cap_scale amplifier_noise_uv 212.13 0.05
expect_failure "missing capacitor scale" noise_total.tcl $cases/noise_cap_scale_missing "missing figure cap_scale"
expect_failure "zero capacitor scale" noise_total.tcl $cases/noise_cap_scale_zero "must be positive"

puts "settle.tcl"
# tau ln(step/band): 0.1 us rising over 0.6 V, 0.2 us falling over 0.975 V
set rise [expr {0.1 * log(0.6 / 0.000975)}]
set fall [expr {0.2 * log(0.975 / 0.000975)}]
write_settle_case $scratch/settle_a 0.1e-6 0.2e-6
expect_figure "rising edge" settle.tcl $scratch/settle_a settle_row0_us $rise 0.005
expect_figure "falling edge" settle.tcl $scratch/settle_a settle_row1_us $fall 0.005
expect_figure "slower of the two" settle.tcl $scratch/settle_a settle_time_us $fall 0.005
write_settle_case $scratch/settle_b 0.2e-6 0.1e-6
set slower [expr {0.2 * log(0.6 / 0.000975)}]
expect_figure "slower of the two, other order" settle.tcl $scratch/settle_b settle_time_us $slower 0.005
file mkdir $scratch/settle_garbled
file copy $scratch/settle_a/run.log $scratch/settle_garbled/run.log
set channel [open $scratch/settle_garbled/settle.dat w]
puts $channel "0.0 1.5\n1e-9 nan?"
close $channel
expect_failure "garbled waveform" settle.tcl $scratch/settle_garbled "not a number"
file mkdir $scratch/settle_missing
file copy $scratch/settle_a/run.log $scratch/settle_missing/run.log
expect_failure "missing waveform" settle.tcl $scratch/settle_missing "cannot read"
# a settling case with the known waveform and its own log
proc settle_log_case {folder text} {
    global scratch
    file mkdir $folder
    file copy $scratch/settle_a/settle.dat $folder/settle.dat
    set channel [open $folder/run.log w]
    puts $channel $text
    close $channel
}
settle_log_case $scratch/settle_lost_row "t_sel0_us = 10\nintg_fs_v = 2.15"
expect_failure "lost row" settle.tcl $scratch/settle_lost_row "missing figure for t_sel1"
settle_log_case $scratch/settle_dim "t_sel0_us = 10\nt_sel1_us = 20\nintg_fs_v = 0.21"
expect_failure "lit pixel that never integrated" settle.tcl $scratch/settle_dim "reached only 0.21 V"

puts "loop_gain.tcl"
source [file join $cases loop_margins.tcl]
write_loop_case $scratch/loop_a/loop_one.dat 60.0 0.1
expect_figure "60 degrees, voltage injection dominant" loop_gain.tcl $scratch/loop_a pm_one_deg 60.0 0.5
expect_figure "10 MHz crossing" loop_gain.tcl $scratch/loop_a ugf_one_mhz 10.0 0.2
lassign [run_script loop_gain.tcl $scratch/loop_a] status output
check "two poles never reach -180 degrees, margin stated" \
    [expr {$status == 0 && [figure $output gm_one_db] == 100 && [string match "*one never reaches -180 degrees*" $output]}] $output
write_loop_case $scratch/loop_b/loop_one.dat 60.0 10.0
expect_figure "60 degrees, current injection dominant" loop_gain.tcl $scratch/loop_b pm_one_deg 60.0 0.5
write_margin_case $scratch/loop_known/loop_one.dat 12.0
expect_figure "gain margin of 12 dB at a 100 MHz double pole" loop_gain.tcl $scratch/loop_known gm_one_db 12.0 0.2
write_margin_case $scratch/loop_known_far/loop_one.dat 20.0 300e6
expect_figure "gain margin of 20 dB at a 300 MHz double pole" loop_gain.tcl $scratch/loop_known_far gm_one_db 20.0 0.2

# worst over both loads and five levels, either way round
write_level_case $scratch/loop_c {unloaded {45.0 60.0 70.0 65.0 75.0} line {70.0 70.0 70.0 70.0 70.0}}
expect_figure "worst of both loads, lowest unloaded at 1.0 V" loop_gain.tcl "-worst pm_deg $scratch/loop_c" pm_deg 45.0 0.5
expect_figure "unloaded 1.0 V named as such" loop_gain.tcl "-worst pm_deg $scratch/loop_c" pm_unloaded_1v00_deg 45.0 0.5
expect_figure "worst unloaded" loop_gain.tcl "-worst pm_deg $scratch/loop_c" pm_unloaded_deg 45.0 0.5
expect_figure "worst on the line" loop_gain.tcl "-worst pm_deg $scratch/loop_c" pm_line_deg 70.0 0.5
expect_figure "no phase crossing anywhere, stated margin" loop_gain.tcl "-worst pm_deg $scratch/loop_c" gm_db 100.0 1e-6
write_level_case $scratch/loop_d {unloaded {75.0 70.0 70.0 70.0 70.0} line {75.0 65.0 70.0 60.0 45.0}}
expect_figure "worst of both loads, lowest on the line at 2.09 V" loop_gain.tcl "-worst pm_deg $scratch/loop_d" pm_deg 45.0 0.5
expect_figure "line 2.09 V named as such" loop_gain.tcl "-worst pm_deg $scratch/loop_d" pm_line_2v09_deg 45.0 0.5
write_level_case $scratch/loop_gm_a {unloaded {g11 g20 g20 g20 g20} line {g20 g20 g20 g20 g20}}
expect_figure "worst gain margin, unloaded at 1.0 V" loop_gain.tcl "-worst pm_deg $scratch/loop_gm_a" gm_db 11.0 0.2
expect_figure "worst gain margin unloaded" loop_gain.tcl "-worst pm_deg $scratch/loop_gm_a" gm_unloaded_db 11.0 0.2
expect_figure "worst gain margin on the line" loop_gain.tcl "-worst pm_deg $scratch/loop_gm_a" gm_line_db 20.0 0.2
write_level_case $scratch/loop_gm_b {unloaded {g20 g20 g20 g20 g20} line {g20 g20 g20 g20 g11}}
expect_figure "worst gain margin, line at 2.09 V" loop_gain.tcl "-worst pm_deg $scratch/loop_gm_b" gm_db 11.0 0.2
expect_figure "line 2.09 V gain margin named as such" loop_gain.tcl "-worst pm_deg $scratch/loop_gm_b" gm_line_2v09_db 11.0 0.2

# sweeps the bench did not write, or does not write
write_level_case $scratch/loop_lost_level {unloaded {70.0 70.0 - 70.0 70.0} line {70.0 70.0 70.0 70.0 70.0}}
expect_failure "level the bench did not write" loop_gain.tcl "-worst pm_deg $scratch/loop_lost_level" "missing loop_unloaded_1v50.dat"
write_level_case $scratch/loop_lost_load {unloaded {70.0 70.0 70.0 70.0 70.0}}
expect_failure "load the bench did not write" loop_gain.tcl "-worst pm_deg $scratch/loop_lost_load" "missing loop_line_1v00.dat"
write_level_case $scratch/loop_extra_level {unloaded {70.0 70.0 70.0 70.0 70.0} line {70.0 70.0 70.0 70.0 70.0}}
write_loop_case $scratch/loop_extra_level/loop_line_3v00.dat 45.0 0.1
expect_failure "level the bench does not sweep" loop_gain.tcl "-worst pm_deg $scratch/loop_extra_level" "unexpected loop_line_3v00.dat"
write_level_case $scratch/loop_old_names {unloaded {70.0 70.0 70.0 70.0 70.0} line {70.0 70.0 70.0 70.0 70.0}}
write_loop_case $scratch/loop_old_names/loop_1v00.dat 45.0 0.1
expect_failure "sweep without its load" loop_gain.tcl "-worst pm_deg $scratch/loop_old_names" "unexpected loop_1v00.dat"
expect_failure "worst without a name" loop_gain.tcl "-worst" "needs a figure name"
write_loop_case $scratch/loop_e/loop_one.dat 60.0 0.1 -1.0
expect_failure "positive feedback" loop_gain.tcl $scratch/loop_e "positive feedback"
file mkdir $scratch/loop_f
expect_failure "no loop data" loop_gain.tcl $scratch/loop_f "no loop_"
file mkdir $scratch/loop_g
set channel [open $scratch/loop_g/loop_one.dat w]
puts $channel "1e3 100 0 1e3 100"
close $channel
expect_failure "short row" loop_gain.tcl $scratch/loop_g "expected 6 columns"

puts "merge_fingers.tcl"
# expect a body to fail with the given reason
proc expect_error {label body reason} {
    set status [catch {uplevel 1 $body} message]
    check $label [expr {$status != 0 && [string first $reason $message] >= 0}] \
        "expected an error saying '$reason', got status $status: $message"
}

set merged $scratch/merged.spice
lassign [run_script merge_fingers.tcl [list $cases/merge_fingers/extracted.spice $merged]] status output
set text ""
if {$status == 0} {
    set channel [open $merged r]
    set text [read $channel]
    close $channel
}
check "parallel fingers, either way round, become one instance" \
    [regexp -line {^X1 A G B VSS sg13_hv_nmos ad=1.5p as=1.9p l=3u pd=8u pre_layout=0 ps=10u w=8u m=3$} $text] $output
check "end finger of other geometry stays apart" \
    [regexp -line {^X4 A G B VSS sg13_hv_nmos ad=2.7p as=1.9p .* w=8u$} $text] $output
check "capacitors pass through" [regexp -line {^Cw0 A B 1.5e-15$} $text] $output
check "four fingers counted in two instances" [string match "*4 MOS fingers into 2 instances*" $output] $output
expect_failure "parameter with no value" merge_fingers.tcl \
    [list $cases/merge_fingers/garbled.spice $scratch/garbled.spice] "unparsed parameter"
expect_failure "continued instance line" merge_fingers.tcl \
    [list $cases/merge_fingers/continued.spice $scratch/continued.spice] "continuation line"
expect_failure "no subcircuit" merge_fingers.tcl \
    [list $cases/merge_fingers/no_subcircuit.spice $scratch/bare.spice] "no .subckt"
expect_failure "missing netlist" merge_fingers.tcl [list $scratch/nothing.spice $scratch/none.spice] "couldn't open"

# tests of the model, sequencer and flow scripts, one file each
foreach suite [lsort [glob -nocomplain -directory [file join $root tests] *.test.tcl]] {
    puts [file rootname [file rootname [file tail $suite]]]
    source $suite
}

puts "$passed passed, $failed failed"

# fail a run in which no test passed
if {$passed == 0} {
    puts "FAIL  no test passed"
    exit 1
}
exit [expr {$failed > 0}]
