Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and who were given
only the requirements and the plan. Each finding below is a fault shown with a concrete failing case.
The last column says which run or test covers it and whether that has been run on the first-cut
schematic. "Run" means the bench ran at the corners its row names in the sign-off run recorded in the
README; it does not mean the row is met (see ``signoff/pending`` for unmet rows).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - With 22 fF of MIM plus about 4 fF of parasitics per node, the deviation falls to 14.1 MHz at
       ff, 105 C, 1.98 V with passives high.
     - serious
     - 22 fF per node in total, parasitics included, sized for at least 17 MHz at the passives-high,
       1.98 V crossing. The ceiling at the passives-low, 1.62 V crossing is 125 MHz.
     - tuning bench, deviation row, every corner: run. Tuning at the two crossings: not yet run.
   * - DR2
     - The trim span of 31 x 0.35 uA cannot reach 80 MHz at ss, -40 C, 1.62 V with passives low
       (88.6 MHz at code 0).
     - serious
     - Units of 0.40 uA, base current set from the first ring measurement, step at most 3.3%.
     - trim bench, f0 row, every corner: run. Trim at the crossings: not yet run.
   * - DR3
     - A 34-sample channel run gives at most 30 valid differences, and a reset-referenced difference
       can move a 32-sample mean by up to 2 counts.
     - serious
     - rst_n released at 1.0 us, then 36 samples, first valid difference at clk_sample edge 5. The
       channel bench fails with fewer than 32 valid samples.
     - channel bench (conversion rows): run. Logic bench checks the latency of valid exactly: run.
       Unit test ``tests/test_measure.py`` fails the mean with 31 valid samples: run.
   * - DR4
     - A symmetric ring can sit at its metastable midpoint, drawing about 215 uA, and a trim window
       that opens before oscillation reads too slow at every code.
     - serious
     - Every bench but start-up starts the ring from an initial condition. Frequency is taken over
       at least 30 whole periods after 0.1 us, and supply current over whole periods of a transient.
     - startup bench from a supply ramp with no initial condition: run. Supply and trim benches: run.
   * - DR5
     - At ss_cold the code lands near 15.7, on the DAC's major carry, where small units exceed the
       2% limit with mismatch.
     - serious
     - f0 mismatch row with ten fixed seeds at all three corners. DAC units of at least 8 um2 (12 um2
       drawn). The trim bench prints the chosen code.
     - trim bench, f0_mismatch row at three corners: run.
   * - DR6
     - A fixed switching delay of 2% of the stage delay gives 0.24% of span at ff_hot from the ring
       alone, and the switching points move with ictl.
     - serious
     - The ring's share is stated as a measured charge per cycle, within +-0.6% over each corner's
       current range, measured first at ff_hot.
     - tuning bench, nonlinearity row, every corner: run. The first-cut ring moves by +-2.6% to
       +-6.4% and the row is not met (see design failures).
   * - DR7
     - Without 1/f noise, 10 um2 bias devices give 49.5 dB for the control current's in-band noise,
       which fails the 48 dB row with 0.3% nonlinearity, while a white-noise model would pass.
     - serious
     - 1/f allotted 60 dB, about 300 um2 of gate on the five bias devices, model noise from .noise.
     - Error budget .noise run: run at typical. The first-cut ring's bias devices are small units,
       so this allocation is not met. Model bench (sndr and jitter_snr rows): not yet built.
   * - DR8
     - Recounted at about 36 s of CPU per simulated microsecond, CI needs about 250 CPU minutes.
     - serious for the CI aim
     - Faster trim, rows locked longest first so the channel runs start first.
     - CI wall time of the whole run, recorded in the README: run.

Departures from the plan
------------------------

These came out of the first cut and have not been through a review of their own yet.

- The V-to-I mirror's diode side carries a cascode, with its gate from a bias local to the V-to-I,
  because a simple diode side gave 0.19% (tt) to 0.31% (ff_hot) of span from the mirror alone.
- The current sources and the mirror are pfet_01v8_lvt, because the plain device at long channel
  needs 1.18 to 1.28 V of source-gate voltage and leaves no headroom at ss_cold.
- The bias makes vbpc as a resistor drop below vbp rather than from a separate 5 uA branch.
- The ring's bias devices and starvers are repeats of one 0.42/0.42 um unit, and the ring nodes carry
  about 11.6 fF of MIM rather than 17 fF (see design failures).
- Every frequency run lasts 0.8 us rather than 0.4 us, to hold 30 periods after settling.
