comread readout column
======================

comread is one column of a snapshot infrared readout in IHP SG13G2, built on
the 3.3 V sg13_hv MOS. Each pixel integrates its detector current by direct
injection onto a 0.5 pF integration capacitor. During readout the column
charge amplifier moves that charge onto its feedback capacitor, correlated
double sampling removes the amplifier's reset level, and a rail-to-rail
buffer with a class-AB output drives the column's output line through its
column select. Four lines run along the array's edges and carry four
columns at a time. A SystemVerilog sequencer runs the frame from the clock
and the INT pin, and a scan chain on each edge selects the columns.

The detector bias is set by a replica of the injection transistor. The gate
line of every injection PMOS is driven from a diode-connected copy of it
whose source sits at VDETREF, so each detector is biased at VDETREF for
the replica's current per unit, over process, supply and temperature and
with no trim. A preset switch in every pixel returns the detector node to
VDETREF at the start of each frame, and holds it there while the rows wait
for readout. During that wait a second replica holds the gate line about
0.5 V above the first one's gate, which shuts the injection transistor and
lowers its gate-induced drain leakage into the stored signals. The injection
transistor is two 0.3/10 um hv PMOS in series, inside the range in which
the PDK's model is fitted, and every replica unit is built the same way.

Signal path
-----------

::

   DETCOM --detector-- DET --MDI (common gate)--> integration node (Cint 0.5 pF)
                        |        ^                      |        |
             Cinj 0.25 pF|     gate line             MRST to   MSEL
                        |     (dibias)                VRST      |
                      VTEST                                     v
        column bus (2 pF) --> colamp (Ca 0.5 pF) --> CDS (Cc, Cs 1 pF) --> outbuf --> colsel --> OUT line (4.8 pF)

The transfer leaves the amplifier output at 2 VCON - Vint, because Ca
equals Cint. The clamp stores the amplifier's level just after its reset,
which removes its offset and reset noise, so the output is

   OUT = VCLAMP + Gcds (VCON - Vint)

with a CDS gain Gcds = Cc/(Cc + Cs + Cp). Cc carries a ninth, small unit
equal to the parasitic capacitance Cp of the CDS nodes (about 23 fF), so
Gcds is 0.5. An empty pixel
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
     - detector bias and preset level, and the gate line's level between
       frames; it sinks every detector's current while the rows wait for
       readout (0.33 uA a column at full scale) and sources the replicas'
       1.1 uA a column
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
   * - IBHOLD
     - bias
     - 1 uA out of the pin
     - hold-level current; its offset is IBHOLD times about 0.8 Mohm of
       rppd, so take it from a voltage over rppd
   * - IBCOL, IBBUF
     - bias
     - 2 uA into each pin
     - column amplifier and buffer bias
   * - CLK, RST_N, INT, TEST
     - logic (VDDD)
     - 10 MHz clock
     - clock, asynchronous reset, integration window, test mode
   * - SEL
     - logic (VDDD)
     - high for 300 ns of the column's slot
     - the column's group select, from the scan chain of its edge
   * - OUT
     - analog
     - 1.0 to 2.1 V
     - the column's end of its output line (OUT1 to OUT4, see "Column
       multiplexer"), up to 5 pF with the line's next stage

Frame timing
------------

A rising INT starts a frame. For RESET_CYCLES clocks (5000, 500 us) MRST
holds every integration node at VRST while the gate line is on, and the
detector preset is closed for the first PRESET_CYCLES (2000) of them. MRST
then opens and integration runs until INT falls, so Tint is the INT high time
less the reset phase. The falling INT turns the gate line off, to VDETREF,
and starts a settle phase of SETTLE_CYCLES clocks (500, 50 us). Five clocks
into it the preset closes again and holds every detector node at VDETREF
until the next preset window ends, because a lit detector would otherwise
charge its node above the gate line and drive current through the injection
transistor of a row that waits. Ten clocks into it GATE_HOLD hands the line
to the hold level, and the rows follow, one every ROW_CYCLES clocks (682
in the array, 50 in the column benches). GATE_HOLD returns the line to
VDETREF when the readout ends.

The hold level is the replica's gate plus an offset of about 0.5 V, from a
second replica with an rppd resistor between its gate and its drain, fed by
IBHOLD. It lowers the gate-to-drain voltage of every waiting injection
transistor, and with it the gate-induced drain leakage into the stored
nodes, while the offset keeps the channel shut. Its well is VDD, so the
level follows the injection transistor's threshold with the supply. The
hold source can only pull the line down, which is why the line first goes to
VDETREF. It slews the line at about 1 uA into the column's 6.6 pF share and
brings it within 14 mV of the hold level 8 us after the hand-over
(slow_cold, ``testmode`` bench), and the 50 us settle phase keeps that move
away from every row's transfer, where the line's 65 fF to the column bus
would put its charge on the amplifier.

The gate line carries the gates of every injection transistor in the column
and their wiring, and only the replica's IBDI current pulls it down from its
off level when the reset phase starts. For 512 rows it comes within 1 mV of
its level 122 to 185 us after the switch closes (``make gateline`` at
2a6168d, ``benches/crossings.toml`` bench ``gateline``, schematic bias block
with the extracted pixel's wiring per row, every corner and crossing, the
switch closing 70 us after power-up). Keep PRESET_CYCLES at least that long, and keep 300 us from the
preset's release to the end of the reset phase, which the detector node
needs to settle at 0.2 nA. Between frames the line sits at VDETREF, and with
the detector nodes preset to the same level every injection transistor is
off.

At power-up the replica's gate, the IBDI node, is pulled up with VDD
through the replica's 250 gates and comes down on IBDI alone. Start the
first frame at least 70 us after the supplies and IBDI are up. A frame that
starts 9 us after them, as in the column benches, needs up to 227 us for
its gate line (ss, 3.6 V, -40 C; 204 and 208 us with fast devices and wcs
passives at 3.6 V, ``make gateline``), and at ss, 3.6 V, -40 C the
``frame`` bench finds the line 20.7 mV above its level when the preset
opens (``doc/corners.rst``). The line still settles long before the integration
starts.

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
     - amplifier reset closes, and the scan of the groups starts
   * - 41.5 + 4g to 44.5 + 4g
     - group g's select closed (COLUMN_CYCLES = 4), its four columns on the
       four lines
   * - ROW_CYCLES - 1
     - guard clock, no select closed

The sequencer reacts to an INT edge about three clocks late, because INT
passes a two-stage synchroniser. A falling INT inside the reset phase gives a
frame with Tint = 0. A rising INT in the settle phase or the readout is
ignored, keeps the gate line off and pulses ``overrun`` for one clock.

RST_N is asynchronous. While it is low every output holds its reset value
(pixels in reset, gate line off, preset closed, amplifier reset, clamp and
sample closed, no row selected, gate line at VDETREF). Hold it low for at least 2 us at power-up. The synchroniser
resets as if INT were high, so a frame starts only on an INT rise seen after
RST_N is released: releasing RST_N while INT is high starts nothing, and the
next frame needs INT low, then high. PRESET_CYCLES must not exceed
RESET_CYCLES, SETTLE_CYCLES must be at least 11, COLUMN_CYCLES must be 2 to
4 and ROW_CYCLES must equal 42 + GROUPS x COLUMN_CYCLES; elaboration stops
with an error otherwise.

Test mode
---------

