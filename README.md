# comread

comread is a snapshot infrared readout column IP in IHP SG13G2, built on the
3.3 V sg13_hv MOS. One column holds direct-injection pixels, a folded-cascode
charge amplifier on the column bus, correlated double sampling, a
rail-to-rail output buffer, and a SystemVerilog sequencer that runs the frame
from a 10 MHz clock and the INT pin. The detector bias is set by a replica of
the injection transistor referenced to VDETREF, so it needs no trim. The
datasheet is [doc/datasheet.rst](doc/datasheet.rst).

```
 DETCOM --detector-- DET --+-- MDI (common-gate PMOS) --> intg (Cint 0.5 pF) --MSEL--+
          Cinj 0.25 pF |   |       ^                       | MRST to VRST            |
   VTEST --[test]------+   +-MPRE  gate line <-- dibias (replica of MDI, VDETREF)      |
                             to VDETREF                                               |
   column bus 2 pF <------------------------------------------------------------------+
      |
      +--> colamp (folded cascode, Ca 0.5 pF, reset) --> cds (Cc 1 pF, Cs 1 pF) --> outbuf --> OUT (5 pF)

   CLK, INT, RST_N --> comread_seq (SystemVerilog) --> level shifters --> MRST, gate line,
                       preset, amplifier reset, clamp, sample, row selects
```

## Results

Every figure below is from the schematic (transistors with estimated wire
loads and junction areas); no block is drawn yet. Each was printed by
`signoff run signoff/comread.toml`, the run that `make test` makes, on
2026-12-20. It runs every bench at the four corners of the specification
(tt 3.3 V 27 C; slow_cold ss 3.0 V -40 C; slow_hot ss 3.0 V 85 C; fast_hot
ff 3.6 V 85 C, with capacitors and resistors at their matching corners) and
writes the figures to `build/signoff/comread/spec/values.csv`. The worst
corner is named.

| Row | Limit | tt | Worst corner | Bench |
|---|---|---|---|---|
| function_tt: signal error against I*Tint/Cint, whole column | 2.0 %FS | 1.40 | (tt only) | frame |
| function: the same at every corner | 3.0 %FS | 1.40 | 1.92 (fast_hot) | frame |
| power per column | 250 uW | 181 | (tt only) | frame |
| readback in test mode, untrimmed | 3.0 % | 1.16 | 1.16 (tt) | testmode |
| read noise at 85 C, .noise estimate plus CDS kTC | 400 uV | 278 | 294 (fast_hot) | noise |
| pixel reset kTC at the output, 85 C (reported apart) | none | 49.7 | 52.4 (fast_hot) | noise |
| detector bias spread, sigma of 30 mismatch samples | 5.0 mV | 1.41 | 1.44 (fast_hot) | biasspread |
| column amplifier phase margin, reset | 60 deg | 68.9 | 68.2 (slow_cold) | colamp_pm |
| column amplifier phase margin, transfer | 60 deg | 81.3 | 80.5 (fast_hot) | colamp_pm |
| buffer phase margin, lowest over 1.00 to 2.09 V | 60 deg | 79.1 | 69.5 (fast_hot) | buffer_pm |
| settling to 0.1% after row select | 2.0 us | 0.56 | 0.62 (slow_hot) | settle |
| model agreement, INL, sequencer bench and reset test, flow | | not built | | pending |

The readout noise figures are estimates from ngspice's .noise in the transfer
configuration, doubled for the two CDS samples, plus the computed kTC of the
clamp and sample, because ngspice has no periodic noise analysis.

Rows that are not met, or whose bench or part is not built yet, are listed
with their reasons in [signoff/pending](signoff/pending), which CI prints.

## Set-up

You need, on the PATH: `signoff` (the sign-off command), ngspice 45 with
XSPICE and its Icarus co-simulation library (`ivlng`), Icarus Verilog 13,
Tcl 8.6, GNU make and patch, and the IHP SG13G2 PDK under `$PDK_ROOT`.
`signoff` is the project's sign-off: only its last line `SIGNOFF PASS` means
signed off. `SIGNOFF OPEN` means that every failure is on the pending list.

    make sim     # one frame of the whole column at the typical corner
    make test    # the measurement tests, then signoff run on every configuration

`make test` is what CI runs (`.ci/run`); it takes about 12 minutes on eight
cores. `make plots` redraws the datasheet plots from the typical-corner runs
and needs gnuplot.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block; `column.spice` is the top level |
| benches/ | ngspice testbenches, the bench detector model and the co-simulation wrapper |
| rtl/ | the sequencer `comread_seq` |
| scripts/ | Tcl measurements that turn bench output into figures, and the plots |
| signoff/ | the configuration, the copied limits, and the pending list |
| tests/ | tests of the measurement scripts (`tests/run.tcl`), their cases, and planted faults |
| doc/ | datasheet, design review, design notes, plots |
