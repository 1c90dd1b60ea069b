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

Every row holds at every crossing. The figures were printed by ``make
crossings`` at 2a6168d, which runs ``signoff sim benches/crossings.toml frame
colamp_pm buffer_pm noise settle biasspread lvlshift --corner`` with the five
corners above. No crossing failed. The last row's crossings, with the
injection transistor at the fitted leakage and as extracted, are part of
``make droop`` and listed in the datasheet ("Readout of a whole column"):
``last_row`` reads 0.30, 0.50, 0.53, 0.30 and 0.30 %FS at the five crossings
in the order of the table below.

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
     - 0.59
     - 0.42
     - 0.36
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
     - 204
     - 166
     - 168
     - 206
     - 201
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
   * - Buffer phase margin, lowest, deg (60)
     - 90.0
     - 69.0
     - 76.6
     - 90.7
     - 81.2
   * - Read noise at 85 C, uV (400)
     - 266
     - 293
     - 294
     - 264
     - 264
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
     - 0.57
     - 0.56
     - 0.60
     - 0.56
     - 0.64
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
MDI 0.26 V across it, and gives 0.59 %FS. At ss, 3.6 V, -40 C the gate line
is still 20.7 mV above its level when the preset opens, because the bench
starts its frame 9 us after power-up, when the bias node IBDI has not yet
come down from VDD (datasheet, "Frame timing"). It settles before the
integration starts. The headroom, gate-line and dark-pixel figures are
recorded, and no row bounds them.
