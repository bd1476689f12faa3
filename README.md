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
 ibias ─► bias (vbp, vbpc) ─► trim DAC (12 base units + 5 bits of 0.40 uA) ─┘
```

## Blocks

| cell | view | ports | function |
|---|---|---|---|
| talvik_bias | xschem | vdda vssa ibias vbp vbpc | cascode PMOS bias from a 10 uA reference sunk at ibias |
| talvik_v2i | xschem | vdda vssa vin fb src iout vbp vbpc | two-stage Miller op-amp, LVT follower onto 50 kohm res_high_po, PMOS mirror (ratio 1.4) with a simple diode side and an output cascode whose gate an OTA drives so the output drain follows the diode drain |
| talvik_trim_dac | xschem | vdda vssa vbp vbpc trim0..trim4 iout | cascoded PMOS units of 0.40 uA, 12 always on, 1/2/4/8/16 switched |
| talvik_ring | xschem | vdda vssa ictl out | five current-starved stages: nfet_01v8_lvt diode, a full-current copy into the PMOS diode, starvers of the diodes' units, LVT switches, 1 x 1 um MIM on every node |
| talvik_buffer | xschem | vdda vssa in out | three-inverter level restorer driving the counter clock |
| talvik_core | Magic layout (`layout/talvik_core.tcl`) | vdda vssa vbp vbpc trim0..trim4 iin out | trim DAC, ring and buffer; the DAC output and iin join at ictl. The three schematics are its LVS source |
| talvik_channel | SPICE | vdda vssa vin ibias trim0..trim4 clk_vco | bias, V2I with fb joined to src, and core |
| talvik_counter | SystemVerilog | clk_vco clk_sample rst_n count[5:0] valid | Gray counter, two-flop sampler, Gray to binary, modulo-64 difference |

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
| area | 15,418 um2 | final CI run |
| DRC errors (KLayout deck and Magic) | 0 | final CI run |
| LVS | match | final CI run |
| wiring capacitance, extracted | 1,347 fF | final CI run |

The drawn wiring adds 9.5 to 10.8 fF to each ring node, so the ring's MIM is the 1 x 1 um minimum
and its schematic carries 12 fF of wire on each node. Magic writes each finger of a device as its own
transistor. `make pex` merges the fingers that share all four nets, model, W and L into one instance
(71 transistors from 191), and the channel benches simulate that netlist, which signoff matches to the
schematic before each run. With it the trim at tt gave the same five frequencies to 1 kHz in 44 s
of CPU, and the channel bench at tt gave the same counts in 21.3 CPU minutes against 33.2 before the
merge (`signoff sim signoff/talvik.toml trim` and `channel --corner tt`, extracted core).

## Results

All figures in this section come from one whole CI run, `.ci/run` on a clean clone on 2026-12-23
(commit 87d046a), with the reports in `build/signoff/talvik/report.json` and
`build/signoff/core/report.json`. Every channel row simulates the drawn core from its extraction
(capacitance only, fingers merged) with the bias and the V-to-I converter from their schematics,
which the view column calls "extracted". No figure here comes from the model, which is not built yet.
Rows that are not met stand in `signoff/pending` with the same figures.

| row | limit | tt | ss_cold | ff_hot | view | met |
|---|---|---|---|---|---|---|
| conversion_typical, span of mean counts 0.1 to 0.5 V (count) | at least 15.625, tt | 21.53 | | | extracted | yes |
| conversion (count) | at least 15.625 | 21.53 | 18.84 | 20.56 | extracted | yes |
| f0, error from 80 MHz at the best code (%) | at most 2 | 0.275 | 0.378 | 0.213 | extracted | yes |
| trim code | | 19 | 17 | 28 | extracted | |
| f0_mismatch, worst of 10 seeds (%) | at most 2 | 0.834 | 0.819 | 2.731 | extracted | no, ff_hot |
| trim codes of the 10 seeds | | 14 to 24 | 11 to 22 | 23 to 31 | extracted | |
| deviation (MHz) | at least 16 | 21.88 | 18.65 | 20.85 | extracted | yes |
| nonlinearity (% of span) | at most 0.3 | 0.286 | 1.016 | 0.310 | extracted | no, ss_cold and ff_hot |
| gain_drift, -40 to 105 C at 1.8 V (%) | at most 15 | 7.55 | 5.82 | 8.21 | extracted | yes |
| phase_margin, op-amp loop, worst of 0.1 and 0.5 V (deg) | at least 55 | 86.7 | 89.8 | 83.8 | extracted | yes |
| phase margin, cascode amplifier's loop, worst of 0.1 and 0.5 V (deg) | at least 55 | 72.9 | 77.1 | 74.7 | extracted | yes |
| startup (us) | at most 1 | 0.292 | 0.395 | 0.248 | extracted | yes |
| supply_current at 0.5 V, code 31 (uA) | at most 150, tt | 147.67 | | | extracted | yes |
| logic_bench, failed checks | 0 | 0 | | | Icarus | yes |
| core_f0, drawn core alone (%) | at most 2 | 0.656 | 0.051 | 0.234 | extracted (signoff's own) | yes |
| agreement, sndr | | not built | | | model | pending |
| setup_slack, hold_slack, route_violations | | not built | | | | pending |

The loop bench gives two margins at each input, and signoff judges the smaller against the
phase_margin row. We read the two loops apart from the bench's log. The core bench trims the drawn
core with 8.40, 7.68 and 9.31 uA into iin at tt, ss_cold and ff_hot (codes 19, 17 and 28), and the
drawn core passed DRC, LVS and extraction in the same run, where signoff also caught all three planted
faults (the op-amp's small compensation, the early valid flag and the floating ring capacitor).

Mean counts per sample over 32 valid samples at 0.1, 0.3 and 0.5 V were 28.09, 38.97 and 49.63 at
tt, 29.47, 39.19 and 48.31 at ss_cold, and 28.97, 39.16 and 49.53 at ff_hot.

The V-to-I mirror's own nonlinearity, on the mirror bench with the schematic, was 0.0071 % (tt),
0.0003 % (ss_cold) and 0.0063 % (ff_hot) of span against the 0.05 % allotted, and at most 0.020 %
at the crossings. No locked row uses that bench, so CI does not run it.

Two rows are missed, and each stands in `signoff/pending` after three recorded attempts
(`doc/design_failures.rst`):

- The tuning nonlinearity is 1.016 % at ss_cold and 0.310 % at ff_hot. The ring's charge per cycle
  rises with ictl at ss_cold and falls with it at ff_hot, and the review of the last attempt showed
  that no sizing of this stage holds both corners (DR15 in `doc/design_review.rst`).
- Two of the ten ff_hot seeds miss f0 with mismatch by 2.72 and 2.73 %, at code 31. The top of the
  DAC range is capped by the supply row (1.4 uA of supply per base unit at code 31), and the
  ring's 0.71 um2 units spread the codes by a sigma of about 3.7 (DR19).

The error budget (`doc/error_budget.rst`, from `make budget` on the extracted core at all three
corners) gives a total of 45.6, 40.0 and 45.0 dB at tt, ss_cold and ff_hot against the 48 dB row.
The worst corner is ss_cold, where the tuning nonlinearity gives 41.3 dB. The control current's 1/f
row is 46.1 dB there against the 52 dB target, short by 5.9 dB, because the 0.71 um2 LVT diode
alone gives 49.8 dB at 16 uA and tt, and a larger unit bends the tuning more at ff_hot. Every noise
figure is an estimate from .noise.

`make crossings` ran the loop, mirror, startup and tuning benches at the four crossings of the
specification's ranges (`doc/crossings.rst`). Phase margin, start-up, the mirror and the 125 MHz
ceiling (106.9 MHz at most, M = 1.4) hold at all four. The deviation falls to 14.83 MHz with ff
devices and passives high at 105 C and 1.98 V, where code 31 reaches only 72.7 MHz, and the
nonlinearity is 1.38 % with ss devices and passives low at -40 C and 1.62 V. Both cases stand in
`signoff/pending`.

`doc/design_failures.rst` gives the causes of every failure met, and `doc/design_review.rst` keeps
the review findings, DR1 to DR20, with the run or test that covers each.

## Run time

The whole CI run (`.ci/run` on a clean clone with an empty HOME, 8 cores, 2026-12-23, commit
87d046a) took 126.6 CPU minutes (124.9 user and 1.7 system, from the shell's accounting of
everything the script started) and 1023 s of wall time. At that CPU time a 2-core machine needs
about 64 minutes.

One channel transient (36 samples, 18.6 us, the counter through d_cosim, seven whole flops on the
buffer) takes about 6.8 CPU minutes on the drawn core with merged fingers. The channel bench at tt
(trim and the three transients) took 21.3 CPU minutes and 465 s of wall time
(`signoff sim signoff/talvik.toml channel --corner tt -j 3`), against 33.2 minutes before the
fingers were merged. A trim takes about 44 s of CPU, and the three corners' f0_mismatch runs hold
30 of them.

## Running it

Two commands do all the set-up on a fresh machine, from the project's root:

- `make sim` builds the leaf netlists, the counter, the kit cells that load the buffer and the drawn
  core with its extraction, then runs the whole channel at the typical corner (trim, then 0.1, 0.3
  and 0.5 V with the counter through d_cosim) and prints its counts.
- `make test` builds the same and runs the unit tests in `tests/` (measurement code, trim search,
  error budget arithmetic, the crossings report, the finger merge, the counter through d_cosim). CI
  calls it.

Longer runs are make targets whose results are recorded in `doc/`, failures too, and are not part of
CI:

- `make budget` writes `doc/error_budget.rst` from the tuning bench and .noise runs at all three
  corners.
- `make crossings` runs the loop, mirror, startup and tuning benches at the four crossings of the
  specification's ranges and writes `doc/crossings.rst`.
- `make ring` runs the ring alone from a bench current (charge per cycle and tuning) at each corner.

The project needs these tools on the PATH: ngspice 45 with XSPICE and d_cosim for Icarus, Icarus
Verilog 13 (the same one ngspice loads), xschem and Magic with the SKY130 PDK under `$PDK_ROOT`,
Python 3 with numpy and pytest, KLayout's Python module in `$PYTHON_EXE` for the picture, and
`signoff`, the sign-off tool, which the project needs and does not contain. `.ci/run` installs the
Debian and PyPI packages and checks that the rest is present. Debian serves no Magic package
here, so Magic must come with the PDK tools.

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

signoff prints "on the schematic" for every row of `signoff/talvik.toml`, also where the bench
simulated the extracted core. Each run's cells file says which view it holds, and `.ci/run` fails
unless every run that holds talvik_core holds the project's extraction. The wording stands as a
`tool:` row in `signoff/pending`.

| bench | what it does |
|---|---|
| channel | trim, then 36 samples at 0.1, 0.3 and 0.5 V with rst_n released at 1.0 us; mean count per sample over the 32 valid samples |
| tuning | trim, then nine DC points from 0.1 to 0.5 V; deviation and best-fit nonlinearity |
| drift | trim and two-point calibration (0.15 and 0.45 V) at 27 C and 1.8 V, gain at -40 and 105 C |
| trim | codes 0 and 31 predict the code for 80 MHz at 0.3 V, then it and its neighbours are measured |
| startup | 100 ns supply and reference ramp, code 0, 0.1 V, no initial condition |
| supply | analog supply current at code 31 over whole periods, reference included |
| loop | Tian's probe between fb and src (op-amp loop) and in the cascode amplifier's loop, op-amp loaded by the oscillator core |
| logic | self-checking Icarus testbench of the counter and its reset test |
| core | the drawn core alone, trimmed with the V-to-I converter's zero-input current (M = 1.4) into iin through 10 Mohm |
| mirror, loads, ring | the V-to-I mirror's own nonlinearity, the clock-net load against the whole flops, and the ring from a bench current; no locked row uses them, so they run by hand or at the crossings |
