# Talvik

Talvik is a 10 kHz, 48 dB SNDR analog-to-digital channel for SKY130, built as an open-loop
first-order delta-sigma modulator. The input voltage sets the frequency of a current-starved ring
oscillator. The oscillator phase is the integral of its frequency, and a 6-bit Gray counter quantizes
that phase. The counter is sampled at 2.048 MHz and differenced modulo 64, so each output word is the
number of oscillator cycles in one sample period. The quantization error of one sample is undone in
the next, which gives first-order noise shaping with no feedback DAC (Soell, *Theory and Applications
of Delta-Sigma Analogue-to-Digital Converters Without Negative Feedback*, chapter III, sections 3.3
and 3.4).

```
 vin ──10k── V2I ──i_sig×1.4───┐
 (0.3±0.2 V) (op-amp, LVT      ├─ ictl ─► 5-stage starved ring ─► buffer ─► clk_vco ─► Gray counter ─► 2-flop sampler ─► modulo-64 difference ─► count[5:0], valid
             follower, 50k,    │                                                         (6 bit)        (clk_sample 2.048 MHz)
             held cascode)     │
 ibias ─► bias (vbp, vbpc) ─► trim DAC (20 base units + 5 bits of 0.40 uA) ─┘
```

## Blocks

| cell | view | ports | function |
|---|---|---|---|
| talvik_bias | xschem | vdda vssa ibias vbp vbpc | cascode PMOS bias from a 4.8 uA reference sunk at ibias |
| talvik_v2i | xschem | vdda vssa vin fb src iout vbp vbpc | two-stage Miller op-amp, LVT follower onto 50 kohm res_high_po, PMOS mirror (ratio 1.4) with a simple diode side and an output cascode whose gate an OTA drives so the output drain follows the diode drain |
| talvik_trim_dac | xschem | vdda vssa vbp vbpc trim0..trim4 iout | cascoded PMOS units of 0.40 uA, 20 always on, 1/2/4/8/16 switched |
| talvik_ring | xschem | vdda vssa ictl out | five current-starved stages: nfet_01v8_lvt diode of 2.82 um2, a copy of half its size into a PMOS diode of half a starver, starvers of the diodes' units, LVT switches, 1 x 1 um MIM on every node |
| talvik_buffer | xschem | vdda vssa in out | three-inverter level restorer driving the counter clock |
| talvik_core | Magic layout (`layout/talvik_core.tcl`) | vdda vssa vbp vbpc trim0..trim4 iin out | trim DAC, ring and buffer; the DAC output and iin join at ictl. The three schematics are its LVS source |
| talvik_channel | SPICE | vdda vssa vin ibias trim0..trim4 clk_vco | bias, V2I with fb joined to src, and core |
| talvik_counter | SystemVerilog | clk_vco clk_sample rst_n count[5:0] valid | Gray counter, two-flop sampler, Gray to binary, modulo-64 difference |
| talvik_oscillator | SystemVerilog, real-number model (`model/`) | vin white_enable clk_vco | the V2I and oscillator as a cubic tuning curve about the trimmed frequency, with 1/f and white frequency noise from the .noise estimate; it clocks talvik_counter in the model and logic benches (`doc/model.rst`) |

Reset is asserted asynchronously and released through a two-flop synchroniser in each clock domain.
The first valid difference appears at clk_sample edge 5 after rst_n is released.

## Drawn core

`make layout` draws talvik_core in Magic from the kit's devices with one script. The DAC units sit in
one common-centroid row about the bit-0 unit with a dummy at each end, the five ring stages are
identical with equal wiring, the buffer sits beside the ring, and every port is labelled on metal.
`make core-picture` writes the picture below from the generated GDS, which is never committed.

![talvik_core as drawn](doc/talvik_core.png)

| figure | value | run |
|---|---|---|
| area | 19,728 um2 | CI run at edf0e4f |
| DRC errors (KLayout deck and Magic) | 0 | CI run at edf0e4f |
| LVS | match, 74 devices and 11 ports | CI run at edf0e4f |
| wiring capacitance, extracted | 1,650 fF | CI run at edf0e4f |

