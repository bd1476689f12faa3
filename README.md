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
| talvik_trim_dac | xschem | vdda vssa vbp vbpc trim0..trim4 iout | cascoded PMOS units of 0.40 uA on vbp at every code, 20 always on to iout and 1/2/4/8/16 steered below their cascodes to iout or to a dump diode by trim0..trim4 |
| talvik_ring | xschem | vdda vssa ictl out | five current-starved stages: nfet_01v8_lvt diode of 2.82 um2, a copy of half its size into a PMOS diode of half a starver, starvers of the diodes' units, LVT switches, 1 x 1 um MIM on every node |
| talvik_buffer | xschem | vdda vssa in out | three-inverter level restorer driving the counter clock |
| talvik_input | Magic layout (`layout/talvik_input.tcl`) over a SPICE level (`spice/talvik_input.spice`) | vdda vssa vin fb src ibias iout vbp vbpc | bias and V2I as one drawn cell; fb and src stay apart so that a bench can open the op-amp loop there. The two schematics are its LVS source |
| talvik_core | Magic layout (`layout/talvik_core.tcl`) | vdda vssa vbp vbpc trim0..trim4 iin out | trim DAC, ring and buffer; the DAC output and iin join at ictl. The three schematics are its LVS source |
| talvik_channel | SPICE | vdda vssa vin ibias trim0..trim4 clk_vco | input block with fb joined to src, and core, with wire estimates for the routes between their pins |
| talvik_counter | SystemVerilog | clk_vco clk_sample rst_n count[5:0] valid | Gray counter, two-flop sampler, Gray to binary, modulo-64 difference |
| talvik_oscillator | SystemVerilog, real-number model (`model/`) | vin white_enable clk_vco | the V2I and oscillator as a cubic tuning curve about the trimmed frequency, with 1/f and white frequency noise from the .noise estimate; it clocks talvik_counter in the model and logic benches (`doc/model.rst`) |

Reset is asserted asynchronously and released through a two-flop synchroniser in each clock domain.
The first valid difference appears at clk_sample edge 5 after rst_n is released.

## Drawn cells

`make layout` draws both analog cells in Magic from the kit's devices, one short script each, and
`make pex` extracts them (capacitance only). Magic writes each finger of a device as its own
transistor, so `make pex` merges the fingers that share all four nets, model, W and L into one
instance, and the channel benches simulate those netlists, which signoff matches to the schematics
before each run. `make core-picture` and `make input-picture` write the pictures below from the
generated GDS, which is never committed.

The core's DAC units sit in one common-centroid row about the bit-0 unit with a dummy at each end,
the five ring stages are identical with equal wiring, the buffer sits beside the ring, and every port
is labelled on metal. The drawn wiring adds 12.7 to 14.8 fF to each ring node, so the ring's MIM is
the 1 x 1 um minimum and its schematic carries 14 fF of wire on each node.

![talvik_core as drawn](doc/talvik_core.png)

The input block puts every PMOS device in one row and every NMOS device, resistor and capacitor in a
lane below it, both facing one channel of metal-3 tracks, one a net. The op-amp's input pair is ABBA
by drain column (four 4/2 um fingers a side) with a dummy at each end. The V-to-I mirror's diode M9
and output M10 share 12 drain columns of two 15/2 um fingers, 5 of the diode and 7 of the output, so
the ratio 1.4 is 14 units to 10 and the two centroids lie within a fifth of a column of each other.
The 50 kohm sense resistor is eight res_high_po segments of 1 x 18.06 um with a dummy at each end,
and the reference resistor four of 17.86 um. The cascode OTA and the bias units stand beside them,
the compensation, mirror-gate, cascode-gate and vbpc MIMs hang below the lane, and each row has rail
taps and, for its 24 um NMOS and 15 um PMOS fingers, a second tap on the channel side. Every port is
labelled on metal.

![talvik_input as drawn](doc/talvik_input.png)

