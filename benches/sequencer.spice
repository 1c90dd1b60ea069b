* sequencer in d_cosim

* The readout top (sequencer and both scan chains) runs in Icarus, which
* lists a bus MSB first, so row_sel[4] and select_top[1] come first in the
* output vector. Every build reads five rows and two groups a row. The
* chains' clock, token and enable stay on digital nodes.
* VDDD is not used inside. Logic levels come from the parameter vddd, which
* follows the corner.

.subckt sequencer INT RST_N PIX_RST GATE_ON GATE_HOLD DET_PRESET COL_RST CLAMP SAMPLE ROW0 ROW1 ROW2 ROW3 ROW4 OVERRUN SELT0 SELT1 SELB0 SELB1 VDDD VSS
.model seq_logic d_cosim delay=10n simulation="ivlng" sim_args=["$ROOT/build/rtl/comread_seq.vvp"]
alogic [logic_clock logic_rst_n logic_int]
+ [logic_pix_rst logic_gate_on logic_gate_hold logic_det_preset logic_col_rst logic_clamp
+ logic_sample logic_row4 logic_row3 logic_row2 logic_row1 logic_row0 logic_overrun
+ logic_scan_clock logic_scan_token logic_scan_enable logic_selt1 logic_selt0 logic_selb1 logic_selb0] seq_logic
xbridges INT RST_N PIX_RST GATE_ON GATE_HOLD DET_PRESET COL_RST CLAMP SAMPLE ROW0 ROW1 ROW2 ROW3 ROW4 OVERRUN SELT0 SELT1 SELB0 SELB1 VSS
+ logic_clock logic_rst_n logic_int
+ logic_pix_rst logic_gate_on logic_gate_hold logic_det_preset logic_col_rst logic_clamp
+ logic_sample logic_row0 logic_row1 logic_row2 logic_row3 logic_row4 logic_overrun
+ logic_selt0 logic_selt1 logic_selb0 logic_selb1 sequencer_bridges
.ends sequencer

.subckt sequencer_short INT RST_N PIX_RST GATE_ON GATE_HOLD DET_PRESET COL_RST CLAMP SAMPLE ROW0 ROW1 ROW2 ROW3 ROW4 OVERRUN SELT0 SELT1 SELB0 SELB1 VDDD VSS
.model seq_logic d_cosim delay=10n simulation="ivlng" sim_args=["$ROOT/build/rtl/comread_seq_short.vvp"]
alogic [logic_clock logic_rst_n logic_int]
+ [logic_pix_rst logic_gate_on logic_gate_hold logic_det_preset logic_col_rst logic_clamp
+ logic_sample logic_row4 logic_row3 logic_row2 logic_row1 logic_row0 logic_overrun
+ logic_scan_clock logic_scan_token logic_scan_enable logic_selt1 logic_selt0 logic_selb1 logic_selb0] seq_logic
xbridges INT RST_N PIX_RST GATE_ON GATE_HOLD DET_PRESET COL_RST CLAMP SAMPLE ROW0 ROW1 ROW2 ROW3 ROW4 OVERRUN SELT0 SELT1 SELB0 SELB1 VSS
+ logic_clock logic_rst_n logic_int
+ logic_pix_rst logic_gate_on logic_gate_hold logic_det_preset logic_col_rst logic_clamp
+ logic_sample logic_row0 logic_row1 logic_row2 logic_row3 logic_row4 logic_overrun
+ logic_selt0 logic_selt1 logic_selb0 logic_selb1 sequencer_bridges
.ends sequencer_short

* shortest reset, preset and settle phases, for the multiplexer bench
.subckt sequencer_mux INT RST_N PIX_RST GATE_ON GATE_HOLD DET_PRESET COL_RST CLAMP SAMPLE ROW0 ROW1 ROW2 ROW3 ROW4 OVERRUN SELT0 SELT1 SELB0 SELB1 VDDD VSS
.model seq_logic d_cosim delay=10n simulation="ivlng" sim_args=["$ROOT/build/rtl/comread_seq_mux.vvp"]
alogic [logic_clock logic_rst_n logic_int]
+ [logic_pix_rst logic_gate_on logic_gate_hold logic_det_preset logic_col_rst logic_clamp
+ logic_sample logic_row4 logic_row3 logic_row2 logic_row1 logic_row0 logic_overrun
+ logic_scan_clock logic_scan_token logic_scan_enable logic_selt1 logic_selt0 logic_selb1 logic_selb0] seq_logic
xbridges INT RST_N PIX_RST GATE_ON GATE_HOLD DET_PRESET COL_RST CLAMP SAMPLE ROW0 ROW1 ROW2 ROW3 ROW4 OVERRUN SELT0 SELT1 SELB0 SELB1 VSS
+ logic_clock logic_rst_n logic_int
+ logic_pix_rst logic_gate_on logic_gate_hold logic_det_preset logic_col_rst logic_clamp
+ logic_sample logic_row0 logic_row1 logic_row2 logic_row3 logic_row4 logic_overrun
+ logic_selt0 logic_selt1 logic_selb0 logic_selb1 sequencer_bridges
.ends sequencer_mux

