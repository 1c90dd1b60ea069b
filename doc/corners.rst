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
crossings``, which runs ``signoff sim benches/crossings.toml frame colamp_pm
buffer_pm noise settle biasspread lvlshift --corner`` with the five corners
above. The settling runs were repeated after the settling bench got its
150 us reset phase (design notes), with ``signoff sim benches/crossings.toml
settle`` at the same corners. No crossing failed.

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - x_slow_cold_3v6
     - x_fast_hot_3v0
     - x_slow_bcs_cold
     - x_fast_wcs_cold
     - x_fast_wcs_hot
   * - Signal error, %FS (3)
     - 0.78
     - 1.86
     - 1.69
     - 0.79
     - 0.92
   * - Amplifier output, lowest, V
     - 0.76
     - 0.34
     - 0.35
     - 0.76
     - 0.78
   * - Integration node, highest, V
     - 1.98
     - 2.36
     - 2.37
     - 1.98
     - 1.98
   * - MDI source to drain, lowest, V
     - 0.63
     - 0.25
     - 0.25
     - 0.63
     - 0.63
   * - Power, uW
     - 202
     - 164
     - 166
     - 204
     - 199
   * - Gate line at the preset's release, mV from its final level
     - -0.32
     - -0.34
     - -0.34
     - -0.32
     - -0.32
   * - Amplifier phase margin, reset, deg (60)
     - 67.6
     - 66.7
     - 62.8
     - 67.5
     - 70.4
   * - Amplifier phase margin, transfer, deg (60)
     - 80.1
     - 80.3
     - 79.0
     - 79.7
     - 81.5
   * - Buffer phase margin, lowest, deg (60)
     - 90.0
     - 69.0
     - 76.6
     - 90.7
     - 81.2
   * - Read noise at 85 C, uV (400)
     - 264
     - 291
     - 292
     - 263
     - 263
   * - Amplifier share of the noise, uV
     - 249
     - 271
     - 274
     - 247
     - 247
   * - Detector bias spread, sigma of 30, mV (5)
     - 1.26
     - 1.19
     - 1.20
     - 1.28
     - 1.25
   * - Settling, us (2)
     - 0.56
     - 0.56
     - 0.60
     - 0.55
     - 0.59
   * - Level shifter delay, rise and fall, ns
     - 10.1, 6.8
     - 8.9, 5.8
     - 11.2, 7.2
     - 6.2, 4.5
     - 7.7, 5.3

The lowest reset-loop margin is at x_slow_bcs_cold (62.8 degrees): slow
devices with the smaller capacitors leave the amplifier's unity-gain
frequency highest (8.0 MHz) against its non-dominant pole. The fast, hot,
3.0 V crossing leaves the amplifier output 0.34 V from ground at full scale
and MDI 0.25 V across it, and still gives 1.86 %FS.
