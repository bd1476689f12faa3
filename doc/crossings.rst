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
V-to-I mirror. signoff's status column says "on the schematic" because the bias and the V-to-I
converter are simulated from their schematics, while the core is simulated from its extraction.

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
     - 13.903
     - MHz
     - ff_passives_high
     - 13.903
     - 24.812
     - missed on the schematic
   * - tuning curve from its best-fit line over 0.1 to 0.5 V, of the span
     - at most 0.3
     - 1.162
     - %
     - ss_passives_low
     - 0.1558
     - 1.162
     - missed on the schematic
   * - op-amp loop through the follower and 50 kohm, at both ends of the input range
     - at least 55
     - 74.192
     - deg
     - ss_passives_low vin=0.1
     - 74.192
     - 90.153
     - met on the schematic
   * - supply rise to steady oscillation at the buffer output
     - at most 1
     - 0.3989
     - us
     - ss_passives_low
     - 0.2003
     - 0.3989
     - met on the schematic
   * - highest frequency of the tuning sweep after trim
     - at most 125
     - 104.71
     - MHz
     - ff_hot_low_supply
     - 91.359
     - 104.71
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
     - 21, 79.970
     - code, MHz
   * - trim code, 0.3 V frequency
     - ff_hot_low_supply
     - 10, 79.766
     - code, MHz
   * - trim code, 0.3 V frequency
     - ff_passives_high
     - 31, 77.198
     - code, MHz
   * - trim code, 0.3 V frequency
     - ss_passives_low
     - 4, 80.254
     - code, MHz
   * - deviation
     - ss_cold_high_supply
     - 16.7318
     - MHz
   * - deviation
     - ff_hot_low_supply
     - 24.8123
     - MHz
   * - deviation
     - ff_passives_high
     - 13.903
     - MHz
   * - deviation
     - ss_passives_low
     - 24.2345
     - MHz
   * - nonlinearity
     - ss_cold_high_supply
     - 0.313
     - %
   * - nonlinearity
     - ff_hot_low_supply
     - 0.1558
     - %
   * - nonlinearity
     - ff_passives_high
     - 0.2929
     - %
   * - nonlinearity
     - ss_passives_low
     - 1.162
     - %
   * - phase_margin
     - ss_cold_high_supply vin=0.1
     - 90.152590619
     - deg
   * - phase_margin
     - ss_cold_high_supply vin=0.1
     - 75.409905588
     - deg
   * - phase_margin
     - ss_cold_high_supply vin=0.5
     - 90.116544113
     - deg
   * - phase_margin
     - ss_cold_high_supply vin=0.5
     - 79.740954009
     - deg
   * - phase_margin
     - ff_hot_low_supply vin=0.1
     - 85.43551103
     - deg
   * - phase_margin
     - ff_hot_low_supply vin=0.1
     - 75.891333604
     - deg
   * - phase_margin
     - ff_hot_low_supply vin=0.5
     - 83.818161272
     - deg
   * - phase_margin
     - ff_hot_low_supply vin=0.5
     - 75.301480824
     - deg
   * - phase_margin
     - ff_passives_high vin=0.1
     - 88.204047496
     - deg
   * - phase_margin
     - ff_passives_high vin=0.1
     - 83.205568769
     - deg
   * - phase_margin
     - ff_passives_high vin=0.5
     - 87.671236017
     - deg
   * - phase_margin
     - ff_passives_high vin=0.5
     - 78.324159021
     - deg
   * - phase_margin
     - ss_passives_low vin=0.1
     - 86.139520372
     - deg
   * - phase_margin
     - ss_passives_low vin=0.1
     - 74.192211025
     - deg
   * - phase_margin
     - ss_passives_low vin=0.5
     - 85.334807935
     - deg
   * - phase_margin
     - ss_passives_low vin=0.5
     - 78.918199396
     - deg
   * - startup
     - ss_cold_high_supply
     - 0.3895
     - us
   * - startup
     - ff_hot_low_supply
     - 0.2318
     - us
   * - startup
     - ff_passives_high
     - 0.2003
     - us
   * - startup
     - ss_passives_low
     - 0.3989
     - us
   * - ceiling
     - ss_cold_high_supply
     - 96.7022
     - MHz
   * - ceiling
     - ff_hot_low_supply
     - 104.7127
     - MHz
   * - ceiling
     - ff_passives_high
     - 91.3591
     - MHz
   * - ceiling
     - ss_passives_low
     - 104.4881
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
