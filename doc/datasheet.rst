comread readout column
======================

comread is one column of a snapshot infrared readout in IHP SG13G2, built on
the 3.3 V sg13_hv MOS. Each pixel integrates its detector current by direct
injection onto a 0.5 pF integration capacitor. During readout the column
charge amplifier moves that charge onto its feedback capacitor, correlated
double sampling removes the amplifier's reset level, and a rail-to-rail
buffer drives the column output into 5 pF. A SystemVerilog sequencer runs
the frame from the clock and the INT pin.

The detector bias is set by a replica of the injection transistor. The gate
line of every injection PMOS is driven from a diode-connected copy of it
whose source sits at VDETREF, so each detector is biased at VDETREF for
the replica's current per unit, over process, supply and temperature and
with no trim. A preset switch in every pixel returns the detector node to
VDETREF at the start of each frame.

Signal path
-----------

::

   DETCOM --detector-- DET --MDI (common gate)--> integration node (Cint 0.5 pF)
                        |        ^                      |        |
             Cinj 0.25 pF|     gate line             MRST to   MSEL
                        |     (dibias)                VRST      |
                      VTEST                                     v
        column bus (2 pF) --> colamp (Ca 0.5 pF) --> CDS (Cc, Cs 1 pF) --> outbuf --> OUT

The transfer leaves the amplifier output at 2 VCON - Vint, because Ca
equals Cint. The clamp stores the amplifier's level just after its reset,
which removes its offset and reset noise, so the output is

   OUT = VCLAMP + Gcds (VCON - Vint)

with a CDS gain Gcds = Cc/(Cc + Cs + Cp) of about 0.5. An empty pixel
(Vint = VRST) reads about 2.1 V. More light gives a
lower output. The full-scale signal is 1.95 V at the integration node
(0.65 nA for 1.5 ms on 0.5 pF), about 0.98 V at OUT.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Kind
     - Typical
     - Use
   * - VDD, VSS
     - supply
     - 3.3 V (3.0 to 3.6 V), 0 V
     - analog supply and ground
   * - VDDD
     - supply
     - 1.2 V (1.08 to 1.32 V)
     - logic supply of the sequencer and the level shifters' inputs
   * - DET
     - analog
     - 2.60 V
     - detector anode, one a pixel; the detector common is DETCOM = VDETREF + 20 mV
   * - VDETREF
     - reference
     - 2.60 V
     - detector bias and preset level
   * - VRST
     - reference
     - 0.20 V
     - integration node reset level
   * - VCON
     - reference
     - 1.40 V
     - column amplifier reference
   * - VCLAMP
     - reference
     - 1.50 V
     - CDS clamp level
   * - VTEST
     - analog
     - 0 V, ramp in test mode
     - test injection input
   * - IBDI
     - bias
     - 100 nA out of the pin
     - replica current, 0.4 nA per pixel-sized unit
   * - IBCOL, IBBUF
     - bias
     - 2 uA into each pin
     - column amplifier and buffer bias
   * - CLK, RST_N, INT, TEST
     - logic (VDDD)
     - 10 MHz clock
     - clock, asynchronous reset, integration window, test mode
   * - OUT
     - analog
     - 1.0 to 2.1 V
     - column output, up to 5 pF

Frame timing
------------

A rising INT starts a frame. For RESET_CYCLES clocks (5000, 500 us) MRST
holds every integration node at VRST while the gate line is on, and the
detector preset is closed for the first PRESET_CYCLES (2000) of them. MRST
then opens and integration runs until INT falls, so Tint is the INT high time
less the reset phase. The falling INT turns the gate line off and starts the
readout, one row every 50 clocks.

The gate line carries the gates of every injection transistor in the column
and their wiring, and only the replica's IBDI current pulls it down from its
off level when the reset phase starts. For 512 rows it comes within 1 mV of
its level 106 to 117 us after the switch closes (``make gateline``,
schematic bias block with the extracted pixel's wiring per row, four
corners). Keep PRESET_CYCLES at least that long, and keep 300 us from the
preset's release to the end of the reset phase, which the detector node
needs to settle at 0.2 nA. Between frames the line sits at VDETREF, which
holds every injection transistor off.

