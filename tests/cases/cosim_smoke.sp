* sequencer co-simulation smoke test

* make smoke fills in the project's and the PDK's paths
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $ROOT/circuits/lvlshift.spice
.include $ROOT/build/rtl/sequencer.spice

.param vdd=3.3 vddd=1.2
.temp 27
.options method=gear reltol=1e-4 num_threads=1

* supplies
vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}

* hold reset for 2 us
* Outputs stay low until the first rising clock edge under reset, because
* d_cosim starts every output at zero.
vreset reset_source 0 pwl(0 0 2u 0 2.005u {vddd})
rreset reset_source rst_n 1k

* INT: a normal frame with a rise in the settle phase and one in the rows,
* then a frame with Tint = 0
vint int_source 0 pwl(0 0 3u 0 3.005u {vddd} 290u {vddd} 290.005u 0
+ 295u 0 295.005u {vddd} 297u {vddd} 297.005u 0
+ 345u 0 345.005u {vddd} 347u {vddd} 347.005u 0
+ 375u 0 375.005u {vddd} 435u {vddd} 435.005u 0)
rint int_source int 1k

xsequencer int rst_n pix_rst gate_on gate_hold det_preset col_rst clamp sample row0 row1 row2 row3 row4
+ overrun selt0 selt1 selb0 selb1 vddd 0 sequencer_short

* level shifters onto 1 pF lines
xshift_pix_rst pix_rst pix_rst_hv pix_rst_hv_b vddd vdd 0 lvlshift
xshift_gate_on gate_on gate_on_hv gate_on_hv_b vddd vdd 0 lvlshift
xshift_gate_hold gate_hold gate_hold_hv gate_hold_hv_b vddd vdd 0 lvlshift
xshift_det_preset det_preset det_preset_hv det_preset_hv_b vddd vdd 0 lvlshift
xshift_col_rst col_rst col_rst_hv col_rst_hv_b vddd vdd 0 lvlshift
xshift_clamp clamp clamp_hv clamp_hv_b vddd vdd 0 lvlshift
xshift_sample sample sample_hv sample_hv_b vddd vdd 0 lvlshift
xshift_row0 row0 row0_hv row0_hv_b vddd vdd 0 lvlshift
xshift_row1 row1 row1_hv row1_hv_b vddd vdd 0 lvlshift
xshift_row2 row2 row2_hv row2_hv_b vddd vdd 0 lvlshift
xshift_row3 row3 row3_hv row3_hv_b vddd vdd 0 lvlshift
xshift_row4 row4 row4_hv row4_hv_b vddd vdd 0 lvlshift
cpix_rst pix_rst_hv 0 1p
cpix_rst_b pix_rst_hv_b 0 1p
cgate_on gate_on_hv 0 1p
cgate_on_b gate_on_hv_b 0 1p
cgate_hold gate_hold_hv 0 1p
cgate_hold_b gate_hold_hv_b 0 1p
cdet_preset det_preset_hv 0 1p
cdet_preset_b det_preset_hv_b 0 1p
ccol_rst col_rst_hv 0 1p
ccol_rst_b col_rst_hv_b 0 1p
cclamp clamp_hv 0 1p
cclamp_b clamp_hv_b 0 1p
csample sample_hv 0 1p
csample_b sample_hv_b 0 1p
crow0 row0_hv 0 1p
crow0_b row0_hv_b 0 1p
crow1 row1_hv 0 1p
crow1_b row1_hv_b 0 1p
crow2 row2_hv 0 1p
crow2_b row2_hv_b 0 1p
crow3 row3_hv 0 1p
crow3_b row3_hv_b 0 1p
crow4 row4_hv 0 1p
crow4_b row4_hv_b 0 1p
coverrun overrun 0 1p

* group selects on 1 pF at the logic level
cselt0 selt0 0 1p
cselt1 selt1 0 1p
cselb0 selb0 0 1p
cselb1 selb1 0 1p

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi

