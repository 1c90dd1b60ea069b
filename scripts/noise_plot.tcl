# output noise density plot from a noise_spectrum record

source [file join [file dirname [info script]] figures.tcl]
source [file join [file dirname [info script]] noise_parts.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]

# corner label from a run folder's name, such as tt_temp_85
proc corner_label {name} {
    if {[regexp {^(.*)_temp_(-?[0-9.]+)$} $name -> corner temperature]} {
        return "$corner, [format %g $temperature] C"
    }
    return $name
}

# one table per corner: frequency and the three densities in nV/sqrt(Hz)
proc noise_tables {record} {
    set folders [lsort [glob -nocomplain -type d -directory [file join $record spec noise_spectrum] *]]
    set tables {}
    foreach folder $folders {
        set spectrum [read_spectrum [file join $folder noise_spectrum.dat]]
        set rows {}
        foreach frequency [dict get $spectrum frequency] out [dict get $spectrum out] \
            amplifier [dict get $spectrum amplifier] buffer [dict get $spectrum buffer] {
            lappend rows [format "%.6e %.6g %.6g %.6g" $frequency [expr {$out * 1e9}] \
                [expr {$amplifier * 1e9}] [expr {$buffer * 1e9}]]
        }
        set table [file join $record noise_density.[file tail $folder].dat]
        set channel [open $table w]
        puts $channel [join $rows \n]
        close $channel
        lappend tables [corner_label [file tail $folder]] $table
    }
    if {[llength $tables] == 0} {
        error "no noise_spectrum run in $record"
    }
    return $tables
}

proc noise_plot {record target} {
    set tables [noise_tables $record]
    set lines {}
    set colour 1
    foreach {label table} $tables {
        lappend lines "\"$table\" using 1:2 with lines lw 2 lc $colour title \"OUT, $label\" noenhanced"
        lappend lines "\"$table\" using 1:3 with lines dashtype 2 lc $colour title \"amplifier share at OUT, $label\" noenhanced"
        lappend lines "\"$table\" using 1:4 with lines dashtype 3 lc $colour title \"buffer alone, $label\" noenhanced"
        incr colour
    }
    set script [file join $record noise_density.gp]
    set channel [open $script w]
    puts $channel "set terminal pngcairo size 720,400 font \",10\"
set output \"$target\"
set title \"Output noise density, estimate from .noise, extracted pixel and amplifier, schematic CDS and buffer\"
set logscale xy
set xrange \[100:1e8\]
set yrange \[0.1:1e4\]
set format x \"10^{%L}\"
set xlabel \"Hz\"
set ylabel \"nV/sqrt(Hz)\"
set key bottom left
set grid
plot [join $lines {, }]"
    close $channel
    exec gnuplot $script
    if {![file exists $target] || [file size $target] == 0} {
        error "gnuplot wrote no plot to $target"
    }
}

# arguments: record folder, then the PNG to write
figures::main {
    set record [file join $root build noise_spectrum]
    set target [file join $root doc plots noise_density.png]
    if {[llength $argv] > 0} {
        set record [lindex $argv 0]
    }
    if {[llength $argv] > 1} {
        set target [lindex $argv 1]
    }
    puts "plotting the noise density of $record"
    noise_plot $record $target
    puts "plot written to $target"
}
