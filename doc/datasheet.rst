Talvik datasheet
================

Talvik is an analog-to-digital channel for SKY130 that converts a sensor voltage into a first-order
noise-shaped stream of 6-bit words at 2.048 MHz, for a 10 kHz signal band. It is an open-loop
delta-sigma modulator built around a voltage-controlled ring oscillator, with no feedback DAC. The
channel (bias, V-to-I converter, trim DAC, ring and buffer) is analog IP, and the counter that
follows it is synthesizable SystemVerilog.

Operation
---------

The V-to-I converter forces the input voltage across a 50 kohm res_high_po and copies that current
through a PMOS mirror of ratio 1.4 into the ring's control node (ictl). The trim DAC adds 20 base
units and the trim code's units of 0.40 uA to the same node. Every unit runs at every code, and
each bit's units are steered below their cascodes to ictl or to a dump diode, so a code change or a
supply ramp never waits for a unit's gate to settle. The five-stage current-starved ring
runs near 80 MHz at zero input (0.3 V) and faster as ictl rises, and a level-restoring buffer
delivers its output as clk_vco.

The ring's phase is the integral of its frequency. The counter counts clk_vco edges in Gray code,
samples the Gray word through two flops on clk_sample and outputs the modulo-64 difference of
consecutive samples. Each word is therefore the number of oscillator cycles in one sample period,
and the quantization error of one sample is undone in the next, which gives first-order shaping
(Soell, *Theory and Applications of Delta-Sigma Analogue-to-Digital Converters Without Negative
Feedback*, chapter III, sections 3.3 and 3.4).

::

  vin ──10k── V2I ── i_sig x 1.4 ──┐
                                   ├─ ictl ─► ring ─► buffer ─► clk_vco ─► counter ─► count[5:0], valid
  ibias ─► bias ─► trim DAC ───────┘                                         ▲
                   (trim0..trim4)                                        clk_sample

A word of 39.06 counts is 80 MHz, and one count is 2.048 MHz of oscillator frequency. The counter
wraps at 64 counts (131 MHz), so the oscillator must stay below 125 MHz after trim. It reached
104.7 MHz at most at the crossings of the supply, temperature and process ranges (*Crossings*).

Pins
----

The channel, talvik_channel:

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - level
     - function
   * - vdda
     - supply
     - 1.62 to 1.98 V
     - analog supply
   * - vssa
     - supply
     - 0 V
     - analog ground
   * - vin
     - input
     - 0.1 to 0.5 V
     - sensor voltage, 0.3 V at zero input, driven through 10 kohm
   * - ibias
     - input
     - 4.8 uA
     - reference current, sunk from the pin by an external reference
   * - trim0..trim4
     - input
     - CMOS, 0 or vdda
     - trim code, trim0 the LSB, static during conversion
   * - clk_vco
     - output
     - CMOS, 0 to vdda
     - oscillator clock for the counter, 59.5 to 101.0 MHz over the input range at the sign-off
       corners (tuning bench of the CI run below)

The counter, talvik_counter:

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - level
     - function
   * - clk_vco
     - input
     - CMOS, 0 to vdda
     - oscillator clock from the channel, counted on its rising edge
   * - clk_sample
     - input
     - CMOS, 0 to vdda
     - sample clock, 2.048 MHz
   * - rst_n
     - input
     - CMOS, 0 to vdda
     - reset, active low, asserted asynchronously and released through a two-flop synchronizer in
       each clock domain
   * - count[5:0]
     - output
     - CMOS, 0 to vdda
     - oscillator cycles in the last sample period, binary, modulo 64, zero while valid is low
   * - valid
     - output
     - CMOS, 0 to vdda
     - high from clk_sample edge 5 after rst_n is released

count is combinational after the clk_sample flops, so it settles a few gate delays after each
rising edge of clk_sample and must be read before the next one.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - min
     - typical
     - max
     - unit
   * - supply vdda
     - 1.62
     - 1.8
     - 1.98
     - V
   * - temperature
     - -40
     - 27
     - 105
     - C
   * - input vin (0.3 V, 0.2 V either way)
     - 0.1
     - 0.3
     - 0.5
     - V
   * - sensor source resistance
     -
     - 10
     -
     - kohm
   * - reference current at ibias
     -
     - 4.8
     -
     - uA
   * - sample clock clk_sample
     -
     - 2.048
     -
     - MHz
   * - signal band
     - 0.031
     -
     - 10
     - kHz
   * - trim code
     - 0
     -
     - 31
     -

The sign-off corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors
high) and ff_hot (ff, 1.98 V, 105 C, resistors and capacitors low). The benches drive vin from a
source behind 10 kohm, sink the reference with 10 Mohm of output resistance, drive clk_sample with
1 ns edges and load clk_vco with seven sky130_fd_sc_hd__dfxtp_1 flops.

