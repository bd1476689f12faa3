Error budget
============

We set each error term against the -6 dBFS, 1 kHz tone in the 10 kHz band (31 Hz to 10 kHz), as
an SNR in dB. ``make budget`` made the figures from the tuning bench at each corner in
``build/signoff/budget/spec/tuning`` and from .noise runs at 0.3 V at the trimmed code in each corner's ``budget`` folder.
The oscillator core is simulated from its extraction, and the bias and the V-to-I converter from their schematics.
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
     - 19
     - 17
     - 28
     - trim procedure
   * - nonlinearity (% of span)
     - 0.287
     - 1.016
     - 0.311
     - tuning bench, best-fit line over nine points
   * - quantization
     - 77.6
     - 76.4
     - 77.1
     - first-order shaping of a one-count step, tuning bench gain
   * - tuning nonlinearity
     - 53.4
     - 41.3
     - 52.6
     - harmonics of a cubic fitted to the nine tuning points
   * - 1/f noise of the control current
     - 46.4
     - 46.1
     - 45.8
     - estimate from .noise, every device of the ictl path and the starvers
   * - thermal noise and edge jitter
     - 72.0
     - 62.0
     - 71.8
     - estimate from .noise, the same devices
   * - input network
     - 72.2
     - 72.3
     - 71.9
     - estimate from .noise, sensor resistor and V-to-I converter (inside the two rows above)
   * - starvers alone
     - 60.6
     - 59.8
     - 60.4
     - estimate from .noise of one starver's DC replica, ten independent edges (inside the two rows above)
   * - total
     - 45.6
     - 40.0
     - 45.0
     - power sum of the first four rows

The worst corner is ss_cold, where the total is 40.0 dB against the specification's 48 dB, so the
budget does not hold there. The 1/f row at ss_cold is 46.1 dB against the 52 dB target, short by 5.9 dB.
