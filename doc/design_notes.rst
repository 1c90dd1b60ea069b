Design notes
============

These notes record each failure met while the column was designed and drawn,
with its cause and the fix. Figures are from the schematic at the typical
corner unless a corner or the extracted layout is named.

Column and benches
------------------

Level shifters shorted to their own inputs
   The first whole-column frame drew 2 mA and every row read VCLAMP. The
   column named the shifted nets ``clamp``, ``sample`` and ``test`` beside the
   ports ``CLAMP``, ``SAMPLE`` and ``TEST``, and SPICE net names are
   case-blind, so each shifter's output was tied to its input. Every
   VDD-level net in ``column.spice`` now carries an ``_hv`` suffix. The same
   slip was met inside the column amplifier (``fb`` against the ``FB`` port)
   and the co-simulation wrapper (``rst_n``), and was fixed there by renaming.

No operating point for the whole column
   The integration nodes, the column bus and the CDS nodes have no DC path
   unless MRST, the amplifier reset and the CDS switches are closed, and
   d_cosim drives all of its outputs low at the operating point. With the
   detector currents flowing into floating nodes the solution went to NaN.
   The column benches now start with every supply, reference, bias current
   and detector current at zero and ramp them up in the first microsecond.
   The operating point is then the trivial one, and the column powers up
   through the sequencer's reset state as it does on the chip.

Co-simulation time reversal
   Icarus cannot step back in time. When an analog step that ngspice later
   rejected spanned a sequencer output event, the shim printed "time
   reversal" and, at the CDS sample edge, the run stopped with "timestep too
   small". The d_cosim output delay is now 10 ns with 2 ns bridge edges, and
   the column benches carry bench-only guard sources that put a breakpoint
   every 8 ns in the windows where the sequencer's outputs can change, so no
   analog step there is longer than the output delay. The integration period
   keeps its long steps.

Guard pulses without breakpoints
   A guard written as ``pulse(0 1 td 4n 4n 0 8n N)`` set no breakpoints after
   its first edge, because its period left no time at either level. The
   guards now use equal rise, high and fall times (8 ns) in a 32 ns period.

Sequencer held in an unknown state
   The sequencer resets on the falling edge of RST_N. A bench that holds
   RST_N low from time zero but releases it before the first rising clock
   edge leaves every output at zero with no error. Every bench holds RST_N
   low for 2 us.

Settling measured from a power-up glitch
   The first whole sign-off run reported 2.18 us of settling at slow_cold.
   The bench took the first rising edge of the row select, and at -40 C the
   row driver's latch powered up high for a moment at 0.5 us, so the
   measurement window missed the readout. The bench now looks for the
   select edges after 60 us, and slow_cold settles in 0.58 us.

Co-simulation model out of scope
   The d_cosim ``.model`` was first defined in the shared bridge subcircuit
   and the instance in an outer one, and ngspice did not find it, because a
   ``.model`` inside a subcircuit is not visible to a subcircuit nested in
   it. Each outer wrapper (``sequencer``, ``sequencer_short``) now holds its
   own model and instance, and only the bridges are shared.

Noise analysis on the wrong input
   ``noise v(out) vcon_source`` named a node instead of the source element,
   and ngspice aborted the analysis. The deck names the source ``VCON``.

Benches that read a stale value
   The test-mode bench reused one time vector for the read point of every
   row, and ngspice keeps a vector's old value when a ``let`` fails, so a
   missed row edge would have read the previous row's output and passed. The
   frame and settling scripts also stopped at the first missing pixel, so a
   lost pixel dropped out of the worst case. Each row now has its own
   vector, and every script requires exactly the pixels its bench reads and
   fails on a missing or an extra one.

Column benches slowed by the drawn amplifier
   Magic writes every finger of a drawn transistor as its own instance, so
   the extracted amplifier has 230 MOS instances against 24 in the
   schematic, and a typical frame took 8 minutes instead of 3. Identical
   fingers on the same nets are exactly parallel, so ``make netlists`` merges
   them into 39 instances with m (``scripts/merge_fingers.tcl``), and the
   column benches simulate that netlist with the same figures to five
   digits. At slow_cold the default sparse solver then spent 142 of 333
   seconds refactoring the matrix, and KLU brought the run to 145 seconds
   with the same timepoints. The transient column benches use KLU; the
   noise bench does not, because KLU breaks ``.noise``.

