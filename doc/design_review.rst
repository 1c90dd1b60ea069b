Design review
=============

The column plan was reviewed twice before design work, by reading the
specification and the plan and working concrete cases by hand. Nothing was
simulated in either review. Each fault found is listed below with the case
that showed it, how it was fixed in the design, and the bench or row that now
covers it. Findings R1 to R6 come from the first review and R7 and R8 from the
second. The severities are the reviewers' own.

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
       first 1000 clocks of every reset phase and off 300 us before MRST
       opens.
     - ``testmode`` runs two ramp frames with VTEST returned between them and
       judges the second (row ``readback``).
   * - R2
     - At fast_hot (Cint 0.45 pF) the full-scale pixel integrates 2.21 V, so
       with the first reference levels the colamp output left saturation at
       full scale.
     - serious
     - VRST 0.20 V, VCON 1.40 V and VDETREF 2.60 V, and the colamp output
       stack is sized for 0.25 V from either rail at 85 C.
     - ``frame`` prints ``colamp_min_v``, ``intg_max_v`` and
       ``mdi_vsd_min_v`` at every corner (rows ``function`` and
       ``function_tt``). The crossing of fast_hot at 3.0 V was run once
       (``signoff sim signoff/comread.toml frame --corner fast_hot --at
       vdd=3.0``): the amplifier output spans 0.35 to 2.66 V, the
       integration node reaches 2.35 V, MDI keeps 0.26 V, and the signal
       error is 1.99% of full scale.
   * - R3
     - The zero-charge pixel P0, with no detector, drains DET through MDI's
       weak-inversion tail and puts 1 to 2% of full scale into Cint.
     - serious
     - In ``frame`` and ``settle`` P0's DET is pulled to VRST through a
       1 MOhm bench resistor, so MDI stops within a microsecond of the
       preset's release.
     - ``frame`` prints ``p0_change_mv``, the change of P0's integration
       node over Tint, which must stay within 1 mV. It is 0.006 mV at tt and
       slow_cold. At 85 C it reaches 1.2 mV (slow_hot) and 4.0 mV (fast_hot)
       from the reverse leakage of MDI's drain junction to its well (1.2 pA
       at fast_hot), which every pixel collects alike, so the reference
       subtraction removes it. The 1 mV bound is therefore held at 27 C and
       -40 C only.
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
       amplifier's share of the noise was compared with the hand value once,
       in a scratch .noise run of the amplifier with its transfer load
       (241 uV against 155 uV, within a factor of 2). No bench repeats that
       comparison yet, and ``signoff/pending`` lists it.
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
     - ``tests/cases/cosim_smoke.sp`` shows the case in co-simulation. The
       self-checking sequencer bench (row ``sequencer_bench``) is listed in
       ``signoff/pending``.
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
     - ``buffer_pm`` (row ``buffer_pm``).