With TEST high the VTEST pin drives the Cinj line of the column. Ramp VTEST
linearly through the reset phase and the integration, so that each pixel
receives a constant test current Cinj dV/dt, and return it between frames.
The preset holds every detector node at VDETREF from the settle phase to
the next frame's integration, so the return leaves no charge behind. The expected
output step is Gcds (Cinj/Ca) dV, with dV the ramp's change over Tint and a
nominal Cinj/Ca of 0.5. Take the zero reference from a Tint = 0 frame of the
same pixels (INT falling inside the reset phase) with VTEST held still,
because a full-length frame without the ramp counts the detector node's
settling charge as signal. The readback figures and the 3 % row hold with no
detector on DET, as on a tester before hybridisation. With a detector
attached its current integrates with the test charge, and with the bench
detector in the dark the readback fails the 3 % row.

Sequencer
---------

``rtl/comread_seq.sv`` is synthesisable SystemVerilog with seven
parameters, and ``rtl/comread_colscan.sv`` is the scan chain of one array
edge, one flip-flop a group with its select gated by the scan enable.
``rtl/comread_readout.sv`` holds the sequencer and the two chains, and is
the top level for the flow and the co-simulation. The chip has 512 rows and
160 groups on each edge. The column benches run 5 rows and 2 groups (their
own and one more), and the short build of ``make rtl`` (reset 2500, preset
2000 clocks) serves the settling bench and the co-simulation smoke test.
A third build (reset 20, preset 10, settle 11 clocks) serves the
multiplexer bench.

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
   * - SETTLE_CYCLES
     - 500
     - at least 11, and long enough for the hold level (see above)
   * - ROWS
     - 4 (512 on the chip)
     - at least 1
   * - GROUPS
     - 2 (160 on the chip)
     - at least 1
   * - COLUMN_CYCLES
     - 4
     - 2 to 4; 4 is the fastest that settles the lines at every corner
   * - ROW_CYCLES
     - 42 + GROUPS x COLUMN_CYCLES
     - exactly that

The testbench ``benches/sequencer_tb.sv`` runs the sequencer inside the
column model with the design values and counts failed checks: the reset and
preset lengths in clocks, the preset's return five clocks into the settle
phase and its level at every clock outside integration, GATE_HOLD ten
clocks after the gate line's fall, high through every row, low in idle and
after RST_N and never with the gate line, row 0 SETTLE_CYCLES after the
gate line's fall, Tint against the INT window, the order and spacing of
every row event, one row selected at a time and in order, Tint = 0 on an
INT fall in the reset phase, an INT rise in the settle phase and during
readout, RST_N in mid-frame and released with INT high, and every row's
output against the model's equations. For the scan it checks, on both
edges, that group g's select closes in slot g of every row, exactly from
50 ns after its slot starts to 50 ns before it ends, that no select of an
edge is closed within 50 ns of a slot boundary or in the guard clock or as
the next row's clamp and sample close, the row length, an INT rise during
the scan, and RST_N in mid-scan, which clears the chains at once. It runs at
4 rows, at a short reset (200 and 100 or 200 clocks) with the shortest
settle phase, with 2 and 3 groups at 2, 3 and 4 clocks a group, and for one
frame at 512 rows and 160 groups. The ``sequencer`` bench
(``scripts/sequencer.tcl``) also checks that elaboration refuses ten bad
parameter sets with their own message, that Yosys elaborates the RTL with
both its native and its slang front end, and runs the reset test
``benches/sequencer_reset.sv`` in Icarus, which counts every output bit
that is X or Z after RST_N, asserted from time zero or between clock edges.

``flow/flow.tcl`` takes the readout top, the sequencer at 512 rows with
both 160-group chains, through the PDK's stock
OpenROAD flow (OpenROAD-flow-scripts, platform ihp-sg13g2, slang front end)
to a routed block at 10 MHz, with the slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) Liberty corners and a 5 % derate.

.. list-table:: Sequencer results (``signoff run`` of ``signoff/comread.toml`` at a54a841, benches ``sequencer`` and ``flow``, ROWS = 512, GROUPS = 160, COLUMN_CYCLES = 4)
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
     - 25.77
   * - Worst hold slack, slow and fast, 5 % derate (ns)
     - 0
     - 0.079
   * - Standard-cell area (um2)
     -
     - 83918
   * - Core area (um2)
     -
     - 221611

Column multiplexer
------------------

The array has 640 columns at a 30 um pitch, and their column circuits
alternate above and below it, so each edge holds 320 of them at 60 um.
Four output lines read four columns at a time. Column c (from 0) belongs to
group c div 4 and drives line OUT((c mod 4) + 1). OUT1 and OUT3 run along
the top edge, past the even columns, and OUT2 and OUT4 along the bottom
edge, past the odd ones. Each line passes 160 column selects over 19.2 mm
and ends at the chip's next stage (an ADC or pad driver).

.. list-table::
   :header-rows: 1

   * - Line
     - Edge
     - Columns
   * - OUT1
     - top
     - 0, 4, 8, ... 636
   * - OUT2
     - bottom
     - 1, 5, 9, ... 637
   * - OUT3
     - top
     - 2, 6, 10, ... 638
   * - OUT4
     - bottom
     - 3, 7, 11, ... 639

A row is read group by group, from group 0 to group 159. Each column's
buffer reaches its line through a column select (``circuits/colsel.spice``),
a transmission gate of hv NMOS 5/0.45 um and PMOS 10/0.4 um with its own
level shifter, about 1.1 kOhm at the worst corner (ss, 85 C, 2.1 V). A
line is Metal3, 1 um wide, with a VSS shield 2 um away on each side, tied
to VSS in every column cell. Its load, as the benches build it in
``benches/line.spice``, is as follows.

.. list-table:: Line load, from the parts' values in ``benches/line.spice`` at tt
   :header-rows: 1

   * - Part
     - pF
   * - Wire to the substrate (75 aF/um over 19.2 mm)
     - 1.44
   * - Shields at 2 um, both sides (19 aF/um a side)
     - 0.74
   * - 159 open selects (7.1 fF of junction and overlap and a 3 fF tap each)
     - 1.61
   * - The next stage's input
     - 1.00
   * - Residual coupling past a shield to the neighbouring line
     - 0.01
   * - Total (the buffer is specified for 5 pF)
     - 4.79

The buffer drives the line through its output devices. Its output stage is
class AB, with a floating class-AB control in the folded summing stage
between the gates of the NMOS and PMOS output devices, about 20 uA
quiescent at tt and about 0.6 mA on a full-scale line step. Its input pairs
keep the class-A buffer's sizes, because the CDS gain trim counts their
gate overlap, and run on 6 uA tails with folding sources of the same
current, so that a line step cannot collapse a folding node. Each output
gate has a 1 pF Miller capacitor with an rppd nulling resistor of about
4 kOhm. Between its slots the buffer drives only its own open select, so it
is shown stable on both loads.