Amplifier noise share from device totals
   The per-device integrated noise that ngspice writes after ``.noise``
   (``onoise_total_<device>``) does not add up to ``onoise_total`` for the
   kit's compact models, so it cannot split the read noise. The noise bench
   runs a second ``.noise`` to the amplifier output instead, and the script
   takes that through the nominal CDS gain over two samples.

Detector resistance read as milliohms
   The first detector sweep gave signal errors of 10^10 %FS at Rd = 300M
   and 100M, because SPICE reads M as milli. The sweep values are written
   with Meg.

CDS gain short by its parasitics
   The CDS gain came out 0.494 instead of 0.5 at every corner, because the
   switches' junctions, the buffer's input pair and the wiring put about
   23 fF on the coupling and hold nodes. With the extracted Ca slightly
   above its nominal value the chain's gain was 1.2 to 2.4% low, which used
   most of the function limit's margin and left none for the last row's
   hold. A ninth Cc unit of 3.9 x 3.9 um adds the same 23 fF, so that
   Cc = Cs + Cp, and the frame's error at fast_hot fell from 1.85% to
   0.51%.

Co-simulation stopped by an AC analysis
   The frame first measured Cint with an AC analysis before its transient,
   to set P4's photocurrent. The transient then ran with the sequencer
   silent (the gate line never rose), because d_cosim does not restart
   Icarus once an analysis has used it. The probes are now measured inside
   the transient: a 50 mV ramp on two probe pixels' reset levels in the
   first microseconds, a ``stop`` at 9 us, the photocurrent set with
   ``alter``, and ``resume``.

A 37 ms bench at 1 us steps
   The last-row bench first ran ``.tran 1u`` over 36.9 ms and had not
   finished after five minutes, because ngspice caps its step at the print
   step when no maximum is given. A 10 us maximum step keeps the row
   events on their breakpoints and runs the bench in about two minutes.

Pixel and gate line
-------------------

Dark integration nodes rising during readout
   A 512-row column holds its last row for 2.56 ms with the gate line off.
   With the line at VDD, the 3.4 V from MDI's gate to a dark drain drew
   about 16 pA of gate-induced drain leakage at fast_hot, and a dark pixel
   rose by 88 mV (4.4% of full scale) before it was read. The leakage
   scales with the drain width and with the gate voltage. MDI became
   0.5/12 um (the same gate area, so the same matching), and the line's off
   level became VDETREF, which still holds MDI off because a detector node
   can only float up to its diode's forward voltage above DETCOM. On the
   schematic pixel at fast_hot the dark pixel then moved 6.1 mV and a
   full-scale one 0.09 mV (0.31% of full scale). The extracted pixel moved
   2.5 mV dark and 0.8 mV at full scale (0.09%). All of these come from ``benches/droop.sp`` at fast_hot,
   run at commit b4a0163: ``make droop`` for the extracted pixel,
   ``signoff sim`` with ``--schematic`` for the schematic one, and for the
   88 mV the schematic pixel with the first MDI and replica (2/3 um) and
   the line's off level at VDD put back.

The last row of a multiplexed readout
   With four outputs the last of 512 rows waits 34.9 ms for readout, 13.6
   times the 2.56 ms above. ``benches/droop.sp`` stretched to that time put
   the signal 1.65% of full scale low at fast_hot (the dark node rose 33 mV)
   and 5.3% low at ff, 3.0 V, 85 C, where the lit node rose 131 mV. Two
   paths caused it. A dark node at VRST collects MDI's gate-induced drain
   leakage and its drain junction current, about 0.45 pA at fast_hot in the
   extracted pixel, and both scale with MDI's width. A lit detector keeps
   charging its node under light once the gate line is off, lifts it to
   2.85 V, 0.25 V above the line, and at 3.0 V MDI's weak body effect lets
   that drive about 2 pA through the off gate. MDI is now 0.3/20 um (the
   same gate area), which cuts the dark node's leakage by 40%, and the
   sequencer closes the preset again early in the readout, so that every
   detector node waits at VDETREF and MDI at zero gate drive. A sweep of
   the gate line's readout level (``make droop``) showed that a level above
   VDETREF only adds gate-induced leakage once the preset holds the
   detector nodes, so the line stays at VDETREF. The last row then read
   2.95% low at fast_hot, which met the function limit by 0.05%. Most of the
   remainder was the CDS gain's 1.1% shortfall (see "CDS gain short by
   its parasitics"), and with that returned the last row reads 1.65%
   (``lastrow`` bench, fast_hot).