.. list-table:: Events within one row, in clocks from the row start
   :header-rows: 1

   * - Clock
     - Event
   * - 0
     - amplifier reset, clamp and sample closed
   * - 10
     - amplifier reset opens
   * - 13
     - clamp opens
   * - 14
     - row select on
   * - 39
     - sample opens, 2.5 us after select
   * - 40
     - row select off
   * - 41
     - amplifier reset closes
   * - 41 to 49
     - output valid

The sequencer reacts to an INT edge about three clocks late, because INT
passes a two-stage synchroniser. A falling INT inside the reset phase gives a
frame with Tint = 0. A rising INT during readout is ignored, keeps the gate
line off and pulses ``overrun`` for one clock.

RST_N is asynchronous. While it is low every output holds its reset value
(pixels in reset, gate line off, amplifier reset, clamp and sample closed, no
row selected). Hold it low for at least 2 us at power-up. The synchroniser
resets as if INT were high, so a frame starts only on an INT rise seen after
RST_N is released: releasing RST_N while INT is high starts nothing, and the
next frame needs INT low, then high. PRESET_CYCLES must not exceed
RESET_CYCLES, and ROW_CYCLES must be at least 42; elaboration stops with an
error otherwise.

Test mode
---------

With TEST high the VTEST pin drives the Cinj line of the column. Ramp VTEST
linearly through the reset phase and the integration, so that each pixel
receives a constant test current Cinj dV/dt, and return it between frames.
The preset restores every detector node at the next frame. The expected
output step is Gcds (Cinj/Ca) dV, with dV the ramp's change over Tint and a
nominal Cinj/Ca of 0.5. Take the zero reference from a Tint = 0 frame of the
same pixels (INT falling inside the reset phase) with VTEST held still,
because a full-length frame without the ramp counts the detector node's
settling charge as signal.

Sequencer
---------

``rtl/comread_seq.sv`` is synthesisable SystemVerilog with four parameters.
The chip's column has 512 rows. The benches run 4 rows, and the short build
of ``make rtl`` (reset 1500, preset 500 clocks) serves the settling bench
and the co-simulation smoke test.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Rule
   * - RESET_CYCLES
     - 5000
     - at least 1
   * - PRESET_CYCLES
     - 2000
     - 1 to RESET_CYCLES, and long enough for the gate line (see above)
   * - ROWS
     - 4 (512 on the chip)
     - at least 1
   * - ROW_CYCLES
     - 50
     - at least 42

The testbench ``benches/sequencer_tb.sv`` runs the sequencer inside the
column model with the design values and counts failed checks: the reset and
preset lengths in clocks, Tint against the INT window, the order and
spacing of every row event, one row selected at a time and in order, Tint =
0 on an INT fall in the reset phase, an INT rise during readout, RST_N in
mid-frame and released with INT high, and every row's output against the
model's equations. It runs at 4 rows, at a short reset (200 and 100 or 200
clocks) and for one frame at 512 rows. The ``sequencer`` bench
(``scripts/sequencer.tcl``) also checks that elaboration refuses four bad
parameter sets with their own message, that Yosys elaborates the RTL with
both its native and its slang front end, and runs the reset test
``benches/sequencer_reset.sv`` in Icarus, which counts every output bit
that is X or Z after RST_N, asserted from time zero or between clock edges.

``flow/flow.tcl`` takes the 512-row sequencer through the PDK's stock
OpenROAD flow (OpenROAD-flow-scripts, platform ihp-sg13g2, slang front end)
to a routed block at 10 MHz, with the slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) Liberty corners and a 5 % derate.

.. list-table:: Sequencer results (``signoff run``, 2026-12-21)
   :header-rows: 1

   * - Figure
     - Limit
     - Result
   * - Failed checks of the testbench
     - 0
     - 0
   * - Outputs unknown after reset (Icarus)
     - 0
     - 0
   * - Routing and antenna violations
     - 0
     - 0
   * - Worst setup slack, slow and fast, 5 % derate (ns)
     - 0
     - 75.84
   * - Worst hold slack, slow and fast, 5 % derate (ns)
     - 0
     - 0.118
   * - Standard-cell area (um2)
     -
     - 49452
   * - Core area (um2)
     -
     - 135870

