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
     - 24.87
     - missed
   * - tuning curve from its best-fit line over 0.1 to 0.5 V, of the span
     - at most 0.3
     - 1.154
     - %
     - ss_passives_low
     - 0.1516
     - 1.154
     - missed
   * - op-amp loop through the follower and 50 kohm, and the mirror cascode amplifier's loop, the worst of both at both ends of the input range
     - at least 55
     - 75.041
     - deg
     - ff_hot_low_supply vin=0.1
     - 75.041
     - 84.342
     - met
   * - supply rise to steady oscillation at the buffer output
     - at most 1
     - 0.7367
     - us
     - ss_passives_low
     - 0.6507
     - 0.7367
     - met
   * - highest frequency of the tuning sweep after trim
     - at most 125
     - 104.65
     - MHz
     - ff_hot_low_supply
     - 91.508
     - 104.65
     - met
   * - V-to-I mirror's copy current from its best-fit line, of the span (the share allotted to it)
     - at most 0.05
     - 0.013302
     - %
     - ff_passives_high
     - 0.00015216
     - 0.013302
     - met

Every value that the benches printed for those rows, by crossing. The trim code and the
zero-input frequency come from the tuning bench's own trim.

.. list-table::
   :header-rows: 1

   * - row
     - where
     - value
     - unit
   * - trim code, 0.3 V frequency
     - ss_cold_high_supply
     - 20, 80.428
     - code, MHz
   * - trim code, 0.3 V frequency
     - ff_hot_low_supply
     - 10, 79.649
     - code, MHz
   * - trim code, 0.3 V frequency
     - ff_passives_high
     - 31, 77.294
     - code, MHz
   * - trim code, 0.3 V frequency
     - ss_passives_low
     - 3, 79.713
     - code, MHz
   * - deviation
     - ss_cold_high_supply
     - 16.7195
     - MHz
   * - deviation
     - ff_hot_low_supply
     - 24.8702
     - MHz
   * - deviation
     - ff_passives_high
     - 13.9553
     - MHz
   * - deviation
     - ss_passives_low
     - 24.2291
     - MHz
   * - nonlinearity
     - ss_cold_high_supply
     - 0.3095
     - %
   * - nonlinearity
     - ff_hot_low_supply
     - 0.1516
     - %
   * - nonlinearity
     - ff_passives_high
     - 0.2895
     - %
   * - nonlinearity
     - ss_passives_low
     - 1.154
     - %
   * - phase_margin
     - ss_cold_high_supply vin=0.1
     - 84.342021919
     - deg
   * - phase_margin
     - ss_cold_high_supply vin=0.1
     - 75.639218349
     - deg
   * - phase_margin
     - ss_cold_high_supply vin=0.5
     - 83.127449173
     - deg
   * - phase_margin
     - ss_cold_high_supply vin=0.5
     - 79.241987268
     - deg
   * - phase_margin
     - ff_hot_low_supply vin=0.1
     - 82.537319358
     - deg
   * - phase_margin
     - ff_hot_low_supply vin=0.1
     - 75.040777944
     - deg
   * - phase_margin
     - ff_hot_low_supply vin=0.5
     - 79.670755245
     - deg
   * - phase_margin
     - ff_hot_low_supply vin=0.5
     - 75.186602326
     - deg
   * - phase_margin
     - ff_passives_high vin=0.1
     - 84.118360164
     - deg
   * - phase_margin
     - ff_passives_high vin=0.1
     - 80.201899764
     - deg
   * - phase_margin
     - ff_passives_high vin=0.5
     - 82.067310879
     - deg
   * - phase_margin
     - ff_passives_high vin=0.5
     - 77.203929988
     - deg
   * - phase_margin
     - ss_passives_low vin=0.1
     - 81.968823846
     - deg
   * - phase_margin
     - ss_passives_low vin=0.1
     - 75.180478723
     - deg
   * - phase_margin
     - ss_passives_low vin=0.5
     - 80.313785856
     - deg
   * - phase_margin
     - ss_passives_low vin=0.5
     - 79.078718071
     - deg
   * - startup
     - ss_cold_high_supply
     - 0.7246
     - us
   * - startup
     - ff_hot_low_supply
     - 0.6623
     - us
   * - startup
     - ff_passives_high
     - 0.6507
     - us
   * - startup
     - ss_passives_low
     - 0.7367
     - us
   * - ceiling
     - ss_cold_high_supply
     - 97.1471
     - MHz
   * - ceiling
     - ff_hot_low_supply
     - 104.6456
     - MHz
   * - ceiling
     - ff_passives_high
     - 91.5079
     - MHz
   * - ceiling
     - ss_passives_low
     - 103.9416
     - MHz
   * - mirror
     - ss_cold_high_supply
     - 0.0042004013745
     - %
   * - mirror
     - ff_hot_low_supply
     - 0.0028121585873
     - %
   * - mirror
     - ff_passives_high
     - 0.013302146411
     - %
   * - mirror
     - ss_passives_low
     - 0.00015216409334
     - %

signoff sim exited 1.