Preset edge inside the first row's transfer
   The preset first returned 20 clocks into the readout, between the first
   row's select and its sample. The preset line couples 37 aF a pixel to the
   column bus, about 19 fF over 512 rows, so its 3.3 V edge would have put
   some 60 mV on the first row's output (by hand). The frame showed only
   0.5 mV, as a model mismatch on P0, because the array load did not carry
   the bus's couplings to the global lines. The preset now returns at clock
   5, while the amplifier is still in reset and the gate line is already
   at its level (it settles in about 0.3 us), and the array load carries the
   bus's extracted couplings to the reset, preset and Cinj lines.

Gate-induced leakage of the drawn injection transistor
   The extracted MDI leaks about half as much into a dark node as the
   schematic's (0.45 against 1.07 pA at fast_hot with the first 0.5/12 um
   device). The kit's hv MOS models shorten the gate overlap by 10 nm when
   ``pre_layout=0``, as Magic writes for drawn devices, and the
   gate-induced leakage follows the overlap. Hold figures come from the
   extracted pixel.

Zero-charge pixel lifted by the preset in readout
   Once the preset closed in readout, the frame's signal error rose by
   0.3% of full scale at tt. P0's detector node sits at VRST through its
   bench resistor, so the preset lifted it by 2.4 V, and its 1.3 fF to the
   floating integration node moved P0's reference by 6 mV. A real detector
   node never leaves VDETREF by more than a few tens of millivolts. The
   benches now hold P0's preset off.

Gate line with the longer injection transistor
   At L = 20 um MDI's gate bars run beside the guard ring for the whole
   channel, and the gate line's wiring to VDD grew from 8.0 to 12.8 fF a
   pixel, 2.5 pF more over 512 rows. The line now settles to 1 mV in 121 to
   183 us after its switch closes at every corner and crossing (``make
   gateline``, switch 70 us after power-up), still inside the 200 us preset
   window.

Gate line still moving when the preset opens
   The gate line carries 512 MDI gates and their wiring (about 6 pF more
   than the first estimate), and only IBDI's 100 nA pulls it down from its
   off level. At fast_hot it was still 78 mV high when the preset opened at
   100 us, so lit detector nodes floated up before settling. The line now
   swings from VDETREF rather than VDD, and the reset phase is 5000 clocks
   with the preset on for the first 2000, so the line has 200 us and the
   detector nodes keep their 300 us after the preset. The frame bench
   prints the line's error at the preset's release (under 0.4 mV at every
   corner).

Settling bench with a dark full-scale pixel
   After the gate line got its real load, the settling bench's lit pixel
   stayed near VRST at most crossings, because the short sequencer build
   (20 us reset phase) opened MRST long before the line came down from its
   off level, and the bench still reported a settling time, for a small
   step. The short build then got a 150 us reset phase with a 50 us preset,
   and the settling script refuses a run whose lit pixel is under 1.8 V
   before readout.

Settling bench's short reset phase at two crossings
   After MDI was lengthened, ``make crossings`` refused the settling bench
   at ss, 3.6 V, -40 C and at ff with wcs passives, 3.6 V, 85 C: the lit
   pixel reached only 1.58 and 1.79 V before readout. The short sequencer
   build gave a 50 us preset and a 150 us reset phase, and the heavier gate
   line needs up to 225 us at these crossings when the frame starts 9 us
   after power-up (``make gateline``), so the fast-integrating pixel started
   with its detector node still moving. The short build now has the real
   2000-clock preset in a 2500-clock reset phase, and the pixel reaches 1.95
   and 1.84 V there.

