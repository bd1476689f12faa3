Channel model
=============

The real-number model stands in for the V-to-I converter and the trimmed oscillator core, and it
clocks the unchanged counter RTL. It serves the records that are too long for a transistor run, a
65,536-sample tone for the SNDR rows in particular. Every figure it gives is a model figure, and its
noise is an estimate from .noise, since ngspice has no periodic noise analysis.

Oscillator
----------

``model/talvik_oscillator.sv`` advances the oscillator phase once every step of 244.14 ns (half a
sample period) by f x dt, with

    f = f0 + a1 u + a2 u^2 + a3 u^3 + n_flicker + n_white,   u = vin - 0.3 V.

The frequency is held over the step, so each clk_vco edge is placed where the straight phase line
crosses its half cycle, never on the step grid. clk_vco has a 50 % duty cycle, and a negative
frequency stops it.

.. list-table::
   :header-rows: 1

   * - parameter
     - unit
     - taken from
   * - CENTRE (f0)
     - Hz
     - the trim's frequency at 0.3 V and the chosen code
   * - LINEAR, QUADRATIC, CUBIC (a1, a2, a3)
     - Hz/V, Hz/V^2, Hz/V^3
     - least squares of the tuning points less f0, so the curve passes through f0
   * - WHITE_DENSITY
     - Hz^2/Hz
     - (a1 v_thermal)^2 spread evenly over 31 Hz to 10 kHz
   * - FLICKER
     - Hz^2
     - K of the density K/f, set so that the model's sources hold (a1 v_flicker)^2 in band
   * - WHITE_SEED, FLICKER_SEED
     - 
     - 1 and 2

v_flicker and v_thermal are the 1/f and thermal parts of the error budget's .noise estimate
(``talvik/budget.py``), input-referred in V rms over the band at 0.3 V and the trimmed code. The
1/f part is the sum of six first-order low-passed white sources with corners at 1 Hz to 100 kHz,
one a decade. Each source holds K ln 10 of variance, which sums to K/f within 0.3 dB across the
band, and starts from a stationary draw because the slowest one outlasts a record. The white part
draws from its own seed, so a record taken with it switched off (``+white=0``) keeps every 1/f draw.

Channel top
-----------

``model/talvik_channel_model.sv`` drives the sensor input (a DC level, or a sine about it), the
2.048 MHz sample clock and the reset as the channel bench does (rst_n released at 1000.5 ns, first
sample edge at 1100 ns), and writes every valid count to a text file. The fitted values reach it as
``-P`` parameters of its top, and the run settings as plusargs.

.. list-table::
   :header-rows: 1

   * - plusarg
     - default
     - meaning
   * - offset
     - 0.3
     - input level (V)
   * - amplitude, tone
     - 0, 1000
     - sine about the offset (V, Hz)
   * - samples
     - 32
     - valid counts to write before the run ends
   * - white
     - 1
     - white part of the frequency noise on or off
   * - counts
     - counts.txt
     - output file, one count a line after a ``#`` line naming the run

iverilog reads a ``-P`` value that it cannot parse as zero and says nothing, so ``talvik/model.py``
runs every build once with ``+samples=0``, reads the parameters that the model prints and fails on
any difference. It checks the settings of each run the same way.

SNDR measurement
----------------

``talvik/spectrum.py`` takes the record with the weighted mean removed, applies a 4-term
Blackman-Harris window and forms the one-sided power per bin, scaled so that a sine's main lobe
sums to its mean square. The tone is the largest bin between 31 Hz and 10 kHz, its signal is the
nine bins of its main lobe, and the noise and distortion are every other bin in that band. The
jitter figure sets the same tone against the in-band power of the difference between the record
and the same run with the white part off.

We remove the weighted mean rather than the plain one. The plain mean of a record that holds a
partial cycle of a tone leaves a constant that the main lobe spreads over bins 1 to 3, below 100 Hz.

Benches
-------

.. list-table::
   :header-rows: 1

   * - bench
     - model run
     - figures
   * - model
     - trim, nine tuning points and four .noise runs at the corner, then 65,536 valid samples of a
       0.1 V, 1 kHz tone (-6 dBFS) with and without the white part
     - sndr_db, jitter_snr_db, and the record in ``model_counts.txt``
   * - channel
     - the noiseless model fitted to 0.1, 0.2, 0.4 and 0.5 V at the trimmed code, at 0.1, 0.3 and
       0.5 V for the same 32 valid samples as the transistor runs
     - count_error
   * - logic
     - the oscillator alone, with a steeper tuning, swept from 0.1 to 0.5 V so that the counts span
       about 17 to 60
     - failures