Detector requirements
---------------------

The injection transistor works in weak inversion, so the detector bias moves
by n UT ln(I2/I1) over the signal range, about 30 mV from 0.2 to 0.65 nA.
The current in the detector's own shunt resistance Rd, and the charge on its
capacitance Cd, move with it and count as signal error. The signal error of
the whole column was swept against Rd and Cd with the rest of the bench
detector unchanged (``make detector``, extracted pixel and amplifier, the
error taken against the detector current at the nominal 20 mV bias).

.. list-table:: Signal error, %FS (limits 2 at tt, 3 at every corner)
   :header-rows: 1

   * - Detector
     - tt
     - fast_hot
   * - Rd 10 GOhm, Cd 0.3 pF (the bench detector)
     - 1.24
     - 1.84
   * - Rd 3 GOhm
     - 1.77
     - 2.53
   * - Rd 2 GOhm
     - 2.14
     - 3.03
   * - Rd 1 GOhm
     - 3.29
     - 4.51
   * - Rd 300 MOhm
     - 8.85
     - 11.59
   * - Cd 1 pF
     - 1.26
     - 1.89
   * - Cd 2 pF
     - 1.47
     - 2.29
   * - Cd 3 pF
     - 2.22
     - 3.16
   * - Cd 10 pF
     - 9.66
     - 13.41

The function limits hold for a detector with Rd of at least 3 GOhm and Cd
of at most 2 pF, each with the other at the bench value. A larger Cd
slows the detector node's settling after the preset (about C n UT/I, so
0.2 nA on 3 pF needs more than the 300 us the reset phase leaves).

During readout the gate line sits at VDETREF, and each detector node floats
up until its own forward current carries the photocurrent. The bench
detector stops about 0.25 V above VDETREF at full scale, where MDI passes
under 2 pA at the worst corner (see the next section). A detector whose
forward voltage at the highest photocurrent is much above that lets MDI
pass signal into its pixel after integration.

Performance
-----------

The figures below were printed by ``signoff run`` on
``signoff/comread.toml``, ``signoff/pixel.toml`` and ``signoff/colamp.toml``
(the run that ``make test`` makes) on 2026-12-21, at the four corners (tt
3.3 V 27 C; slow_cold ss 3.0 V -40 C; slow_hot ss 3.0 V 85 C; fast_hot ff
3.6 V 85 C, with capacitors and resistors at their matching corners). The
pixel and the column amplifier are their extracted layouts in every bench.
The bias block, the CDS, the buffer and the level shifters are schematics
with estimated wire loads and junction areas.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
     - Netlist
   * - Signal error against I Tint/Cint, whole column (%FS)
     - 2 at tt, 3
     - 1.24
     - 0.79
     - 0.92
     - 1.85
     - extracted pixel and amplifier
   * - Power per column, VDD, bias inputs and references (uW)
     - 250 at tt
     - 182
     -
     -
     -
     - extracted pixel and amplifier
   * - Test-mode readback error, untrimmed, whole column (%)
     - 3
     - 1.71
     - 1.62
     - 1.57
     - 1.76
     - extracted pixel and amplifier
   * - Test-mode readback error of the pixel alone (%)
     - 3
     - 1.80
     - 1.62
     - 1.58
     - 1.88
     - extracted pixel
   * - Read noise at the output at 85 C, estimate from .noise plus CDS kTC (uV rms)
     - 400
     - 276
     - 263
     - 263
     - 292
     - extracted pixel and amplifier
   * - Pixel reset kTC at the output at 85 C, reported apart (uV rms)
     -
     - 49.7
     - 47.4
     - 47.4
     - 52.4
     - extracted pixel and amplifier
   * - Detector bias spread, sigma of 30 mismatch samples (mV)
     - 5
     - 1.23
     - 1.20
     - 1.17
     - 1.25
     - extracted pixel, schematic bias block, mismatch
   * - Column amplifier phase margin, reset, 2 pF bus (degrees)
     - 60
     - 67.5
     - 67.0
     - 69.6
     - 66.8
     - extracted amplifier
   * - Column amplifier phase margin, transfer, 2 pF bus (degrees)
     - 60
     - 80.5
     - 81.1
     - 82.8
     - 79.6
     - extracted amplifier
   * - Buffer phase margin at unity gain, 5 pF, lowest over 1.00 to 2.09 V (degrees)
     - 60
     - 79.1
     - 89.3
     - 80.1
     - 69.5
     - schematic
   * - Settling to 0.1 % of full scale after row select (us)
     - 2
     - 0.57
     - 0.58
     - 0.61
     - 0.55
     - extracted pixel and amplifier
   * - Model against the transistor frame, largest output difference (%FS)
     - 2
     - 0.007
     - 0.004
     - 0.012
     - 0.028
     - model and extracted transistors
   * - INL of the model, 0.60 to 1.95 V, stretch row (%FS)
     - 0.5
     - 0.047
     - 0.041
     - 0.071
     - 0.048
     - model