Gate line late in the first frame after power-up
   The frame printed a gate-line error of 15.6 mV at the preset's release
   at ss, 3.6 V, -40 C. Taking the figure 0.1 us before the release, away
   from the preset line's own edge, left 15.8 mV. The cause is the bias
   node IBDI: during the 1 us supply ramp the replica's 250 gates drag it up
   with VDD to about 3.6 V, above VDETREF, and only IBDI's 100 nA brings it
   down. When the frame starts 9 us after power-up, the gate switch shares
   that charge with the line, which then needs 225 us instead of 183 us to
   settle, beyond the 200 us preset window (``make gateline``, which now
   ramps the supplies and closes the switch 9 and 70 us after power-up).
   With the first frame 70 us or more after power-up the line settles in
   183 us or less at every corner and crossing. The benches keep their
   early frame, and the datasheet gives the 70 us rule.

Hold level with a high-resistance offset
   The hold level first took its offset from rhigh, eight segments of
   145 um carrying 200 nA. The kit's rhigh spans 1020 to 1700 ohm a square
   over its corners and falls 2300 ppm/K, so at 85 C the offset came to
   0.34 V with bcs passives (fast_hot) and 0.67 V with wcs, a factor of
   two, and at 0.34 V MDI's channel leaks about 0.3 pA into a waiting node
   at ff. The offset now comes from rppd (234 to 286 ohm a square, 170
   ppm/K), eight segments of 195 um at 1 uA. It spans 0.47 V (fast_hot) to
   0.63 V (ff, wcs, 85 C) at the corners that leak (``make droop``).

Hold node joined to its own control
   The first hold branch named its output node ``hold`` inside a subcircuit
   whose port HOLD is the switch control. SPICE net names are case-blind, so
   the level sat on the control line at VDD and the gate line with it. The
   node is now ``hold_level``.

Last-row bench stopped at power-up
   With MDI at the fitted model, the ``lastrow`` bench stopped 1.8 us into
   the run at ff, wcs, 3.6 V, -40 C, just after the supply ramp, while the
   same deck with the extracted MDI ran. A first time step of 0.1 us (the
   ``.tran`` step) lets it through, with the same 10 us largest step, and
   the other corners moved by at most 0.1 %FS.

Test-mode readout timed before the settle phase
   With the settle phase between integration and row 0, the test-mode
   bench's rows moved 50 us later, outside the guard windows, and the
   co-simulation printed "time reversal" at each row event. Every column
   bench now has its guards around the settle phase's three events and the
   rows after it, and reads its rows from the new times.

Test-mode bench paced by a readout nobody reads
   The test-mode bench took 13.5 minutes a corner, twice the frame's, and
   its time went to three guarded readouts of 5 rows, each about 22,000
   time points, against 1,500 for the whole 1.5 ms integration. The first
   frame's rows give no figure. RST_N now ends that frame 2 us after its
   INT falls, which leaves the sequencer in idle with the preset closed, as
   a finished readout does. The judged frames keep the full sequencer build,
   whose reset phase leaves the detector node 300 us after the preset. The
   bench takes about 7 minutes a corner, where it took 13.5.

Test-mode readback low at slow_cold
   After the injection transistor became a series pair, the test-mode
   readback read 4.24 % at slow_cold against the limit of 3 %, with the
   short and with the full sequencer build, while the pixel alone read
   1.74 %. Probes on one pixel's ports showed 38 pA into its well and 6 pA
   into its preset gate at -40 C, where the devices leak nothing, and its
   detector node 0.7 mV low, so 3.5 % of the test current went astray. At
   slow_cold the operating-point search fails on the test pixels' floating
   integration and middle nodes (every source is at zero at t = 0), and the
   fallback that ngspice then uses leaves a shunt in place through the
   transient. The test-mode bench now starts its transient from the
   all-zero state (``uic``), which is its operating point, and the probe
   currents fall to 0.2 to 1.3 pA.

Layout
------

MIM units wider than a third of the pitch
   Three columns of 9.075 um squares with their Metal5 enclosure and the
   wide-metal space need 31.4 um, over the 30 um pixel pitch. The unit is
   drawn 8.4 um wide, and the amplifier's Ca uses the same unit.

