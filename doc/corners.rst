Corner crossings
================

The sign-off corners (tt, slow_cold, slow_hot, fast_hot) pair each process
corner with one supply, one temperature and the matching passives. The runs
below cross them where the specification's ranges allow it, once each, from
the configuration ``benches/crossings.toml``, which includes
``signoff/comread.toml`` and adds the crossing corners. CI does not run it.
The pixel and the column amplifier are the extracted layouts, and the other
blocks are schematics with estimated wire loads.

.. list-table:: Crossing corners
   :header-rows: 1

   * - Name
     - Devices
     - VDD, VDDD
     - Temperature
     - Capacitors and resistors
   * - x_slow_cold_3v6
     - ss
     - 3.6 V, 1.08 V
     - -40 C
     - wcs
   * - x_fast_hot_3v0
     - ff
     - 3.0 V, 1.32 V
     - 85 C
     - bcs
   * - x_slow_bcs_cold
     - ss
     - 3.0 V, 1.08 V
     - -40 C
     - bcs
   * - x_fast_wcs_cold
     - ff
     - 3.6 V, 1.32 V
     - -40 C
     - wcs
   * - x_fast_wcs_hot
     - ff
     - 3.6 V, 1.32 V
     - 85 C
     - wcs

The noise row runs at 85 C at every corner, as in sign-off, so the two
temperatures of a crossing differ only in the other benches.

Results
-------

Every row holds at every crossing but power, which the specification states at
the typical corner only (see below). The figures were printed at a54a841 by
``signoff sim benches/crossings.toml frame colamp_pm buffer_pm noise settle
biasspread lvlshift mux --corner`` with the five corners above, the command
of ``make crossings``. Every column bench reads OUT at
the line's next stage, at the end of the column's slot. The last row's
crossings are in the datasheet ("Readout of a whole column"): read through
the line, ``last_row`` reads 0.31, 0.45, 0.53, 0.31 and 0.34 %FS at the
five crossings in the order of the table below (``signoff sim
benches/crossings.toml lastrow`` at a54a841).

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - x_slow_cold_3v6
     - x_fast_hot_3v0
     - x_slow_bcs_cold
     - x_fast_wcs_cold
     - x_fast_wcs_hot
   * - Signal error, %FS (3)
     - 0.37
     - 0.58
     - 0.42
     - 0.37
     - 0.50
   * - Dark pixel against its own current, %FS (recorded)
     - 1.82
     - 3.21
     - 2.01
     - 1.81
     - 2.88
   * - Amplifier output, lowest, V
     - 0.58
     - 0.35
     - 0.35
     - 0.58
     - 0.60
   * - Integration node, highest, V
     - 2.15
     - 2.36
     - 2.36
     - 2.15
     - 2.15
   * - MDI source to drain, lowest, V
     - 0.47
     - 0.26
     - 0.25
     - 0.47
     - 0.48
   * - P4's integration node, V
     - 2.15
     - 2.15
     - 2.15
     - 2.15
     - 2.15
   * - P0's change over Tint, mV (1)
     - 0.00
     - 0.52
     - 0.01
     - 0.02
     - 0.48
   * - Power, uW
     - 247
     - 198
     - 199
     - 253
     - 242
   * - Gate line before the preset's release, mV from its final level
     - 20.75
     - 0.00
     - 0.00
     - 1.57
     - 0.94
   * - Amplifier phase margin, reset, deg (60)
     - 67.8
     - 66.9
     - 63.1
     - 67.7
     - 70.6
   * - Amplifier phase margin, transfer, deg (60)
     - 80.2
     - 80.3
     - 79.1
     - 79.8
     - 81.5
   * - Buffer phase margin, lowest, own select and line, deg (60)
     - 73.4
     - 66.0
     - 67.9
     - 74.6
     - 70.2
   * - Buffer gain margin, lowest, dB (10)
     - 28.5
     - 23.5
     - 25.1
     - 32.4
     - 27.8
   * - Read noise at 85 C, uV (400)
     - 274
     - 301
     - 300
     - 273
     - 273
   * - Amplifier share of the noise, uV
     - 249
     - 270
     - 273
     - 246
     - 246
   * - Detector bias spread, sigma of 30, mV (5)
     - 1.10
     - 1.09
     - 1.03
     - 1.11
     - 1.18
   * - Settling, us (2)
     - 0.56
     - 0.50
     - 0.44
     - 0.55
     - 0.65
   * - Line settling, worst slot, %FS (0.1)
     - 0.0016
     - 0.0006
     - 0.0002
     - 0.0012
     - 0.0044
   * - Level shifter delay, rise and fall, ns
     - 10.1, 6.8
     - 8.9, 5.8
     - 11.2, 7.2
     - 6.2, 4.5
     - 7.7, 5.3


The lowest reset-loop margin is at x_slow_bcs_cold (63.1 degrees): slow
devices with the smaller capacitors leave the amplifier's unity-gain
frequency highest against its non-dominant pole. The fast, hot, 3.0 V
crossing leaves the amplifier output 0.35 V from ground at full scale and
MDI 0.26 V across it, and gives 0.58 %FS. At ss, 3.6 V, -40 C the gate line
is still 20.7 mV above its level when the preset opens, because the bench
starts its frame 9 us after power-up, when the bias node IBDI has not yet
come down from VDD (datasheet, "Frame timing"). It settles before the
integration starts. The headroom, gate-line and dark-pixel figures are
recorded, and no row bounds them. Power is specified at the typical corner
only. At 3.6 V the column draws up to 253 uW (ff, wcs passives, -40 C),
most of it the class-AB buffer's quiescent current, and the command that
makes this record reports the power row missed there.
