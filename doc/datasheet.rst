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

A rising INT starts a frame. For RESET_CYCLES clocks (4000, 400 us) MRST
holds every integration node at VRST while the gate line is on, and the
detector preset is closed for the first 1000 of them. MRST then opens and
integration runs until INT falls, so Tint is the INT high time less the reset
phase. The falling INT turns the gate line off and starts the readout, one
row every 50 clocks.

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
     - row select off, amplifier reset closes
   * - 41 to 49
     - output valid

The sequencer reacts to an INT edge about three clocks late, because INT
passes a two-stage synchroniser. A falling INT inside the reset phase gives a
frame with Tint = 0. A rising INT during readout is ignored, keeps the gate
line off and pulses ``overrun`` for one clock.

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