The read noise rows run every corner at 85 C, so slow_cold and slow_hot give
the same figure there. Power is a row of the typical corner only.

The pixel's own readback and the amplifier's reset-loop margin are also
judged on each block alone (``signoff/pixel.toml`` and
``signoff/colamp.toml``), with the same result to 0.1 degree for the margin.
At full scale the amplifier output comes within 0.34 V of ground and MDI
keeps 0.26 V from source to drain at fast_hot, and the zero-charge pixel's
integration node moves by at most 0.70 mV over Tint. The crossings of
process, supply, temperature and passives are in ``doc/corners.rst``, and
every row holds there too.

.. figure:: plots/frame_readout.png

   Readout of four pixels at tt (extracted pixel and amplifier): P0 with no
   detector is the zero-charge reference, P1 to P3 carry 0.2, 0.425 and
   0.65 nA. The amplifier output steps by 2 VCON - Vint on each row select
   and OUT follows at half that step.

.. figure:: plots/colamp_loop.png

   Loop gain of the column amplifier with the 2 pF bus and the CDS load,
   in reset and in transfer (extracted amplifier, tt).

.. figure:: plots/buffer_loop.png

   Loop gain of the output buffer at unity gain with 5 pF at three input
   levels (schematic, tt).

The plots are generated by ``make plots`` (``scripts/plots.tcl``) from the
typical-corner runs of ``frame``, ``colamp_pm``, ``buffer_pm`` and
``model``, and the layout pictures by KLayout in batch
(``scripts/layout_png.py``, a KLayout macro, because KLayout runs Python or
Ruby) from the built GDS. ``make noise-spectrum`` draws the noise density
(``scripts/noise_plot.tcl``).

Noise
-----

The read noise is an estimate from ngspice's .noise of the transfer phase,
held still with the pixel selected, plus the computed kTC of the CDS clamp
and sample, because ngspice has no periodic noise analysis and its devices
are silent in a transient. The continuous noise at OUT is counted twice, once
for each CDS sample. That overstates the buffer's share, which follows the
hold capacitor and reaches a sample of OUT once, so the figures err high. ``make noise-spectrum`` records the parts
(``benches/noise_spectrum.sp``, 2026-12-21, extracted pixel and amplifier,
schematic CDS and buffer, at 85 C).

.. list-table:: Read noise at OUT, uV rms, 85 C (estimates from .noise)
   :header-rows: 1

   * - Part
     - tt
     - fast_hot
   * - Column amplifier with the selected pixel and references, through the CDS and buffer
     - 223.4
     - 239.5
   * - Output buffer alone, unity gain, 5 pF
     - 136.2
     - 138.7
   * - CDS clamp and sample kTC (computed)
     - 86.1
     - 90.8
   * - Sum of the parts (root sum of squares)
     - 275.5
     - 291.3
   * - Read noise of the ``noise`` bench
     - 275.8
     - 291.6
   * - Pixel reset kTC, reported apart
     - 49.7
     - 52.4