Trim and calibration
--------------------

Every part is trimmed once and calibrated once, at 27 C and 1.8 V:

1. With vin at 0.3 V, measure the clk_vco frequency at codes 0 and 31 and predict the code for
   80 MHz from the straight line between them.
2. Measure that code and its neighbour on the side of the prediction, and widen the window by one
   code while 80 MHz lies beyond either end. Keep the code nearest 80 MHz.
3. With that code, take the mean count per sample over 32 valid samples at 0.15 V and 0.45 V, and
   store the gain (count/V) and offset (count). The input is then (count - offset) / gain.

The drift bench follows these steps at 27 C and 1.8 V and then holds the code and coefficients at
-40 and 105 C, where the gain_drift row judges the gain against its 27 C value. The f0 rows run
the same search at each corner's own supply and temperature, to show that some code reaches 80 MHz
there. The ten mismatch seeds of the CI run below chose codes from 4 to 31 over the three
corners. One seed at ff_hot ended at code 31, the top of the range, 1.644 % below 80 MHz
(78.685 MHz).

Performance
-----------

We take every figure below from one whole CI run, ``.ci/run`` on a clean clone of commit d53332d
on 2026-12-24, with the reports in ``build/signoff/talvik``, ``build/signoff/core`` and
``build/signoff/input``. The channel rows simulate both drawn cells, the input block (bias and
V-to-I converter) and the oscillator core, from their extractions (capacitance only, fingers
merged), which the view column calls extracted. The sndr, sndr_stretch and jitter_snr rows come
from the real-number model fitted at each corner to that corner's own trim, tuning sweep and
.noise runs, and its noise is an estimate from .noise. The agreement row compares the noiseless
model with the transistor runs of the channel bench. signoff's values file says "schematic" for
the startup and supply runs, because they load the buffer with the kit's flop cells, which have no
layout here. The views of the drawn cells come from the project, and ``doc/plots.py`` fails unless
each extracted run's cells file holds the extracted cells. Each cell
is the worst figure at that corner, over the ten mismatch seeds, both inputs and
both loops where the row has them. The startup cell is the slowest of six supply ramps, at 0.1
and 0.5 V of input and at code 0, code 31 and the trimmed code: 0.1 V and code 31 at tt and
ff_hot, and 0.5 V and code 0 at ss_cold. Rows judged at tt alone leave the other corners empty.

The table is printed by ``python3 doc/plots.py build/signoff/talvik --table``.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_cold
     - ff_hot
     - view
     - met
   * - conversion_typical
     - at least 15.625 count
     - 20.28
     -
     -
     - extracted
     - yes
   * - conversion
     - at least 15.625 count
     - 20.28
     - 17.19
     - 19.22
     - extracted
     - yes
   * - agreement
     - at most 0.15 count
     - 0.0312
     - 0
     - 0.0312
     - model and extracted
     - yes
   * - logic_bench
     - at most 0 count
     - 0
     -
     -
     - Icarus
     - yes
   * - setup_slack
     - at least 0 ns
     - 4.471
     -
     -
     - OpenROAD flow
     - yes
   * - hold_slack
     - at least 0 ns
     - 0.1174
     -
     -
     - OpenROAD flow
     - yes
   * - route_violations
     - at most 0 count
     - 0
     -
     -
     - OpenROAD flow
     - yes
   * - sndr
     - at least 48 dB
     - 49.91
     - 42.07
     - 47.54
     - model
     - no
   * - sndr_stretch
     - at least 54 dB
     - 49.91
     - 42.07
     - 47.54
     - model
     - no, stretch
   * - jitter_snr
     - at least 70 dB
     - 69.38
     - 69.32
     - 68.31
     - model
     - no, stretch
   * - f0
     - at most 2 %
     - 0.5764
     - 0.7912
     - 0.6163
     - extracted
     - yes
   * - f0_mismatch
     - at most 2 %
     - 0.9247
     - 0.8066
     - 1.644
     - extracted
     - yes
   * - deviation
     - at least 16 MHz
     - 20.65
     - 17.09
     - 19.42
     - extracted
     - yes
   * - nonlinearity
     - at most 0.3 %
     - 0.2168
     - 0.8499
     - 0.3897
     - extracted
     - no
   * - gain_drift
     - at most 15 %
     - 6.643
     - 4.239
     - 7.767
     - extracted
     - yes
   * - phase_margin
     - at least 55 deg
     - 73.98
     - 77.41
     - 75.25
     - extracted
     - yes
   * - startup
     - at most 1 us
     - 0.6905
     - 0.8192
     - 0.6331
     - extracted
     - yes
   * - supply_current
     - at most 150 uA
     - 139.5
     -
     -
     - extracted
     - yes