The channel bench runs the model without noise because its transistor transient is noiseless.

Results
-------

Every figure below comes from ``signoff sim signoff/talvik.toml BENCH --corner CORNER --samples 0``
on the extracted core, with the bias and the V-to-I converter from their schematics. The model bench
ran at all three corners (``build/signoff/model_tt``, ``model_ss_cold`` and ``model_ff_hot``), the
channel bench at tt only (``build/signoff/model_channel_tt``). In the whole CI run at commit 81bae64
the model gave 49.73, 42.10 and 47.45 dB of SNDR and 69.60, 65.37 and 68.00 dB of jitter SNR, and
count_error was 0.031 at every corner. The tuning windows above zero input were shortened between
the two, which moves the SNDR by up to 0.02 dB. In the whole CI run at commit edf0e4f, with the
4.8 uA reference and the lower-current op-amp, the model gave 49.95, 42.10 and 47.45 dB of SNDR and
69.33, 64.54 and 67.90 dB of jitter SNR, and count_error was 0.000, 0.031 and 0.031 at tt, ss_cold
and ff_hot. In the whole CI run at commit 9afde01, with the input block drawn and both cells
simulated from their extractions, the model gave 49.92, 42.09 and 47.59 dB of SNDR and 69.16, 63.82
and 67.80 dB of jitter SNR, and count_error was 0.031 at every corner. In the whole CI run at commit
ba88496, with the steered trim DAC, it gave 49.90, 42.11 and 47.55 dB of SNDR and 68.73, 68.80 and
67.95 dB of jitter SNR, and count_error was 0.031 at every corner. In the whole CI run at commit
d53332d, with the op-amp's 1 pF Miller capacitor and 3.2 uA tail, it gave 49.91, 42.07 and 47.54 dB
of SNDR and 69.38, 69.32 and 68.31 dB of jitter SNR, and count_error was 0.031, 0.000 and 0.031 at
tt, ss_cold and ff_hot. The table below was not rerun on
the drawn input block.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - limit
   * - sndr_db (dB)
     - 49.72
     - 42.10
     - 47.43
     - at least 48
   * - jitter_snr_db (dB)
     - 69.50
     - 65.11
     - 68.18
     - at least 70, stretch
   * - count_error (count)
     - 0.031
     - not run
     - not run
     - at most 0.15
   * - trim code
     - 15
     - 14
     - 25
     -
   * - f0 (MHz)
     - 80.422
     - 80.654
     - 80.390
     -
   * - a1, a2, a3 (MHz/V, MHz/V^2, MHz/V^3)
     - 104.04, -3.43, -6.88
     - 87.93, -12.66, 1.65
     - 98.33, 6.12, -5.75
     -
   * - v_flicker, v_thermal (uV rms)
     - 228.1, 20.4
     - 248.9, 37.0
     - 237.7, 22.6
     -
   * - model bench CPU (s)
     - 147
     - 153
     - 145
     -

The SNDR figures follow the totals of the error budget for the same runs (48.8, 41.9 and 46.7 dB,
from ``talvik.budget`` on each model run folder), and read 0.2 to 0.9 dB above them. The 1/f noise
of the control current (49.8 dB) sets the figure at tt. At ff_hot the 1/f noise and the tuning
nonlinearity (49.5 and 50.1 dB) share it, and at ss_cold the nonlinearity (42.8 dB) sets it.

The bench is held to about 3.5 CPU minutes a corner, so that the whole CI stays within its CPU
budget. One record of the model takes about 20 s of CPU in Icarus, and the trim and tuning
transients take most of the rest.

The jitter figure reads below the budget's thermal row (70.8, 65.6 and 69.9 dB), because the
difference of the two records also holds the quantization error that the white part decorrelates.
That part rises with frequency across the band.

At tt the model's mean counts over 32 valid samples were 29.0938, 39.2812 and 49.3438 at 0.1, 0.3
and 0.5 V, against 29.0938, 39.2500 and 49.3125 from the transistors.