Injection transistor pads below the metal minimum area
   At W = 0.3 um the generator's source and drain pads of MDI are 0.30 x
   0.21 um, under Metal1's 0.09 um2 minimum area (M1.d), and the gate bars
   run 0.08 um above and below them. The pads are widened outward only, on
   Metal1 and Metal2, with the Metal2-to-Metal3 via on the added metal.

Plate fringe of the capacitor unit
   The extracted amplifier carried 8.3 fF from COL to OUT on top of Ca,
   about 2 fF for each unit from its top plate to the bottom plate's
   enclosure, which the kit's cap_cmim model leaves to the extraction. The
   larger feedback capacitance cut the chain gain by 1.7% and put the signal
   error at 2.84% of full scale at tt against the 2% limit. The unit is now
   8.4 x 9.64 um, so that Ca with its fringe, and Cint with the integration
   node's wiring, both come to about 0.5 pF. The error is 1.24% at tt and
   1.84% at fast_hot with both blocks extracted.

Column amplifier
----------------

Low DC gain
   The first cut gave 71 to 75 dB because the folding sinks sat at 0.13 to
   0.15 V, where the hv NMOS has an Early voltage near 1.5 V. Wider sinks
   (256/3 um), 2 um NMOS cascodes and a bias that puts the sinks near 0.16 V
   give 88 to 90 dB.

Output branch current off by a third
   The reference diode sat at 0.6 V against sinks at 0.15 V, so the output
   branch carried 1.66 uA instead of 2.5 uA. The reference is now cascoded
   to see the sinks' drain voltage.

Zero-current state at power-up
   The cascode bias fed itself from the PMOS side, which needed the cascode
   bias, and a power-up hung at OUT 0.2 V drawing 73 uA. The bias branch now
   mirrors the PMOS cascode stack, which needs only IBCOL, and the amplifier
   reaches 1.400 V at every corner from a VDD ramp.

Mirror pole
   A 50/2 um PMOS mirror put a pole near 13 MHz and left 58 degrees. The
   mirror length is 1 um.

Read-noise share
   The first cut gave 259 uV of amplifier noise at the output after CDS.
   Moving current from the output branch to the input tail (10 to 12 uA)
   brought it to 241 uV. That is above the 155 uV share of the noise budget,
   but the whole read noise is 278 uV at 85 C against the 400 uV limit.

Model and sequencer
-------------------

A chain bench that ran for two minutes
   The first chain bench (``benches/model_chain.sp``) took 115 s for 52 us,
   because ``tran 5n 52u`` caps ngspice's step at 5 ns when no maximum step
   is given. It now runs ``tran 0.1u 52u`` and reads the same figures to
   40 uV in about a minute. Its remaining cost is the readout itself, about
   6,000 time points at 10 ms each with the extracted amplifier.

Chain bench short of the span
   The chain bench set its pixel levels through the pixels' reset switches,
   and a reset gate at VDD passes no more than about 2.0 V at slow_cold and
   2.1 V at slow_hot, short of the largest frame node (2.36 V at fast_hot).
   The top of the amplifier's range, where it starts to compress, was
   therefore never calibrated. Each lit pixel's reset gate is now driven
   2 V above its level while the level is set, so the switch passes up to
   2.45 V with no more than 2 V across its gate oxide, and the chain runs
   seven levels in two passes. Its largest fit residual rose from 0.025 to
   0.093 mV, at the top point at fast_hot.

Loops over row names in ngspice
   ``meas`` and ``echo`` lines inside a ``foreach`` did not expand
   ``v(xp$row.intg)`` or ``pix${row}_v`` (the variable name runs on into the
   suffix), so the first pixel and chain decks printed empty figures. The
   measures are written out row by row.

Own runs without the OSDI models
   ngspice runs started by a command bench load the PSP models only through
   the start-up file that signoff points to (SPICE_USERINIT_DIR). A deck run
   by hand outside signoff stops with "Unable to find definition of model".
   The model bench therefore runs only as a command bench.