| figure | talvik_core | talvik_input | run |
|---|---|---|---|
| area | 20,419 um2 | 19,835 um2 | CI run at d53332d |
| DRC errors (KLayout deck and Magic) | 0 | 0 | CI run at d53332d |
| LVS | match, 75 devices and 11 ports | match, 44 devices and 9 ports | CI run at d53332d |
| wiring capacitance, extracted | 1,687 fF | 1,354 fF | CI run at d53332d |
| transistors after the finger merge | 72 from 291 | 27 from 102 | CI run at d53332d (`make pex`) |

The channel's analog area is the two cells, 40,254 um2. The routes between them are not drawn: the
channel netlist places the input block 5 um left of the core and carries 10, 9, 3 and 1.5 fF of
metal 3 on vbp, vbpc, the signal current and the fb-to-src join.

`signoff run signoff/input.toml` judges the drawn input block alone: DRC, LVS, extraction and the
op-amp loop of its extraction (the input bench, Tian's probe between fb and src, iout into an
nfet_01v8_lvt diode of the ring's MND size that stands in for the core at each corner's zero-input
ictl). In the CI run at d53332d its margin was 82.2, 85.5 and 78.9 degrees at tt, ss_cold and
ff_hot, the worst of 0.1 and 0.5 V, against 55 degrees, and it ended SIGNOFF PASS. Its planted
layout fault draws one output column too many in the V-to-I mirror (M10 of 240 um in place of
210 um), and LVS caught it in the same run.

The counter goes through the kit's stock OpenROAD flow on sky130hd by one script (`benches/flow.py`,
`flow/config.mk`, `flow/constraint.sdc`, described in `doc/counter_flow.rst`), timed at the kit's
slow and fast Liberty with a 5 % derate.

## Results

All figures in this section come from one whole CI run, `.ci/run` on a clean clone with an empty
HOME on 2026-12-24 (commit d53332d), with the reports in `build/signoff/talvik/report.json`,
`build/signoff/core/report.json` and `build/signoff/input/report.json`. Every channel row simulates
both drawn cells, the input block and the core, from their extractions (capacitance only, fingers
merged), which the view column calls "extracted". The sndr and jitter rows come from the real-number
model, fitted at each corner to that corner's own trim, nine-point tuning sweep and .noise runs, and
their noise is an estimate from .noise. Rows that are not met stand in `signoff/pending` with the
same figures. `doc/datasheet.rst` gives the same table with the pins, conditions and curves.

