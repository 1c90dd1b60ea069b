# tests of the datasheet record scripts

set records [file join $cases records]

# frequencies of the bench's sweep, 20 points a decade from 100 Hz to 100 MHz
set sweep {}
for {set index 0} {$index <= 120} {incr index} {
    lappend sweep [expr {100.0 * pow(10.0, $index / 20.0)}]
}
set band [expr {1e8 - 100.0}]

# spectrum file and log of a noise_spectrum run
# Densities are in nV/sqrt(Hz): the chain at the amplifier output and the
# buffer are flat, or 1/f with the same total if named "flicker". The log's
# totals follow the file, unless logged_amplifier_uv is given.
proc write_noise_case {folder amplifier gain buffer {out {}} {logged_amplifier_uv {}}} {
    global sweep band
    file mkdir $folder
    set buffer_total [expr {[lindex $buffer end] * sqrt($band) * 1e-3}]
    set flicker [expr {pow($buffer_total * 1e-6, 2) / log(1e6)}]
    set channel [open [file join $folder noise_spectrum.dat] w]
    foreach frequency $sweep {
        set amplifier_density [expr {$amplifier * 1e-9}]
        if {[lindex $buffer 0] eq "flicker"} {
            set buffer_density [expr {sqrt($flicker / $frequency)}]
        } else {
            set buffer_density [expr {$buffer * 1e-9}]
        }
        if {$out eq ""} {
            set out_density [expr {hypot($amplifier_density * $gain, $buffer_density)}]
        } else {
            set out_density [expr {$out * 1e-9}]
        }
        puts $channel [format "%.10e %.10e %.10e %.10e %.10e %.10e %.10e %.10e" \
            $frequency $out_density $frequency $amplifier_density \
            $frequency $buffer_density $frequency $gain]
    }
    close $channel

    set root_band [expr {sqrt($band) * 1e-3}]
    if {$out eq ""} {
        set out_total [expr {hypot($amplifier * $gain * $root_band, $buffer_total)}]
    } else {
        set out_total [expr {$out * $root_band}]
    }
    if {$logged_amplifier_uv eq ""} {
        set logged_amplifier_uv [expr {$amplifier * $root_band}]
    }
    set channel [open [file join $folder run.log] w]
    puts $channel "op_amp_offset_mv = 0.2"
    puts $channel "op_hold_offset_mv = 0"
    puts $channel "temp_k = 358.15"
    puts $channel "cap_scale = 1"
    puts $channel "onoise_uv = $out_total"
    puts $channel "amp_onoise_uv = $logged_amplifier_uv"
    puts $channel "buffer_onoise_uv = $buffer_total"
    close $channel
}

puts "noise_parts.tcl"
# 30 nV at the amplifier output through 0.5 and 8 nV of buffer, over 100 MHz:
# 150 and 80 uV at OUT, 212.13 and 113.14 uV over two samples, with 86.12 uV
# of kTC at 358.15 K, so 255.38 uV in all
write_noise_case $scratch/noise_flat 30 0.5 8
expect_figure "amplifier share through the CDS" noise_parts.tcl $scratch/noise_flat amplifier_share_uv 212.13 0.05
expect_figure "buffer share" noise_parts.tcl $scratch/noise_flat buffer_share_uv 113.14 0.05
expect_figure "output noise" noise_parts.tcl $scratch/noise_flat output_noise_uv 170.0 0.05
expect_figure "parts add up" noise_parts.tcl $scratch/noise_flat parts_rss_uv 255.38 0.05
expect_figure "read noise of the same run" noise_parts.tcl $scratch/noise_flat read_noise_uv 255.38 0.05
expect_figure "pixel kTC apart" noise_parts.tcl $scratch/noise_flat pixel_ktc_uv 49.72 0.05
write_noise_case $scratch/noise_flicker 30 0.5 {flicker 8}
expect_figure "1/f buffer noise" noise_parts.tcl $scratch/noise_flicker buffer_share_uv 113.14 0.05
# the output at 25 nV against 17 nV of parts, and at 12 nV against them
write_noise_case $scratch/noise_gap_high 30 0.5 8 25
expect_failure "output noise above its parts" noise_parts.tcl $scratch/noise_gap_high "add up"
write_noise_case $scratch/noise_gap_low 30 0.5 8 12
expect_failure "output noise below its parts" noise_parts.tcl $scratch/noise_gap_low "add up"
write_noise_case $scratch/noise_log_disagrees 30 0.5 8 {} 150
expect_failure "file against its log" noise_parts.tcl $scratch/noise_log_disagrees "disagrees"
write_noise_case $scratch/noise_gain 30 1.0 8
expect_failure "chain gain far from the CDS" noise_parts.tcl $scratch/noise_gain "not near 0.5"
expect_failure "missing spectrum" noise_parts.tcl $records/noise_missing "cannot read"
expect_failure "garbled spectrum" noise_parts.tcl $records/noise_garbled "not a number"
expect_failure "frequency columns apart" noise_parts.tcl $records/noise_columns "frequency columns differ"
expect_failure "negative density" noise_parts.tcl $records/noise_negative "negative"

puts "noise_plot.tcl"
file mkdir $scratch/noise_record/spec/noise_spectrum
file copy $scratch/noise_flat $scratch/noise_record/spec/noise_spectrum/tt_temp_85
lassign [run_script noise_plot.tcl [list $scratch/noise_record $scratch/noise_density.png]] status output
check "plot of a record" [expr {$status == 0 && [file exists $scratch/noise_density.png] && [file size $scratch/noise_density.png] > 0}] $output
file mkdir $scratch/noise_empty
expect_failure "record with no run" noise_plot.tcl [list $scratch/noise_empty $scratch/none.png] "no noise_spectrum run"
