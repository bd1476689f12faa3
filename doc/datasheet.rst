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
units and the trim code's units of 0.40 uA to the same node. The five-stage current-starved ring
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
there. The ten mismatch seeds of the CI run below chose codes from 7 to 28 over the three
corners, so the code is found on every part.

Performance
-----------

We take every figure below from one whole CI run, ``.ci/run`` on a clean clone of commit edf0e4f
on 2026-12-23, with the reports in ``build/signoff/talvik`` and ``build/signoff/core``. The channel
rows simulate the drawn core from its extraction (capacitance only, fingers merged) with the bias
and the V-to-I converter from their schematics, which the view column calls extracted. The sndr,
sndr_stretch and jitter_snr rows come from the real-number model fitted at each corner to that
corner's own trim, tuning sweep and .noise runs, and its noise is an estimate from .noise. The
agreement row compares the noiseless model with the transistor runs of the channel bench.
signoff's values file says "schematic" for these runs, because the bias and the V-to-I converter
are simulated from their schematics. The view of the core comes from the project, and
``doc/plots.py`` fails unless each extracted run's cells file holds the extracted core. Each cell
is the worst figure at that corner, over the ten mismatch seeds, both inputs and
both loops where the row has them. Rows judged at tt alone leave the other corners empty.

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
     - 20.25
     -
     -
     - extracted
     - yes
   * - conversion
     - at least 15.625 count
     - 20.25
     - 17.25
     - 19.12
     - extracted
     - yes
   * - agreement
     - at most 0.15 count
     - 0
     - 0.0312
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
     - 49.95
     - 42.1
     - 47.45
     - model
     - no
   * - sndr_stretch
     - at least 54 dB
     - 49.95
     - 42.1
     - 47.45
     - model
     - no, stretch
   * - jitter_snr
     - at least 70 dB
     - 69.33
     - 64.54
     - 67.9
     - model
     - no, stretch
   * - f0
     - at most 2 %
     - 0.6462
     - 0.4179
     - 0.1498
     - extracted
     - yes
   * - f0_mismatch
     - at most 2 %
     - 0.8191
     - 0.7978
     - 0.5912
     - extracted
     - yes
   * - deviation
     - at least 16 MHz
     - 20.64
     - 17.15
     - 19.37
     - extracted
     - yes
   * - nonlinearity
     - at most 0.3 %
     - 0.2152
     - 0.8519
     - 0.3921
     - extracted
     - no
   * - gain_drift
     - at most 15 %
     - 6.824
     - 4.424
     - 7.988
     - extracted
     - yes
   * - phase_margin
     - at least 55 deg
     - 74.52
     - 78.56
     - 75.03
     - extracted
     - yes
   * - startup
     - at most 1 us
     - 0.5902
     - 0.6372
     - 0.4572
     - extracted
     - yes
   * - supply_current
     - at most 150 uA
     - 135.3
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
     - 24
   * - trim codes of the seeds
     - 9 to 18 (10 seeds)
     - 7 to 18 (10 seeds)
     - 18 to 28 (10 seeds)
   * - mean count at 0.1, 0.3, 0.5 V
     - 28.6250, 38.8125, 48.8750
     - 30.0312, 38.9062, 47.2812
     - 29.5625, 39.0000, 48.6875
   * - calibration gain (count/V) and offset (count) at 27 C
     - 50.753, 23.548
     - 42.308, 26.432
     - 58.348, 21.581
   * - op-amp loop margin, worst of 0.1 and 0.5 V (deg)
     - 81.9
     - 83.5
     - 79.9
   * - cascode amplifier loop margin, worst of 0.1 and 0.5 V (deg)
     - 74.5
     - 78.6
     - 75.0

The drawn core alone, trimmed from a bench current equal to the V-to-I converter's zero-input
output, is judged in ``build/signoff/core`` of the same run
(``python3 doc/plots.py build/signoff/core --table``). The view there is signoff's own extraction
of the drawn core.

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
     - 0.951
     - 0.6827
     - 0.4933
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
     - 135.27 uA
     - tt, vin 0.5 V, code 31, reference and the counter's clock pins included
   * - analog supply current
     - 92.83 uA
     - tt, vin 0.1 V, code 31
   * - area of the drawn core (trim DAC, ring, buffer)
     - 19,728 um2
     - Magic layout, DRC clean with the KLayout deck and Magic, LVS match of 74 devices and 11 ports
   * - wiring capacitance of the drawn core
     - 1,650 fF
     - extraction, capacitance only

Code 31 with the top input is the most current the channel draws. The bias and the V-to-I
converter are schematics only, so the area covers the drawn core alone. The figures come from the
supply bench at tt and from the DRC, LVS and extraction checks of ``build/signoff/core``, in the
same run.

The supply bench of the same run gives each block its own meter in its deck. The trim DAC's share is read
from a copy of its schematic that shares the bias lines and sources its current into the ring's
ictl voltage on a supply of its own, and the ring and buffer are the core's meter less that share.

