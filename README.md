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
             cascoded mirror)  │
 ibias ─► bias (vbp, vbpc) ─► trim DAC (12 base units + 5 bits of 0.40 uA) ─┘
```

## Blocks

| cell | view | ports | function |
|---|---|---|---|
| talvik_bias | xschem | vdda vssa ibias vbp vbpc | cascode PMOS bias from a 10 uA reference sunk at ibias |
| talvik_v2i | xschem | vdda vssa vin fb src iout vbp vbpc | two-stage Miller op-amp, LVT follower onto 50 kohm res_high_po, cascoded PMOS mirror (ratio 1.4) |
| talvik_trim_dac | xschem | vdda vssa vbp vbpc trim0..trim4 iout | cascoded PMOS units of 0.40 uA, 12 always on, 1/2/4/8/16 switched |
| talvik_ring | xschem | vdda vssa ictl out | five current-starved inverters, MIM on every node |
| talvik_buffer | xschem | vdda vssa in out | three-inverter level restorer driving the counter clock |
| talvik_core | SPICE | vdda vssa vbp vbpc trim0..trim4 iin out | trim DAC, ring and buffer; DAC output and iin join at ictl |
| talvik_channel | SPICE | vdda vssa vin ibias trim0..trim4 clk_vco | bias, V2I with fb joined to src, and core |
| talvik_counter | SystemVerilog | clk_vco clk_sample rst_n count[5:0] valid | Gray counter, two-flop sampler, Gray to binary, modulo-64 difference |

Reset is asserted asynchronously and released through a two-flop synchroniser in each clock domain.
The first valid difference appears at clk_sample edge 5 after rst_n is released.

## Results

All figures below come from the schematic (leaf netlists from xschem with junction areas and
estimated wire loads, no layout yet) in one whole sign-off run: `.ci/run` on a clean clone on
2026-12-22, report in `build/signoff/talvik/report.json`. No figure here comes from the model, which
is not built yet. Rows that are not met stand in `signoff/pending` with the same figures.

| row | limit | tt | ss_cold | ff_hot | met |
|---|---|---|---|---|---|
| conversion_typical, span of mean counts 0.1 to 0.5 V (count) | at least 15.625, tt | 22.72 | | | yes |
| conversion (count) | at least 15.625 | 22.72 | 14.34 | 27.47 | no, ss_cold |
| f0, error from 80 MHz at the best code (%) | at most 2 | 0.35 | 0.001 | 0.006 | yes |
| f0_mismatch, worst of 10 seeds (%) | at most 2 | 1.05 | 21.15 | 0.97 | no, ss_cold |
| trim code | | 15 | 29 | 14 | |
| deviation (MHz) | at least 16 | 22.52 | 14.23 | 28.08 | no, ss_cold |
| nonlinearity (% of span) | at most 0.3 | 0.905 | 0.876 | 0.118 | no, tt and ss_cold |
| gain_drift, -40 to 105 C at 1.8 V (%) | at most 15 | 3.11 | 2.96 | 4.59 | yes |
| phase_margin, worst of 0.1 and 0.5 V (deg) | at least 55 | 95.1 | 100.3 | 91.5 | yes |
| startup (us) | at most 1 | 0.731 | 0.948 | 0.632 | yes |
| supply_current at 0.5 V, code 31 (uA) | at most 150, tt | 120.9 | | | yes |
| logic_bench, failed checks | 0 | 0 | | | yes |
| sndr, agreement | | not built | | | pending |
| setup_slack, hold_slack, route_violations | | not built | | | pending |

Mean counts per sample over 32 valid samples at 0.1, 0.3 and 0.5 V were 27.50, 39.19 and 50.22 at
tt, 31.69, 39.06 and 46.03 at ss_cold, and 25.34, 39.06 and 52.81 at ff_hot.

The error budget at typical (`doc/error_budget.rst`, from `make budget`) puts the first cut at about
37 dB, against the 48 dB limit: the tuning nonlinearity (42 dB) and the 1/f noise of the ring's small
bias units (38.5 dB, an estimate from .noise) dominate. `doc/design_failures.rst` gives the causes,
and `doc/design_review.rst` keeps the review findings and where each is covered.

## Run time

The whole CI run (`.ci/run` on a clean clone, 8 cores) took 3064 s of wall time on 2026-12-22, of
which the sign-off run took 3051 s. The channel bench at tt took 59 minutes of CPU (user time of
`signoff sim signoff/talvik.toml channel --corner tt` on the same day, while benches of the other corners
shared the machine): the trim search
plus three 18.5 us transients with the counter through d_cosim, 18 to 20 minutes each. The three
transients run in parallel, one ngspice thread each, so the channel bench sets the CI wall time.

## Running it

Two commands do all the set-up on a fresh machine, from the project's root:

- `make sim` builds the leaf netlists, the counter and the kit cell that loads the buffer, then runs
  the whole channel at the typical corner (trim, then 0.1, 0.3 and 0.5 V with the counter through
  d_cosim) and prints its counts.
- `make test` builds the same and runs the unit tests in `tests/` (measurement code, trim search,
  error budget arithmetic, the counter through d_cosim). CI calls it.

`make budget` writes `doc/error_budget.rst` from a tuning run and two .noise runs at typical.

The project needs these tools on the PATH: ngspice 45 with XSPICE and d_cosim for Icarus, Icarus
Verilog 13 (the same one ngspice loads), xschem with the SKY130 PDK under `$PDK_ROOT`, Python 3 with
numpy and pytest, and `signoff`, the sign-off tool. `.ci/run` installs the Debian and PyPI packages
and checks that the rest is present.

## Sign-off

`signoff run signoff/talvik.toml` runs every bench at the corners that each row of the
specification names and judges the figures. Only its last line `SIGNOFF PASS` is a sign-off. Until
then the run ends in `SIGNOFF OPEN`, with every unmet row and every part not built yet listed in
`signoff/pending`, which CI prints.

| corner | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_cold | ss | 1.62 V | -40 C | high |
| ff_hot | ff | 1.98 V | 105 C | low |

Every bench but the start-up bench starts the ring from an initial condition, frequency is taken
from interpolated crossings over at least 30 whole periods after 0.1 us, and each ngspice run uses
one thread. The buffer output is loaded by the clock pins of seven sky130_fd_sc_hd__dfxtp_1 cells in
every bench.

| bench | what it does |
|---|---|
| channel | trim, then 36 samples at 0.1, 0.3 and 0.5 V with rst_n released at 1.0 us; mean count per sample over the 32 valid samples |
| tuning | trim, then nine DC points from 0.1 to 0.5 V; deviation and best-fit nonlinearity |
| drift | trim and two-point calibration (0.15 and 0.45 V) at 27 C and 1.8 V, gain at -40 and 105 C |
| trim | codes 0 and 31 predict the code for 80 MHz at 0.3 V, then it and its neighbours are measured |
| startup | 100 ns supply and reference ramp, code 0, 0.1 V, no initial condition |
| supply | analog supply current at code 31 over whole periods, reference included |
| loop | Tian's probe between fb and src, op-amp loaded by the oscillator core |
| logic | self-checking Icarus testbench of the counter and its reset test |
