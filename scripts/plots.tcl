# datasheet plots from the typical-corner runs

source [file join [file dirname [info script]] figures.tcl]
source [file join [file dirname [info script]] loop_gain.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set runs [file join $root build signoff]
set plots [file join $root doc plots]
set scratch [file join $root build plots]
file mkdir $plots $scratch

# write rows of numbers for gnuplot
proc write_table {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

# loop gain in dB and degrees from a double-injection file
proc loop_table {source target} {
    set rows {}
    foreach point [loop_points [figures::read_columns $source 6]] {
        lassign $point frequency magnitude phase
        lappend rows [list $frequency [expr {20.0 * log10($magnitude)}] $phase]
    }
    write_table $target $rows
}

proc gnuplot {script} {
    global scratch
    set path [file join $scratch plot.gp]
    set channel [open $path w]
    puts $channel $script
    close $channel
    exec gnuplot $path
}

# frame readout at tt, from row 0 after the settle phase
puts "plotting the frame readout"
set frame [file join $runs comread.sim.frame spec frame tt]
set int_end [figures::need [figures::read_log [file join $frame run.log]] t_int_end]
set settle 50e-6
set readout {}
foreach row [figures::read_columns [file join $frame frame_out.dat] 4] {
    lassign $row time out time2 amp
    if {$time >= $int_end + $settle - 1e-6 && $time <= $int_end + $settle + 25.5e-6} {
        lappend readout [list [expr {($time - $int_end) * 1e6}] $out $amp]
    }
}
write_table [file join $scratch readout.dat] $readout
gnuplot [string map [list @DATA@ [file join $scratch readout.dat] @OUT@ [file join $plots frame_readout.png]] {
set terminal pngcairo size 720,400 font ",10"
set output "@OUT@"
set title "Readout of P0 to P4 at tt, extracted pixel and amplifier"
set xlabel "time after INT falls (us)"
set ylabel "V"
set key bottom left
set grid
plot "@DATA@" using 1:3 with lines title "column amplifier output", \
     "@DATA@" using 1:2 with lines lw 2 title "OUT, at the line's next stage"
}]

# line 2 and its two buffers through the first judged slot at tt, a rising
# full-scale step from group 0's column 1 to group 1's column 5
puts "plotting the line settling"
set mux [file join $runs comread.sim.mux spec mux tt]
source [file join $root scripts mux.tcl]
set mux_rows [figures::read_columns [file join $mux mux.dat] $mux::column_count]
lassign [lindex [mux::pulses $mux_rows [mux::select_column selb1]] 0] open close
set slot {}
foreach row $mux_rows {
    set time [lindex $row 0]
    if {$time >= $open - 50e-9 && $time <= $close + 50e-9} {
        lappend slot [list [expr {($time - $open) * 1e9}] [lindex $row [mux::line_column 2]] \
            [lindex $row [mux::buffer_column 5]]]
    }
}
write_table [file join $scratch line.dat] $slot
gnuplot [string map [list @DATA@ [file join $scratch line.dat] @OUT@ [file join $plots line_settling.png]] {
set terminal pngcairo size 720,400 font ",10"
set output "@OUT@"
set title "Output line in one slot at tt, full scale to dark, schematic buffer, select and line"
set xlabel "time after the select closes (ns)"
set ylabel "V"
set key bottom right
set grid
plot "@DATA@" using 1:3 with lines title "buffer output", \
     "@DATA@" using 1:2 with lines lw 2 title "line at the next stage"
}]

# loop gains at tt
foreach {bench files title png} {
    colamp_pm {loop_reset loop_transfer} "Column amplifier loop gain, 2 pF bus, extracted, tt" colamp_loop.png
    buffer_pm {loop_unloaded_1v00 loop_line_1v00 loop_line_2v09} "Output buffer loop gain at unity gain, own open select and on the line, schematic, tt" buffer_loop.png
} {
    puts "plotting $bench"
    set lines {}
    foreach name $files {
        set table [file join $scratch $bench.$name.dat]
        loop_table [file join $runs comread.sim.$bench spec $bench tt $name.dat] $table
        lappend lines "\"$table\" using 1:2 axes x1y1 with lines title \"[string map {loop_ {} unloaded_ {own select, } line_ {line, } v .} $name] |T| (dB)\""
        lappend lines "\"$table\" using 1:3 axes x1y2 with lines dashtype 2 title \"[string map {loop_ {} unloaded_ {own select, } line_ {line, } v .} $name] phase (deg)\""
    }
    gnuplot "set terminal pngcairo size 720,400 font \",10\"
set output \"[file join $plots $png]\"
set title \"$title\"
set logscale x
set xrange \[100:1e9\]
set xlabel \"Hz\"
set ylabel \"dB\"
set y2label \"degrees\"
set y2tics
set ytics nomirror
set grid
plot [join $lines {, }]"
}
# transfer curve at tt: the model over the span, the transistor frame's pixels
puts "plotting the transfer curve"
set model_run [file join $runs comread.sim.model spec model tt]
set frame_values [figures::read_log [file join $model_run frame run.log]]
set tint [expr {[figures::need $frame_values tint_us] * 1e-6}]
set cint [expr {[figures::need $frame_values cint_pf] * 1e-12}]
set span_values [figures::read_log [file join $model_run model_span run.log]]
set channel [open [file join $model_run model_span currents.txt] r]
set currents [regexp -all -inline {\S+} [read $channel]]
close $channel
set rows {}
foreach current $currents point [lsort -integer [lmap name [dict keys $span_values] {
    if {![regexp {^vout(\d+)_v$} $name -> number]} continue
    set number
}]] {
    if {$current > 0} {
        lappend rows [list [expr {$current * $tint / $cint}] [figures::need $span_values vout${point}_v]]
    }
}
write_table [file join $scratch transfer_model.dat] $rows
set rows [list [list 0.0 [figures::need $frame_values vout0_v]]]
foreach pixel {1 2 3 4} {
    set current [expr {[figures::need $frame_values current${pixel}_na] * 1e-9}]
    lappend rows [list [expr {$current * $tint / $cint}] [figures::need $frame_values vout${pixel}_v]]
}
write_table [file join $scratch transfer_transistors.dat] $rows
gnuplot [string map [list @MODEL@ [file join $scratch transfer_model.dat] \
    @TRANSISTORS@ [file join $scratch transfer_transistors.dat] @OUT@ [file join $plots transfer.png]] {
set terminal pngcairo size 720,400 font ",10"
set output "@OUT@"
set title "Transfer at tt: real-number model and transistor frame (extracted pixel and amplifier)"
set xlabel "integrated signal I*Tint/Cint (V)"
set ylabel "OUT (V)"
set key top right
set grid
plot "@MODEL@" using 1:2 with lines lw 2 title "model, 0.60 to 1.95 V", \
     "@TRANSISTORS@" using 1:2 with points pt 7 ps 1.2 title "transistors"
}]

puts "plots written to $plots"
