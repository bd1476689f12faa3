Error budget
============

We set each error term against the -6 dBFS, 1 kHz tone in the 10 kHz band (31 Hz to 10 kHz).
The figures come from the schematic at the typical corner, trim code 15. ``make budget`` made
them from the tuning bench run in ``build/signoff/budget/spec/tuning/tt`` and two .noise runs at 0.3 V in its
``budget`` folder, one at each ring bias node. ngspice has no periodic noise analysis, so the
noise rows are estimates from .noise with the ring held at its operating point. The input
network is part of the control-current noise row as well, so the total sums the first three
rows. The planned column is the plan's estimate at +-25 MHz.

.. list-table::
   :header-rows: 1

   * - term
     - SNR (dB)
     - planned (dB)
     - basis
   * - quantization
     - 78.0
     - 79
     - first-order shaping of a one-count step, tuning bench gain
   * - tuning nonlinearity
     - 42.3
     - 53 to 60
     - cubic fitted to the nine tuning points
   * - control-current noise and jitter
     - 38.5
     - 60 and 79
     - estimate from .noise at both ring bias nodes, 1/f included
   * - input network
     - 74.7
     - 80
     - estimate from .noise: sensor resistor and V-to-I devices
   * - total
     - 37.0
     - 52
     - power sum of the first three rows

The 50 kohm poly resistor (``r.xchannel.xv2i.xr2.rbody``) contributes 2.84e-06 V rms, input-referred, in the
same run, so it makes noise there.
