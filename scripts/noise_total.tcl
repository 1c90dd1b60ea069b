# read noise from .noise and the CDS sampling kTC

source [file join [file dirname [info script]] figures.tcl]

set boltzmann 1.380649e-23
# nominal CDS and integration capacitors in F, scaled by the corner's cap_carea
set clamp_capacitor 1e-12
set sample_capacitor 1e-12
set integration_capacitor 0.5e-12
set chain_gain 0.5
# the transfer configuration's operating point must sit within 10 mV of its references
set offset_limit_mv 10.0
# hand estimate of the amplifier's share at the output, two samples, at 85 C,
# which the simulated share must match within a factor of 2
set amplifier_estimate_uv 155.0

proc noise_figures {values} {
    global boltzmann clamp_capacitor sample_capacitor integration_capacitor chain_gain offset_limit_mv
    global amplifier_estimate_uv
    foreach name {op_amp_offset_mv op_hold_offset_mv} {
        if {[figures::need $values $name] >= $offset_limit_mv} {
            error "operating point of the transfer configuration is off by [figures::need $values $name] mV ($name)"
        }
    }
    set continuous [expr {[figures::need $values onoise_uv] * 1e-6}]
    set temperature [figures::need $values temp_k]
    set scale [figures::need $values cap_scale]
    if {$temperature <= 0 || $scale <= 0 || $continuous < 0} {
        error "temperature, capacitor scale and noise must be positive"
    }
    set kt [expr {$boltzmann * $temperature}]
    set cc [expr {$clamp_capacitor * $scale}]
    set cs [expr {$sample_capacitor * $scale}]
    set cint [expr {$integration_capacitor * $scale}]

    # two samples of the continuous noise, then the clamp and sample kTC
    set sampling [expr {$kt / ($cc + $cs) + $kt / $cs}]
    set total [expr {sqrt(2.0 * $continuous * $continuous + $sampling)}]
    set pixel [expr {sqrt($kt / $cint) * $chain_gain}]

    # amplifier's share: its output noise through the CDS gain, two samples
    set amplifier [expr {[figures::need $values amp_onoise_uv] * 0.5 * sqrt(2.0)}]
    set ratio [expr {$amplifier / $amplifier_estimate_uv}]
    if {$ratio < 0.5 || $ratio > 2.0} {
        error "amplifier noise [format %.1f $amplifier] uV is not within a factor of 2 of the estimate $amplifier_estimate_uv uV"
    }
    return [dict create ktc_uv [expr {sqrt($sampling) * 1e6}] \
        read_noise_uv [expr {$total * 1e6}] pixel_ktc_uv [expr {$pixel * 1e6}] \
        amplifier_noise_uv $amplifier amplifier_ratio $ratio]
}

figures::main {
    set folder [figures::run_folder $argv]
    set result [noise_figures [figures::read_log [file join $folder run.log]]]
    dict for {name value} $result {
        figures::emit $name $value
    }
}