The amplifier's share in the performance table above (259 and 271 uV) is its
noise at its own output times half the CDS gain and the two samples, with
no roll-off of the CDS and buffer above about 5 MHz, so it is 13 to 16 %
above the filtered share here.

.. figure:: plots/noise_density.png

   Output noise density at 85 C, tt and fast_hot: OUT, the column
   amplifier's share at OUT, and the buffer alone (estimate from .noise;
   extracted pixel and amplifier, schematic CDS and buffer).

Power by block
--------------

``make power`` runs ``benches/power.sp``, the column with each block on a
supply of its own, through one frame of the short sequencer build at tt
(2026-12-21, extracted pixel and amplifier, the rest schematics). Weighted
to the phases of a full frame the sum is 182.0 uW, the figure of the
``frame`` bench.

.. list-table:: Power at tt, average over a short frame
   :header-rows: 1

   * - Block
     - uW
   * - Output buffer, with IBBUF
     - 115.9
   * - Column amplifier, with IBCOL
     - 64.9
   * - VDETREF (gate-line replica and the array's injection transistors)
     - 1.92
   * - Level shifters
     - 0.23
   * - Pixels (VDD, wells only)
     - 0.03
   * - CDS, VCON, VCLAMP, row drivers
     - under 0.04 each
   * - VRST (sinks current)
     - -0.13
   * - Sum
     - 182.9

Column model
------------

The real-number model in ``model/`` describes each block by its transfer
equation, and ``model/comread_column.sv`` joins the blocks with the
sequencer, so that a frame runs in Icarus from the same CLK, RST_N and INT
as the chip. The blocks are

.. list-table::
   :header-rows: 1

   * - Block
     - Equation
   * - pixel (``comread_pixel``)
     - V = VRST' + eta(I) I Tint / Cint + dV_off(I)
   * - column amplifier (``comread_colamp``)
     - Vo = Vo,rst - (Cint/Ca) (V - VCON) / (1 + 1/(A beta)) + V_sel
   * - CDS (``comread_cds``)
     - Vh = VCLAMP + Gcds (Vo - Vo,rst) + V_inj
   * - buffer (``comread_outbuf``)
     - OUT = Gbuf Vh + V_os

VRST' is the integration node just after the reset opens, eta(I) the share
of the detector current at its nominal 20 mV bias that reaches Cint
(quadratic in ln I through three currents), dV_off(I) the step as the gate
line turns off (a pixel without current has its own), V_sel the output step
of the row select alone and V_inj the CDS switches' injection at zero
signal. The model leaves out test mode, leakage during readout and noise.

The ``model`` bench (``scripts/model.tcl``) takes every parameter from
block simulations at the corner, with the extracted pixel and amplifier:

* ``benches/model_pixel.sp``: three lit pixels and one without a detector
  through a whole frame's reset and 1.5 ms integration, with the bias block
  and the array on the gate line. It gives VRST', eta, dV_off and the
  detector bias.
* ``benches/model_cint.sp``: Cint, from the AC current into the integration
  node through the closed reset switch.
* ``benches/model_chain.sp``: four pixels preset across the span and read
  through the amplifier, CDS and buffer at the sequencer's row timing. Line
  fits at each block's own nodes give the amplifier's gain and V_sel, Gcds
  and V_inj, and Gbuf and V_os.
* ``benches/colamp_pm.sp``: the transfer loop gain A beta at 100 Hz. Ca is
  then Cint / (Gt (1 + 1/(A beta))), with Gt the amplifier's gain from the
  chain bench.

The bench writes these into the package ``comread_parameters`` for the
corner, runs the transistor frame (``benches/frame.sp``) and the model on the
same pixel currents and INT window, and prints their largest output
difference. It then runs the model at 56 pixel currents spanning 0.60 to
1.95 V of integrated signal, for the INL against the best straight line.
``model/nominal_parameters.sv`` holds the design values, which the
sequencer's testbench uses.

.. list-table:: Model parameters from the block simulations (``signoff run``, 2026-12-21, extracted pixel and amplifier)
   :header-rows: 1

   * - Parameter
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - VRST' (V)
     - 0.1956
     - 0.1967
     - 0.1965
     - 0.1943
   * - Cint (pF)
     - 0.5081
     - 0.5565
     - 0.5568
     - 0.4596
   * - eta at 0.21 nA
     - 1.0138
     - 1.0112
     - 1.0160
     - 1.0176
   * - eta at 0.44 nA
     - 1.0046
     - 1.0040
     - 1.0042
     - 1.0058
   * - eta at 0.66 nA
     - 1.0029
     - 1.0028
     - 1.0021
     - 1.0036
   * - dV_off without current (mV)
     - 0.33
     - 0.31
     - 0.25
     - 0.37
   * - dV_off at 0.66 nA (mV)
     - 1.13
     - 1.03
     - 0.98
     - 1.26
   * - detector bias at 0.21 nA (mV)
     - 37.4
     - 33.8
     - 40.5
     - 40.6
   * - detector bias at 0.66 nA (mV)
     - 5.5
     - 8.4
     - 3.0
     - 2.8
   * - Ca (pF)
     - 0.5017
     - 0.5501
     - 0.5504
     - 0.4533
   * - A beta, transfer, 100 Hz
     - 1812
     - 1943
     - 1845
     - 1658
   * - V_sel (mV)
     - -7.37
     - -5.13
     - -5.17
     - -10.19
   * - Gcds
     - 0.4943
     - 0.4945
     - 0.4945
     - 0.4940
   * - V_inj (mV)
     - -0.28
     - -0.08
     - -0.00
     - -0.54
   * - Gbuf
     - 1.00000
     - 1.00000
     - 1.00000
     - 1.00000
   * - V_os (mV)
     - -0.040
     - -0.019
     - -0.062
     - -0.079

.. list-table:: Model against transistors, %FS of the 0.975 V output signal (``signoff run``, 2026-12-21)
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - Agreement, largest output difference over four pixels
     - 2 %FS
     - 0.007
     - 0.004
     - 0.012
     - 0.028
   * - INL of the model, 0.60 to 1.95 V, 56 points (stretch row)
     - 0.5 %FS
     - 0.047
     - 0.041
     - 0.071
     - 0.048

Gain error, offset and INL
--------------------------

The chain's gain error and offset are taken from a straight line through
the output against the ideal integrated signal I Tint/Cint, with Cint at the
corner's nominal value. The offset is referred to the integration node and
taken against the zero-charge pixel P0, and the INL is the largest
deviation from that line in % of the 1.95 V full scale. The transistor
figures come from the three lit pixels of the model bench's frame, the model
figures from its 56 points over the span.

.. list-table:: Transfer figures (``model`` bench in ``signoff run``, 2026-12-21; the transistor frame has the extracted pixel and amplifier)
   :header-rows: 1

   * - Figure
     - Source
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - Gain error (%)
     - transistors
     - -1.73
     - -1.25
     - -1.62
     - -2.26
   * - Gain error (%)
     - model
     - -1.76
     - -1.22
     - -1.57
     - -2.38
   * - Offset at the integration node (mV)
     - transistors
     - 9.7
     - 6.8
     - 10.9
     - 13.2
   * - Offset at the integration node (mV)
     - model
     - 9.7
     - 6.2
     - 10.2
     - 14.8
   * - INL (%FS)
     - transistors, three points
     - 0.043
     - 0.031
     - 0.052
     - 0.060
   * - INL (%FS)
     - model, 56 points
     - 0.047
     - 0.041
     - 0.071
     - 0.048

The gain is 1.7 % low at tt (1.2 to 2.4 % over the corners) because the
CDS gain is 0.494 and not 0.5 (Cp on the coupling node) and because the
extracted Cint of 0.508 pF is above its nominal 0.5 pF, which the amplifier
partly returns (Cint/Ca of 1.013). The offset is charge that the lit pixels
collect and P0 does not. An efficiency above 1 means that a pixel integrates
more than the detector current at its nominal bias, 2.9 pA more at 0.21 nA
and 1.9 pA more at 0.66 nA at tt, and over 1.5 ms a nearly constant excess
reads as an offset. Part of it is Rd's current at the real detector bias,
which is 37 mV at 0.21 nA and 5 mV at 0.66 nA rather than 20 mV (the
replica sets the bias for 0.4 nA). The gate line's turn-off step differs
between lit and dark pixels by under 1 mV.

.. figure:: plots/transfer.png

   Output against the ideal integrated signal at tt: the model over the span
   and the transistor frame's four pixels (extracted pixel and amplifier).

Readout of a whole column
-------------------------

A 512-row column holds its last row's integration node for 2.56 ms after the
gate line turns off. Leakage into the node then differs from row to row, and
no reference pixel removes it. ``make droop`` runs ``benches/droop.sp``, a
full-scale and a dark pixel of the extracted layout with the bias block and
the array load, and prints the change of each integration node over that
hold, and their difference in %FS.

.. list-table:: Integration-node change over a 2.56 ms readout
   :header-rows: 1

   * - Corner
     - Full-scale pixel, mV
     - Dark pixel, mV
     - Difference, %FS
   * - tt
     - 0.52
     - 0.03
     - 0.03
   * - slow_hot
     - 1.57
     - 0.53
     - 0.05
   * - fast_hot
     - 0.83
     - 2.53
     - 0.09
   * - ff, 3.0 V, 85 C (x_fast_hot_3v0)
     - 9.59
     - 2.05
     - 0.39

The dark pixel collects MDI's drain junction and gate-induced drain leakage.
The full-scale pixel's detector node floats up to the detector's forward
voltage while the line sits at VDETREF, and MDI passes a little of it at the
lowest supply, where its threshold is lowest. The last row's signal error can
grow by these figures over the frame bench's.

Drawn cells
-----------

The pixel and the column amplifier are drawn from the PDK's device
generators by ``layout/pixel.tcl`` and ``layout/colamp.tcl`` (``make
layout``). Both pass the PDK's DRC deck and match their schematics in LVS,
and every column bench simulates their extracted netlists (capacitance
only). The other blocks are schematics with estimated wire loads and
junction areas.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Arrangement
   * - pixel
     - 30 x 30 um, tiles the array
     - Cint and Cinj as a 2 x 3 array of one 8.4 x 9.64 um MIM unit over the
       transistors, Cinj in the middle column. MDI (0.5/12 um) lies along the
       row under the VG line, with MRST and MSEL mirrored about it. Every
       shared line runs edge to edge.
   * - colamp
     - 60 x 208.6 um
     - The column pitch is 30 um, and the column circuits alternate above and
       below the array, so each has 60 um. Ca is four units of the pixel's
       MIM unit inside a ring of twelve dummies tied to VSS. XM1/XM2 are
       interdigitated, XMN3/XMN4 and XMP7/XMP8 are in common centroid, and
       the input pair sits directly above the NMOS cascodes and folding
       sinks to keep the folding nodes short.

.. figure:: plots/pixel_layout.png

   The pixel (30 x 30 um), from build/layout/pixel.gds.

.. figure:: plots/colamp_layout.png

   The column amplifier (60 x 208.6 um), with Ca and its dummy ring at the
   top, from build/layout/colamp.gds.

Known limits
------------

The buffer's class-A output slews at about 2.6 V/us on a rising step and
overshoots by about 0.2 V before it settles (visible on the first row of the
readout plot). Settling still holds with more than 1.3 us to spare.

The column amplifier needs 60 um of width, so a column of 30 um pitch places
its column circuits alternately above and below the array.

Only the pixel and the column amplifier are drawn. The bias block, the CDS,
the buffer and the level shifters are schematics with estimated wire loads.

The model covers the normal frame. It has no test mode, no leakage of the
integration node while a row waits for readout (``make droop`` gives that)
and no noise, and it takes each pixel's current as constant over Tint.

The chain's offset of about 10 mV at the integration node (tt) and its
gain error of about -1.7 % are not trimmed. They are systematic, so a
two-point calibration of the camera removes them.

The detector bias follows the pixel's current through the injection
transistor's weak-inversion slope, from 37 mV at 0.21 nA to 5 mV at
0.66 nA with DETCOM 20 mV above VDETREF at tt. A detector that needs a
fixed bias across the range needs a larger DETCOM offset.