save v(vdd) v(vddd) v(int) v(overrun) v(pix_rst_hv) v(gate_on_hv) v(gate_hold_hv) v(det_preset_hv) v(col_rst_hv) v(clamp_hv) v(sample_hv) v(row0_hv) v(row1_hv) v(row2_hv) v(row3_hv) v(row4_hv) v(selt0) v(selt1) v(selb0) v(selb1)
echo "running two frames of sequencer_short"
tran 100n 520u
rusage time

let half = v(vdd)[0] / 2
let logic_half = v(vddd)[0] / 2
let clock = 100n

* first frame: reset, integration, readout
meas tran int_rise when v(int)=$&logic_half rise=1
meas tran gate_rise when v(gate_on_hv)=$&half rise=1
meas tran preset_fall when v(det_preset_hv)=$&half fall=1
meas tran reset_fall when v(pix_rst_hv)=$&half fall=1
meas tran gate_fall when v(gate_on_hv)=$&half fall=1
meas tran col_rst_fall when v(col_rst_hv)=$&half fall=1
meas tran clamp_fall when v(clamp_hv)=$&half fall=1
meas tran row0_rise when v(row0_hv)=$&half rise=1
meas tran sample_fall when v(sample_hv)=$&half fall=1
meas tran row0_fall when v(row0_hv)=$&half fall=1
meas tran col_rst_rise when v(col_rst_hv)=$&half rise=2
meas tran row1_rise when v(row1_hv)=$&half rise=1
meas tran row2_rise when v(row2_hv)=$&half rise=1
meas tran row3_rise when v(row3_hv)=$&half rise=1
meas tran row3_fall when v(row3_hv)=$&half fall=1
meas tran row4_rise when v(row4_hv)=$&half rise=1
meas tran row4_fall when v(row4_hv)=$&half fall=1
meas tran reset_rise when v(pix_rst_hv)=$&half rise=2

* preset back on early in the settle phase, after its rise under reset
meas tran preset_return when v(det_preset_hv)=$&half rise=2

* gate line hold: off in integration, on from the settle phase to the readout's end
meas tran hold_rise when v(gate_hold_hv)=$&half rise=1
meas tran hold_fall when v(gate_hold_hv)=$&half fall=1
meas tran hold_in_integration max v(gate_hold_hv) from=10u to=289u
meas tran hold_in_readout min v(gate_hold_hv) from=292u to=365u

* overrun: INT rises in the settle phase and in the rows
meas tran int_overrun_rise when v(int)=$&logic_half rise=2
meas tran overrun_rise when v(overrun)=$&logic_half rise=1
meas tran overrun_fall when v(overrun)=$&logic_half fall=1
meas tran overrun_rise_2 when v(overrun)=$&logic_half rise=2
meas tran overrun_fall_2 when v(overrun)=$&logic_half fall=2
meas tran settle_overrun_peak max v(overrun) from=291u to=339u
meas tran readout_overrun_peak max v(overrun) from=341u to=364u
meas tran gate_during_readout max v(gate_on_hv) from=291u to=365u

* second frame: INT falls inside the reset phase
meas tran gate_rise_2 when v(gate_on_hv)=$&half rise=2
meas tran preset_fall_2 when v(det_preset_hv)=$&half fall=2
meas tran reset_fall_2 when v(pix_rst_hv)=$&half fall=2
meas tran gate_fall_2 when v(gate_on_hv)=$&half fall=2
meas tran row0_rise_2 when v(row0_hv)=$&half rise=2
meas tran reset_rise_2 when v(pix_rst_hv)=$&half rise=3
meas tran hold_rise_2 when v(gate_hold_hv)=$&half rise=2
meas tran hold_in_integration_2 max v(gate_hold_hv) from=376u to=434u