Refusals that Icarus never printed
   With RESET_CYCLES = PRESET_CYCLES = 0 the phase counter's width came out
   as 0, and Icarus stopped on the zero-width cast before the ``$error``
   could print. Icarus also takes only a plain string in an elaboration
   ``$error``. The width is now at least 1 and the messages are plain
   strings, so each refusal prints its reason.

Detector current above its nominal value
   The model's injection efficiency came out above 1 (1.014 at 0.21 nA,
   1.003 at 0.66 nA at tt), because the lit pixels collect 2 to 3 pA more
   than the detector current at its nominal 20 mV bias (the model bench at
   tt). The detector bias is 37 mV at 0.21 nA and 5 mV at 0.66 nA, set by
   the replica for 0.4 nA, which explains part of it through Rd. The model takes the efficiency as measured, so it follows,
   and the datasheet gives the offset that results.

Noise of the buffer alone
   The first .noise of the buffer alone named its input hold source, which
   has no AC value, as the input source, and the analysis stopped without
   converging. Only the output total is used, so VCON is named as the input
   source instead. The noise record also read its results from fixed plot
   names (noise6, ac1), which ngspice numbers across analyses. It now keeps
   the current plot's name after each analysis.

Slow detailed routing of the sequencer
   At 40 % core utilisation the detailed router spent 318 s on Metal2 pin
   access between close cells, and the flow took about 8 minutes. A 30 %
   core with a placement density of 0.5 and cell padding of 2 and 1 sites
   brought routing to 161 s and the flow to 5 minutes. A 55 % core was
   slower again (328 s).

Slack of each corner
   The flow's metrics keep only the worst slack over both corners, and this
   OpenROAD's report_worst_slack has no corner option. A final-report hook
   (``flow/corner_slack.tcl``) writes the slack of each corner with
   ``report_checks -scenes``, and the flow script reads that.

Repeated keys in the flow's metrics
   The metrics file repeats keys: the antenna count once for each antenna
   check, and the instance area first with fill and then without. The
   reader takes the last value and reads the cell area from the standard
   cell key. With no violation the antenna log is empty, so the count comes
   from the routing metrics.

SDC gone before the clock-tree hook
   The flow clears SDC_FILE before POST_CTS_TCL runs, so the port budgets
   could not be set again after the tree was built. The configuration
   passes the SDC's path as COMREAD_SDC.

Output buffer
-------------

Starved folding sources
   Folding sources of L = 8 um on the shared PMOS gate got 0.25 uA, and the
   first stage stuck at the rails at slow_cold. A separate long diode now
   biases them.

Sinks in triode at slow_cold
   With long sources and low-gm sinks both sat in triode at slow_cold. The
   cascode-bias stacks were retuned and the sinks set to 4/4 um.

Bias noise
   The bias diode's noise reached the output through the 18 uA load mirror
   (about 20 uV a device). A 1 pF cap_cmim on the PMOS bias line brings it
   to about 6 uV.

Phase margin against output headroom
   An output NMOS of L = 1 um, tried for headroom, cut its gm and left
   56.5 degrees at fast_hot. It is back at 0.5 um, with the headroom taken
   from the sink side, and the nulling resistor was set for the final output
   gm (rppd l = 18 um, about 9 kOhm, 69.5 degrees at fast_hot).

Supply current
   A 20.8 uA output stage put the buffer at 35.6 uA. The output stage now
   runs at 18 uA and the bias branches at 0.5 uA (33.4 uA at most).

The notes above are from the class-A buffer. Those below were met when it
was given a class-AB output stage to drive the output line.

Class-A output on the line
   On the multiplexer bench the class-A buffer missed the line by 22.8 %FS
   at the end of a 300 ns slot at tt. When the select closed, the 4.8 pF
   line pulled the buffer's output towards its own level, the 18 uA output
   stage slewed it back, and the Miller loop overshot a rising step by
   0.24 V. The output stage is now class AB, with about 20 uA quiescent and
   0.6 mA on a line step.

Folding node collapse
   With 6 uA folding sources under 8 uA tails a line step threw the pair
   fully to one side and pulled the NMOS folding node from 2.65 to 1.15 V.
   While it recovered the line overshot by 50 mV and was still 1.1 mV off
   at 300 ns at slow_hot. Each folding source now carries the whole tail
   current (6 uA), and the error at 300 ns fell to 0.14 mV.

