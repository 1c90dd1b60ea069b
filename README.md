# comread

comread is a snapshot infrared readout column IP in IHP SG13G2, built on the
3.3 V sg13_hv MOS. One column holds direct-injection pixels, a folded-cascode
charge amplifier on the column bus, correlated double sampling, a
rail-to-rail output buffer, and a SystemVerilog sequencer that runs the frame
from a 10 MHz clock and the INT pin. The detector bias is set by a replica of
the injection transistor referenced to VDETREF, so it needs no trim. While
the rows wait for readout, a second replica holds the gate line about 0.5 V
above the first one's gate, which cuts the injection transistor's leakage
into the stored signals. Each column's buffer drives one of four output
lines through its column select, and a scan chain on each edge of the array
selects four columns at a time, so a 640 x 512 array reads out at
2.5 Mpixel/s an output. The datasheet is
[doc/datasheet.rst](doc/datasheet.rst).

```
 DETCOM --detector-- DET --+-- MDI (2 x 0.3/10 um PMOS) --> intg (Cint 0.5 pF) --MSEL--+
          Cinj 0.25 pF |   |       ^                         | MRST to VRST            |
   VTEST --[test]------+   +-MPRE  gate line <-- dibias: replica of MDI (VDETREF, IBDI)  |
                             to VDETREF          in reset and integration; VDETREF;     |
                                                 hold level (replica + offset, IBHOLD)   |
                                                 while the rows wait                     |
   column bus 2 pF <--------------------------------------------------------------------+
      |
      +--> colamp (folded cascode, Ca 0.5 pF, reset) --> cds (Cc 1 pF, Cs 1 pF) --> outbuf (class AB)
                                                                                          |
                                                                 SEL --> colsel (1.1 kOhm)
                                                                                          |
   column c --> line OUT((c mod 4) + 1), 19.2 mm past 160 selects, 4.8 pF with the next stage
                (OUT1, OUT3 along the top edge, OUT2, OUT4 along the bottom)

   CLK, INT, RST_N --> comread_seq (SystemVerilog) --> level shifters --> MRST, gate line, hold,
                       preset, amplifier reset, clamp, sample, row selects
                       --> comread_colscan, one chain an edge, one flip-flop a group of four
                           columns --> SEL of each group, four clocks a group
```

## Results

The pixel and the column amplifier are drawn (`layout/`), pass DRC and LVS,
and every bench simulates their extracted netlists. The bias block, the CDS,
the buffer, the column select and the level shifters are still schematics
with estimated wire loads and junction areas, and the benches build the
output line from its parts (`benches/line.spice`). Every column bench reads
OUT at the line's next stage, at the end of the column's slot. Each figure
was printed by `signoff run` on `signoff/comread.toml`, `signoff/pixel.toml`
or `signoff/colamp.toml`, the runs that `make test` makes, at commit a54a841. They cover the four corners
of the specification (tt 3.3 V 27 C; slow_cold ss 3.0 V -40 C; slow_hot ss
3.0 V 85 C; fast_hot ff 3.6 V 85 C, with capacitors and resistors at their
matching corners), and the worst corner is named.