The drawn wiring adds 12.7 to 14.8 fF to each ring node, so the ring's MIM is the 1 x 1 um minimum
and its schematic carries 14 fF of wire on each node. Magic writes each finger of a device as its own
transistor. `make pex` merges the fingers that share all four nets, model, W and L into one instance
(71 transistors from 281), and the channel benches simulate that netlist, which signoff matches to the
schematic before each run.

The counter goes through the kit's stock OpenROAD flow on sky130hd by one script (`benches/flow.py`,
`flow/config.mk`, `flow/constraint.sdc`, described in `doc/counter_flow.rst`), timed at the kit's
slow and fast Liberty with a 5 % derate.

## Results

All figures in this section come from one whole CI run, `.ci/run` on a clean clone with an empty
HOME on 2026-12-23 (commit edf0e4f), with the reports in `build/signoff/talvik/report.json` and
`build/signoff/core/report.json`. Every channel row simulates the drawn core from its extraction
(capacitance only, fingers merged) with the bias and the V-to-I converter from their schematics,
which the view column calls "extracted". The sndr and jitter rows come from the real-number model,
fitted at each corner to that corner's own trim, nine-point tuning sweep and .noise runs, and their
noise is an estimate from .noise. Rows that are not met stand in `signoff/pending` with the same
figures. `doc/datasheet.rst` gives the same table with the pins, conditions and curves.