| row | limit | tt | ss_cold | ff_hot | view | met |
|---|---|---|---|---|---|---|
| conversion_typical, span of mean counts 0.1 to 0.5 V (count) | at least 15.625, tt | 20.28 | | | extracted | yes |
| conversion (count) | at least 15.625 | 20.28 | 17.19 | 19.22 | extracted | yes |
| agreement, model against transistors, worst of 0.1, 0.3, 0.5 V (count) | at most 0.15 | 0.031 | 0 | 0.031 | model and extracted | yes |
| sndr, -6 dBFS 1 kHz tone in 31 Hz to 10 kHz (dB) | at least 48 | 49.91 | 42.07 | 47.54 | model | no, ss_cold and ff_hot |
| sndr_stretch (dB) | at least 54, stretch | 49.91 | 42.07 | 47.54 | model | no |
| jitter_snr (dB) | at least 70, stretch | 69.38 | 69.32 | 68.31 | model | no |
| f0, error from 80 MHz at the best code (%) | at most 2 | 0.576 | 0.791 | 0.616 | extracted | yes |
| trim code | | 14 | 13 | 25 | extracted | |
| f0_mismatch, worst of 10 seeds (%) | at most 2 | 0.925 | 0.807 | 1.644 | extracted | yes |
| trim codes of the 10 seeds | | 6 to 22 | 4 to 20 | 16 to 31 | extracted | |
| deviation (MHz) | at least 16 | 20.65 | 17.09 | 19.42 | extracted | yes |
| nonlinearity (% of span) | at most 0.3 | 0.217 | 0.850 | 0.390 | extracted | no, ss_cold and ff_hot |
| gain_drift, -40 to 105 C at 1.8 V (%) | at most 15 | 6.64 | 4.24 | 7.77 | extracted | yes |
| phase_margin, op-amp loop, worst of 0.1 and 0.5 V (deg) | at least 55 | 82.3 | 85.6 | 79.0 | extracted | yes |
| phase margin, cascode amplifier's loop, worst of 0.1 and 0.5 V (deg) | at least 55 | 74.0 | 77.4 | 75.2 | extracted | yes |
| startup, worst of vin 0.1 and 0.5 V at code 0, code 31 and the trimmed code (us) | at most 1 | 0.691 | 0.819 | 0.633 | extracted | yes |
| supply_current at 0.5 V, code 31 (uA) | at most 150, tt | 139.46 | | | extracted | yes |
| logic_bench, failed checks | 0 | 0 | | | Icarus, clocked by the model | yes |
| setup_slack, slow and fast Liberty, 5 % derate (ns) | at least 0 | 4.471 | | | OpenROAD flow | yes |
| hold_slack (ns) | at least 0 | 0.117 | | | OpenROAD flow | yes |
| route_violations | 0 | 0 | | | OpenROAD flow | yes |
| core_f0, drawn core alone (%) | at most 2 | 0.917 | 0.671 | 0.429 | extracted (signoff's own) | yes |
| input_phase_margin, drawn input block alone, worst of 0.1 and 0.5 V (deg) | at least 55 | 82.2 | 85.5 | 78.9 | extracted (signoff's own) | yes |

The loop bench gives two margins at each input, and signoff judges the smaller against the
phase_margin row. We read the two loops apart from the bench's log. The core bench trims the drawn
core with 8.41, 7.68 and 9.32 uA into iin at tt, ss_cold and ff_hot (codes 14, 13 and 24), with the
reference bias from its schematic as that bench's current source. Both drawn cells passed DRC, LVS
and extraction in the same run. signoff caught four of the five planted faults: the op-amp's small
compensation, drawn and netlisted alike, at 2.6 degrees at ff_hot and 0.5 V, the early valid flag,
the floating ring capacitor, and the extra output column in the drawn V-to-I mirror.

Start-up is the slowest of six supply ramps at each corner, at 0.1 and 0.5 V of input and at code 0,
code 31 and the trimmed code. The slowest were 0.1 V and code 31 at tt (0.691 us) and ff_hot
(0.633 us), and 0.5 V and code 0 at ss_cold (0.819 us), where the six ramps took 0.731 to 0.819 us.
One ff_hot mismatch seed ends at code 31, the top of the range, 1.644 % below 80 MHz (78.685 MHz).
The extracted input block lists its devices in another order since its bias row was redrawn, so each
seed's random draws fall on other devices than in runs before 13b1973, and the ten seeds are not the
same parts as in those runs.

signoff's values file says "schematic" for the startup and supply rows, and its note names
sky130_fd_sc_hd__dfxtp_1 as simulated from its SPICE netlist with no layout extracted: those two
benches load the buffer with the kit's seven flops, which are the kit's cells and not drawn here.
It no longer names the bias or the V-to-I converter.

Mean counts per sample over 32 valid samples at 0.1, 0.3 and 0.5 V were 28.63, 38.84 and 48.91 at
tt, 30.53, 39.38 and 47.72 at ss_cold, and 29.81, 39.31 and 49.03 at ff_hot. The noiseless model,
fitted from the channel bench's own five tuning points, gave the same means within 0.031 count at
every corner.

The supply bench gives each block its own meter in the same deck, at code 31 and tt. The trim DAC's
share is read from a copy of its schematic that shares the bias lines and sources its current into
the ring's ictl voltage on a supply of its own, and the ring and buffer are the core's meter less
that share. The input block is one drawn cell on one supply pin, so the reference bias and the
V-to-I converter now share one meter. The total is the one source that feeds everything else.

| block (uA) | vin 0.1 V | vin 0.5 V |
|---|---|---|
| input block: reference and bias (4.8 uA reference) and V-to-I converter (extracted) | 20.37 | 39.47 |
| trim DAC at code 31 (schematic copy) | 20.92 | 20.92 |
| ring and buffer (extracted core less the DAC copy) | 50.12 | 70.67 |
| the seven counter flops' own current | 5.65 | 8.41 |
| total | 97.06 | 139.46 |

In the CI run at edf0e4f, on the schematics, the bias and the V-to-I converter drew 4.90 and 11.24 uA
at 0.1 V and 4.90 and 30.36 uA at 0.5 V, 16.14 and 35.26 uA together.

The fault that signoff could not count draws the ring's copy MNC at a quarter of the diode instead
of a half, so the PMOS starvers carry half of ictl. Fitted to that ring, the model reads 47.53 dB at
tt, 43.50 dB at ss_cold and 46.12 dB at ff_hot (the fault's own run in the same CI run). signoff
judges the sndr row over every corner, and that row already fails at ss_cold without the fault, so
it cannot count the fault as caught, and the fault stands in `signoff/pending` as a listed miss. The
agreement row, which passes, compares the model with the transistors of the same circuit, so a
circuit slip moves both alike, and a fault that reran the channel bench at three corners would add
about 56 CPU minutes to CI.

The V-to-I mirror's own nonlinearity, on the mirror bench with the extracted input block, was
0.0072, 0.00017 and 0.0036 % of span at tt, ss_cold and ff_hot against the 0.05 % allotted, with
a ratio of 1.4007, 1.3983 and 1.4024 (`signoff sim signoff/talvik.toml mirror --corner
tt,ss_cold,ff_hot --out build/sim/mirror` on the clean clone of 9afde01, after the CI run; the
input block has not changed since). No locked row uses that bench, so CI does not run it. At the
crossings it was at most 0.0133 % (`make crossings` on 2026-12-24, extracted).

Two binding rows are missed, and each stands in `signoff/pending` after its recorded attempts
(`doc/design_failures.rst`). The locked limits name three records of them as out of reach
(`doc/attempts/ring_sizing.rst`, `ring_skewed_drive.rst` and `ring_wide_switches.rst`):

- The tuning nonlinearity is 0.850 % at ss_cold and 0.390 % at ff_hot. The ring's charge per cycle
  rises with ictl at ss_cold and falls with it at ff_hot, and the review of the ring stage showed
  that no sizing of this stage holds both corners (DR15 in `doc/design_review.rst`). The last
  round judged two more stages against a gate on the ring bench, and both failed it (design
  failures, last ring-stage round). The skewed PMOS drive with its gate from an inverter on node
  k-2 held the forward mode without resting on rho, but gave 0.297 % at ss_cold and 0.359 % at
  ff_hot with the recorded ring-to-channel differences, needed 149.0 uA of supply and rested after
  a supply ramp at tt and ss_cold. Switches four times wider halved the curvature at every corner
  but kept its sign change and cut the deviation at ss_cold to 8.92 MHz.
- The model's SNDR is 42.07 dB at ss_cold and 47.54 dB at ff_hot. The tuning nonlinearity sets
  ss_cold, and the 1/f noise of the ring's bias units with the nonlinearity sets ff_hot.

The error budget (`doc/error_budget.rst`, from `make budget` on both extracted cells at all three
corners, run at 13b1973, the circuit of the CI run) gives a total of 48.9, 41.9 and 46.8 dB at tt,
ss_cold and ff_hot, close to the model. The control current's 1/f row is 49.9, 49.1 and 49.5 dB
against targets of 53, 52 and 52 dB, and the thermal and jitter row 70.8, 71.0 and 69.8 dB. Every
noise figure is an estimate from .noise.

`make crossings` ran the loop, mirror, startup and tuning benches at the four crossings of the
specification's ranges on 2026-12-24 at 13b1973, the circuit of the CI run, with both drawn cells
extracted (`doc/crossings.rst`). The op-amp loop kept 79.0 to 86.2 degrees and the cascode loop
75.7 to 80.7 degrees, the mirror's own nonlinearity was at most 0.0133 % (ff_passives_high), and
the top of the tuning sweep stayed at 104.65 MHz or below (M = 1.4). Start-up, the worst of 0.1 and
0.5 V at code 0, code 31 and the trimmed code, took 0.758, 0.659, 0.643 and 0.747 us at
ss_cold_high_supply, ff_hot_low_supply, ff_passives_high and ss_passives_low. The deviation falls to 13.96 MHz with ff
devices and passives high at 105 C and 1.98 V, where the trim ends at code 31 with 77.29 MHz, and
the nonlinearity is 1.154 % with ss devices and passives low at -40 C and 1.62 V and 0.310 % with
ss devices at -40 C and 1.98 V. These cases stand in `signoff/pending`.

`doc/design_failures.rst` gives the causes of every failure met, and `doc/design_review.rst` keeps
the review findings, DR1 to DR37, with the run or test that covers each.

## Run time

The final whole CI run (`.ci/run` on a clean clone with an empty HOME, 8 cores, 2026-12-24, commit
d53332d) took 189.9 CPU minutes (187.5 user and 2.4 system, from the shell's accounting of everything
the script started) and 1607 s of wall time, and ended SIGNOFF OPEN for talvik and SIGNOFF PASS for
core and input. That is over the project's cap of 150 CPU minutes, and at 190 CPU minutes a 2-core
machine needs about 95 minutes, inside CI's 120. The wall time is inside the 30 minutes. A whole CI
run of the commit before it, whose small-compensation fault did not apply and so ran no
simulation, took 180.2 CPU minutes and 1546 s with the same row figures.

The same CI at 9afde01 measured 135.3 CPU minutes and 1184 s on the machine of that run, and at
ba88496, before the start-up bench ran both inputs, 184.2 CPU minutes and 1584 s. No whole run was
broken down by bench. On this machine one channel transient (36 samples, 18.6 us, the counter
through d_cosim, seven whole flops on the buffer) takes 555 s of CPU alone, so the nine channel
transients are about 83 CPU minutes of the total, and the 54 trims that the benches and the
quarter-copy fault run (4 to 5 frequency runs each) about 46. The CPU accounting here moves with
the load: a 0.56 us frequency run took 11.0 s of CPU alone, 12.0 to 12.6 s with eight copies at
once and 15.4 s with sixteen.

The start-up bench trims and then runs six cases, 0.1 and 0.5 V at three codes, each a reference
run and a ramp. At ss_cold alone it took 5.7 CPU minutes (`signoff sim` of the startup bench,
2026-12-24), against 11.3 on the slower op-amp, whose 0.5 V ramps were not steady in 1.2 us and
ran again for 4.8 us.

## Running it

Two commands do all the set-up on a fresh machine, from the project's root:

- `make sim` builds the leaf netlists, the counter, the kit cells that load the buffer and both
  drawn cells with their extractions, then runs the whole channel at the typical corner (trim,
  then 0.1, 0.3 and 0.5 V with the counter through d_cosim) and prints its counts.
- `make test` builds the same, with the model, and runs the unit tests in `tests/` (measurement
  code, trim search, SNDR measurement on a synthetic shaped tone, the model's fit and runs, the
  model bench on stand-in simulations, error budget arithmetic, the loop-gain and phase-margin
  reading, the crossings report, the finger merge, the flow's report parsing, the datasheet plots,
  the counter through d_cosim). CI calls it.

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
numpy, matplotlib and pytest, KLayout's Python module in `$PYTHON_EXE` for the pictures, and
`signoff`, the sign-off tool, which the project needs and does not contain. Only its last line
`SIGNOFF PASS` is a sign-off. `.ci/run` installs the Debian and PyPI packages and checks that the
rest is present. Debian serves no Magic, OpenROAD or flow scripts here, so they must come with the
PDK tools.

## Sign-off

`signoff run signoff/talvik.toml` runs every bench at the corners that each row of the specification
names and judges the figures, `signoff run signoff/core.toml` checks the drawn core (DRC, LVS,
extraction and its own trim from a bench current), and `signoff run signoff/input.toml` checks the
drawn input block (DRC, LVS, extraction and the op-amp loop of its extraction). Only the last line
`SIGNOFF PASS` is a sign-off. Until then a run ends in `SIGNOFF OPEN`, with every unmet row and
every part not built yet listed in `signoff/pending`, which CI prints.

| corner | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_cold | ss | 1.62 V | -40 C | high |
| ff_hot | ff | 1.98 V | 105 C | low |

Every run but the start-up bench's ramps starts the ring from an initial condition, frequency is taken
from interpolated crossings over at least 30 whole periods after 0.1 us, and each ngspice run uses
one thread with a 0.1 ns largest step. The buffer output is loaded by seven
sky130_fd_sc_hd__dfxtp_1 cells in the channel bench and the start-up ramps, and by their clock-net transistors alone in the
frequency runs, which read the same frequency within 0.005 % at every corner.

Every channel row simulates both drawn cells, talvik_input and talvik_core, from the project's
extractions with merged fingers. signoff labels the startup and supply rows "met on the schematic",
because those benches load the buffer with the kit's sky130_fd_sc_hd__dfxtp_1, which has no layout
here. The model rows (sndr, sndr_stretch, jitter_snr) come from the real-number model fitted to the
same benches. Each run's cells file says which view of each drawn cell it holds, and `.ci/run`
fails unless every run that holds talvik_input or talvik_core holds the project's extraction.
signoff counts a pending row as open whether its bench gave a figure or crashed, so `.ci/run` also
fails when any item of the three reports gave no figure.

| bench | what it does |
|---|---|
| channel | trim, then 36 samples at 0.1, 0.3 and 0.5 V with rst_n released at 1.0 us; mean count per sample over the 32 valid samples; the noiseless model fitted to four more tuning points, run with the same timing, for count_error |
| model | trim, nine tuning points and four .noise runs, the model fitted to them, then 65,536 samples of a 0.1 V, 1 kHz tone with and without the white noise; sndr_db and jitter_snr_db |
| tuning | trim, then nine DC points from 0.1 to 0.5 V; deviation and best-fit nonlinearity |
| drift | trim and two-point calibration (0.15 and 0.45 V) at 27 C and 1.8 V, gain at -40 and 105 C |
| trim | codes 0 and 31 predict the code for 80 MHz at 0.3 V, then it and its neighbour on the side of the prediction are measured, one code more while 80 MHz lies beyond the pair |
| startup | trim, then a 100 ns ramp of supply, reference and high trim pins with no initial condition, at 0.1 and 0.5 V and at code 0, code 31 and the trimmed code; each case's time to within 5 % of the frequency of a run from its operating point, the worst case as the figure |
| supply | analog supply current at code 31 over whole periods, reference included |
| loop | Tian's probe between fb and src (op-amp loop) and in the cascode amplifier's loop, the input block loaded by the oscillator core |
| input | the drawn input block alone: Tian's probe between fb and src, iout into an nfet_01v8_lvt diode of the ring's MND size held at each corner's zero-input ictl, at 0.1 and 0.5 V (signoff/input.toml) |
| logic | self-checking Icarus testbench of the counter, clocked by the model's oscillator, and its reset test |
| flow | the stock OpenROAD flow on the counter, then one timing session at each of the kit's slow and fast Liberty with a 5 % derate, and a DRC and antenna check of the routed design |
| core | the drawn core alone, trimmed with the V-to-I converter's zero-input current (M = 1.4) into iin through 10 Mohm |
| mirror, loads, ring | the V-to-I mirror's own nonlinearity on the input block, the clock-net load against the whole flops, and the ring from a bench current; no locked row uses them, so they run by hand or at the crossings |