.subckt sequencer_bridges INT RST_N PIX_RST GATE_ON GATE_HOLD DET_PRESET COL_RST CLAMP SAMPLE ROW0 ROW1 ROW2 ROW3 ROW4 OVERRUN SELT0 SELT1 SELB0 SELB1 VSS
+ logic_clock logic_rst_n logic_int
+ logic_pix_rst logic_gate_on logic_gate_hold logic_det_preset logic_col_rst logic_clamp
+ logic_sample logic_row0 logic_row1 logic_row2 logic_row3 logic_row4 logic_overrun
+ logic_selt0 logic_selt1 logic_selb0 logic_selb1

* 10 MHz clock
aclock 0 logic_clock clock_10meg
.model clock_10meg d_osc cntl_array=[-1 1] freq_array=[10meg 10meg] duty_cycle=0.5

* input thresholds
* Icarus misses a reset that is already low at time zero, and d_cosim starts
* every output at zero. The sequencer still resets at its first rising clock
* edge, but the chains' clock does not run in reset, and they would stay
* unknown and put mid-rail selects on the first row. The logic therefore
* sees RST_N high for its first 20 ns, so a reset held from power-up reaches
* it as a falling edge.
vstartup startup VSS pwl(0 {vddd} 20n {vddd} 21n 0)
brst_n rst_n_seen VSS v=max(v(RST_N, VSS), v(startup, VSS))
ainputs [%vd(rst_n_seen VSS) %vd(INT VSS)] [logic_rst_n logic_int] input_bridge
.model input_bridge adc_bridge in_low={vddd/2} in_high={vddd/2}

* output drivers
aoutputs [logic_pix_rst logic_gate_on logic_gate_hold logic_det_preset logic_col_rst logic_clamp
+ logic_sample logic_row0 logic_row1 logic_row2 logic_row3 logic_row4 logic_overrun
+ logic_selt0 logic_selt1 logic_selb0 logic_selb1]
+ [%vd(drive_pix_rst VSS) %vd(drive_gate_on VSS) %vd(drive_gate_hold VSS) %vd(drive_det_preset VSS)
+ %vd(drive_col_rst VSS) %vd(drive_clamp VSS) %vd(drive_sample VSS) %vd(drive_row0 VSS)
+ %vd(drive_row1 VSS) %vd(drive_row2 VSS) %vd(drive_row3 VSS) %vd(drive_row4 VSS)
+ %vd(drive_overrun VSS) %vd(drive_selt0 VSS) %vd(drive_selt1 VSS) %vd(drive_selb0 VSS)
+ %vd(drive_selb1 VSS)] output_bridge
* Outputs follow the clock by 10 ns and ramp in 2 ns. With a 1 ns delay,
* or 1 ns edges, ngspice stopped with 'timestep too small' at some output
* events once level shifters were loaded (PSP devices on the port).
.model output_bridge dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=2n t_fall=2n

* driver source resistance
rpix_rst drive_pix_rst PIX_RST 1k
rgate_on drive_gate_on GATE_ON 1k
rgate_hold drive_gate_hold GATE_HOLD 1k
rdet_preset drive_det_preset DET_PRESET 1k
rcol_rst drive_col_rst COL_RST 1k
rclamp drive_clamp CLAMP 1k
rsample drive_sample SAMPLE 1k
rrow0 drive_row0 ROW0 1k
rrow1 drive_row1 ROW1 1k
rrow2 drive_row2 ROW2 1k
rrow3 drive_row3 ROW3 1k
rrow4 drive_row4 ROW4 1k
roverrun drive_overrun OVERRUN 1k
rselt0 drive_selt0 SELT0 1k
rselt1 drive_selt1 SELT1 1k
rselb0 drive_selb0 SELB0 1k
rselb1 drive_selb1 SELB1 1k

.ends sequencer_bridges