Each corner's trim, its mean counts, its calibration and both loops' phase margins, from the same
run, are printed by ``python3 doc/plots.py build/signoff/talvik --details``. The drift bench trims
and calibrates at 27 C and 1.8 V with the corner's process and passives, so its code can differ
from the trim code above.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - trim code
     - 14
     - 13
     - 25
   * - trim codes of the seeds
     - 6 to 22 (10 seeds)
     - 4 to 20 (10 seeds)
     - 16 to 31 (10 seeds)
   * - mean count at 0.1, 0.3, 0.5 V
     - 28.6250, 38.8438, 48.9062
     - 30.5312, 39.3750, 47.7188
     - 29.8125, 39.3125, 49.0312
   * - calibration gain (count/V) and offset (count) at 27 C
     - 50.800, 23.561
     - 42.392, 26.175
     - 58.386, 21.940
   * - op-amp loop margin, worst of 0.1 and 0.5 V (deg)
     - 82.3
     - 85.6
     - 79.0
   * - cascode amplifier loop margin, worst of 0.1 and 0.5 V (deg)
     - 74.0
     - 77.4
     - 75.2

The drawn core alone, trimmed from a bench current equal to the V-to-I converter's zero-input
output, is judged in ``build/signoff/core`` of the same run
(``python3 doc/plots.py build/signoff/core --table``). The view there is signoff's own extraction
of the drawn core, and the reference bias that feeds it is that bench's current source, from its
schematic.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_cold
     - ff_hot
     - view
     - met
   * - core_f0
     - at most 2 %
     - 0.9166
     - 0.6712
     - 0.4288
     - extracted
     - yes

The drawn input block alone is judged in ``build/signoff/input`` of the same run
(``python3 doc/plots.py build/signoff/input --table``): the op-amp loop of signoff's own extraction,
Tian's probe between fb and src, with iout into an nfet_01v8_lvt diode of the ring's MND size held
at each corner's zero-input ictl, the worst of 0.1 and 0.5 V.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_cold
     - ff_hot
     - view
     - met
   * - input_phase_margin
     - at least 55 deg
     - 82.18
     - 85.48
     - 78.89
     - extracted
     - yes

Supply current and area
-----------------------

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - condition
   * - analog supply current
     - 139.46 uA
     - tt, vin 0.5 V, code 31, reference and the counter's clock pins included
   * - analog supply current
     - 97.06 uA
     - tt, vin 0.1 V, code 31
   * - area of the drawn input block (bias and V-to-I converter)
     - 19,835 um2
     - Magic layout, DRC clean with the KLayout deck and Magic, LVS match of 44 devices and 9 ports
   * - area of the drawn core (trim DAC, ring, buffer)
     - 20,419 um2
     - Magic layout, DRC clean with the KLayout deck and Magic, LVS match of 75 devices and 11 ports
   * - analog area of the channel
     - 40,254 um2
     - the two drawn cells; the routes between them are not drawn
   * - wiring capacitance of the drawn input block
     - 1,354 fF
     - extraction, capacitance only
   * - wiring capacitance of the drawn core
     - 1,687 fF
     - extraction, capacitance only

Code 31 with the top input is the most current the channel draws. The channel netlist places the
input block 5 um left of the core and carries 10, 9, 3 and 1.5 fF of metal 3 for the routes on
vbp, vbpc, the signal current and the fb-to-src join. The figures come from the supply bench at tt
and from the DRC, LVS and extraction checks of ``build/signoff/input`` and ``build/signoff/core``,
in the same run.

The supply bench of the same run gives each block its own meter in its deck. The trim DAC's share is
read from a copy of its schematic that shares the bias lines and sources its current into the ring's
ictl voltage on a supply of its own, and the ring and buffer are the core's meter less that share.
The input block is one drawn cell with one supply pin, so its reference bias and V-to-I converter
share one meter.

.. list-table::
   :header-rows: 1

   * - block, tt, code 31 (uA)
     - vin 0.1 V
     - vin 0.5 V
   * - input block: reference and bias (4.8 uA reference) and V-to-I converter (extracted)
     - 20.37
     - 39.47
   * - trim DAC (schematic copy)
     - 20.92
     - 20.92
   * - ring and buffer (extracted core less the DAC copy)
     - 50.12
     - 70.67
   * - the seven counter flops' own current
     - 5.65
     - 8.41
   * - total
     - 97.06
     - 139.46

Curves
------

.. figure:: talvik_tuning.png

   Frequency against vin at each corner after trim, with each corner's best-fit line, and the
   distance from that line in % of span against the 0.3 % limit. Extracted input block and core,
   tuning bench of the CI run above (``build/signoff/talvik``), drawn by ``make plots``.

