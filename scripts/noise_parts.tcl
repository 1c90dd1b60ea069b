# parts of the read noise at the output

source [file join [file dirname [info script]] figures.tcl]

set script_folder [file dirname [file normalize [info script]]]

# Count every continuous share over two samples, as scripts/noise_total.tcl
# does. The buffer follows the CDS, so one output sample holds its noise only
# once. It is counted twice all the same, so that the parts add up to
# read_noise_uv.
set samples 2
# the parts must add up to the read noise within this
set agreement_limit_pct 5.0
# each integral of the data file must match the bench's own total within this
set total_limit_pct 1.0
# nominal gain from the amplifier output to OUT, Cc/(Cc + Cs)
set cds_gain 0.5
set cds_gain_limit 0.1

# mean square of a density over ascending frequencies
# Each interval is taken as a power law, as ngspice integrates its noise, so
# a 1/f or flat density comes out exact.
proc noise_integral {frequencies densities} {
    set sum 0.0
    foreach f1 [lrange $frequencies 0 end-1] f2 [lrange $frequencies 1 end] \
        d1 [lrange $densities 0 end-1] d2 [lrange $densities 1 end] {
        set p1 [expr {$d1 * $d1}]
        set p2 [expr {$d2 * $d2}]
        if {$p1 == 0.0 || $p2 == 0.0} {
            set sum [expr {$sum + 0.5 * ($p1 + $p2) * ($f2 - $f1)}]
            continue
        }
        set ratio [expr {$f2 / $f1}]
        set exponent [expr {log($p2 / $p1) / log($ratio)}]
        if {abs($exponent + 1.0) < 1e-9} {
            set sum [expr {$sum + $p1 * $f1 * log($ratio)}]
        } else {
            set sum [expr {$sum + $p1 * $f1 / ($exponent + 1.0) * (pow($ratio, $exponent + 1.0) - 1.0)}]
        }
    }
    return $sum
}

# frequency and densities at OUT from the bench's wrdata file
# Columns: frequency and density of the chain at OUT, of the chain at the
# amplifier output, of the buffer alone, and the gain from the amplifier
# output to OUT, each after its own frequency column.
proc read_spectrum {path} {
    set frequencies {}
    set out {}
    set amplifier {}
    set buffer {}
    set amplifier_own {}
    set gains {}
    set previous 0.0
    foreach row [figures::read_columns $path 8] {
        lassign $row frequency total f2 amp f3 buf f4 gain
        if {$frequency != $f2 || $frequency != $f3 || $frequency != $f4} {
            error "$path: frequency columns differ at $frequency Hz"
        }
        if {$frequency <= $previous} {
            error "$path: frequencies do not ascend at $frequency Hz"
        }
        set previous $frequency
        foreach name {total amp buf gain} {
            if {[set $name] < 0} {
                error "$path: negative $name at $frequency Hz"
            }
        }
        lappend frequencies $frequency
        lappend out $total
        lappend amplifier [expr {$amp * $gain}]
        lappend buffer $buf
        lappend amplifier_own $amp
        lappend gains $gain
    }
    if {[llength $frequencies] < 2} {
        error "$path: fewer than two frequencies"
    }
    return [dict create frequency $frequencies out $out amplifier $amplifier \
        buffer $buffer amplifier_own $amplifier_own gain $gains]
}

# read noise figures of the same run from scripts/noise_total.tcl
proc read_noise_figures {folder} {
    global script_folder
    if {[catch {exec tclsh [file join $script_folder noise_total.tcl] $folder 2>@1} output]} {
        error "noise_total.tcl: $output"
    }
    return [figures::parse $output]
}

proc noise_parts {folder} {
    global samples agreement_limit_pct total_limit_pct cds_gain cds_gain_limit
    set values [figures::read_log [file join $folder run.log]]
    set spectrum [read_spectrum [file join $folder noise_spectrum.dat]]
    set frequencies [dict get $spectrum frequency]

    # integrate each density and check it against the bench's own total
    set total [dict create]
    foreach {name figure} {out onoise_uv amplifier_own amp_onoise_uv buffer buffer_onoise_uv} {
        set integral [expr {sqrt([noise_integral $frequencies [dict get $spectrum $name]]) * 1e6}]
        set expected [figures::need $values $figure]
        if {$expected <= 0 || abs($integral - $expected) > $expected * $total_limit_pct / 100.0} {
            error "integral of the $name density, [format %.2f $integral] uV, disagrees with $figure = $expected"
        }
        dict set total $name $integral
    }
    set gain [lindex [dict get $spectrum gain] 0]
    if {abs($gain - $cds_gain) > $cds_gain_limit} {
        error "gain from the amplifier output to OUT is [format %.3f $gain] at the lowest frequency, not near $cds_gain"
    }

    # Take the shares at OUT over the two samples
    # The amplifier's share holds everything ahead of its output, the selected
    # pixel and the references' source resistances included.
    set amplifier [expr {sqrt($samples * [noise_integral $frequencies [dict get $spectrum amplifier]]) * 1e6}]
    set buffer [expr {sqrt($samples) * [dict get $total buffer]}]
    set reference [read_noise_figures $folder]
    set ktc [figures::need $reference ktc_uv]
    set read_noise [figures::need $reference read_noise_uv]
    set parts [expr {sqrt($amplifier * $amplifier + $buffer * $buffer + $ktc * $ktc)}]
    set gap [expr {abs($parts - $read_noise) / $read_noise * 100.0}]
    if {$gap > $agreement_limit_pct} {
        error "parts add up to [format %.1f $parts] uV against a read noise of [format %.1f $read_noise] uV ([format %.1f $gap]%)"
    }
    return [dict create \
        output_noise_uv [dict get $total out] \
        amplifier_share_uv $amplifier \
        buffer_share_uv $buffer \
        ktc_uv $ktc \
        parts_rss_uv $parts \
        read_noise_uv $read_noise \
        parts_gap_pct $gap \
        pixel_ktc_uv [figures::need $reference pixel_ktc_uv] \
        cds_gain $gain]
}

if {[file normalize [info script]] ne [file normalize $::argv0]} {
    return
}
figures::main {
    set folder [figures::run_folder $argv]
    set result [noise_parts $folder]
    puts "note: estimates from .noise of the transfer phase held still (ngspice has no periodic noise analysis), plus the computed kTC"
    dict for {name value} $result {
        figures::emit $name $value
    }
}
