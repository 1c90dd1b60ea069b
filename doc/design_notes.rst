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

Pixel and gate line
-------------------

Dark integration nodes rising during readout
   A 512-row column holds its last row for 2.56 ms with the gate line off.
   With the line at VDD, the 3.4 V from MDI's gate to a dark drain drew
   16 pA of gate-induced drain leakage at fast_hot, and a dark pixel rose by
   87 mV (4.4% of full scale) before it was read. The leakage scales with
   the drain width and with the gate voltage. MDI is now 0.5/12 um (the same
   gate area, so the same matching), and the line's off level is VDETREF,
   which still holds MDI off because a detector node can only float up to
   its diode's forward voltage above DETCOM. The dark pixel now moves 6 mV
   and a full-scale one 0.3 mV at fast_hot (0.29% of full scale), from
   ``benches/droop.sp``.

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
   step. The short build now has a 150 us reset phase with a 50 us preset,
   and the settling script refuses a run whose lit pixel is under 1.8 V
   before readout.

Layout
------

MIM units wider than a third of the pitch
   Three columns of 9.075 um squares with their Metal5 enclosure and the
   wide-metal space need 31.4 um, over the 30 um pixel pitch. The unit is
   drawn 8.4 um wide, and the amplifier's Ca uses the same unit.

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
