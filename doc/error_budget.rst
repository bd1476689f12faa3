Error budget
============

We set each error term against the -6 dBFS, 1 kHz tone in the 10 kHz band (31 Hz to 10 kHz), as
an SNR in dB. ``make budget`` made the figures from the tuning bench at each corner in
``build/signoff/budget/spec/tuning`` and from .noise runs at 0.3 V at the trimmed code in each corner's ``budget`` folder.
The input block (bias and V-to-I converter) and the oscillator core are simulated from their extractions.
ngspice has no periodic noise analysis, so every noise row is an estimate from .noise with
the ring held at its operating point. The two ring bias nodes each set half of every period, so
their coherent noise is averaged. The starvers are taken from a DC replica of one starver of each
polarity, each starver setting one edge in ten independently.

.. list-table::
   :header-rows: 1

   * - term (dB)
     - tt
     - ss_cold
     - ff_hot
     - basis
   * - trim code
     - 14
     - 13
     - 25
     - trim procedure
   * - nonlinearity (% of span)
     - 0.217
     - 0.851
     - 0.390
     - tuning bench, best-fit line over nine points
   * - quantization
     - 77.0
     - 75.6
     - 76.6
     - first-order shaping of a one-count step, tuning bench gain
   * - tuning nonlinearity
     - 56.1
     - 42.8
     - 50.2
     - harmonics of a cubic fitted to the nine tuning points
   * - 1/f noise of the control current
     - 49.9
     - 49.1
     - 49.5
     - estimate from .noise, every device of the ictl path and the starvers
   * - thermal noise and edge jitter
     - 70.8
     - 71.0
     - 69.8
     - estimate from .noise, the same devices
   * - input network
     - 70.8
     - 70.7
     - 70.2
     - estimate from .noise, sensor resistor, bias and V-to-I converter (inside the two rows above)
   * - starvers alone
     - 64.4
     - 63.1
     - 64.4
     - estimate from .noise of one starver's DC replica, ten independent edges (inside the two rows above)
   * - total
     - 48.9
     - 41.9
     - 46.8
     - power sum of the first four rows

The worst corner is ss_cold, where the total is 41.9 dB against the specification's 48 dB, so the
budget does not hold there. The 1/f row at ss_cold is 49.1 dB against the 52 dB target, short by 2.9 dB.