* print edge times
echo "edge times in us:"
foreach edge int_rise gate_rise preset_fall reset_fall gate_fall col_rst_fall clamp_fall row0_rise sample_fall row0_fall col_rst_rise row1_rise row2_rise row3_rise row3_fall row4_rise row4_fall reset_rise preset_return hold_rise hold_fall int_overrun_rise overrun_rise overrun_fall overrun_rise_2 overrun_fall_2 gate_rise_2 preset_fall_2 gate_fall_2 reset_fall_2 row0_rise_2 reset_rise_2 hold_rise_2
  let value = $edge * 1e6
  echo "$edge = $&value"
end

* convert to clock counts
let int_to_gate = (gate_rise - int_rise) / clock
let preset_clocks = (preset_fall - gate_rise) / clock
let reset_clocks = (reset_fall - gate_rise) / clock
let col_rst_off_clock = (col_rst_fall - gate_fall) / clock
let clamp_off_clock = (clamp_fall - gate_fall) / clock
let select_on_clock = (row0_rise - gate_fall) / clock
let sample_off_clock = (sample_fall - gate_fall) / clock
let select_off_clock = (row0_fall - gate_fall) / clock
let col_rst_on_clock = (col_rst_rise - gate_fall) / clock
let row_clocks = (row1_rise - row0_rise) / clock
let row3_select_clock = (row3_rise - gate_fall) / clock
let row3_deselect_clock = (row3_fall - gate_fall) / clock
let row4_select_clock = (row4_rise - gate_fall) / clock
let row4_deselect_clock = (row4_fall - gate_fall) / clock
let readout_clocks = (reset_rise - gate_fall) / clock
let preset_return_clock = (preset_return - gate_fall) / clock
let hold_on_clock = (hold_rise - gate_fall) / clock
let hold_off_clock = (hold_fall - gate_fall) / clock
let overrun_clocks = (overrun_fall - overrun_rise) / clock
let overrun_clocks_2 = (overrun_fall_2 - overrun_rise_2) / clock
let zero_tint_preset = (preset_fall_2 - gate_rise_2) / clock
let zero_tint_gap = (reset_fall_2 - gate_fall_2) / clock
let zero_tint_select = (row0_rise_2 - gate_fall_2) / clock
let zero_tint_readout = (reset_rise_2 - gate_fall_2) / clock
let zero_tint_hold = (hold_rise_2 - gate_fall_2) / clock

* levels as shares of half the supply
* Start each at a failing value first. A let whose measurement is missing
* stops with an error and leaves the value in place.
let settle_overrun_seen = 0
let readout_overrun_seen = 0
let gate_during_overrun = 1e9
let hold_low = 1e9
let hold_low_2 = 1e9
let hold_high = 0
let settle_overrun_seen = settle_overrun_peak / logic_half
let readout_overrun_seen = readout_overrun_peak / logic_half
let gate_during_overrun = gate_during_readout / half
let hold_low = hold_in_integration / half
let hold_low_2 = hold_in_integration_2 / half
let hold_high = hold_in_readout / half

* compare with the expected counts
* Row 0 starts 500 clocks after the gate line turns off.
set counts = ( preset_clocks reset_clocks col_rst_off_clock clamp_off_clock select_on_clock sample_off_clock select_off_clock col_rst_on_clock row_clocks row3_select_clock row3_deselect_clock row4_select_clock row4_deselect_clock readout_clocks preset_return_clock hold_on_clock hold_off_clock overrun_clocks overrun_clocks_2 zero_tint_preset zero_tint_gap zero_tint_select zero_tint_readout zero_tint_hold )
set expected = ( 2000 2500 510 513 514 539 540 541 50 664 690 714 740 750 5 10 750 1 1 600 0 514 750 10 )
let failures = 0
echo "clock counts:"
* A count whose measurement is missing keeps the failing value.
foreach count $counts
  let value = -1e9
  let value = $count
  let error = abs(value - $expected[1])
  if error gt 0.1
    echo "$count = $&value, expected $expected[1]: FAILED"
    let failures = failures + 1
  else
    echo "$count = $&value"
  end
  shift expected