| row | limit | tt | ss_cold | ff_hot | view | met |
|---|---|---|---|---|---|---|
| conversion_typical, span of mean counts 0.1 to 0.5 V (count) | at least 15.625, tt | 20.25 | | | extracted | yes |
| conversion (count) | at least 15.625 | 20.25 | 17.25 | 19.13 | extracted | yes |
| agreement, model against transistors, worst of 0.1, 0.3, 0.5 V (count) | at most 0.15 | 0.000 | 0.031 | 0.031 | model and extracted | yes |
| sndr, -6 dBFS 1 kHz tone in 31 Hz to 10 kHz (dB) | at least 48 | 49.95 | 42.10 | 47.45 | model | no, ss_cold and ff_hot |
| sndr_stretch (dB) | at least 54, stretch | 49.95 | 42.10 | 47.45 | model | no |
| jitter_snr (dB) | at least 70, stretch | 69.33 | 64.54 | 67.90 | model | no |
| f0, error from 80 MHz at the best code (%) | at most 2 | 0.646 | 0.418 | 0.150 | extracted | yes |
| trim code | | 14 | 13 | 24 | extracted | |
| f0_mismatch, worst of 10 seeds (%) | at most 2 | 0.819 | 0.798 | 0.591 | extracted | yes |
| trim codes of the 10 seeds | | 9 to 18 | 7 to 18 | 18 to 28 | extracted | |
| deviation (MHz) | at least 16 | 20.64 | 17.15 | 19.37 | extracted | yes |
| nonlinearity (% of span) | at most 0.3 | 0.215 | 0.852 | 0.392 | extracted | no, ss_cold and ff_hot |
| gain_drift, -40 to 105 C at 1.8 V (%) | at most 15 | 6.82 | 4.42 | 7.99 | extracted | yes |
| phase_margin, op-amp loop, worst of 0.1 and 0.5 V (deg) | at least 55 | 81.9 | 83.5 | 79.9 | extracted | yes |
| phase margin, cascode amplifier's loop, worst of 0.1 and 0.5 V (deg) | at least 55 | 74.5 | 78.6 | 75.0 | extracted | yes |
| startup (us) | at most 1 | 0.590 | 0.637 | 0.457 | extracted | yes |
| supply_current at 0.5 V, code 31 (uA) | at most 150, tt | 135.27 | | | extracted | yes |
| logic_bench, failed checks | 0 | 0 | | | Icarus, clocked by the model | yes |
| setup_slack, slow and fast Liberty, 5 % derate (ns) | at least 0 | 4.471 | | | OpenROAD flow | yes |
| hold_slack (ns) | at least 0 | 0.117 | | | OpenROAD flow | yes |
| route_violations | 0 | 0 | | | OpenROAD flow | yes |
| core_f0, drawn core alone (%) | at most 2 | 0.951 | 0.683 | 0.493 | extracted (signoff's own) | yes |

The loop bench gives two margins at each input, and signoff judges the smaller against the
phase_margin row. We read the two loops apart from the bench's log. The core bench trims the drawn
core with 8.40, 7.68 and 9.31 uA into iin at tt, ss_cold and ff_hot (codes 15, 13 and 24), and the
drawn core passed DRC, LVS and extraction in the same run. signoff caught three of the four planted
faults (the op-amp's small compensation, at 36.4 degrees, the early valid flag and the floating ring
capacitor).

Mean counts per sample over 32 valid samples at 0.1, 0.3 and 0.5 V were 28.63, 38.81 and 48.88 at
tt, 30.03, 38.91 and 47.28 at ss_cold, and 29.56, 39.00 and 48.69 at ff_hot. The noiseless model,
fitted from the channel bench's own five tuning points, gave the same means within 0.031 count at
every corner.

The supply bench gives each block its own meter in the same deck, at code 31 and tt. The trim DAC's
share is read from a copy of its schematic that shares the bias lines and sources its current into
the ring's ictl voltage on a supply of its own, and the ring and buffer are the core's meter less
that share. The total is the one source that feeds everything else.

| block (uA) | vin 0.1 V | vin 0.5 V |
|---|---|---|
| reference and bias (4.8 uA reference) | 4.90 | 4.90 |
| V-to-I converter (op-amp, cascode OTA, signal path, mirror output) | 11.24 | 30.36 |
| trim DAC at code 31 (schematic copy) | 20.91 | 20.91 |
| ring and buffer (extracted core less the DAC copy) | 50.09 | 70.62 |
| the seven counter flops' own current | 5.69 | 8.47 |
| total | 92.83 | 135.27 |

The reference current is now 4.8 uA and the op-amp and cascode OTA run on less current, which
freed 9.41 uA against the 144.68 uA of the earlier channel (10.10 and 35.27 uA for the first two
blocks, `doc/design_failures.rst`, supply freed by design).

The fourth planted fault draws the ring's copy MNC at a quarter of the diode instead of a half, so
the PMOS starvers carry half of ictl. Fitted to that ring, the model reads 47.55 dB at tt, 43.59 dB
at ss_cold and 46.17 dB at ff_hot (the fault's own run in the same CI run). signoff judges the
sndr row over every corner, and that row already fails at ss_cold without the fault, so it cannot
count the fault as caught, and the fault stands in `signoff/pending` as a listed miss. The
agreement row, which passes, compares the model with the transistors of the same circuit, so a
circuit slip moves both alike, and a fault that reran the channel bench at three corners would add
about 56 CPU minutes to CI.

The V-to-I mirror's own nonlinearity, on the mirror bench with the schematic, was 0.0072, 0.0004
and 0.0042 % of span at tt, ss_cold and ff_hot and at most 0.0118 % at the crossings against the
0.05 % allotted (scratch runs `supply/opamp_mirror` and `supply/final_crossings` on the present
bias, schematic). No locked row uses that bench, so CI does not
run it.

Two binding rows are missed, and each stands in `signoff/pending` after its recorded attempts
(`doc/design_failures.rst`):

- The tuning nonlinearity is 0.852 % at ss_cold and 0.392 % at ff_hot. The ring's charge per cycle
  rises with ictl at ss_cold and falls with it at ff_hot, and the review of the ring stage showed
  that no sizing of this stage holds both corners (DR15 in `doc/design_review.rst`). The last
  round judged two more stages against a gate on the ring bench, and both failed it (design
  failures, last ring-stage round). The skewed PMOS drive with its gate from an inverter on node
  k-2 held the forward mode without resting on rho, but gave 0.297 % at ss_cold and 0.359 % at
  ff_hot with the recorded ring-to-channel differences, needed 149.0 uA of supply and rested after
  a supply ramp at tt and ss_cold. Switches four times wider halved the curvature at every corner
  but kept its sign change and cut the deviation at ss_cold to 8.92 MHz.
- The model's SNDR is 42.10 dB at ss_cold and 47.45 dB at ff_hot. The tuning nonlinearity sets
  ss_cold, and the 1/f noise of the ring's bias units with the nonlinearity sets ff_hot.

The error budget (`doc/error_budget.rst`, from `make budget` on the extracted core at all three
corners, run on the present bias outside CI) gives a total of 49.0, 41.9 and 46.8 dB at tt,
ss_cold and ff_hot, close to the model. The control current's 1/f row is 49.9, 49.2 and 49.5 dB
against targets of 53, 52 and 52 dB. Every noise figure is an estimate from .noise.

`make crossings` ran the loop, mirror, startup and tuning benches at the four crossings of the
specification's ranges on the earlier 10 uA bias (`doc/crossings.rst`). Phase margin, start-up,
the mirror and the 125 MHz ceiling (104.7 MHz at most, M = 1.4) held at all four. The deviation
falls to 13.90 MHz with ff devices and passives high at 105 C and 1.98 V, where code 31 reaches
only 77.2 MHz, and the nonlinearity is 1.162 % with ss devices and passives low at -40 C and
1.62 V. Both cases stand in `signoff/pending`. After the bias change the loop, mirror and startup
benches were rerun at the four crossings by hand (scratch run `supply/final_crossings`, extracted
core): 79.9 to 84.7 degrees in the op-amp loop, 75.1 to 81.0 degrees in the cascode loop and 0.454
to 0.598 us of start-up. The tuning bench was not rerun
there, and neither was `make crossings` as a whole.

`doc/design_failures.rst` gives the causes of every failure met, and `doc/design_review.rst` keeps
the review findings, DR1 to DR34, with the run or test that covers each.

## Run time

The final whole CI run (`.ci/run` on a clean clone with an empty HOME, 8 cores, 2026-12-23, commit
edf0e4f) took 123.1 CPU minutes (121.3 user and 1.8 system, from the shell's accounting of everything
the script started) and 1076 s of wall time, and ended SIGNOFF OPEN for talvik and SIGNOFF PASS for
core. At 123 CPU minutes a 2-core machine needs about 62 minutes.

One channel transient (36 samples, 18.6 us, the counter through d_cosim, seven whole flops on the
buffer) takes about 6 CPU minutes on the drawn core with merged fingers, and the channel bench at
tt (trim, the three transients, four tuning points and the model) took 18.5 CPU minutes in one
`signoff sim signoff/talvik.toml channel --corner tt` run. A trim
takes about 33 s of CPU (codes 0 and 31, the predicted code and one neighbour), and the three
corners' f0_mismatch runs hold 30 of them. The model bench takes about 2.3 CPU minutes a corner,
of which one 65,536-sample record in Icarus is about 20 s, and the flow bench about 1.2 CPU
minutes.

## Running it

Two commands do all the set-up on a fresh machine, from the project's root:

- `make sim` builds the leaf netlists, the counter, the kit cells that load the buffer and the drawn
  core with its extraction, then runs the whole channel at the typical corner (trim, then 0.1, 0.3
  and 0.5 V with the counter through d_cosim) and prints its counts.
- `make test` builds the same, with the model, and runs the unit tests in `tests/` (measurement
  code, trim search, SNDR measurement on a synthetic shaped tone, the model's fit and runs, error
  budget arithmetic, the crossings report, the finger merge, the flow's report parsing, the
  datasheet plots, the counter through d_cosim). CI calls it.

Longer runs are make targets whose results are recorded in `doc/`, failures too, and are not part of
CI:

- `make budget` writes `doc/error_budget.rst` from the tuning bench and .noise runs at all three
  corners.
- `make crossings` runs the loop, mirror, startup and tuning benches at the four crossings of the
  specification's ranges and writes `doc/crossings.rst`.
- `make ring` runs the ring alone from a bench current (charge per cycle and tuning) at each corner.
- `make flow` runs the counter through the OpenROAD flow by hand into `build/flow`.
- `make plots RUN=build/signoff/talvik` draws the datasheet's tuning and spectrum plots from a whole
  sign-off run, and `python3 doc/plots.py RUN --table` prints its rows table.

The project needs these tools on the PATH: ngspice 45 with XSPICE and d_cosim for Icarus, Icarus
Verilog 13 (the same one ngspice loads), xschem and Magic with the SKY130 PDK under `$PDK_ROOT`,
OpenROAD, Yosys and OpenROAD-flow-scripts in `$FLOW_HOME` (default `/opt/orfs/flow`), Python 3 with
numpy, matplotlib and pytest, KLayout's Python module in `$PYTHON_EXE` for the picture, and
`signoff`, the sign-off tool, which the project needs and does not contain. Only its last line
`SIGNOFF PASS` is a sign-off. `.ci/run` installs the Debian and PyPI packages and checks that the
rest is present. Debian serves no Magic, OpenROAD or flow scripts here, so they must come with the
PDK tools.

## Sign-off

`signoff run signoff/talvik.toml` runs every bench at the corners that each row of the
specification names and judges the figures, and `signoff run signoff/core.toml` checks the drawn core
(DRC, LVS, extraction and its own trim from a bench current). Only the last line `SIGNOFF PASS` is a
sign-off. Until then a run ends in `SIGNOFF OPEN`, with every unmet row and every part not built yet
listed in `signoff/pending`, which CI prints.

| corner | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_cold | ss | 1.62 V | -40 C | high |
| ff_hot | ff | 1.98 V | 105 C | low |

Every bench but the start-up bench starts the ring from an initial condition, frequency is taken
from interpolated crossings over at least 30 whole periods after 0.1 us, and each ngspice run uses
one thread with a 0.1 ns largest step. The buffer output is loaded by seven
sky130_fd_sc_hd__dfxtp_1 cells in the channel bench, and by their clock-net transistors alone in the
frequency runs, which read the same frequency within 0.005 % at every corner.

Every channel row simulates the drawn core from its extraction, with the bias and the V-to-I
converter from their schematics, because those two blocks are not drawn yet. signoff therefore
labels these rows "on the schematic", and its note names talvik_bias and talvik_v2i as simulated
from their SPICE netlists with no layout extracted. The model rows (sndr, sndr_stretch, jitter_snr)
come from the real-number model fitted to the same benches. Each run's cells file says which view
of the core it holds, and `.ci/run` fails unless every run that holds talvik_core holds the
project's extraction.

| bench | what it does |
|---|---|
| channel | trim, then 36 samples at 0.1, 0.3 and 0.5 V with rst_n released at 1.0 us; mean count per sample over the 32 valid samples; the noiseless model fitted to four more tuning points, run with the same timing, for count_error |
| model | trim, nine tuning points and four .noise runs, the model fitted to them, then 65,536 samples of a 0.1 V, 1 kHz tone with and without the white noise; sndr_db and jitter_snr_db |
| tuning | trim, then nine DC points from 0.1 to 0.5 V; deviation and best-fit nonlinearity |
| drift | trim and two-point calibration (0.15 and 0.45 V) at 27 C and 1.8 V, gain at -40 and 105 C |
| trim | codes 0 and 31 predict the code for 80 MHz at 0.3 V, then it and its neighbour on the side of the prediction are measured, one code more while 80 MHz lies beyond the pair |
| startup | 100 ns supply and reference ramp, code 0, 0.1 V, no initial condition |
| supply | analog supply current at code 31 over whole periods, reference included |
| loop | Tian's probe between fb and src (op-amp loop) and in the cascode amplifier's loop, op-amp loaded by the oscillator core |
| logic | self-checking Icarus testbench of the counter, clocked by the model's oscillator, and its reset test |
| flow | the stock OpenROAD flow on the counter, then one timing session at each of the kit's slow and fast Liberty with a 5 % derate, and a DRC and antenna check of the routed design |
| core | the drawn core alone, trimmed with the V-to-I converter's zero-input current (M = 1.4) into iin through 10 Mohm |
| mirror, loads, ring | the V-to-I mirror's own nonlinearity, the clock-net load against the whole flops, and the ring from a bench current; no locked row uses them, so they run by hand or at the crossings |