.. list-table:: Buffer at unity gain, worst over 1.00, 1.25, 1.50, 1.75 and 2.09 V (``signoff run`` of ``signoff/comread.toml`` at a54a841, bench ``buffer_pm``, schematic)
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - Phase margin, own open select (degrees)
     -
     - 88.6
     - 92.5
     - 88.0
     - 85.2
   * - Phase margin, on the line (degrees)
     -
     - 69.4
     - 72.5
     - 69.0
     - 66.5
   * - Phase margin, worse of the two, ``buffer_pm``
     - 60
     - 69.4
     - 72.5
     - 69.0
     - 66.5
   * - Gain margin, own open select (dB)
     -
     - 26.9
     - 25.8
     - 26.8
     - 24.3
   * - Gain margin, on the line (dB)
     -
     - 33.1
     - 30.3
     - 33.2
     - 30.0
   * - Gain margin, worse of the two, ``buffer_gm`` (the project's own row)
     - 10
     - 26.9
     - 25.8
     - 26.8
     - 24.3
   * - Supply current (uA)
     -
     - 44.2
     - 43.7
     - 42.0
     - 44.7
   * - Input capacitance (fF)
     -
     - 8.58
     - 8.46
     - 8.55
     - 8.71

The wire's 1.7 kOhm and the 1.1 kOhm select put the line's own time
constant near 10 ns. The benches build the line in eight RC sections of
2.4 mm, with the open selects as copies of the select's two devices in each
section, and the column under test at the far end.

.. list-table:: Slot timing at COLUMN_CYCLES = 4 (10 MHz clock, clocks from the row start)
   :header-rows: 1

   * - Figure
     - Value
   * - Scan of a row
     - clocks 41 to 680, 160 slots of 4 clocks
   * - Select of group g closed
     - from 41.5 + 4g to 44.5 + 4g (300 ns), released 50 ns before and
       closed 50 ns after every slot boundary, whatever the chains' skew
   * - Guard clock
     - 681, before the next row's clamp and sample close
   * - Row
     - ROW_CYCLES = 42 + 160 x 4 = 682 clocks (68.2 us)
   * - Pixel rate
     - 2.5 Mpixel/s on each line, 10 Mpixel/s in all
   * - Readout of 512 rows
     - 34.9 ms after the 50 us settle phase
   * - Frame of 640 x 512 at Tint = 1.5 ms
     - 500 us reset, 1.5 ms integration, 50 us settle and 34.9 ms readout,
       37.0 ms, 27.0 frames a second

Take the line's value at the end of the column's slot, before its select
opens. The sequencer launches the token and the enable on the falling clock
edge, because the chain's clock runs against the data and reaches group 0
last. The chains' timing along 19.2 mm is computed by hand in the design
notes, because the stock flow places them in a small core.

The ``mux`` bench (``benches/mux.sp``) holds two groups of four columns,
each the CDS, the buffer and the select of ``circuits/column.spice``, on two
pairs of neighbouring lines, with the sequencer in co-simulation. Bench
sources stand for the column amplifiers and put dark (2.09 V), full-scale
(1.00 V) or mid-span (1.50 V) levels on the real Cs, and the sample switch
is open when the scan starts. The first row is judged. Its first group
sets the lines' levels, and its second group steps one line of each edge
by full scale, rising on one edge and falling on the other, while the
neighbouring line holds its level. ``scripts/mux.tcl`` compares the line's far
end at the end of each slot with the buffer's settled output before the
slot, so the input pair's kick on H, which must come back, is counted.

.. list-table:: Line settling with four clocks a group (``signoff run`` of ``signoff/comread.toml`` at a54a841, bench ``mux``, and the model bench's run of it for the slew and tail; schematic CDS, buffer, select and line)
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - Worst slot, ``line_settling_pct`` (%FS)
     - 0.1
     - 0.0012
     - 0.0020
     - 0.0074
     - 0.0006
   * - Rising full scale to dark (%FS)
     -
     - 0.0012
     - 0.0020
     - 0.0074
     - 0.0006
   * - Lag from the previous group (% of the step)
     -
     - 0.0011
     - 0.0018
     - 0.0066
     - 0.0005
   * - Crosstalk from the neighbouring line (%FS)
     -
     - 0.00003
     - 0.00002
     - 0.00005
     - 0.00016
   * - Line step as the select opens (mV)
     -
     - -0.397
     - -0.087
     - -0.021
     - -0.830
   * - Slew rate, rising and falling full-scale steps (V/us)
     -
     - 73, 93
     - 72, 91
     - 49, 60
     - 70, 90
   * - Tail time constant, rising and falling (ns)
     -
     - 31.1, 33.3
     - 34.5, 31.7
     - 32.1, 42.8
     - 28.2, 34.5

``line_settling_pct`` is the project's own row, in % of the 0.975 V
full-scale output. The rising step from full scale to dark is the worst slot
at every corner. Lag is the error at the end of a slot in % of the step from
the previous group, and crosstalk the error of a line that holds its level
while its neighbour steps.

.. list-table:: Line settling with fewer clocks a group, the worst slot in %FS against 0.1 (``make columns`` at a54a841, ``benches/records.toml`` benches ``mux_cycles2`` and ``mux_cycles3``; four clocks from the sign-off run above)
   :header-rows: 1

   * - Clocks a group
     - Select closed (ns)
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - 2
     - 100
     - 1.034
     - 1.035
     - 2.656
     - 1.022
   * - 3
     - 200
     - 0.043
     - 0.054
     - 0.142
     - 0.029
   * - 4
     - 300
     - 0.0012
     - 0.0020
     - 0.0074
     - 0.0006

COLUMN_CYCLES is therefore 4. The last of 512 rows then waits 34.9 ms for
its readout, and its droop is the one in "Readout of a whole column".

.. figure:: plots/line_settling.png

   The output line at its next stage and the buffer of the column that
   drives it through one slot at tt, a rising step from full scale to dark
   (``mux`` bench, schematic buffer, select and line). The buffer's output
   falls when the select closes onto the line's charge, and the class-AB
   output stage brings both to the final value.

Detector requirements
---------------------

The injection transistor works in weak inversion, so the detector bias moves
by n UT ln(I2/I1) over the signal range, about 30 mV from 0.2 to 0.65 nA.
The current in the detector's own shunt resistance Rd, and the charge on its
capacitance Cd, move with it and count as signal error. The signal error of
the whole column was swept against Rd and Cd with the rest of the bench
detector unchanged (``make detector``, extracted pixel and amplifier, the
error taken against the detector current at the nominal 20 mV bias). This
sweep and the low-light sweep below were recorded before the multiplexer,
with OUT at the class-A buffer into 5 pF. The line adds under 0.01 %FS at
the end of a slot (``line_settling_pct``), and the frame's errors read
through it differ from those before by about 0.01 %FS at the four
corners.

.. list-table:: Signal error, %FS (limits 2 at tt, 3 at every corner; ``make detector`` at 2a6168d, ``signoff/comread.toml`` bench ``frame``)
   :header-rows: 1

   * - Detector
     - tt
     - fast_hot
   * - Rd 10 GOhm, Cd 0.3 pF (the bench detector)
     - 0.37
     - 0.57
   * - Rd 3 GOhm
     - 0.99
     - 1.34
   * - Rd 2 GOhm
     - 1.40
     - 1.89
   * - Rd 1 GOhm
     - 2.41
     - 3.54
   * - Rd 300 MOhm
     - 8.51
     - 11.26
   * - Cd 1 pF
     - 0.70
     - 0.89
   * - Cd 2 pF
     - 1.75
     - 2.39
   * - Cd 3 pF
     - 3.09
     - 4.18
   * - Cd 10 pF
     - 11.10
     - 13.79

The function limits hold for a detector with Rd of at least 2 GOhm and Cd
of at most 2 pF, each with the other at the bench value (``make detector``
at 2a6168d). A larger Cd slows the detector node's settling after the
preset (about C n UT/I, so 0.2 nA on 3 pF needs more than the 300 us the
reset phase leaves), and the 0.2 nA pixel carries the largest error.

Below the specified 0.2 nA the detector node settles more slowly after the
preset opens (its time constant is about C n UT/I), and the charge it gives
up during integration counts as signal. ``make lowlight`` sweeps P1's
photocurrent down to 10 pA, with the bench detector's 12 pA of dark, Rd and
diode current added, and the frame's dark pixel (the bench detector with no
light) shows the dark signal itself.

.. list-table:: Signal error against the pixel's own current at low light, %FS (``make lowlight`` and ``frame`` at 2a6168d, ``signoff/comread.toml``, extracted pixel and amplifier)
   :header-rows: 1

   * - Photocurrent
     - tt
     - slow_cold
     - fast_hot
   * - none (dark pixel, 12 pA)
     - 2.49
     - 1.79
     - 3.24
   * - 10 pA
     - 2.15
     - 1.52
     - 2.81
   * - 20 pA
     - 1.82
     - 1.27
     - 2.40
   * - 30 pA
     - 1.57
     - 1.08
     - 2.08
   * - 50 pA
     - 1.20
     - 0.84
     - 1.60
   * - 75 pA
     - 0.92
     - 0.66
     - 1.20
   * - 100 pA
     - 0.73
     - 0.55
     - 0.93
   * - 150 pA
     - 0.50
     - 0.42
     - 0.58

A dark pixel integrates about 48 mV more than its 12 pA predict at tt
(36 mV) and 63 mV more at fast_hot (40 mV on the smaller Cint). The function limits (2 %FS at tt,
3 %FS at every corner) hold from 20 pA of photocurrent (32 pA with the
dark current) at the three corners swept, and a dark pixel misses both.

During readout the preset holds each detector node at VDETREF, and the
detector's current flows through the preset switch into VDETREF, so the
VDETREF source must sink the whole array's photocurrent then (0.21 mA for
640 x 512 pixels at 0.65 nA). With the gate line at the same level, MDI
has no gate drive and the waiting integration nodes collect only their
leakage (see "Readout of a whole column").