.. list-table::
   :header-rows: 1

   * - block, tt, code 31 (uA)
     - vin 0.1 V
     - vin 0.5 V
   * - reference and bias (4.8 uA reference)
     - 4.90
     - 4.90
   * - V-to-I converter
     - 11.24
     - 30.36
   * - trim DAC (schematic copy)
     - 20.91
     - 20.91
   * - ring and buffer (extracted core less the DAC copy)
     - 50.09
     - 70.62
   * - the seven counter flops' own current
     - 5.69
     - 8.47
   * - total
     - 92.83
     - 135.27

Curves
------

.. figure:: talvik_tuning.png

   Frequency against vin at each corner after trim, with each corner's best-fit line, and the
   distance from that line in % of span against the 0.3 % limit. Extracted core, tuning bench of
   the CI run above (``build/signoff/talvik``), drawn by ``make plots``.

.. figure:: talvik_spectrum.png

   The model's output spectrum at ss_cold, the corner of lowest SNDR (42.1 dB), 65,536 samples of
   the -6 dBFS, 1 kHz tone with a Blackman-Harris window, in dB against the tone, with the band
   edges at 31 Hz and 10 kHz. Model fitted at ss_cold in the CI run above, drawn by ``make plots``.
   The second harmonic comes from the tuning curvature and the rise at low frequency from the 1/f
   estimate.

.. figure:: talvik_core.png

   The drawn core, written by ``make core-picture`` from the layout that ``layout/talvik_core.tcl``
   draws, which is the layout of the CI run above. The DAC's common-centroid row and its trim
   switches are on the left, and the ring and the buffer on the right.

Unmet rows
----------

Each binding row below stands in ``signoff/pending`` with the figure given here, so every sign-off
run ends open. The stretch rows sndr_stretch and jitter_snr gate nothing, and both miss at every
corner (49.95, 42.10 and 47.45 dB against 54 dB, and 69.33, 64.54 and 67.90 dB against 70 dB).

- **nonlinearity** is 0.852 % at ss_cold and 0.392 % at ff_hot against 0.3 %, and 0.215 % at tt.
  The ring's charge per cycle rises with ictl at ss_cold and falls with it at ff_hot. The recorded
  attempts and the review of the ring stage showed that no sizing of this stage holds both
  corners, because the curvature changes sign between them (DR15). A last round judged two more
  stages against a gate on the ring bench, and neither passed it. The skewed PMOS drive, gated
  through an inverter on node k-2, held the forward mode but gave 0.297 % at ss_cold and 0.359 %
  at ff_hot with the recorded ring-to-channel differences, needed about 149 uA of supply and
  rested after a supply ramp at tt and ss_cold. Switches four times wider kept the sign change and
  cut the deviation at ss_cold to 8.92 MHz (*Design failures*, last ring-stage round).
- **sndr** is 42.10 dB at ss_cold and 47.45 dB at ff_hot against 48 dB, and 49.95 dB at tt (model).
  The tuning nonlinearity sets ss_cold, and the 1/f noise of the ring's bias units, with the
  nonlinearity, sets ff_hot. Three recorded attempts on the bias units (the 0.71 um2 unit, source
  degeneration, and the 2.82 um2 unit with a half copy now built) are in *Design failures*.

The planted fault that must move a figure of the model (the ring's copy drawn at a quarter of the
diode) lowers the model's SNDR from 49.95 to 47.55 dB at tt and from 47.45 to 46.17 dB at ff_hot,
and raises it to 43.59 dB at ss_cold. signoff judges the sndr row over every corner, and that row
already fails at ss_cold without the fault, so it cannot count the fault as caught. The fault
stays in CI as a listed miss.

The error budget and two crossings point to further misses, and each stands in
``signoff/pending`` too:

- The error budget (``make budget`` on the extracted core at the three corners with the present
  bias, noise estimated from .noise, run outside CI) gives a total of 49.0, 41.9 and 46.8 dB at
  tt, ss_cold and ff_hot. The control current's 1/f row is 49.9, 49.2 and 49.5 dB against targets
  of 53, 52 and 52 dB.
- At the crossing of ff devices, 105 C and 1.98 V with passives high, the deviation is 13.90 MHz
  against 16 MHz and code 31 reaches only 77.20 MHz. At ss devices, -40 C and 1.62 V with passives
  low, the nonlinearity is 1.162 %, and at ss devices, -40 C and 1.98 V it is 0.313 %. These come
  from ``make crossings`` on the extracted core with the earlier 10 uA bias, which runs outside CI
  and was not rerun after the bias change. The ring stage, which sets both, did not change.

Further detail
--------------

The error terms are set out in *Error budget* (``doc/error_budget.rst``), the runs beyond the
sign-off corners in *Crossings* (``doc/crossings.rst``), the review findings DR1 to DR34 in
*Design review* (``doc/design_review.rst``) and every failure met, with its cause and fix, in
*Design failures* (``doc/design_failures.rst``).
