* comread integration capacitance, model parameters

.include circuits/pixel.spice

* Pixel A has its reset closed, pixel B open. Each reset line carries a
* small AC source, so the difference of their currents is the integration
* node's capacitance without the reset line's own.
VDD vdd 0 {vdd}
VDETREF vdetref 0 2.60
VCON col 0 1.40
VLOW low 0 0
VDET vdet 0 0.20
VRSTA vrsta 0 dc 0.20 ac 1
VRSTB vrstb 0 dc 0.20 ac 1
RGATE vdd vg 1k
RPRE vdd pre_b 1k
RSEL low sel 1k
RINJ low inj 1k
RRSTA vdd rst_on 1k
RRSTB low rst_off 1k

XpA deta vg inj rst_on sel pre_b vrsta vdetref col vdd 0 pixel
RDETA deta vdet 1Meg
XpB detb vg inj rst_off sel pre_b vrstb vdetref col vdd 0 pixel
RDETB detb vdet 1Meg

.control
ac lin 1 10k 10k
let cint = (imag(i(vrsta)) - imag(i(vrstb))) / (2 * pi * 10k)
let cint_pf = abs(cint) * 1e12
echo "cint_pf = $&cint_pf"
.endc
.end