end

* check the overrun flag and the gate line
echo "int_to_gate_clocks = $&int_to_gate"
if settle_overrun_seen lt 1.6
  echo "overrun did not pulse in the settle phase: FAILED"
  let failures = failures + 1
end
if readout_overrun_seen lt 1.6
  echo "overrun did not pulse in the rows: FAILED"
  let failures = failures + 1
end
if gate_during_overrun gt 0.1
  echo "gate_on rose after the end of integration: FAILED"
  let failures = failures + 1
end

* check the gate line hold levels
echo "hold_low = $&hold_low, hold_low_2 = $&hold_low_2, hold_high = $&hold_high (of half the supply)"
if hold_low gt 0.1
  echo "gate_hold rose during the first integration: FAILED"
  let failures = failures + 1
end
if hold_low_2 gt 0.1
  echo "gate_hold rose during the second integration: FAILED"
  let failures = failures + 1
end
if hold_high lt 1.9
  echo "gate_hold fell during the readout: FAILED"
  let failures = failures + 1
end

* group selects in every row of both frames
* Group 0 closes 50 ns after clock 41 of its row and opens 50 ns before
* clock 45, and group 1 follows from 50 ns after clock 45 to 50 ns before
* clock 49, on both edges. Each select closes once a row.
echo "select edges in clocks after gate_on fell:"
set selects = ( selt0 selt1 selb0 selb1 )
set closings = ( 541.5 545.5 541.5 545.5 )
foreach select $selects
  let closing = $closings[1]
  let frame = 1
  while frame le 2
    let base = gate_fall
    if frame eq 2
      let base = gate_fall_2
    end
    let row = 0
    while row lt 5
      let edge = (frame - 1) * 5 + row + 1
      let rise_clock = -1e9
      let fall_clock = -1e9
      unlet rise_time fall_time
      meas tran rise_time when v($select)=$&logic_half rise=$&edge
      meas tran fall_time when v($select)=$&logic_half fall=$&edge
      let rise_clock = (rise_time - base) / clock
      let fall_clock = (fall_time - base) / clock
      let want_rise = closing + 50 * row
      let want_fall = want_rise + 3
      if abs(rise_clock - want_rise) gt 0.1 or abs(fall_clock - want_fall) gt 0.1
        echo "$select frame $&frame row $&row: $&rise_clock to $&fall_clock, expected $&want_rise to $&want_fall: FAILED"
        let failures = failures + 1
      else
        echo "$select frame $&frame row $&row: $&rise_clock to $&fall_clock"
      end
      let row = row + 1
    end
    let frame = frame + 1
  end

  * no eleventh closing
  let extra = 0
  unlet extra_time
  meas tran extra_time when v($select)=$&logic_half rise=11
  let extra = extra_time
  if extra ne 0
    echo "$select closed more than ten times: FAILED"
    let failures = failures + 1
  end
  shift closings
end

* never two groups of one edge together, and none in integration
let top_both = (v(selt0) + v(selt1) - abs(v(selt0) - v(selt1))) / 2
let bottom_both = (v(selb0) + v(selb1) - abs(v(selb0) - v(selb1))) / 2
let top_overlap = vecmax(top_both) / logic_half
let bottom_overlap = vecmax(bottom_both) / logic_half
echo "top_overlap = $&top_overlap, bottom_overlap = $&bottom_overlap (of half the logic supply)"
if top_overlap gt 0.1 or bottom_overlap gt 0.1
  echo "two groups of one edge selected together: FAILED"
  let failures = failures + 1
end
let select_in_integration = 1e9
let select_sum = v(selt0) + v(selt1) + v(selb0) + v(selb1)
meas tran select_peak max select_sum from=10u to=289u
let select_in_integration = select_peak / logic_half
if select_in_integration gt 0.1
  echo "a group selected during integration: FAILED"
  let failures = failures + 1
end
echo "failures = $&failures"
.endc

.end