Cascode in triode at fast_hot
   A 64/0.5 um output PMOS sits deep in weak inversion at ff, 85 C (0.53 V
   from gate to source), which left the PMOS cascode above it with 20 to
   40 mV across it. The output PMOS is now 48/0.8 um, the bias drop device
   is shorter and the cascodes wider. Every device meant to be saturated
   has at least 39 mV above its saturation voltage at every corner and
   input level, but the PMOS tail at 2.09 V and 3.0 V, where the pairs hand
   over as intended.

Mirror pole on the line
   Sinks of 12/4 um put about 0.27 pF on the mirror node, a doublet near
   30 MHz, and the phase margin on the line fell to 44 to 50 degrees. The
   sinks are now 6/2 um.

Nulling resistors
   At about 2 kOhm the phase margin on the line was 54 degrees at fast_hot.
   Each output gate's Miller capacitor now has about 4 kOhm (rppd 0.5/8 um),
   near 1/gm of the output devices. A larger one raises the margin on the
   line further but flattens the loop gain with the select open and slows
   the line.

Quiescent check lost between analyses
   A vector made after the buffer bench's first analysis is not visible from
   the later plots, and ngspice stopped with "vector ends is not
   available". The bench writes the quiescent output check out for each
   input level.

Column multiplexer
------------------

Open selects as copies of the column select
   The line's 159 open selects were first copies (``m``) of ``colsel``, and
   ngspice refused them ("0 formal but 1 actual params"), because ``m`` is
   refused on a subcircuit that holds another subcircuit's instance (the
   level shifter). A transmission-gate cell of its own was then refused as a
   duplicate, because signoff keeps every subcircuit of a cell's file beside
   its own copy of the cell. The line now draws the open selects as ``m``
   copies of the two devices, sized as in ``colsel``.

Select taps that did not scale
   With the taps inside the copied cell the line came to 4.34 pF instead of
   4.79 pF. The kit's ``cparasitic`` does not follow ``m``. Each section now
   counts its selects' taps in one capacitor of its own.

Held levels from a parameter expression
   The multiplexer bench first held every column at 0.8 or 1.5 V instead of
   1.00, 1.50 and 2.09 V. Its amplifier sources were written with
   ``{dark-mid}``, which ngspice pastes into the expression without
   parentheses, so the product took only ``mid``. The levels are now
   written as ``({dark}-{mid})``.

A slot opened by the select's first value
   In the model the line moved before its first slot, because a select that
   leaves X after reset is a falling edge to Icarus. The line model now
   opens a slot only on a select that was closed, and a test runs the line
   through known settling and slew cases. The function had also used
   ``final``, a SystemVerilog keyword, as an argument name, which Icarus
   refused.

The same chain twice
   Synthesis merged the two identical scan chains into one, which drove both
   edges' selects from one set of flip-flops. ``comread_colscan`` now keeps
   its hierarchy.

Scan clock after its port buffer
   With a buffer on the scan clock's output port the clock tree skipped that
   net, and one register drove all 320 chain clocks with a 6 ns slew. The
   flow now buffers the outputs after the clock tree, and the scan clock's
   port gets a delay cell, because its hold check had come down to 10 ps.

Unknown selects in the first row
   Icarus misses a reset that is already low at time zero, and the chains
   get no clock in reset, so every deck drove 0.6 V (unknown) on the second
   group's selects in the first row. The co-simulation wrapper lets the
   logic see RST_N high for the first 20 ns, so that its fall is an event.

Select level shifters in the smoke deck
   With the selects' level shifters in the co-simulation smoke deck and a
   100 ns maximum step, ngspice stopped with "timestep too small" at a
   select edge, and with 8 ns guards at a clamp edge. It passed with a
   10 ns maximum step in 7 minutes. The smoke deck checks the selects at
   logic level on 1 pF, and the column benches, which carry the level
   shifters, run with their own step limits.

