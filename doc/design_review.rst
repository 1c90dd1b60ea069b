Design review
=============

The column plan was reviewed twice before design work, by reading the
specification and the plan and working concrete cases by hand, and the first
cut was reviewed once more by reading its circuits, benches and scripts.
Nothing was simulated in those reviews. The drawn core and the multiplexer
plan were reviewed next, by the same reading and by hand calculation, with
two bench runs: the model bench with a bent efficiency curve (R22) and the
droop bench stretched to 34.9 ms (M3). The last review read the pixel's hold
and the model, ran the ``lastrow`` bench at fast_hot with the fitted MDI,
changed the typical model by hand one parameter at a time, and made DC runs
of MDI and its replica at ff, 85 C. Each fault found is listed below with
the case that showed it, how it was fixed in the design, and the bench or row
that now covers it. Findings R1 to R6 come from the first review, R7 and R8
from the second, R9 to R15 from the review of the first cut, R16 to R21 from
a reading of the sequencer before its testbench and flow were built, and R22
to R25 and M1 to M5 from the review of the drawn core and the multiplexer
plan, which numbers the first four R7 to R10. M3 was taken up with the
pixel's hold, and M1, M2, M4 and M5 when the multiplexer was built. H1 to
H7, C1 to C4, D1 and D2 come from the review of the pixel's hold and the
model. The severities are the
reviewers' own where they gave one.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Test mode works for one frame only. When VTEST returns between frames
       it drags DET down through Cinj by 2.2 to 2.8 V, and MDI can only take
       charge out of DET, so the second frame reads about zero.
     - serious
     - Each pixel has a preset PMOS (MPRE) from DET to VDETREF, on for the
       first 2000 clocks of every reset phase and off 300 us before MRST
       opens.
     - ``testmode`` runs two ramp frames with VTEST returned between them and
       judges the second (row ``readback``). RST_N ends the first frame
       before its rows are read, because no figure comes from them.
   * - R2
     - At fast_hot (Cint 0.45 pF) the full-scale pixel integrates 2.21 V, so
       with the first reference levels the colamp output left saturation at
       full scale.
     - serious
     - VRST 0.20 V, VCON 1.40 V and VDETREF 2.60 V, and the colamp output
       stack is sized for 0.25 V from either rail at 85 C.
     - ``frame`` prints ``colamp_min_v``, ``intg_max_v`` and
       ``mdi_vsd_min_v`` at every corner as recorded figures, which no row
       bounds; the rows ``function`` and ``function_tt`` judge the error
       that lost headroom would cause. The fast, hot, 3.0 V crossing is in
       ``doc/corners.rst``.
   * - R3
     - The zero-charge pixel P0, with no detector, drains DET through MDI's
       weak-inversion tail and puts 1 to 2% of full scale into Cint.
     - serious
     - In ``frame`` and ``settle`` P0's DET is pulled to VRST through a
       1 MOhm bench resistor, so MDI stops within a microsecond of the
       preset's release. Since the preset also holds the detector nodes in
       readout, P0's own preset is held off in the benches, because it
       would lift P0's DET by 2.4 V against the floating integration node.
     - ``frame`` and ``lastrow`` print ``p0_change_mv``, the change of P0's
       integration node over Tint, and ``scripts/frame_error.tcl`` fails
       both benches when it exceeds 1 mV. With the pixel and the
       amplifier extracted it is 0.02 mV at tt, 0.01 mV at slow_cold,
       0.25 mV at slow_hot and 0.57 mV at fast_hot in ``frame``, and
       0.70 mV at fast_hot in ``lastrow`` with MDI at the fitted leakage
       (``signoff run`` of ``signoff/comread.toml`` at 2a6168d). The hot
       corners show the leakage of MDI's drain to its well, about 0.18 pA
       at fast_hot (0.57 mV on 0.46 pF over 1.5 ms).
   * - R4
     - In the transfer configuration the summing node and the CDS nodes have
       no DC path, so an operating point leaves the amplifier at a rail and
       the noise and phase margin are computed for a saturated circuit.
     - serious
     - The ``noise`` and ``colamp_pm`` benches add 1 GH inductors across Ca
       and from the CDS hold node to VCLAMP. They exist only in those benches.
     - ``noise`` and ``colamp_pm`` print the operating point and give no
       figure unless the amplifier output is within 10 mV of VCON and the
       hold node within 10 mV of VCLAMP (``scripts/noise_total.tcl``). The
       noise bench also runs ``.noise`` to the amplifier output and prints
       the amplifier's share at OUT over two samples
       (``amplifier_noise_uv``), and the script gives no read-noise figure
       unless that share is within a factor of 2 of the hand value of
       155 uV.
   * - R5
     - A settling bench that reads only a full-scale pixel measures the
       smaller, falling step and misses the larger rising step of an empty
       pixel.
     - moderate
     - ``settle`` reads a zero-charge pixel and a full-scale pixel and reports
       the slower, against the 0.1% band of the full-scale output step.
     - ``settle`` (row ``settling``).
   * - R6
     - If the gate line followed the INT pin, an INT rise during readout would
       turn MDI on again with MRST open, and unread pixels would lose charge.
     - moderate
     - The gate line and MRST follow the sequencer's phases only. An INT rise
       during readout keeps the gate line off and pulses ``overrun``.
     - ``sequencer`` (row ``sequencer_bench``): at 4 and at 512 rows INT
       rises in row 1 and stays high past the readout, and the testbench
       fails if the gate line rises, a frame starts or ``overrun`` does not
       pulse exactly once. ``make smoke``, part of ``make test``, runs the
       same case in co-simulation and fails unless the shifted gate line
       stays under 5% of VDD and ``overrun`` lasts one clock.
   * - R7
     - A tester has no 1 MOhm resistor on DET and one Cinj line serves the
       column. Subtracting a frame with VTEST quiet over the full Tint counts
       MDI's decay from VDETREF (about 21 fC at 85 C) as a negative signal,
       so readback reads about 4% low while the bench with the resistor passes.
     - serious
     - The zero reference is a Tint = 0 frame of the same pixel (INT falls in
       the reset phase). ``testmode`` uses it, with no bench resistor on any
       DET, and judges every pixel of the column.
     - ``testmode`` (row ``readback``).
   * - R8
     - Measuring the buffer's phase margin only at the ends of its input span,
       where one input pair is off, misses the middle (VCLAMP, 1.5 V), where
       both pairs conduct, the input gm doubles and the margin is lowest.
     - moderate
     - ``buffer_pm`` measures the loop gain at 1.00, 1.25, 1.50, 1.75 and
       2.09 V and reports the lowest margin.
     - ``buffer_pm`` at every corner (row ``buffer_pm``), whose script
       (``scripts/loop_gain.tcl -worst pm_deg``) keeps the lowest margin of
       the five levels. ``tests/run.tcl`` checks that choice with the lower
       margin in either of two files.
   * - R9
     - MDI works in weak inversion, so the detector bias moves by
       n UT ln(I2/I1) over the signal range and the current lost in a lower
       Rd, and the charge on a larger Cd, move with it. A weaker detector
       than the bench's can fail the function row.
     - (none given)
     - The datasheet states the lowest Rd and the highest Cd at which the
       function limit holds.
     - ``make detector`` sweeps Rd and Cd in the frame at tt and fast_hot;
       the results are in the datasheet's detector section.
   * - R10
     - The folding nodes carry the drains of XM1 and XMN4 and the source of
       XMN6, so their drawn wiring lowers the non-dominant pole and the
       68 degree reset-loop margin of the schematic.
     - (none given)
     - The amplifier is floorplanned with the input pair beside the folding
       sinks and cascodes, and its margin is judged on the extracted layout.
     - ``colamp_pm`` on the extracted amplifier in ``signoff/colamp.toml``
       and ``signoff/comread.toml`` (rows ``ota_pm_reset`` and
       ``ota_pm_transfer``).
   * - R11
     - The gate line carries 512 MDI gates and their wiring, 5 to 7 pF, not
       the 1 pF of the first cut, and only IBDI's 100 nA pulls it down. At
       fast_hot it was still about 0.2 V high when the preset opened.
     - (none given)
     - The column benches load the line with the other gates of the column
       and the extracted wiring (17.1 fF a pixel with the series MDI, split
       into its couplings), the line swings from VDETREF rather than VDD,
       and the preset holds for 2000 of the 5000 reset clocks. The first
       frame must start 70 us or more after power-up (datasheet, "Frame
       timing").
     - ``frame`` prints ``gate_line_error_mv``, the line's distance from its
       final level just before the preset opens, at every corner, as a
       recorded figure that no row bounds, and ``make gateline`` records the
       settling at every corner and crossing with the switch 9 and 70 us
       after power-up.
   * - R12
     - ``testmode`` reused one ``t_read`` vector for every row, and a failed
       ``let`` keeps the old value, so a missed row edge would read the
       previous row and pass. The frame and settling scripts stopped at the
       first missing pixel.
     - (none given)
     - One vector a row. Each script requires exactly the pixels its bench
       reads.
     - ``tests/run.tcl``: a frame log and a test-mode log that lack a pixel,
       one with an extra pixel, and a settling log that lacks a row must fail.
   * - R13
     - The benches read 4 rows in 20 us, while a 512-row column holds its
       last row for 2.56 ms with the gate line off, and leakage into the
       integration node differs from row to row.
     - (none given)
     - MDI narrowed to 0.5/12 um and the line's off level moved to VDETREF,
       after the droop bench showed a dark pixel rising by 88 mV at fast_hot
       through gate-induced drain leakage (design notes, "Dark integration
       nodes rising during readout"). M3 narrows MDI again.
     - ``lastrow`` at every corner (row ``last_row``) reads a zero-charge
       and a full-scale pixel after the array's whole readout. ``make droop``
       records the change of both integration nodes over the readout at
       every corner and crossing, outside CI, and the datasheet gives it
       (section "Readout of a whole column").
   * - R14
     - The diode term in the frame's expected detector current had the wrong
       sign (the diode is reverse-biased by 20 mV, so its current adds).
     - (none given, 0.02% of full scale)
     - The sign is corrected.
     - ``frame`` (rows ``function`` and ``function_tt``).
   * - R15
     - The test-mode bench at slow_cold was CI's longest run, and extracted
       netlists slow every column bench.
     - (none given)
     - The first test frame is a Tint = 0 frame and the reference frame
       ends early in its reset phase; the judged frame is unchanged.
     - CI time, recorded in the README.
   * - R16
     - ``case (int'(next_clock))`` stops Yosys's native SystemVerilog front
       end ("Static cast with non constant expression"), which the stock
       flow uses unless told otherwise.
     - (none given)
     - ``case (next_clock)``, and the flow reads the RTL with slang.
     - ``sequencer`` elaborates the RTL with both Yosys front ends and counts
       a refusal as a failure. ``flow`` (slang).
   * - R17
     - PHASE_BITS followed RESET_CYCLES alone, so a PRESET_CYCLES above it
       was cut to that width. With RESET_CYCLES = 200 the preset stayed on
       through integration.
     - (none given)
     - The counter is sized for both, the preset ends with the reset phase
       at the latest, and elaboration refuses PRESET_CYCLES > RESET_CYCLES
       (and zero counts, and ROW_CYCLES under 42).
     - ``sequencer``: runs with reset 200 and preset 100 or 200, and four
       parameter sets that must be refused with their own message.
   * - R18
     - The INT synchroniser reset to 0, so releasing RST_N while INT was
       high looked like an INT rise and started a frame with no INT edge.
     - (none given)
     - The synchroniser resets high, so a frame needs INT seen low, then
       high.
     - ``sequencer``: release with INT high, and RST_N in mid-frame with
       INT held high, must start no frame.
   * - R19
     - d_cosim starts every output at 0 and reports only changes, so an
       output that stays unknown from time zero reads as a clean 0 in the
       column benches. The smoke test held RST_N low for only 300 ns.
     - (none given)
     - The Icarus reset test is the gate for unknown outputs, with RST_N low
       from time zero and asserted between clock edges. The smoke test holds
       RST_N low for 2 us.
     - ``sequencer`` (row ``sequencer_reset``), ``make smoke``.
   * - R20
     - Row select and col_rst changed on the same edge (clock 40), so their
       order at the pixel depended on line skew. The plan asks for select
       off, then reset.
     - (none given)
     - col_rst closes at clock 41.
     - ``sequencer``: order and spacing of every row event; ``make smoke``
       counts the clocks.
   * - R21
     - The flow must time the array's sequencer (ROWS = 512), not the
       benches' four rows.
     - (none given)
     - The flow sets ROWS = 512 at synthesis.
     - ``flow`` (rows ``flow_violations``, ``flow_setup_slack``,
       ``flow_hold_slack``).
   * - R22
     - The model bench measured the pixel's efficiency at exactly the
       frame's three currents, so at each compared pixel the model repeated
       its own calibration. Any efficiency curve through those three points
       gave the same agreement (a piecewise-linear curve left vout0 to vout3
       unchanged to the last digit and moved the INL from 0.047 to
       0.063 %FS), and the 56-point INL rested on three transistor points.
     - serious
     - The model bench measures the pixel's efficiency at six or more
       currents other than the frame's, scaled with the corner's measured
       Cint, so the frame's pixels fall between calibration points.
     - ``model`` at every corner (rows ``model_agreement`` and ``inl``), and
       a test in ``tests/model.test.tcl`` in which an efficiency bent
       between two calibration points must move ``agreement_pct``.
   * - R23
     - On a machine without gnuplot a clean clone fails ``make test`` in
       ``tests/records.test.tcl``, where ``scripts/noise_plot.tcl`` draws
       the noise record, because ``.ci/run`` neither installed nor checked
       gnuplot. The two smoke decks also named the PDK's install path.
     - serious
     - ``.ci/run`` installs gnuplot (Debian's gnuplot-nox) with the other
       packages and checks for it, and for its cairo terminal, with the
       other tools. The smoke decks take ``$PDK_ROOT``, which ``make smoke``
       writes into them.
     - ``.ci/run`` on a clean clone with an empty HOME, on a machine that
       had no gnuplot before the run.
   * - R24
     - At slow_cold the wcs Cint of 0.55 pF gave the full-scale pixel P3
       only 1.79 V, so CI never showed the full 1.95 V span at 3.0 V, slow
       and cold. Only a recorded crossing reached it.
     - serious
     - The frame bench has a fifth pixel, P4, whose photocurrent gives
       1.95 V on the Cint measured in the same deck at that corner. The
       function rows judge it, and the headroom figures come from it.
     - ``frame`` at every corner (rows ``function`` and ``function_tt``).
   * - R25
     - Each row driver carried one pixel, while the select line of a row of
       640 columns is about 3 to 4 pF of wire and MSEL gates, which slows
       the select edge by 15 to 20 ns and changes MSEL's injection. The
       array load lumped the gate line's 11.7 fF a pixel to VSS and lost its
       0.3, 0.17 and 0.65 fF couplings to RST, PRE_B and INJ, a kick of
       about 45 mV at RST's fall by hand.
     - moderate
     - Every row driver in the column benches carries a 640-pixel select
       line, the extracted pixel's SEL wiring and 639 more MSEL gates, and
       the array load's gate-line wiring is split into its extracted
       couplings, with the column bus's couplings to the reset, preset and
       Cinj lines beside it. The gate, reset, preset and Cinj lines are
       global along the rows and tied at the array's edges.
     - ``frame``, ``testmode`` and ``settle`` at every corner.
   * - M1
     - The buffer cannot settle a line in a four-clock slot. When the select
       closes, the class-A output charges about 5 pF on 18 uA (2.6 V/us),
       so a full-scale rising step needs 0.50 to 0.56 us against a 0.40 us
       slot at every corner, and a two-clock slot would cost about 180 uW
       more in class A.
     - serious
     - The buffer's output stage is class AB (about 20 uA quiescent, 0.6 mA
       on a line step), with a floating class-AB control in the folded
       summing stage, and the first stage runs at 6 uA a tail with folding
       sources of the same current. COLUMN_CYCLES is 4 (2.5 Mpixel/s an
       output): the ``make columns`` record shows that three clocks miss the
       line settling row at slow_hot and two clocks at every corner. The
       class-A buffer on the multiplexer bench missed the line by 22.8 %FS
       at tt (design notes, "Class-A output on the line").
     - ``mux`` bench and the project's own row ``line_settling_pct`` at every
       corner, the worst slot a rising full-scale step to dark; ``power``
       through the line; ``make columns``.
   * - M2
     - The 5 pF line budget left out the shields, and the PDK's sidewall
       coefficient holds at 1 um spacing. At the minimum spacing it is about
       190 aF/um, so shields there make the line 9 to 11 pF.
     - serious
     - Each line has VSS shields 2 um away (0.37 pF a side), the column
       select is about 1.1 kOhm at the worst corner, and the line comes to
       4.8 pF with the next stage. The benches build the line from these
       parts, in eight RC sections with the open selects as copies of the
       select's devices in each section.
     - ``mux``, ``frame``, ``testmode``, ``lastrow``, ``settle``, ``noise``
       and ``buffer_pm``, all on ``benches/line.spice``.
   * - M4
     - The scan chain's clock runs against the data, so its first stage gets
       the clock last (4 to 5 ns over 38 mm estimated). A token launched on
       the same edge as the clock is captured one slot early, and the top
       and bottom chains can differ.
     - serious
     - The token and the select enable leave the sequencer on the falling
       clock edge, 50 ns from the chain's rising edge, and both edges get a
       chain of their own from the same signals. Computed by hand along
       19.2 mm, with a repeater every 2.4 mm, group 0 gets the clock 7.2 ns
       after its edge at the slow corner and the token keeps 43 ns of hold
       (design notes, "Chain timing along the edge").
     - ``sequencer`` bench: group order on both edges, one selection at a
       time with its gap, reset in mid-scan, and the flow with the chains at
       512 rows and 160 groups; the hand timing in the design notes.
   * - M5
     - With skew, group g closes before group g-1 opens; the last group's
       slot ends on the edge that closes the next row's sample; the buffer
       with only its own select as load leaves the nulling zero alone, where
       the loop gain flattens near 0.6 to 0.9; a first-order model cannot
       follow a step that slews for most of the slot; and the frame bench's
       readout grows from 20 to 340 us.
     - moderate
     - Each group's select is its chain stage gated by an enable that is low
       from 50 ns before to 50 ns after every boundary. One guard clock
       follows the last group. ``buffer_pm`` runs the buffer on its own open
       select and on the line, at every input level, and prints the gain
       margin, which the project's own row ``buffer_gm`` holds at 10 dB or
       more. The model's line slews, then settles with one time constant,
       both taken from the ``mux`` bench at the same corner. The column
       benches run two groups, their own and one more, the other groups'
       selects being line load only, so a row is still 50 clocks.
     - ``sequencer`` bench, ``buffer_pm`` with the rows ``buffer_pm`` and
       ``buffer_gm``, ``model`` bench and its tests, CI's time.
   * - M3
     - With the multiplexer plan's readout the last row waits 34.9 ms, 13.6
       times the droop record's 2.56 ms, and scaled from that record it
       loses about 3.0 %FS at fast_hot. The droop bench stretched to
       34.9 ms gave a signal droop of 1.65 %FS at fast_hot (the dark pixel
       rose by 33 mV) and 5.3 %FS at ff, 3.0 V, 85 C, where the lit pixel
       rose by 131 mV: its detector keeps charging DET under light and
       drives current through MDI while MDI's gate is off.
     - serious
     - MDI is narrowed to W 0.3 um (L 20 um, the same gate area, later two
       0.3/10 um halves, H2), and the preset switch closes again five clocks
       after the gate line turns off and holds the detector node at VDETREF,
       so that a lit detector cannot lift its node above VDETREF and drive
       current through MDI while its gate is off. The sweep showed that a
       readout level above VDETREF only adds gate-induced leakage (the line
       now waits below it, H4). The CDS gain,
       1.1 % short through its parasitics, is returned by a ninth Cc unit,
       which the last row's budget needed (design notes, "The last row of a
       multiplexed readout").
     - ``make droop`` records the droop over a 34.9 ms readout at every
       corner and crossing, now with the hold level's offset swept (H4). The
       project's own row ``last_row`` (bench ``lastrow``) judges the last row
       at every corner.
   * - H1
     - The extracted pixel carries pre_layout=0, which shortens the hv PMOS
       gate overlap from 34.7 to 10.7 nm so that the extracted overlap
       capacitance is not counted twice, and the model's gate-induced drain
       leakage follows it. At ff, 85 C MDI leaks 0.63 pA into a dark node at
       the fitted model and 0.26 pA as extracted, and the last row at
       fast_hot with the fitted MDI read 2.99 %FS against the limit of 3.
     - serious
     - ``lastrow`` and the droop record run through ``scripts/fitted_mdi.tcl``,
       which sets both MDI halves of the extracted pixel to pre_layout=1 and
       leaves every other device as extracted. The gate line is held below
       VDETREF in readout (H4).
     - ``lastrow`` at every corner (row ``last_row``); ``make droop`` at
       every corner and crossing, at the fitted and at the extracted
       leakage.
   * - H2
     - MDI (0.3/20 um) and the replica's units lay outside the hv PMOS
       card's fitted range (L 0.4 to 10 um), so bias, efficiency, matching
       and leakage were extrapolated.
     - serious
     - MDI, every replica unit and the hold replica are two 0.3/10 um
       devices in series, with the same gate area, in the schematic and the
       pixel's layout.
     - ``biasspread``, ``frame`` and ``lastrow`` at every corner; DRC and
       LVS of ``signoff/pixel.toml``.
   * - H3
     - P0 (DET tied to VRST, preset off) is a reference that no array has.
       A real dark pixel at fast_hot ends integration with DET 94 mV below
       VDETREF and collects 103 mV against the 40 mV that its current
       predicts, 3.2 %FS, because at 12 pA the detector node's time constant
       is about Tint. P0's own 1 mV bound was printed and never judged.
     - moderate
     - ``frame`` and ``lastrow`` carry a dark pixel (the bench detector with
       no light, its preset on the line), and ``scripts/frame_error.tcl``
       prints its error against its own current and fails when P0 moves by
       more than 1 mV over Tint. ``make lowlight`` sweeps P1's photocurrent
       below 0.2 nA for the datasheet.
     - ``frame`` and ``lastrow`` at every corner; tests of
       ``frame_error.tcl`` on both sides of the bound and with the figure
       missing; ``make lowlight``.
   * - H4
     - A hold level fixed at VDETREF - 0.4 V suits 3.6 V only. MDI's well is
       VDD, so its threshold follows the supply, and at ff, 3.0 V, 85 C a
       gate of 2.2 V passes 1.66 pA into a dark node, which fast_hot at
       3.6 V cannot show.
     - serious
     - The hold level is the replica's gate plus an offset of about 0.5 V,
       from a second replica whose well is VDD with an rppd resistor from
       its gate to its drain, fed by IBHOLD (1 uA).
     - ``make droop`` at every corner and crossing with the offset resistor
       swept; ``lastrow`` at every corner.
   * - H5
     - Below VDETREF the channel's current reaches every pixel whose DET
       waits at VDETREF, lit and dark alike, but not P0, whose DET sits at
       VRST. A lit pixel read against P0 in the last row can therefore cancel
       P0's own leakage while a real dark node collects 0.4 pA.
     - serious
     - ``lastrow`` reads P0 in row 0, before the wait, and the full-scale
       pixel in the last row against its own current, and prints the droop
       of the full-scale pixel and of a real dark pixel, each on its own
       node. The offset was chosen by the larger of the two droops.
     - ``lastrow`` at every corner; ``make droop``.
   * - H6
     - A source built like the replica cannot lift the line and approaches
       a level below its own conduction point only slowly, and at power-up
       a low line would join VDETREF to VRST through every pixel.
     - serious
     - At the end of integration the line goes to VDETREF first and is
       handed to the hold level ten clocks later, inside a 50 us settle
       phase before row 0, so that the hold source only pulls it down while
       MDI stays off and its move stays out of every row's transfer. In idle
       and at power-up (sequencer reset) the line is at VDETREF.
     - ``frame`` and ``lastrow`` at every corner; the sequencer bench
       (GATE_HOLD timing); ``make gateline`` after power-up.
   * - H7
     - The hold level alone cannot reach a droop of 0.5 %FS: that allows
       0.126 pA over 34.9 ms on 0.45 pF, against 0.16 to 0.27 pA at the best
       level at ff, 85 C.
     - moderate
     - Recorded. A separate lower gate for the drain-side half in readout
       was not built.
     - ``make droop``.
   * - C1
     - A fully nominal model with no block simulation agreed within
       0.71 %FS, and a CDS gain 1.9 % low within 1.18 %FS, so the 2 %FS row
       could not see a model that ignores the transistors.
     - serious
     - The project's own row ``model_agreement_tight`` holds agreement to
       0.25 %FS.
     - ``model`` at every corner.
   * - C2
     - Cint cancels out of the model, because the efficiency is computed on
       it, so a wrong Cint bench only shifted the calibration points.
     - moderate
     - The model bench fails when C_INT is more than 1 % from the frame's
       measured Cint, or when the calibration currents do not bracket the
       frame's and the INL sweep's.
     - ``model``; tests on each side of both bounds.
   * - C3
     - No frame pixel lies between the calibration signals 0.75 and 1.05 V
       or 1.55 and 1.65 V, so a 2 % bend of the efficiency at 0.90 V left
       agreement unchanged and moved the INL from 0.086 to 0.784 %FS.
     - serious
     - Check currents in the middle of each calibration segment that holds
       no frame pixel compare the model's integration node with the
       transistors', held by the project's own row ``model_midsegment``
       (0.5 mV).
     - ``model`` at every corner; a bent-efficiency test in that segment.
   * - C4
     - The chain bench drove the integration node only to 1.85 V, while the
       span needs 2.15 V and fast_hot's largest frame node is 2.38 V, and
       the chain's fit residual had no bound.
     - moderate
     - The chain is driven beyond each corner's largest frame node with at
       least six points, and ``chain_fit_residual_mv`` has the project's own
       row ``model_chain_fit``. The INL covers the pixel's efficiency alone.
     - ``model`` at every corner.
   * - D1
     - Rows of this table claimed checks that nothing made (R3's 1 mV, R2's
       headroom, R11's gate-line error), and documents named a date, not the
       commit, for their figures.
     - moderate
     - R3's bound is judged (H3). The headroom and gate-line figures are
       labelled as recorded. Figures name the commit, configuration and
       bench that made them.
     - The documents at this landing.
   * - D2
     - Measurements without known-answer tests: pixel_readback and power
       inside decks, ``loop_gain.tcl -worst`` accepting a missing input
       level, the sequencer script's counts, ``noise_total.tcl``'s
       cap_scale, and an empty test set that passed.
     - moderate
     - pixel_readback moved to ``scripts/pixel_readback.tcl``, and each of
       the others has its tests. Power is still averaged inside the frame
       deck, with no test of its own.
     - ``make test``.