.. figure:: talvik_spectrum.png

   The model's output spectrum at ss_cold, the corner of lowest SNDR (42.07 dB), 65,536 samples of
   the -6 dBFS, 1 kHz tone with a Blackman-Harris window, in dB against the tone, with the band
   edges at 31 Hz and 10 kHz. Model fitted at ss_cold in the CI run above, drawn by ``make plots``.
   The second harmonic comes from the tuning curvature and the rise at low frequency from the 1/f
   estimate.

.. figure:: talvik_core.png

   The drawn core, written by ``make core-picture`` from the layout that ``layout/talvik_core.tcl``
   draws, which is the layout of the CI run above. The DAC's common-centroid row and its trim
   switches are on the left, and the ring and the buffer on the right.

.. figure:: talvik_input.png

   The drawn input block, written by ``make input-picture`` from the layout that
   ``layout/talvik_input.tcl`` draws, which is the layout of the CI run above. The PMOS row runs
   along the top (the cascode OTA's loads, the ABBA input pair, the bias units, and on the right the
   interdigitated mirror and the cascode M11 in its own well), the metal-3 channel below it, and
   the NMOS row, the resistor segments and the four MIMs at the bottom.

Unmet rows
----------

Each binding row below stands in ``signoff/pending`` with the figure given here, so every sign-off
run ends open. The stretch rows sndr_stretch and jitter_snr gate nothing, and both miss at every
corner (49.91, 42.07 and 47.54 dB against 54 dB, and 69.38, 69.32 and 68.31 dB against 70 dB).

- **nonlinearity** is 0.850 % at ss_cold and 0.390 % at ff_hot against 0.3 %, and 0.217 % at tt.
  The ring's charge per cycle rises with ictl at ss_cold and falls with it at ff_hot. The recorded
  attempts and the review of the ring stage showed that no sizing of this stage holds both
  corners, because the curvature changes sign between them (DR15). A last round judged two more
  stages against a gate on the ring bench, and neither passed it. The skewed PMOS drive, gated
  through an inverter on node k-2, held the forward mode but gave 0.297 % at ss_cold and 0.359 %
  at ff_hot with the recorded ring-to-channel differences, needed about 149 uA of supply and
  rested after a supply ramp at tt and ss_cold. Switches four times wider kept the sign change and
  cut the deviation at ss_cold to 8.92 MHz (*Design failures*, last ring-stage round).
- **sndr** is 42.07 dB at ss_cold and 47.54 dB at ff_hot against 48 dB, and 49.91 dB at tt (model).
  The tuning nonlinearity sets ss_cold, and the 1/f noise of the ring's bias units, with the
  nonlinearity, sets ff_hot. Three recorded attempts on the bias units (the 0.71 um2 unit, source
  degeneration, and the 2.82 um2 unit with a half copy now built) are in *Design failures*.

Of the five planted faults, signoff caught four in the same run: the op-amp's small compensation,
drawn and netlisted alike (2.6 degrees at ff_hot and 0.5 V), the early valid flag, the floating
ring capacitor, and one output column too many in the drawn V-to-I mirror (LVS). The planted fault
that must move a figure of the model (the ring's copy drawn at a quarter of the
diode) lowers the model's SNDR from 49.91 to 47.53 dB at tt and from 47.54 to 46.12 dB at ff_hot,
and raises it to 43.50 dB at ss_cold. signoff judges the sndr row over every corner, and that row
already fails at ss_cold without the fault, so it cannot count the fault as caught. The fault
stays in CI as a listed miss.

The error budget and two crossings point to further misses, and each stands in
``signoff/pending`` too:

- The error budget (``make budget`` on both extracted cells at the three corners, noise estimated
  from .noise, run outside CI at 13b1973, the circuit of the CI run) gives a total of 48.9, 41.9 and 46.8 dB at tt, ss_cold
  and ff_hot. The control current's 1/f row is 49.9, 49.1 and 49.5 dB
  against targets of 53, 52 and 52 dB.
- At the crossing of ff devices, 105 C and 1.98 V with passives high, the deviation is 13.96 MHz
  against 16 MHz and code 31 reaches only 77.29 MHz. At ss devices, -40 C and 1.62 V with passives
  low, the nonlinearity is 1.154 %, and at ss devices, -40 C and 1.98 V it is 0.310 %. These come
  from ``make crossings`` on 2026-12-24 at 13b1973 with both drawn cells extracted, which runs
  outside CI. At the same four crossings start-up, the worst of 0.1 and 0.5 V at code 0, code 31
  and the trimmed code, took 0.643 to 0.758 us, the op-amp loop kept 79.0 degrees and the cascode
  loop 75.7 degrees at least.

Further detail
--------------

The error terms are set out in *Error budget* (``doc/error_budget.rst``), the runs beyond the
sign-off corners in *Crossings* (``doc/crossings.rst``), the review findings DR1 to DR37 in
*Design review* (``doc/design_review.rst``) and every failure met, with its cause and fix, in
*Design failures* (``doc/design_failures.rst``).
