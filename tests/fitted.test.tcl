# injection transistors at the fitted model

source [file join $root scripts fitted_mdi.tcl]

proc fitted_case {name} {
    global cases
    set channel [open [file join $cases fitted $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# count the lines of a text that match a pattern
proc count_lines {text pattern} {
    return [llength [regexp -all -inline -line $pattern $text]]
}

# set both halves, the continued one too, and nothing else
set text [fitted::netlist [fitted_case extracted.spice]]
check "both MDI halves at pre_layout=1" \
    [expr {[count_lines $text {^X[27] .* VG .* sg13_hv_pmos .*pre_layout=1$}] == 2}] $text
check "other pixel devices stay extracted" \
    [expr {[count_lines $text {^X[01] .*pre_layout=0$}] == 2}] $text
check "the bias block's switch on VG stays extracted" \
    [regexp -line {^XMHOLD VG .*pre_layout=0$} $text] $text
check "a half with no pre_layout gets one" \
    [expr {[count_lines [fitted::netlist [fitted_case schematic.spice]] {^X[27] .*pre_layout=1$}] == 2}] ""
expect_error "one half only" {fitted::netlist [fitted_case one_half.spice]} "1 hv PMOS on VG in pixel, expected 2"
expect_error "no pixel subcircuit" {fitted::netlist [fitted_case no_pixel.spice]} "no subcircuit pixel"
expect_error "empty netlist" {fitted::netlist ""} "no subcircuit pixel"
