Crossings
=========

We ran each block's shortest bench once at the corners that the specification's supply,
temperature and process ranges allow beyond the three sign-off corners. ``make crossings``
made this page on 2026-12-24 from ``signoff sim`` of the benches loop, mirror, startup, tuning in ``build/crossings/run``.
The input block (bias and V-to-I converter) and the oscillator core are simulated from their extractions. The runs are not part of CI.

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - supply (V)
     - temperature (C)
     - resistors and capacitors
     - why
   * - ss_cold_high_supply
     - ss
     - 1.98
     - -40
     - high
     - slow devices at -40 C and the highest supply
   * - ff_hot_low_supply
     - ff
     - 1.62
     - 105
     - low
     - fast devices at 105 C and the lowest supply
   * - ff_passives_high
     - ff
     - 1.98
     - 105
     - high
     - fast devices against high resistors and capacitors, which sets the smallest deviation
   * - ss_passives_low
     - ss
     - 1.62
     - -40
     - low
     - slow devices against low resistors and capacitors, which sets the highest frequency

Every figure, as signoff judged it against the specification's rows. The ceiling row is the
counter's range with margin, and the mirror row is the share of the nonlinearity allotted to the
V-to-I mirror. signoff's status column says "on the schematic" for every bench run, whatever
the cells, so the view above is read from the runs' cells files.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
   * - frequency deviation for 0.2 V either side of 0.3 V, the smaller side
     - at least 16
     - 13.955
     - MHz
     - ff_passives_high
     - 13.955
     - 24.869
     - missed
   * - tuning curve from its best-fit line over 0.1 to 0.5 V, of the span
     - at most 0.3
     - 1.1536
     - %
     - ss_passives_low
     - 0.1542
     - 1.1536
     - missed
   * - op-amp loop through the follower and 50 kohm, and the mirror cascode amplifier's loop, the worst of both at both ends of the input range
     - at least 55
     - 75.706
     - deg
     - ss_passives_low vin=0.1
     - 75.706
     - 86.168
     - met
   * - supply rise to steady oscillation at the buffer output
     - at most 1
     - 0.7576
     - us
     - ss_cold_high_supply
     - 0.6433
     - 0.7576
     - met
   * - highest frequency of the tuning sweep after trim
     - at most 125
     - 104.65
     - MHz
     - ff_hot_low_supply
     - 91.509
     - 104.65
     - met
   * - V-to-I mirror's copy current from its best-fit line, of the span (the share allotted to it)
     - at most 0.05
     - 0.013296
     - %
     - ff_passives_high
     - 0.00015215
     - 0.013296
     - met

Every value that the benches printed for those rows, by crossing. The trim code and the
zero-input frequency come from the tuning bench's own trim. Each start-up value is the worst of
0.1 and 0.5 V of input at code 0, code 31 and the trimmed code.

.. list-table::
   :header-rows: 1

   * - row
     - where
     - value
     - unit
   * - trim code, 0.3 V frequency
     - ss_cold_high_supply
     - 20, 80.429
     - code, MHz
   * - trim code, 0.3 V frequency
     - ff_hot_low_supply
     - 10, 79.650
     - code, MHz
   * - trim code, 0.3 V frequency
     - ff_passives_high
     - 31, 77.294
     - code, MHz
   * - trim code, 0.3 V frequency
     - ss_passives_low
     - 3, 79.715
     - code, MHz
   * - deviation
     - ss_cold_high_supply
     - 16.7204
     - MHz
   * - deviation
     - ff_hot_low_supply
     - 24.8693
     - MHz
   * - deviation
     - ff_passives_high
     - 13.9551
     - MHz
   * - deviation
     - ss_passives_low
     - 24.2301
     - MHz
   * - nonlinearity
     - ss_cold_high_supply
     - 0.3098
     - %
   * - nonlinearity
     - ff_hot_low_supply
     - 0.1542
     - %
   * - nonlinearity
     - ff_passives_high
     - 0.2907
     - %
   * - nonlinearity
     - ss_passives_low
     - 1.1536
     - %
   * - phase_margin
     - ss_cold_high_supply vin=0.1
     - 86.16765622
     - deg
   * - phase_margin
     - ss_cold_high_supply vin=0.1
     - 75.990355836
     - deg
   * - phase_margin
     - ss_cold_high_supply vin=0.5
     - 85.769562342
     - deg
   * - phase_margin
     - ss_cold_high_supply vin=0.5
     - 79.649141256
     - deg
   * - phase_margin
     - ff_hot_low_supply vin=0.1
     - 81.870975524
     - deg
   * - phase_margin
     - ff_hot_low_supply vin=0.1
     - 75.732458819
     - deg
   * - phase_margin
     - ff_hot_low_supply vin=0.5
     - 79.016175674
     - deg
   * - phase_margin
     - ff_hot_low_supply vin=0.5
     - 75.868110381
     - deg
   * - phase_margin
     - ff_passives_high vin=0.1
     - 84.944523613
     - deg
   * - phase_margin
     - ff_passives_high vin=0.1
     - 80.706424864
     - deg
   * - phase_margin
     - ff_passives_high vin=0.5
     - 83.682044882
     - deg
   * - phase_margin
     - ff_passives_high vin=0.5
     - 77.698705305
     - deg
   * - phase_margin
     - ss_passives_low vin=0.1
     - 81.4393359
     - deg
   * - phase_margin
     - ss_passives_low vin=0.1
     - 75.70596494
     - deg
   * - phase_margin
     - ss_passives_low vin=0.5
     - 80.127456125
     - deg
   * - phase_margin
     - ss_passives_low vin=0.5
     - 79.612074121
     - deg
   * - startup
     - ss_cold_high_supply
     - 0.7576
     - us
   * - startup
     - ff_hot_low_supply
     - 0.6586
     - us
   * - startup
     - ff_passives_high
     - 0.6433
     - us
   * - startup
     - ss_passives_low
     - 0.7471
     - us
   * - ceiling
     - ss_cold_high_supply
     - 97.1497
     - MHz
   * - ceiling
     - ff_hot_low_supply
     - 104.6494
     - MHz
   * - ceiling
     - ff_passives_high
     - 91.5092
     - MHz
   * - ceiling
     - ss_passives_low
     - 103.945
     - MHz
   * - mirror
     - ss_cold_high_supply
     - 0.0042000945575
     - %
   * - mirror
     - ff_hot_low_supply
     - 0.0028108782313
     - %
   * - mirror
     - ff_passives_high
     - 0.013295664671
     - %
   * - mirror
     - ss_passives_low
     - 0.00015215403589
     - %

signoff sim exited 1.