Performance
-----------

The figures below were printed by ``signoff run`` on
``signoff/comread.toml``, ``signoff/pixel.toml`` and ``signoff/colamp.toml``
(the run that ``make test`` makes) at commit a54a841, at the four corners (tt
3.3 V 27 C; slow_cold ss 3.0 V -40 C; slow_hot ss 3.0 V 85 C; fast_hot ff
3.6 V 85 C, with capacitors and resistors at their matching corners). The
pixel and the column amplifier are their extracted layouts in every bench.
The bias block, the CDS, the buffer, the column select, the line and the
level shifters are schematics with estimated wire loads and junction areas.
Every column bench reads OUT at the next stage at the far end of a full
line, at the end of the column's slot.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
     - Netlist
   * - Signal error against I Tint/Cint, whole column, read at the line (%FS)
     - 2 at tt, 3
     - 0.37
     - 0.36
     - 0.50
     - 0.57
     - extracted pixel and amplifier
   * - Signal error of the last row after a 34.9 ms readout (%FS, the project's own row)
     - 3
     - 0.11
     - 0.24
     - 0.20
     - 0.30
     - extracted pixel and amplifier, MDI at the fitted leakage
   * - Power per column, VDD, bias inputs and references (uW)
     - 250 at tt
     - 220
     -
     -
     -
     - extracted pixel and amplifier
   * - Test-mode readback error, untrimmed, whole column, no detector on DET (%)
     - 3
     - 0.55
     - 0.47
     - 0.42
     - 0.59
     - extracted pixel and amplifier
   * - Test-mode readback error of the pixel alone (%)
     - 3
     - 1.91
     - 1.74
     - 1.72
     - 2.00
     - extracted pixel
   * - Read noise at the output at 85 C, estimate from .noise plus CDS kTC (uV rms)
     - 400
     - 287
     - 270
     - 270
     - 303
     - extracted pixel and amplifier
   * - Pixel reset kTC at the output at 85 C, computed from kT/Cint, reported apart (uV rms)
     -
     - 49.7
     - 47.4
     - 47.4
     - 52.4
     - computed, nominal Cint at the corner
   * - Detector bias spread, sigma of 30 mismatch samples (mV)
     - 5
     - 1.09
     - 1.03
     - 1.07
     - 1.17
     - extracted pixel, schematic bias block, mismatch
   * - Column amplifier phase margin, reset, 2 pF bus (degrees)
     - 60
     - 67.8
     - 67.2
     - 69.8
     - 67.0
     - extracted amplifier
   * - Column amplifier phase margin, transfer, 2 pF bus (degrees)
     - 60
     - 80.5
     - 81.2
     - 82.9
     - 79.7
     - extracted amplifier
   * - Buffer phase margin at unity gain, lowest over 1.00 to 2.09 V, on its own open select and on the line (degrees)
     - 60
     - 69.4
     - 72.5
     - 69.0
     - 66.5
     - schematic
   * - Buffer gain margin, the same loads and levels (dB, the project's own row)
     - 10
     - 26.9
     - 25.8
     - 26.8
     - 24.3
     - schematic
   * - Settling to 0.1 % of full scale after row select, at the line's end (us)
     - 2
     - 0.55
     - 0.56
     - 0.66
     - 0.49
     - extracted pixel and amplifier
   * - Line settling at the end of a 300 ns slot, worst slot (%FS, the project's own row)
     - 0.1
     - 0.0012
     - 0.0020
     - 0.0074
     - 0.0006
     - schematic CDS, buffer, select and line
   * - Model against the transistor frame, largest output difference (%FS)
     - 2, and 0.25 (the project's own row)
     - 0.018
     - 0.027
     - 0.028
     - 0.014
     - model and extracted transistors
   * - Model against the check pixels in the calibration segments without a frame pixel (mV at the integration node, the project's own row)
     - 0.5
     - 0.099
     - 0.055
     - 0.115
     - 0.118
     - model and extracted pixel
   * - Largest residual of the chain's straight fits, 0.2 to 2.45 V (mV, the project's own row)
     - 0.25
     - 0.055
     - 0.046
     - 0.049
     - 0.093
     - extracted amplifier, schematic CDS and buffer
   * - INL of the model, 0.60 to 1.95 V, stretch row (%FS; the pixel's efficiency alone)
     - 0.5
     - 0.082
     - 0.051
     - 0.091
     - 0.127
     - model

The read noise rows run every corner at 85 C, so slow_cold and slow_hot give
the same figure there. Power is a row of the typical corner only.

The pixel's own readback and the amplifier's reset-loop margin are also
judged on each block alone (``signoff/pixel.toml`` and
``signoff/colamp.toml``), with the same result to 0.1 degree for the margin.

The frame reads five pixels: P0 without charge (the reference), P1 to P3 at
0.2, 0.425 and 0.65 nA, and P4, whose photocurrent integrates 1.95 V on the
Cint that the same run measures on two probe pixels before the frame starts
(0.460 to 0.557 pF, 1.2 to 1.7 % above the nominal scaled to the corner).
P4 carries the headroom figures. At slow_cold and 3.0 V its integration node
reaches 2.150 V with 0.465 V left across MDI, the amplifier output falls to
0.635 V, and the buffer input sits at 1.117 V, and P4's signal error there
is 0.25 %FS. The largest signal is P3's at fast_hot (2.16 V on 0.45 pF),
where the integration node reaches 2.36 V, the amplifier output comes within
0.35 V of ground and MDI keeps 0.26 V. These headroom figures are recorded,
and no row bounds them. The zero-charge pixel's integration node moves by
at most 0.57 mV over Tint in the frame and 0.70 mV in ``lastrow`` (both at
fast_hot), and ``scripts/frame_error.tcl`` fails either bench above 1 mV.
The frame's dark pixel reads 2.49, 1.79, 2.85 and 3.24 %FS above its own
12 pA at tt, slow_cold, slow_hot and fast_hot (see "Detector
requirements"). The crossings of
process, supply, temperature and passives are in ``doc/corners.rst``, and
every row holds there too.

.. figure:: plots/frame_readout.png

   Readout of five pixels at tt (extracted pixel and amplifier), from row 0
   at the end of the 50 us settle phase: P0 with no detector is the
   zero-charge reference, P1 to P3 carry 0.2, 0.425 and
   0.65 nA, and P4 integrates the full 1.95 V. The amplifier output steps by 2 VCON - Vint on each row select,
   and OUT, the line at its next stage, follows at half that step in the
   column's slot and holds it until the next row's slot.

.. figure:: plots/colamp_loop.png

   Loop gain of the column amplifier with the 2 pF bus and the CDS load,
   in reset and in transfer (extracted amplifier, tt).

.. figure:: plots/buffer_loop.png

   Loop gain of the output buffer at unity gain, on its own open select at
   1.00 V and on the line at 1.00 and 2.09 V (schematic, tt).

The plots are generated by ``make plots`` (``scripts/plots.tcl``) from the
typical-corner runs of ``frame``, ``colamp_pm``, ``buffer_pm``, ``mux`` and
``model``, and the layout pictures by KLayout in batch
(``scripts/layout_png.py``, a KLayout macro, because KLayout runs Python or
Ruby) from the built GDS. ``make noise-spectrum`` draws the noise density
(``scripts/noise_plot.tcl``).

Noise
-----

The read noise is an estimate from ngspice's .noise of the transfer phase,
held still with the pixel selected, plus the computed kTC of the CDS clamp
and sample, because ngspice has no periodic noise analysis and its devices
are silent in a transient. ``scripts/noise_total.tcl`` doubles the noise
power of the continuous noise at OUT, not its rms, for the two CDS samples,
and adds the clamp's and the sample's kTC with Cc and Cs at their nominal
1 pF scaled to the corner:

   read noise = sqrt(2 v_out^2 + kT/(Cc + Cs) + kT/Cs)

Doubling the power overstates the buffer's share, which follows the hold
capacitor and reaches a sample of OUT once, so the figures err high.
``make noise-spectrum`` records the parts (``benches/noise_spectrum.sp``,
at a54a841 with ``benches/records.toml``, benches ``noise`` and
``noise_spectrum``, extracted pixel and amplifier, schematic CDS, buffer,
select and line, at 85 C). The output is the line's far end, the next
stage's input, with the buffer's select closed.

.. list-table:: Read noise at OUT, uV rms, 85 C (estimates from .noise)
   :header-rows: 1

   * - Part
     - tt
     - fast_hot
   * - Column amplifier with the selected pixel and references, through the CDS, buffer and line
     - 234.1
     - 248.7
   * - Output buffer alone, unity gain, on its select and the line
     - 140.2
     - 147.6
   * - CDS clamp and sample kTC (computed)
     - 86.1
     - 90.8
   * - Sum of the parts (root sum of squares)
     - 286.2
     - 303.2
   * - Read noise of the ``noise`` bench
     - 286.5
     - 303.5
   * - Pixel reset kTC, computed, reported apart
     - 49.7
     - 52.4

The ``noise`` bench also runs .noise to the amplifier's own output and
prints the amplifier's share at OUT (``amplifier_noise_uv``): that noise
times the nominal CDS gain of 0.5, with its power doubled for the two
samples. At 85 C it is 258.6 uV at tt, 249.4 uV at slow_cold and slow_hot
and 270.3 uV at fast_hot (``signoff run`` of ``signoff/comread.toml`` at
a54a841, bench ``noise``, extracted pixel and amplifier, schematic CDS,
buffer, select and line).
That is 1.61 to 1.74 times the hand estimate of 155 uV, inside the factor
of 2 that the script requires. It has no roll-off of the CDS, buffer and
line above about 5 MHz, so it lies 9 to 11 % above the filtered share in
the table. The class-AB buffer alone on the line gives 140 uV at tt, where
the class-A buffer into 5 pF gave 136 uV (``make noise-spectrum`` at
2a6168d), and the read noise is 9 to 10 uV higher than it was then.

The pixel reset kTC is computed, not simulated. The script takes
sqrt(kT/Cint) at the bench's 85 C, with Cint the nominal 0.5 pF scaled by
the corner's MIM capacitance per area (0.45 to 0.55 pF), and multiplies it
by the nominal chain gain of 0.5 (Cint/Ca of 1 times a CDS gain of 0.5).
No extracted capacitance enters it.

.. figure:: plots/noise_density.png

   Output noise density at 85 C, tt and fast_hot: OUT, the column
   amplifier's share at OUT, and the buffer alone (estimate from .noise;
   extracted pixel and amplifier, schematic CDS and buffer).

Power by block
--------------

``make power`` runs ``benches/power.sp``, the column with each block on a
supply of its own, through one frame of the short sequencer build at tt
(250 us reset, 40 us integration, 75 us readout of five rows after the
settle phase), with the buffer driving its line through its select in each
row's slot. The figures below are from that run (at a54a841,
``benches/records.toml``), with the pixel and the amplifier extracted and
the other blocks as schematics. The blocks add up to the bench's
``power_uw`` of 220.71 uW, which counts VDD, VDDD, the bias inputs and the
references as the ``frame`` bench does. The row drivers' high side on VROWS
(0.55 uW, which charges the five 640-pixel select lines, so each column's
share is 1/640 of it) is left out of both.

.. list-table:: Power at tt, average over the short frame (``make power`` at a54a841)
   :header-rows: 1

   * - Block
     - uW
   * - Output buffer, with IBBUF, and the charge it puts on its line
     - 152.50
   * - Column amplifier, with IBCOL
     - 64.89
   * - VDETREF (the two replicas, the array's injection transistors and the preset)
     - 3.04
   * - Level shifters, the column select's among them, VDD and VDDD
     - 0.26
   * - Pixels (VDD, wells only)
     - 0.02
   * - Row drivers (VDDD side), CDS, VCON and VCLAMP
     - 0.00 (under 0.001 each)
   * - VRST (sinks current)
     - -0.02
   * - Sum, the bench's ``power_uw``
     - 220.71

The class-AB buffer draws 44.2 uA at tt (``supply_ua`` of ``buffer_pm`` in
the ``signoff run`` at a54a841), 11 uA more
than the class-A buffer, whose block took 115.91 uW in the same bench at
2a6168d. The reset phase draws 220.23 uW, integration 220.55 uW and readout
222.36 uW, where the buffer charges its line. Weighted to the full frame of
the ``frame`` bench (500 us reset, 1500 us integration, 75 us readout) the
same run gives 220.54 uW (``full_frame_uw``). The ``frame`` bench itself
prints 220.43 uW at tt, the figure of the performance table. In the
array each column drives its line for 0.3 us of every 68.2 us row, so the
line's share of the power is smaller still than in these short rows.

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
     - Vb = Gbuf Vh + V_os
   * - column select and line (``comread_mux``)
     - ``OUT(T) = Vb - s SR tau exp(-(T - t_s)/tau)`` after a slew of
       ``t_s = (abs(dV) - SR tau)/SR``, or ``Vb - dV exp(-T/tau)`` for a step
       of up to SR tau

VRST' is the integration node just after the reset opens, eta(I) the share
of the detector current at its nominal 20 mV bias that reaches Cint,
dV_off(I) the step as the gate line turns off and the preset returns (a
pixel without current has its own), V_sel the output step of the row select
alone and V_inj the CDS switches' injection at zero signal. The line starts
each slot from where the last one left it plus the injection V_rel of its select
as it opens. dV is the step from there to the buffer's output Vb, s its
sign, T the time the select is closed, and the slew rate SR and time
constant tau are taken apart for rising and falling steps. The model column
is group 0's first column on the top edge, and it is read at the end of its
slot. The model leaves out test mode, leakage during readout and noise.

The pixel's eta(I) and dV_off(I) pass through points measured at the
calibration currents I_k. Between two of them the efficiency is linear in
ln I::

    eta(I) = eta_k + (eta_k+1 - eta_k) ln(I / I_k) / ln(I_k+1 / I_k)

Below the first point or above the last it keeps that point's value. The step
is linear in I from the dark pixel's at I = 0 through the same points.

The ``model`` bench (``scripts/model.tcl``) takes every parameter from
block simulations at the corner, with the extracted pixel and amplifier:

* ``benches/model_cint.sp``: Cint, from the AC current into the integration
  node through the closed reset switch. It runs first, because Cint scales
  the calibration currents.
* ``benches/model_pixel.sp``: eight lit pixels at the calibration currents,
  four check pixels and one without a detector, through a whole frame's
  reset, 1.5 ms integration, the preset's return and the hand-over to the
  hold level, with the bias block and the rest of the array on the global
  lines. It gives VRST', eta and dV_off at each calibration current, and the
  detector bias. The dark pixel's dV_off is taken from VRST', so it keeps
  that pixel's drift over Tint.
* ``benches/model_chain.sp``: seven pixel levels from 0.2 to 2.45 V, beyond
  the largest frame node of every corner (2.36 V at fast_hot), read through
  the amplifier, CDS and buffer at the sequencer's row timing in two passes.
  Each lit pixel's reset gate is driven 2 V above its level while the level
  is set, because a gate at VDD passes only about 2.0 V at slow_cold. Line
  fits at each block's own nodes give the amplifier's gain and V_sel, Gcds
  and V_inj, and Gbuf and V_os. The largest residual of the three fits is
  printed as ``chain_fit_residual_mv`` and held to 0.25 mV by the project's
  own row ``model_chain_fit``, which is 0.5 mV at the integration node.
* ``benches/colamp_pm.sp``: the transfer loop gain A beta at 100 Hz.
* ``benches/mux.sp``, the multiplexer bench: the mean slew rate of the
  full-scale steps, rising and falling, their settling time constant from
  the last crossings of 30 mV and 3 mV from the final value, and the mean
  step of a line as its select opens (``scripts/mux.tcl -model``).

Ca is not measured. It is derived from the transfer gain Gt of the chain
bench as Ca = Cint / (Gt (1 + 1/(A beta))), so that the model's amplifier
returns Gt.

The calibration currents integrate 0.50, 0.75, 0.90, 1.05, 1.55, 1.65, 2.05
and 2.25 V on the measured Cint in 1.5 ms (I = V Cint / Tint), so they
follow Cint from corner to corner. They span the 0.60 to 1.95 V sweep with a
point beyond each end, and 2.25 V covers P3 at fast_hot, which integrates
2.16 V there. No calibration current is a current of the frame, so the
frame's pixels lie between calibration points. Agreement is the largest
difference between the model's output and the transistor frame's at the
frame's five pixels, on the same currents and INT window, so it checks the
model at those five signals only, none of them a calibration current. The
bench fails if it is given fewer than six points, a point within 3 % of a
frame pixel's current at the corner, calibration currents that do not
bracket every frame pixel and every current of the INL sweep, or a Cint more
than 1 % from the one that the frame measures on its probe pixels, because
Cint cancels out of the model once the efficiency is computed on it.

Four segments between calibration points hold no frame pixel (0.75 to 0.90,
0.90 to 1.05, 1.55 to 1.65 and 2.05 to 2.25 V), so the frame cannot see a
bend of the efficiency there. ``benches/model_pixel.sp`` carries a check
pixel at the middle of each (in ln I), the model runs at the same currents,
and the largest difference of the integration node is printed as
``midsegment_node_mv`` and held to 0.5 mV by the project's own row
``model_midsegment``. The bench fails if any other segment holds neither a
frame pixel nor a check. At the four corners the nearest point is 4.3 % from
a frame pixel (2.25 V against P3 at fast_hot).

The chain bench reads the buffer's own output, with its select open, so
that the line is counted once, in its own model. The bench writes these
into the package ``comread_parameters`` for the corner, runs the transistor
frame (``benches/frame.sp``) and the model on the
same pixel currents and INT window, and prints their largest output
difference over P0 to P4. It then runs the model at 56 pixel currents
spanning 0.60 to 1.95 V of integrated signal on the corner's nominal Cint,
for the INL against the best straight line. ``model/nominal_parameters.sv``
holds the design values, which the sequencer's testbench uses.

.. list-table:: Model parameters from the block simulations (``signoff run`` of ``signoff/comread.toml`` at a54a841, bench ``model``; extracted pixel and amplifier, schematic bias, CDS, buffer, select, line and level shifters)
   :header-rows: 1

   * - Parameter
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - VRST' (V)
     - 0.1953
     - 0.1964
     - 0.1963
     - 0.1939
   * - Cint (pF)
     - 0.5087
     - 0.5571
     - 0.5573
     - 0.4602
   * - calibration currents, 0.50 to 2.25 V (nA)
     - 0.1696 to 0.7630
     - 0.1857 to 0.8356
     - 0.1858 to 0.8360
     - 0.1534 to 0.6903
   * - eta at 0.50 V
     - 1.0217
     - 1.0147
     - 1.0221
     - 1.0333
   * - eta at 0.75 V
     - 1.0107
     - 1.0077
     - 1.0100
     - 1.0162
   * - eta at 0.90 V
     - 1.0079
     - 1.0058
     - 1.0070
     - 1.0119
   * - eta at 1.05 V
     - 1.0061
     - 1.0046
     - 1.0051
     - 1.0092
   * - eta at 1.55 V
     - 1.0034
     - 1.0028
     - 1.0023
     - 1.0050
   * - eta at 1.65 V
     - 1.0031
     - 1.0026
     - 1.0021
     - 1.0046
   * - eta at 2.05 V
     - 1.0024
     - 1.0022
     - 1.0014
     - 1.0035
   * - eta at 2.25 V
     - 1.0022
     - 1.0021
     - 1.0012
     - 1.0031
   * - dV_off without current (mV)
     - 0.20
     - 0.23
     - 0.45
     - 0.76
   * - dV_off at 0.50 V (mV)
     - 0.45
     - 0.45
     - 0.46
     - 0.48
   * - dV_off at 2.25 V (mV)
     - 1.13
     - 1.09
     - 1.16
     - 1.18
   * - detector bias at 0.50 V (mV)
     - 45.5
     - 38.4
     - 46.7
     - 53.1
   * - detector bias at 2.25 V (mV)
     - -1.4
     - 0.1
     - -8.4
     - -0.9
   * - Ca, derived (pF)
     - 0.5018
     - 0.5501
     - 0.5504
     - 0.4534
   * - A beta, transfer, 100 Hz
     - 1811
     - 1943
     - 1845
     - 1658
   * - V_sel (mV)
     - -7.40
     - -5.15
     - -5.19
     - -10.21
   * - Gcds
     - 0.5001
     - 0.5003
     - 0.5003
     - 0.4998
   * - V_inj (mV)
     - -0.28
     - -0.09
     - 0.00
     - -0.53
   * - Gbuf
     - 1.00000
     - 1.00000
     - 1.00000
     - 1.00000
   * - V_os (mV)
     - -0.000
     - -0.002
     - -0.003
     - 0.011
   * - line slew, rising (V/us)
     - 73.0
     - 72.0
     - 48.7
     - 70.3
   * - line slew, falling (V/us)
     - 92.6
     - 91.0
     - 60.4
     - 90.0
   * - line tail tau, rising (ns)
     - 31.1
     - 34.5
     - 32.1
     - 28.2
   * - line tail tau, falling (ns)
     - 33.3
     - 31.7
     - 42.8
     - 34.5
   * - V_rel, line step as the select opens (mV)
     - -0.397
     - -0.087
     - -0.021
     - -0.830
   * - largest residual of the chain fits (mV)
     - 0.055
     - 0.046
     - 0.049
     - 0.093

.. list-table:: Model against transistors, %FS of the 0.975 V output signal (``signoff run`` of ``signoff/comread.toml`` at a54a841, bench ``model``; model against the frame with the extracted pixel and amplifier, read at the line)
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - Agreement, largest output difference over P0 to P4
     - 2 %FS
     - 0.018
     - 0.027
     - 0.028
     - 0.014
   * - INL of the model, 0.60 to 1.95 V, 56 points (stretch row)
     - 0.5 %FS
     - 0.082
     - 0.051
     - 0.091
     - 0.127

Every pixel agrees within 0.27 mV at OUT at every corner. The largest
difference is P0 (no charge) at slow_hot, where the model reads 0.27 mV low.

Gain error, offset and INL
--------------------------

The chain's gain error and offset are taken from a straight line through
the output against the ideal integrated signal I Tint/Cint, with Cint at the
corner's nominal value. The offset is referred to the integration node and
taken against the zero-charge pixel P0, and the INL is the largest
deviation from that line in % of the 1.95 V full scale. The transistor
figures come from the four lit pixels of the model bench's frame, the model
figures from its 56 points over the span.

The INL row judges the model alone. In the model the amplifier, the CDS and
the buffer are straight lines, so its INL covers the pixel's efficiency
alone: the curvature of eta(I) I over the span, measured at the calibration
currents and interpolated between them. The bend of the other blocks is
bounded apart, by the chain fit residual (row ``model_chain_fit``,
0.25 mV), which on the transistors is 0.046 to 0.093 mV. The
efficiency falls steeply at the low end (1.022 at 0.50 V and 1.008 at
0.90 V at tt), which bows the transfer there. The transistor INL has only
the four lit pixels, with P3 and P4 both near 1.95 V at tt.

.. list-table:: Transfer figures (``signoff run`` of ``signoff/comread.toml`` at a54a841, bench ``model``; the transistor frame has the extracted pixel and amplifier and is read at the line)
   :header-rows: 1

   * - Figure
     - Source
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - Gain error (%)
     - transistors
     - -0.65
     - -0.14
     - -0.51
     - -1.22
   * - Gain error (%)
     - model
     - -0.67
     - -0.13
     - -0.48
     - -1.32
   * - Offset at the integration node (mV)
     - transistors
     - 10.8
     - 7.3
     - 12.0
     - 15.1
   * - Offset at the integration node (mV)
     - model
     - 10.3
     - 6.3
     - 10.4
     - 15.8
   * - INL (%FS)
     - transistors, four points
     - 0.050
     - 0.037
     - 0.066
     - 0.062
   * - INL (%FS)
     - model, 56 points
     - 0.082
     - 0.051
     - 0.091
     - 0.127

The gain is 0.65 % low at tt (0.13 to 1.32 % over the corners). The
extracted Cint of 0.509 pF is 1.7 % above its nominal 0.5 pF, and the
amplifier returns 1.3 % of that (a transfer gain of 1.013, with Cint/Ca of
1.014), because Ca is built from the same unit. The rest comes from the
efficiency, whose excess falls as the current rises. The offset is charge that the lit pixels collect and P0 does
not. An efficiency above 1 means that a pixel integrates more than the
detector current at its nominal bias, 3.7 pA more at 0.17 nA and 1.7 pA more
at 0.76 nA at tt, and over 1.5 ms a nearly constant excess reads as an
offset. Part of it is Rd's current at the real detector bias, which is
46 mV at 0.17 nA and -1.4 mV at 0.76 nA rather than 20 mV (the replica sets
the bias for 0.4 nA). The gate line's turn-off step differs between lit and
dark pixels by at most 0.9 mV.

.. figure:: plots/transfer.png

   Output against the ideal integrated signal at tt: the model over the span
   and the transistor frame's four pixels (extracted pixel and amplifier).

Readout of a whole column
-------------------------

With four outputs the last of 512 rows waits 34.9 ms between the gate line's
turn-off and its row select. Leakage into the waiting integration nodes
differs from row to row, and no reference pixel removes it. The preset holds
every detector node at VDETREF during that wait, and the gate line waits at
the hold level, about 0.5 V above the replica's gate, so MDI's channel is
shut and its gate-to-drain voltage is lower than at VDETREF. A dark node
then collects MDI's gate-induced drain leakage and its drain junction
current, which grow with temperature and with the gate-to-drain voltage.

The kit's hv PMOS model gives a drawn device (``pre_layout=0``) a shorter
gate overlap, so that the extraction's overlap capacitance is not counted
twice, and its gate-induced drain leakage follows the overlap. The extracted
MDI therefore leaks about half as much as the fitted model says. Leakage is
a device property that extraction never adds back, so every hold figure
below, and the row ``last_row``, is taken with both MDI halves at the
fitted model (``scripts/fitted_mdi.tcl`` sets them back to
``pre_layout=1`` in the extracted pixel).

``make droop`` runs ``benches/droop.sp``, a full-scale and a dark pixel of
the extracted layout (each with the bench detector, the dark one without
light) with the bias block and the array load, and prints the change of
each integration node from row 0 to the last row and the larger of the two
in %FS. It runs at every corner and crossing, with the offset resistor's
segments at 165, 195 (the design value) and 225 um, at the fitted and at the
extracted leakage. The readout time is the deck's parameter ``readout``.

.. list-table:: Integration-node change over a 34.9 ms readout at the hold level (``make droop`` at 2a6168d, ``benches/crossings.toml`` bench ``droop``, extracted pixel with MDI at the fitted model)
   :header-rows: 1

   * - Corner
     - Hold offset, mV
     - Full-scale pixel, mV
     - Dark pixel, mV
     - Larger, %FS
     - Larger as extracted, %FS
   * - tt
     - 570
     - 0.09
     - 0.47
     - 0.02
     - 0.03
   * - slow_cold
     - 675
     - -0.01
     - 0.36
     - 0.02
     - 0.01
   * - slow_hot
     - 608
     - -0.07
     - 5.17
     - 0.27
     - 0.26
   * - fast_hot
     - 470
     - 4.23
     - 21.55
     - 1.11
     - 0.71
   * - ss, 3.6 V, -40 C (x_slow_cold_3v6)
     - 674
     - -0.01
     - 0.23
     - 0.01
     - 0.01
   * - ff, 3.0 V, 85 C (x_fast_hot_3v0)
     - 465
     - 0.20
     - 23.62
     - 1.21
     - 0.69
   * - ss, bcs passives, 3.0 V, -40 C (x_slow_bcs_cold)
     - 518
     - 0.08
     - 0.33
     - 0.02
     - 0.01
   * - ff, wcs passives, 3.6 V, -40 C (x_fast_wcs_cold)
     - 681
     - 0.17
     - 0.84
     - 0.04
     - 0.02
   * - ff, wcs passives, 3.6 V, 85 C (x_fast_wcs_hot)
     - 631
     - 1.98
     - 22.18
     - 1.14
     - 0.63

.. list-table:: Larger droop over 34.9 ms against the offset resistor, %FS, with the hold offset in mV (``make droop`` at 2a6168d, fitted MDI)
   :header-rows: 1

   * - Corner
     - 165 um
     - 195 um
     - 225 um
   * - slow_hot
     - 0.32 (482)
     - 0.27 (608)
     - 0.26 (681)
   * - fast_hot
     - 1.34 (360)
     - 1.11 (470)
     - 1.26 (581)
   * - x_fast_hot_3v0
     - 1.67 (356)
     - 1.21 (465)
     - 1.31 (547)
   * - x_fast_wcs_hot
     - 0.95 (495)
     - 1.14 (631)
     - 1.36 (752)

At the cold corners and at tt every length stays within 0.07 %FS. Below an
offset of about 0.4 V MDI's channel opens at ff, 85 C and the droop climbs
fast (1.67 %FS at 356 mV), while above about 0.5 V the gate-induced leakage
grows again with the gate-to-drain voltage. 195 um gives the lowest of the
worst droops (1.21 %FS, ff at 3.0 V and 85 C). The offset follows IBHOLD
times the rppd corner, which sets the spread between fast_hot (bcs) and the
wcs crossing. A droop of 0.5 %FS (0.126 pA over 34.9 ms on 0.45 pF) is not
reached by the level alone, because the gate-induced and junction leakage
that remain at the best level are about 0.25 pA at ff, 85 C.

The ``lastrow`` bench judges the result through the whole column: a
zero-charge pixel is read in row 0, after the settle phase, and a
full-scale pixel (0.65 nA) in the last row after 34.9 ms at the sequencer's
readout levels, both through the amplifier, the CDS and the buffer, with
MDI at the fitted model. Its signal error against I Tint/Cint is the
project's own row ``last_row``, held to the function limit of 3 %FS at
every corner. The bench also prints the droop of the full-scale pixel and
of a dark pixel over the readout, each on its own node.

.. list-table:: The last row after a 34.9 ms readout: each node's change over the readout and the signal error (``make droop`` at 2a6168d, ``benches/crossings.toml`` benches ``lastrow`` and ``lastrow_extracted``, extracted pixel and amplifier)
   :header-rows: 1

   * - Corner
     - Full-scale node, mV
     - Dark node, mV
     - last_row, %FS (limit 3)
     - Full-scale node as extracted, mV
     - Dark node as extracted, mV
     - Error as extracted, %FS
   * - tt
     - -0.76
     - 0.32
     - 0.13
     - -1.12
     - 0.29
     - 0.15
   * - slow_cold
     - -0.58
     - 0.32
     - 0.22
     - 0.33
     - 0.33
     - 0.27
   * - slow_hot
     - 1.35
     - 5.33
     - 0.20
     - 0.83
     - 5.40
     - 0.17
   * - fast_hot
     - 4.58
     - 21.52
     - 0.34
     - 2.98
     - 13.93
     - 0.42
   * - ss, 3.6 V, -40 C (x_slow_cold_3v6)
     - 0.80
     - 0.12
     - 0.30
     - 0.20
     - 0.07
     - 0.27
   * - ff, 3.0 V, 85 C (x_fast_hot_3v0)
     - 1.83
     - 23.65
     - 0.50
     - 0.79
     - 13.30
     - 0.55
   * - ss, bcs passives, 3.0 V, -40 C (x_slow_bcs_cold)
     - -2.32
     - 0.45
     - 0.53
     - -1.68
     - 0.31
     - 0.50
   * - ff, wcs passives, 3.6 V, -40 C (x_fast_wcs_cold)
     - 0.92
     - 0.73
     - 0.30
     - -0.08
     - 0.32
     - 0.25
   * - ff, wcs passives, 3.6 V, 85 C (x_fast_wcs_hot)
     - 3.47
     - 22.43
     - 0.30
     - 3.43
     - 12.52
     - 0.31

The table was recorded before the multiplexer was built, with OUT read at
the buffer into 5 pF. Read at the line's next stage at the end of the
column's slot, with the same 34.9 ms readout, ``last_row`` reads
0.11, 0.24, 0.20, 0.30 %FS at tt, slow_cold, slow_hot and fast_hot (``signoff run`` at
a54a841) and 0.31, 0.45, 0.53, 0.31 and 0.34 %FS at the five crossings in the
order of the table (``signoff sim benches/crossings.toml lastrow`` at
a54a841), and the nodes' changes over the readout are the same within
0.03 mV.

The row ``last_row`` is met at every corner and crossing with MDI at the
fitted leakage, 0.53 %FS at worst (ss, bcs passives, 3.0 V, -40 C). The
dark node is read in no row; at the fitted leakage it rises by up to 24 mV
(1.2 %FS) at ff, 85 C, about 1.7 times its extracted rise, while the
full-scale node, whose detector the preset holds at VDETREF, moves by at
most 4.6 mV.

Drawn cells
-----------

The pixel and the column amplifier are drawn from the PDK's device
generators by ``layout/pixel.tcl`` and ``layout/colamp.tcl`` (``make
layout``). Both pass the PDK's main KLayout DRC deck with its maximal rule
set (the antenna and density decks are not run) and match their schematics
in LVS, and every column bench simulates their extracted netlists
(capacitance only). The other blocks are schematics with estimated wire loads and
junction areas.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Arrangement
   * - pixel
     - 30 x 30 um, tiles the array
     - Cint and Cinj as a 2 x 3 array of one 8.4 x 9.64 um MIM unit over the
       transistors, Cinj in the middle column. MDI, two 0.3/10 um devices in
       series, lies along the row under the VG line, its drain half on the
       left and its source half on the right, with MRST and MSEL mirrored
       about the middle. Every shared line runs edge to edge.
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

Three clocks a group (200 ns of select) settle the lines at tt, slow_cold
and fast_hot but not at slow_hot, and two clocks at no corner, so the
readout runs at four clocks a group, 2.5 Mpixel/s an output (``make
columns``, see "Column multiplexer"). The lines' load and the chains'
timing along the edges are estimates from the wiring's design values, not
from a drawn edge: the column select, the line and the chains are not
drawn.

The column amplifier needs 60 um of width, so a column of 30 um pitch places
its column circuits alternately above and below the array.

The column amplifier's input pair (XM1 and XM2) has 12 fingers of 12 um,
wider than the 10 um to which the PDK's hv MOS cards are fitted, so its
figures rest on the model's extrapolation in width. The drawn amplifier
keeps them until it is redrawn with 16 fingers of 9 um
(``signoff/pending``).

Only the pixel and the column amplifier are drawn. The bias block, the CDS,
the buffer, the column select and the level shifters are schematics with
estimated wire loads.
The CDS gain depends on its parasitic capacitance being the 23 fF that the
ninth Cc unit matches, so its layout must keep the coupling and hold nodes'
wiring near that estimate.

The model covers the normal frame. It has no test mode, no leakage of the
integration node while a row waits for readout (``make droop`` gives that)
and no noise, and it takes each pixel's current as constant over Tint.

The chain's offset of about 11 mV at the integration node (tt) and its
gain error of about -0.7 % are not trimmed. They are systematic, so a
two-point calibration of the camera removes them. The leakage of a waiting
row is not: it grows with the row's place in the readout and with
temperature, up to 24 mV on a dark node of the last row (ff, 3.0 V, 85 C)
with the injection transistor at the fitted leakage.

The hold level's offset is IBHOLD times about 0.8 Mohm of rppd, less the
replicas' density step. With a fixed IBHOLD it follows the rppd corner
(10 %), which puts it between 0.47 and 0.63 V at the corners that leak, so
IBHOLD should come from a voltage over rppd. Below about 0.4 V MDI's channel
opens at ff, 85 C, and the last row's dark node collects more than the
table above shows. The level brings the droop to 1.2 %FS at worst, not to
0.5 %FS.

Below the specified 0.2 nA the detector node's slow settling adds signal. A
dark pixel reads up to 3.2 %FS above its own current (fast_hot), and the
function limits hold from 20 pA of photocurrent.

The detector bias follows the pixel's current through the injection
transistor's weak-inversion slope, from 46 mV at 0.17 nA to -1.4 mV at
0.76 nA with DETCOM 20 mV above VDETREF at tt. A detector that needs a
fixed bias across the range needs a larger DETCOM offset.