| Row | Limit | tt | Worst corner | Bench | Drawn blocks in it |
|---|---|---|---|---|---|
| function_tt: signal error against I*Tint/Cint, whole column, read at the line | 2.0 %FS | 0.37 | (tt only) | frame | pixel, amplifier |
| function: the same at every corner | 3.0 %FS | 0.37 | 0.57 (fast_hot) | frame | pixel, amplifier |
| last_row (the project's own): the same after a 34.9 ms readout, MDI at the fitted leakage | 3.0 %FS | 0.11 | 0.30 (fast_hot) | lastrow | pixel, amplifier |
| power per column, with the class-AB buffer | 250 uW | 220 | (tt only) | frame | pixel, amplifier |
| readback in test mode, untrimmed, no detector on DET | 3.0 % | 0.55 | 0.59 (fast_hot) | testmode | pixel, amplifier |
| pixel_readback: the pixel alone in test mode | 3.0 % | 1.91 | 2.00 (fast_hot) | pixel_testmode | pixel |
| read noise at 85 C, .noise estimate plus CDS kTC, at the line | 400 uV | 287 | 303 (fast_hot) | noise | pixel, amplifier |
| pixel reset kTC at the output, 85 C, computed from kT/Cint (reported apart) | none | 49.7 | 52.4 (fast_hot) | noise | (computed) |
| detector bias spread, sigma of 30 mismatch samples | 5.0 mV | 1.09 | 1.17 (fast_hot) | biasspread | pixel |
| column amplifier phase margin, reset | 60 deg | 67.8 | 67.0 (fast_hot) | colamp_pm | pixel, amplifier |
| column amplifier phase margin, transfer | 60 deg | 80.5 | 79.7 (fast_hot) | colamp_pm | pixel, amplifier |
| buffer phase margin, lowest over 1.00 to 2.09 V, own select and line | 60 deg | 69.4 | 66.5 (fast_hot) | buffer_pm | none |
| buffer_gm (the project's own): gain margin, the same loads and levels | 10 dB | 26.9 | 24.3 (fast_hot) | buffer_pm | none |
| settling to 0.1% after row select, at the line's end | 2.0 us | 0.55 | 0.66 (slow_hot) | settle | pixel, amplifier |
| line_settling_pct (the project's own): the line at the end of a 300 ns slot, worst slot | 0.1 %FS | 0.0012 | 0.0074 (slow_hot) | mux | none |
| model_agreement: real-number model against the transistor frame, through the line | 2.0 %FS | 0.018 | 0.028 (slow_hot) | model | pixel, amplifier |
| model_agreement_tight (the project's own): the same figure | 0.25 %FS | 0.018 | 0.028 (slow_hot) | model | pixel, amplifier |
| model_midsegment (the project's own): model against check pixels between calibration points | 0.5 mV | 0.099 | 0.118 (fast_hot) | model | pixel |
| model_chain_fit (the project's own): chain fit residual, 0.2 to 2.45 V | 0.25 mV | 0.055 | 0.093 (fast_hot) | model | amplifier |
| inl: the model over 0.60 to 1.95 V, 56 points (stretch); the pixel's efficiency alone, the other blocks straight | 0.5 %FS | 0.082 | 0.127 (fast_hot) | model | (model) |
| sequencer_bench: failed checks of the testbench around the model, with the scan | 0 | 0 | (one run) | sequencer | (logic) |
| sequencer_reset: outputs unknown after reset, Icarus | 0 | 0 | (one run) | sequencer | (logic) |
| flow_violations: routing and antenna, stock OpenROAD flow, 512 rows, 160 groups | 0 | 0 | (one run) | flow | (logic) |
| flow_setup_slack, slow and fast Liberty, 5% derate | 0 ns | 25.77 | (one run) | flow | (logic) |
| flow_hold_slack, slow and fast Liberty, 5% derate | 0 ns | 0.079 | (one run) | flow | (logic) |

The frame reads five pixels: P0 without charge (the reference), P1 to P3 at
0.2, 0.425 and 0.65 nA, and P4, whose photocurrent integrates 1.95 V on the
Cint measured in the same run, so the full span reaches the pixel, the
amplifier and the buffer input at every corner. It also carries a dark
pixel, the bench detector with no light, whose error against its own 12 pA
is recorded (2.5 %FS at tt, 3.2 at fast_hot; the function limits hold from
20 pA of photocurrent, `make lowlight`). The last_row row is the project's
own: the zero-charge pixel read in row 0 and a full-scale pixel read through
the column after the 34.9 ms that the last of 512 rows waits with four
outputs, with the injection transistor at the kit's fitted leakage, which
the extraction halves.

The output multiplexer reads column c on line OUT((c mod 4) + 1), four
columns a group, one group every four clocks (400 ns, the select closed for
300 ns of it), so a row of 640 columns takes 682 clocks and each output
carries 2.5 Mpixel/s. A 640 x 512 frame at Tint = 1.5 ms takes 37.0 ms, 27
frames a second. Each line is 4.8 pF with its 159 open selects, shields and
the next stage's 1 pF. The `mux` bench scans two groups of four columns
onto two pairs of lines and prints the line's error at the end of each slot
(the project's own row `line_settling_pct`), the lag from the previous
group and the crosstalk from the neighbouring line. Three clocks a group
miss that row at slow_hot and two at every corner (`make columns`), which
is why COLUMN_CYCLES is 4.

`signoff/comread.toml` is a configuration of kind models, and signoff's
tables (`spec/table.md` and `spec/values.csv` of a run) mark each of its rows
"schematic". In that kind the label does not mean that every block is a
schematic. A block without a `layout` key in the configuration (the bias
block, the CDS, the buffer and the level shifters) is simulated from its
schematic with estimated wire loads and junction areas, and a drawn block
(the pixel and the column amplifier) from its extracted netlist. The last
column of the table names the extracted blocks in each row.

The drawn cells pass the kit's KLayout DRC deck as signoff runs it, the main
deck (front and back end) and the maximal rule set. The antenna and density
decks are not run, so neither cell has been checked for antennas or metal
density. LVS is Magic's extraction matched by netgen, and the extracted
netlists that the benches simulate hold capacitance only, with no wire
resistance.

The pixel is 30 x 30 um and the column amplifier 60 x 208.6 um (its column
circuits alternate above and below the array). The readout noise figures are
estimates from ngspice's .noise in the transfer configuration, with the
noise power (not the rms) doubled for the two CDS samples, plus the computed
kTC of the clamp and sample, because ngspice has no periodic noise analysis.
The pixel reset kTC row is computed, not simulated: `scripts/noise_total.tcl`
takes sqrt(kT/Cint) at the noise bench's 85 C, with the nominal 0.5 pF Cint
scaled to the corner's MIM capacitance, times the nominal chain gain of 0.5.
Crossings of process, supply, temperature and passives are in
[doc/corners.rst](doc/corners.rst); every row holds there as well.

The model rows compare the real-number model (`model/`, run in Icarus) with
a transistor frame at each corner. Its parameters come from block
simulations at the same corner, and the datasheet gives them with the
chain's gain error, offset and INL. The project's own model rows hold the
agreement to 0.25 %FS, compare the model with check pixels in the
calibration segments that hold no frame pixel, and bound the chain's fit
residual up to 2.45 V, and the model bench fails when its Cint is more
than 1 % from the frame's or its calibration does not bracket the frame and
the INL sweep. The sequencer rows come from its
testbench and reset test in Icarus and from the stock OpenROAD flow at 512
rows and 160 groups on each edge (83,918 um2 of standard cells). Five planted
faults are caught: shorted nulling resistors in the buffer (`buffer_pm`), a
missing CDS hold unit (`last_row`), the column select's PMOS gate on the
select instead of its complement (`line_settling_pct`), Ca's units off the
summing node in the amplifier's layout (LVS of `signoff/colamp.toml`) and
the sample opening after the row select in the sequencer
(`sequencer_bench`).

Rows that are not met, or whose bench or part is not built yet, and design
findings that no sign-off check covers, are listed with their reasons in
[signoff/pending](signoff/pending), which CI prints. Every row is met, and
the list holds one finding: the column amplifier's input pair has fingers
of 12 um, wider than the 10 um to which the PDK's hv MOS cards are fitted.

## Set-up

You need, on the PATH: `signoff` (the sign-off command), ngspice 45 with
XSPICE and its Icarus co-simulation library (`ivlng`), Icarus Verilog 13,
Magic 8.3, Yosys with its built-in slang front end, OpenROAD, Tcl 8.6, GNU
make and patch, and gnuplot with its cairo terminals (Debian's
`gnuplot-nox`), with which `tests/records.test.tcl` draws a noise plot. You
also need OpenROAD-flow-scripts under `$FLOW_HOME` and the IHP SG13G2 PDK in
`$PDK_ROOT/ihp-sg13g2` (`$PDK_ROOT` defaults to `/opt/pdk`). `make smoke`
writes `$PDK_ROOT` into its decks, so set it before you run `make`.
`.ci/run` installs make, Tcl, patch and gnuplot with apt-get when they are
missing, and stops before `make test` if any other tool is missing.

`signoff` is the project's sign-off: only its last line `SIGNOFF PASS` means
signed off. `SIGNOFF OPEN` means that every failure is on the pending list.

    make sim     # one frame of the whole column at the typical corner
    make test    # the measurement tests, then signoff run on every configuration

`make test` is what CI runs (`.ci/run`). On a clean clone with eight cores and
an empty HOME, on a machine that had no gnuplot before the run, `.ci/run`
installed it and passed in 25 minutes (1508 s). `make model`, `make sequencer` and `make flow` run
the model bench at tt, the sequencer's testbench and the flow on their own.
`make plots` redraws the datasheet plots and also needs KLayout.
`make crossings`, `make columns`, `make detector`, `make droop`,
`make gateline`, `make lowlight`, `make noise-spectrum` and `make power`
rerun the records kept in `doc/`, outside CI.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block; `column.spice` is the top level |
| benches/ | ngspice testbenches, the bench detector model and the co-simulation wrapper |
| rtl/ | the sequencer `comread_seq`, the scan chain of an edge `comread_colscan`, and `comread_readout`, which holds them |
| model/ | the real-number SystemVerilog model, one module a block, and its design values |
| flow/ | the sequencer's configuration and script for the stock OpenROAD flow |
| scripts/ | Tcl measurements that turn bench output into figures, the finger merge of extracted netlists, and the plots |
| layout/ | one Magic script a drawn cell (`make layout` writes build/layout) |
| signoff/ | the configurations, the copied limits, and the pending list |
| tests/ | tests of the measurement and flow scripts (`tests/run.tcl`), their cases, and planted faults |
| doc/ | datasheet, design review, design notes, plots |