A planted fault with no figure
   With the select's PMOS gate on the select, the multiplexer bench's lines
   never reached a full-scale step, and its post script stopped because it
   could not fit the line's slew and time constant. The row then had no
   value, so signoff counted the fault as not caught. The post script now
   prints the settling, lag and crosstalk whatever the line does, and the
   slew and time constant only for the model (``-model``), which still
   fails on a line that does not settle. The fault reads 29 %FS.

Sequencer bench without the line model
   Once the model column held the line's model, the sequencer bench still
   compiled the model without ``model/comread_mux.sv``, and both sequencer
   rows gave no value in a whole run. The bench's source list now holds it.

CI beyond 30 minutes
   With the multiplexer CI took 33.8 and then 33.4 minutes on 8 cores.
   The multiplexer bench took 4 to 5 minutes a corner and ran three times a
   corner (its row, its planted fault and the model bench), the model bench
   ran its frame and its block simulations one after another, and the flow,
   whose rows come last, started when the test-mode runs ended and routed on
   two threads for 9.5 minutes beside the model benches. The multiplexer
   bench now steps at up to 8 ns (below the co-simulation's 10 ns output
   delay), starts its rows 1.7 us earlier with INT falling in the reset
   phase, and judges its first row, whose second group holds every case
   (2 minutes a corner). The model bench runs it beside its own transistor
   frame, the flow routes on four threads, the smoke and script tests run
   beside the sign-off runs, and the missing-hold-unit fault is caught on
   the last row's bench (1 minute) instead of the frame (6 minutes). CI
   then passed in 24.3 and 25.1 minutes.

Model line with a slow tail
   The model's line at first took its time constant between 30 and 3 mV
   from the final value, 44 ns at slow_cold, where the line still rings
   against the buffer. Its first row, which steps 2.1 V from the powered-up
   line, then read 2.2 mV low, and agreement came to 0.22 %FS against the
   project's 0.25. The tail below 3 mV is faster (3 to 0.3 mV in 75 ns,
   33 ns), and the model is read at the end of the slot, far below it, so
   the time constant is now taken between 3 and 0.5 mV (34 ns at
   slow_cold), which brings that pixel within 0.3 mV.

Chain timing along the edge
   The stock flow places the chains in a small core, so it cannot see the
   19.2 mm along an edge. Their timing was computed by hand, with Metal3
   1 um wide and 2 um from its neighbours (from the kit's Magic extraction
   file, variants hrhc for slow and lrlc for fast), sg13g2_dfrbpq_1 stages
   and a sg13g2_buf_8 repeater every 20 groups (2.4 mm) on the clock trunk
   and along the chain (from the kit's slow 1.08 V, 125 C and fast 1.32 V,
   -40 C Liberty files), by Elmore delay. Without repeaters the clock's
   slew at the far stages is about 3.9 ns, beyond the Liberty tables.

   ======================================================  ==========  ==========
   Figure                                                  Slow        Fast
   ======================================================  ==========  ==========
   Wire R and C per 120 um group pitch                     12.4 Ohm,   8.8 Ohm,
                                                           14.9 fF     12.2 fF
   Flip-flop clock-to-Q, setup, hold (ns)                  0.435,      0.164,
                                                           0.173,      0.071,
                                                           -0.007      -0.012
   Clock skew, group 159 to group 0 (ns)                   3.29        1.30
   Clock at group 0 after the launching edge (ns)          7.24        2.84
   Hold margin inside the chain (ns)                       0.43        0.17
   Same, with the clock run along the data (ns)            0.01        0.02
   Token setup and hold at group 0, falling-edge launch    56.6, 43.2  52.6, 47.3
   Token hold with a rising-edge launch (ns)               -6.8        -2.7
   Enable low before and after a stage change, worst (ns)  56.9, 43.1  52.7, 47.3
   ======================================================  ==========  ==========

   Hold inside the chain never depends on the skew, because a stage is
   clocked before the stage that feeds it. A token launched on the rising
   edge would reach group 0 before its clock and be taken one slot early,
   which is why the token and the enable leave on the falling edge. With the
   slow corner's metal resistance raised by 40 % for 125 C, group 0 gets the
   clock at 7.6 ns and every margin above stays above 42 ns. The skew is
   larger than the 4 to 5 ns over 38 mm that the plan estimated, because the
   clock runs out along the trunk and back along the chain.
