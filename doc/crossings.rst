Crossings
=========

We ran each block's shortest bench once at the corners that the specification's supply,
temperature and process ranges allow beyond the three sign-off corners. ``make crossings``
made this page on 2026-12-23 from ``signoff sim`` of the benches loop, mirror, startup, tuning in ``build/crossings/run``.
The oscillator core is simulated from its extraction, and the bias and the V-to-I converter from their schematics. The runs are not part of CI.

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
V-to-I mirror. signoff's status column says "on the schematic" for every row, also where the
bench simulated the extracted core.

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
     - 14.825
     - MHz
     - ff_passives_high
     - 14.825
     - 26.607
     - missed on the schematic
   * - tuning curve from its best-fit line over 0.1 to 0.5 V, of the span
     - at most 0.3
     - 1.38
     - %
     - ss_passives_low
     - 0.1693
     - 1.38
     - missed on the schematic
   * - op-amp loop through the follower and 50 kohm, at both ends of the input range
     - at least 55
     - 74.476
     - deg
     - ss_passives_low vin=0.1
     - 74.476
     - 90.15
     - met on the schematic
   * - supply rise to steady oscillation at the buffer output
     - at most 1
     - 0.3726
     - us
     - ss_passives_low
     - 0.2168
     - 0.3726
     - met on the schematic
   * - highest frequency of the tuning sweep after trim
     - at most 125
     - 106.9
     - MHz
     - ff_hot_low_supply
     - 87.761
     - 106.9
     - met on the schematic
   * - V-to-I mirror's copy current from its best-fit line, of the span (the share allotted to it)
     - at most 0.05
     - 0.020225
     - %
     - ff_passives_high
     - 0.00062797
     - 0.020225
     - met on the schematic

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
     - 25, 79.724
     - code, MHz
   * - trim code, 0.3 V frequency
     - ff_hot_low_supply
     - 15, 80.729
     - code, MHz
   * - trim code, 0.3 V frequency
     - ff_passives_high
     - 31, 72.692
     - code, MHz
   * - trim code, 0.3 V frequency
     - ss_passives_low
     - 7, 79.815
     - code, MHz
   * - deviation
     - ss_cold_high_supply
     - 18.0408
     - MHz
   * - deviation
     - ff_hot_low_supply
     - 26.1675
     - MHz
   * - deviation
     - ff_passives_high
     - 14.825
     - MHz
   * - deviation
     - ss_passives_low
     - 26.6072
     - MHz
   * - nonlinearity
     - ss_cold_high_supply
     - 0.3327
     - %
   * - nonlinearity
     - ff_hot_low_supply
     - 0.1693
     - %
   * - nonlinearity
     - ff_passives_high
     - 0.2641
     - %
   * - nonlinearity
     - ss_passives_low
     - 1.38
     - %
   * - phase_margin
     - ss_cold_high_supply vin=0.1
     - 90.149794279
     - deg
   * - phase_margin
     - ss_cold_high_supply vin=0.1
     - 75.434170124
     - deg
   * - phase_margin
     - ss_cold_high_supply vin=0.5
     - 90.110945367
     - deg
   * - phase_margin
     - ss_cold_high_supply vin=0.5
     - 79.778873735
     - deg
   * - phase_margin
     - ff_hot_low_supply vin=0.1
     - 85.431790384
     - deg
   * - phase_margin
     - ff_hot_low_supply vin=0.1
     - 75.613828095
     - deg
   * - phase_margin
     - ff_hot_low_supply vin=0.5
     - 83.811293907
     - deg
   * - phase_margin
     - ff_hot_low_supply vin=0.5
     - 75.316673462
     - deg
   * - phase_margin
     - ff_passives_high vin=0.1
     - 88.201435911
     - deg
   * - phase_margin
     - ff_passives_high vin=0.1
     - 82.837351106
     - deg
   * - phase_margin
     - ff_passives_high vin=0.5
     - 87.66592526
     - deg
   * - phase_margin
     - ff_passives_high vin=0.5
     - 78.304121847
     - deg
   * - phase_margin
     - ss_passives_low vin=0.1
     - 86.134522286
     - deg
   * - phase_margin
     - ss_passives_low vin=0.1
     - 74.475756289
     - deg
   * - phase_margin
     - ss_passives_low vin=0.5
     - 85.326432009
     - deg
   * - phase_margin
     - ss_passives_low vin=0.5
     - 82.957164428
     - deg
   * - startup
     - ss_cold_high_supply
     - 0.3504
     - us
   * - startup
     - ff_hot_low_supply
     - 0.2168
     - us
   * - startup
     - ff_passives_high
     - 0.3146
     - us
   * - startup
     - ss_passives_low
     - 0.3726
     - us
   * - ceiling
     - ss_cold_high_supply
     - 97.7652
     - MHz
   * - ceiling
     - ff_hot_low_supply
     - 106.8967
     - MHz
   * - ceiling
     - ff_passives_high
     - 87.7611
     - MHz
   * - ceiling
     - ss_passives_low
     - 106.422
     - MHz
   * - mirror
     - ss_cold_high_supply
     - 0.0043729364993
     - %
   * - mirror
     - ff_hot_low_supply
     - 0.0076964458684
     - %
   * - mirror
     - ff_passives_high
     - 0.020224681449
     - %
   * - mirror
     - ss_passives_low
     - 0.00062797058647
     - %

signoff sim exited 1.
