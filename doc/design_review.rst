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
     - tuning bench, deviation row, every corner: run. Tuning at the crossings (``make crossings``):
       run, 13.90 MHz at the passives-high crossing, which stays in the pending list.
   * - DR2
     - The trim span of 31 x 0.35 uA cannot reach 80 MHz at ss, -40 C, 1.62 V with passives low
       (88.6 MHz at code 0).
     - serious
     - Units of 0.40 uA, base current set from the first ring measurement, step at most 3.3%.
     - trim bench, f0 row, every corner: run. Trim at the crossings, inside the tuning bench: run,
       code 4 at the passives-low crossing and code 31 short of 80 MHz at the passives-high one.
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
       so this allocation is not met. Model bench (sndr and jitter_snr rows): run at every corner.
   * - DR8
     - Recounted at about 36 s of CPU per simulated microsecond, CI needs about 250 CPU minutes.
     - serious for the CI aim
     - Faster trim, rows locked longest first so the channel runs start first.
     - CI wall time of the whole run, recorded in the README: run.

Second review
-------------

The first cut measured 0.905 % of span at tt, 14.23 MHz of deviation at ss_cold and 38.5 dB for
the control current's 1/f noise, so the plan's ring, mirror and CPU sections were revised and
reviewed again, by reading and calculation against the specification, the first cut's netlists and
notes, and the kit's model files. No requirement was eased. The status in the last column is that of
the runs recorded in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR9
     - The 51 dB 1/f estimate needs the 1.44 um2 LVT unit. At 0.71 um2 the same weights give
       48.4 dB and an SNDR near 47.5 dB at tt, while the larger unit doubles the channel charge
       switched per edge, and fast switches remove the term that offset it at ff_hot.
     - serious
     - Fast switches first, then the charge per cycle and the nonlinearity at ff_hot for both units.
       The 1/f row is closed on the unit that holds. If the diode term is still short, the next lever
       is a stage whose NMOS starver stays saturated while idle, reviewed as a topology change.
     - ring bench at ff_hot, tt and ss_cold for the 0.71 and 1.44 um2 units, recorded in the
       design failures: run. The 0.71 um2 unit was chosen first and later replaced by a 2.82 um2
       unit with a half copy (design failures, control-current 1/f). The 1/f row is still short
       (error budget). The saturated-starver stage was not built (DR18).
   * - DR10
     - At ss_cold the deviation is 22 to 23 MHz and every noise row loses 0.6 to 1 dB, so with 0.2 %
       of span on the 9-point measure the total falls to 48.1 to 48.5 dB, and below 48 dB above
       about 0.22 %.
     - serious
     - The error budget is held at ss_cold with the .noise method and the 9-point measure. The 1/f
       target is 52 dB at ss_cold and 53 dB at tt.
     - ``make budget`` at all three corners on the extracted core: run. Model bench (sndr
       row): run, met at tt and missed at ss_cold and ff_hot.
   * - DR11
     - Matching the mirror's drains at mid-scale changes only the gain. The curved part of the error,
       the current times the diode's Vsg, stays, and 0.05 % at ff_hot would need a diode of about
       0.14 mm2 in deep weak inversion.
     - serious
     - The output cascode's gate is driven by a small amplifier that holds the output drain at the
       diode drain at every current. Its phase margin is shown beside the op-amp's.
     - mirror bench at every corner, ff_hot first: run. Loop bench with both loops' margins
       at 0.1 and 0.5 V: run.
   * - DR12
     - Collapsing the unit instances speeds a channel transient by about 1.8, not 3, because the
       seven dfxtp_1 loads stay. With the fault reruns and the trims, CI nears 250 CPU minutes
       against the 150 minute cap.
     - serious for the CI aim
     - No largest step that a measurement does not need. The clock-net transistors of the load cells
       stand in for the whole cells in trim, tuning and drift once shown equal within 0.05 %. One
       collapsed channel transient is timed.
     - loads bench at every corner (within 0.005 %): run. Channel counts without the 0.1 ns
       cap: run, they differ, so the cap stays. One channel transient timed and the CI's CPU
       minutes: run (README).
   * - DR13
     - A mirror ratio of 1.5 puts the top frequency at 127 MHz at the crossing with passives low, ss
       devices, -40 C and 1.62 V, above the 125 MHz ceiling.
     - moderate
     - M is at most 1.4 unless that crossing is run and passes.
     - M = 1.4. ``make crossings`` with the ceiling row at every crossing: run, 106.9 MHz at
       most.

Claims checked and found sound in the same review: the 1/f weights reproduce the first cut's 38.5 dB
within 0.4 dB, the supply limit holds at about 144 uA with the full-current copy, LVT ring units keep
the V2I output stack about 0.1 V of headroom at ss_cold, the smaller op-amp shortens start-up, and the
core's own f0 row agrees with the channel's when its bench current follows the corner's resistor.

Review of the ring stage trial
------------------------------

The rebuilt ring still misses the nonlinearity row at ss_cold and ff_hot, so one more attempt was
spent on the stage: the NMOS diode, its copy and the starvers widened from 1.68/0.42 um (nf 4) to
3.36/0.42 um (nf 8), recorded in the design failures with its figures. It was checked by a reviewer
who had no part in it, by reading and calculation against the specification, the plan, the design
failures and the kit's model files. No simulation was run for the review. The trial was not taken
into the product. The "sagitta" below is the three-point curvature of the charge per cycle at 11,
16 and 21 uA, which tracks the 9-point nonlinearity within about 20 % in every recorded run (0.61
times the sagitta at ss_cold, 0.47 times at ff_hot).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - DR14
     - The trial keeps the 1.8 x 1.8 um MIM and 1 fF of wire, while the product node has the
       1 x 1 um MIM and 12 fF of wire, about 6.5 fF heavier. The drawn node alone moved tt from
       0.117 to 0.286 % and ff_hot from 0.436 to 0.326 %, more than the trial's own effect, so its
       0.858 and 0.457 % do not carry over. Its supply cost (1.6 uA) was measured with the 8-unit
       DAC, which leaves about 0.7 uA with 12 base units.
     - serious
     - Rerun the trial on the product node and on the drawn core, with the supply bench at tt.
     - not yet run
   * - DR15
     - No sizing of the NMOS unit closes both corners. The sagittas are +1.587 % at ss_cold and
       -0.846 % at ff_hot for the product ring and +1.424 and -0.924 % for the trial, whose shift
       is of one sign at every corner, so the ss_cold minus ff_hot difference falls only from 2.433
       to 2.348 %. Holding 0.3 % at both needs at most about 1.13 %.
     - serious
     - None by unit sizing. The gap needs a term of opposite sign at the two corners, which is a
       change of topology. The row stays unmet with its best figure.
     - ring bench runs in the design failures: run
   * - DR16
     - The recorded explanation does not hold as written. A trip level that rises with ictl starts
       the rising edge earlier, which is the ff_hot sign. The PMOS starver's share fell from 0.881 to
       0.847 of ictl, which alone gives about 4.0 of the 7.1 % growth of the rising edge. The NMOS
       starvers' switched charge (about 0.62 fC a cycle) is about -0.06 % of the ff_hot sagitta.
     - moderate
     - Kept as a reading, not a cause. A probe at ss_cold of the input level at which the output
       starts to rise, at 11 and 21 uA, against the switches' turn-off and turn-on levels, separates
       the two readings. The ring is judged by the sagitta, not by the charge spread.
     - not yet run
   * - DR17
     - "At most 0.04 %" for the copy's drain voltage is a measurement, not a bound. By hand the
       copy's drift (0.923 to 0.906 of ictl) gives about 0.15 % on the 9-point measure.
     - minor
     - The conclusion stands, because about 0.8 % is left unexplained either way. The ideal-copy
       run's 0.037 % is quoted as a measurement.
     - ideal-copy ring run: run
   * - DR18
     - The supply row is judged at 0.5 V and code 31, where ictl is 29 to 31 uA, so a starver that
       stays saturated adds about 4 ictl, 116 to 125 uA, against 2.3 uA of margin with 12 base
       units. A dump current only for one stage delay before the switch closes costs about 0.5 ictl,
       about 15 uA, still six times the margin.
     - serious
     - The lever is dropped unless a matching supply cut is found elsewhere and reviewed.
     - supply bench at tt: run
   * - DR19
     - The trim range is limited by its top, not its span: 11 codes of corner spread and two sigma of
       mismatch (2 x 2 x 3.65 codes) fit in 31 codes, but the ff_hot seed that needs code 35 with
       12 units needs 47 units (18.8 uA) at the top, which draws about 153.3 uA at code 31 at tt for
       any split of base and LSB. A larger NMOS unit barely moves the current mismatch, because gm/I
       rises as sigma Vt falls.
     - serious
     - Three levers keep every limit, none simulated: about 3.3 uA freed at tt and code 31 from the
       bias, op-amp or buffer; less 80 MHz current at ff_hot (the LVT switch leaks about 2 uA, about
       5 codes); a DAC current at least 5.3 % higher at ff_hot than at tt.
     - A fourth lever was taken instead: the ring's copy into the PMOS diode carries half of
       ictl, which frees about 15 uA at code 31 for a base of 20 units. Trim bench with mismatch
       at every corner: run, met (design failures, control-current 1/f).
   * - DR20
     - The trial unit is still short on 1/f. With amplitude weights its terms sum to 51.4 to 51.6 dB
       at 11 % rms, about 52.1 dB at M = 1.4 and 17.6 uA at tt against 53 dB, and 51.1 to 51.5 dB
       at ss_cold against 52 dB.
     - serious
     - The diode unit needs about 54 dB at 16 uA. The ss_cold .noise is run before a unit is chosen.
     - error budget (``make budget``) on the product unit: run

Claims checked and found sound: the bias chain is not the cause of the ss_cold figure (hand bound
0.15 %, runs 0.037 %, 0.969 % and 0.967 %), and a cascode on MNC could only lower its drain, because
vpb lies below the diode's drain at ss_cold. The supply per base unit is 1.40 uA
((153.3 - 142.1) / 8 = (147.7 - 142.1) / 4), which caps the base near 13.6 units. The trial keeps the
diode, copy and starvers as one unit, so the NMOS ratio is held, and one instance per device, so its
CPU cost is unchanged. Not checked by the review: any figure by simulation, the DAC and V-to-I terms
inside the lumped 65 dB, the PMOS side's share of the trim mismatch, kickback from the starvers' drains
onto ictl, and the drawn wiring of an nf 8 row.

Review of the skewed PMOS drive
-------------------------------

A stage whose PMOS switch takes its gate from the node two stages before the NMOS switch's input
was tried on the ring bench as the fifth attempt on the nonlinearity row (design failures, skewed
PMOS drive). It was checked by a reviewer who had no part in it, by reading the decks, runs and
waveforms and by calculation against the specification and the plan. No simulation was run for
the review. The trial was not taken into the product.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - DR21
     - The two edges cancel the NMOS path's level only at rho = 1. A node rises on I_P and falls
       on rho I_P, so Q = 5C (vdda / rho + L (1 - 1/rho)) and the level L enters with a weight of
       1 - 1/rho, 0.20, 0.33 and 0.50 at rho 1.25, 1.5 and 2. The runs follow that order, and
       rho 1.5 with M = 1.0 gives 0.343 % at tt on the ring alone, where the product's drawn core
       gives 0.223 %.
     - serious
     - None at rho 1.5. The second mode must be removed by another means with rho near 1.25 or
       lower, or the stage is dropped.
     - ring bench at three corners for each rho: run
   * - DR22
     - No argument places the mode boundary. A static argument puts it at rho = 1, yet the second
       mode holds at rho 1.25 (56.7 and 73.5 MHz at 11 and 15 uA at tt). rho 1.375 was run at two
       corners and two currents from one seed, so rho 1.5 has at most 9 % of shown margin. The
       seed is one waveform of another ring, and no supply ramp, disturbance or mismatch run was
       made at rho 1.5.
     - serious
     - Find the boundary in rho at each corner and current from real second-mode states, add a
       kick on one node and mismatch seeds, and state the mechanism before rho is chosen.
     - probes that step rho from a second-mode state at three corners, 11 and 15 uA: run, rho
       1.5 holds (design failures); supply ramp, kick and mismatch seeds: not yet run
   * - DR23
     - The skewed wiring lengthens every ring track. Each node reaches stages j-1, j and j+2, and
       the best of the 120 placement orders spans four stage pitches, against one or two now. The
       trial decks also carry 12 fF of wire where the product schematic carries 14 fF. With about
       25 fF per node, 3 to 4 fF more takes the ss_cold deviation below 16 MHz.
     - serious
     - Draw and extract the skewed ring, or its track plan, before the centre current, M and the
       DAC are fixed.
     - not yet run
   * - DR24
     - 0.2 uA trim units do not hold the range. At rho 1.5 the DAC share is 6.61, 8.59 and
       6.08 uA at tt, ss_cold and ff_hot (12.5 codes), two sigma of mismatch add about 15 codes,
       and the drawn core's offset scales to about 12 more, beyond 31 codes.
     - serious
     - An LSB of 0.25 to 0.3 uA with units scaled in W/L to keep their overdrive and at least
       8 um2 of gate.
     - not yet run
   * - DR25
     - At ss devices, -40 C, 1.62 V and passives low, M = 1.0 and the lower centre current give
       a swing of about 35 % of the centre current, against 26 % at ss_cold, so the ring alone
       would reach about 0.33 %.
     - moderate
     - Judge rho and M at this crossing as well as at the corners.
     - not yet run

Claims checked and found sound: the supply row holds at code 31 if the DAC's top stays at or
below about 14.8 uA (about 134.8 uA with an 11.3 uA top, scaled from the rho 1.5 probes); the
pre-enabled PMOS path costs about one ictl (five stages for two of ten stage delays); the mode
classification of every probe; the deviation at the passives-high crossing (about 18.5 MHz by
the product's own ratio) and the 125 MHz ceiling (about 108 MHz). The 1/f row probably gains 0 to
4 dB, because the copy and PMOS diode fall from a half to about a third of the period's weight
while the same units run at a lower current, but that needs .noise. Not checked by the review:
any figure by simulation, the V-to-I converter at M = 1.0 and its loop, .noise of the skewed
ring, the mismatch of the half copy against rho, kickback onto ictl, and the ss_cold start-up.

Third review: ring stage and budgets
------------------------------------

With every part of the specification built, 14 of the 16 binding rows held at every corner on the
extracted core, and the nonlinearity row (0.853 % at ss_cold, 0.395 % at ff_hot) and the sndr row
(42.10 and 47.45 dB) did not. The plan's ring stage and budgets were revised around the stage whose
two edges are timed by one path and a supply split read per block, and one reviewer who had no part
in the revision checked it by reading the plan, the design failures and review, the ring schematic
and the results, and by calculation. No simulation was run for the review.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - DR26
     - At rho = 1.5, the lowest ratio that held the forward mode, no node capacitance meets the
       nonlinearity and deviation gates together. 12 fF and M = 1.0 give 0.343 % at tt, and 30 fF
       with M = 1.4 give 0.221 % at tt, 0.231 % at ff_hot and 15.8 MHz at ss_cold. The level enters
       with weight 1 - 1/rho = 0.33 there.
     - serious
     - The skewed stage is judged only near rho = 1.25, with a means of holding the forward mode
       that does not rest on rho, and is otherwise recorded as an attempt.
     - ring bench of candidate A at three corners and both crossings: run. The k-3 drive at
       rho 1.25 held the second mode, and the kept means (an inverter on node k-2) gave 0.297 % at
       ss_cold and 0.359 % at ff_hot with the recorded differences (design failures, sixth attempt)
   * - DR27
     - The skewed ring draws 3.0 to 3.3 ictl against 1.85 ictl for the built ring, so the
       pre-enabled path costs 1.2 to 1.5 ictl. With the built charge per cycle the supply at code 31
       reaches 185 to 196 uA, beyond what the bias, op-amp and OTA could free.
     - serious
     - The supply gate uses each candidate's measured ring current per ictl at code 31, with freed
       current counted only once it is built.
     - ring supply per ictl on copies of the ring bench at tt, code-31 current: run for both
       candidates (149.0 uA for A, 239.1 uA for B against 147 uA). Supply bench at tt on the
       channel as built: run in CI, with the freed current (design failures, supply)
   * - DR28
     - rho is set by the half copy MNC (1.41 um2) and the PMOS diode MPD (0.71 um2), whose mismatch
       moves rho by 8 to 9 %, about the whole margin shown between rho 1.375 and 1.5. A seed in the
       second mode runs at 56.7 MHz or at 110 to 175 MHz, beyond the counter's range, while the
       startup row passes in either mode.
     - serious
     - Mode probes with MNC and MPD offset by 3 sigma either way, at the lowest operating current
       and the startup bench's current, at every corner, and a startup bench that fails an
       oscillation outside the forward mode.
     - 42 mode probes of candidate A at three corners: run. Forward after the kick, the steps and
       the 3 sigma offsets, but the ring rests after a supply ramp at tt and ss_cold. Four tt probes
       of candidate B: run, forward. The startup bench's mode check: not built, since no candidate
       passed
   * - DR29
     - The extracted channel read 0.924 of the ring bench's deviation at ss_cold (17.09 against
       18.5 MHz), so a ring at a 17 MHz gate reads about 15.7 MHz in the channel.
     - serious
     - The deviation gate is at least 18.0 MHz on the ring bench at ss_cold, with M at most 1.4.
     - ring bench at ss_cold: run for the built stage (16.95 MHz, itself short of the gate) and both
       candidates (18.09 MHz for A at M = 1.27, 8.92 MHz for B)
   * - DR30
     - A stage at 0.2 % on the ring bench still misses 48 dB at ss_cold. The ring-to-channel
       difference there (+0.085 %) turns 0.2 % into about 0.285 % and a total of 47.33 dB, and
       holding 48 dB at 0.285 % needs about 50.1 dB of 1/f against 49.1 dB now.
     - serious
     - Nonlinearity gated on the ring bench plus the recorded ring-to-channel difference at each
       corner, the 1/f row at 52 dB (53 dB at tt) from .noise, and the error budget's total at
       least 48.5 dB at every corner.
     - nonlinearity with the recorded differences (+0.007, +0.092, +0.150, +0.138 and +0.054 %):
       run for both candidates. ``make budget`` on a candidate: not run, since both failed the
       earlier gates. ``make budget`` on the built stage with the freed supply: run

Claims checked and found sound in the same review: the DAC at code 31 (20.4 uA) and the mirror
output (14 uA), the supply split against the measured 144.68 uA, 124 MHz at code 31, the cost of
the pre-enabled path, the order of the DR21 weights, a 0.25 to 0.3 uA trim step over 31 codes,
the 125 MHz ceiling (104.7 MHz at most), and the 0.1 % left for the V-to-I mirror and the drawn
node at ss_cold and ff_hot. Not checked: .noise of the skewed ring, the V-to-I converter near
M = 1.0, kickback onto ictl, the stage-to-stage spread of rho, the capacitance of drawn skewed
tracks, gain drift and the CPU time of the mode probes. The reviewer's gm/I values are hand
estimates.

Review of candidate B (wide switches)
-------------------------------------

The second candidate of the last ring-stage round widens both switches of every stage four times
(design failures, wide switches). It was checked before any ring simulation by a reviewer who had
no part in it, by reading the proposal, its scratch netlist and its DC runs, the kit's model bins
and the built stage's ring bench runs, and by calculation. No simulation was run for the review.
The last column gives the runs made afterwards.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - DR31
     - The curvature of each corner is taken from the DC model at 11, 16 and 21 uA, but the ring
       bench sweeps the stage around its own 80 MHz current. For the built stage that is 16.0 to
       26.2 uA at ss_cold, 18.0 to 29.1 uA at tt and 23.1 to 35.5 uA at ff_hot, and candidate B
       needs 1.65 to 1.75 times as much (about 30 to 40 uA at ss_cold, 44 to 56 uA at ff_hot). Over
       its own sweep the built ring's three-point sagitta is +1.29 % at ss_cold, +0.32 % at tt and
       -0.38 % at ff_hot, and the 9-point fit leaves +0.19, +0.05 and -0.06 MHz at the centre. So
       tt bends the same way as ss_cold, not as ff_hot. At 11, 16 and 21 uA the same ring reads
       +1.26, -0.23 and -0.82 %. The model's +0.79, -0.39 and -0.38 % therefore has the wrong sign
       at tt and understates ss_cold 1.6 times, and the ratios 0.96, 0.55 and 0.64 divide an
       unsigned 9-point figure by a signed three-point one. The estimates of 0.06, 0.17 and 0.11 %
       and the reason for four-fold over eight-fold width ("all three corners then bend the same
       way") do not follow. The headroom line has the same fault. It quotes MND's gate (0.659 V)
       and vpb (0.347 V) at 21 uA, while a square-law fit to the DC runs gives about 0.71 V and
       0.25 V at 40 uA.
     - moderate
     - The verdict stands on the deviation row, but the attempt must not be recorded as curing the
       sign change. Run the DC model at the candidate's own sweep currents (centre 80 MHz times the
       charge per cycle, swing M x 0.2 V / R) and compare signed three-point sagittas of model and
       ring at the same currents before any ratio is applied. Otherwise record the nonlinearity as
       not estimated.
     - ring bench at three corners and both crossings on candidate B, signed sagitta of its own
       sweep: run. The sign is kept at every corner and the curvature falls about as the charge
       per cycle rises (design failures, wide switches)
   * - DR32
     - The proposal keeps the 1/f row at 49.8, 49.1 and 49.5 dB because every bias device carries
       the same ratio of ictl. The row compares the bias devices' noise current with the signal
       current M x vin / R, which does not change, while ictl rises 1.65 times at ss_cold and 1.75
       times at tt at the same device area. MNC and MPD, which set the row, then give 2.2 to 2.4 dB
       more noise in strong inversion and up to twice that in weak inversion. At tt the row falls
       to 47.4 dB or less. With the quantization row 4.8 dB lower (11.4 against 19.85 MHz of
       deviation), the error budget's total is at most about 47.4 dB even with no nonlinearity,
       against 48.8 dB for the built stage, the 48.5 dB gate and the specification's 48 dB.
     - moderate
     - None for this candidate, which already fails. The record should give the 1/f row as falling
       by 2 to 5 dB, not unchanged, and note that a stage with more charge per cycle needs M and
       the bias area raised with it to hold the row.
     - .noise (error budget) on candidate B: not run, because it failed the nonlinearity and
       deviation gates first
   * - DR33
     - The supply estimate scales ictl at code 31 by 1.6, the ratio at ss_cold. The supply row is
       judged at tt, where the proposal's own figures (41.3 against 25.3 fF, 2.478 against 2.317 V
       of charge per 5 C) give 1.75. The ring and buffer then draw about 118 uA and the rescaled
       DAC 35.6 uA, so the supply reaches about 208 uA at code 31, not 195 uA, against 147 uA.
     - minor
     - None, since the row fails either way. Use the tt ratio in the recorded estimate.
     - ring current per ictl on a copy of the ring bench at tt: run. The measured ratio is 2.18,
       which gives 239 uA at code 31
   * - DR34
     - The proposal starts from "the 2 uA leakage of the built PMOS switch" and scales it to 8 uA.
       The 2 uA in the design failures belongs to the wider 4/0.35 um switch (the tuning line met
       zero frequency at +2.1 uA), and the candidate's own ff_hot DC runs give 0.61 to 0.63 uA for
       the built 2/0.35 um switch and 1.82 to 1.98 uA for 8/0.35 um with the drain at vdda/2. By
       width the record supports about 4 uA at ff_hot, so the trim shift is overstated about two
       times.
     - minor
     - State the leakage from the 4/0.35 um record and the candidate's own DC runs, and read it on
       the ring as the zero-frequency intercept of the charge line at 11, 16 and 21 uA.
     - ring bench at ff_hot: run. The charge line meets zero frequency at +0.83 uA against
       +1.00 uA for the built stage, so no leakage offset shows

Claims checked and found sound: the scratch netlist differs from the built ring in the ten switch
instances alone. Their junction areas and perimeters follow the kit's 0.29 um per finger with two drain and three source stripes,
and both 2 um finger geometries fall into model bins, as the DC runs confirm. The added gate area
is 3.0 um2, and the bins' oxide (4.148 nm NMOS, 4.23 nm PMOS) gives 8.3 and 8.2 fF/um2. The share
of 0.6 seen over a swing was not confirmed, but the deviation verdict does not rest on it. With
1 fF of junction added and no gate at all, 16.95 MHz x 262.3 fC / (5 x 26.4 fF x 2.116 V) is
16.5 MHz, under the 18.0 MHz gate, and with 41 fF it is 10.2 MHz. The NMOS switch's overlap
(0.24 fF/um per side in its bin) adds about 3 fF beyond the estimate, so 41 fF is if anything
low. The same arithmetic puts tt and ff_hot near 11.4 and 11.1 MHz, below the specification's
16 MHz. The node capacitances of 25.4, 25.3 and 26.8 fF follow from the built ring bench's charge
at 16 uA and the model's charge per 5 C. The supply sum at the proposal's own ratio (195 uA) adds
up, and DR33 only corrects the ratio. The stage stays one loop of five alike inverting stages, so
the second-mode mechanism of the skewed stage (DR28) does not apply. The metastable midpoint's
current is set by the starvers at about ictl per stage, so wider switches do not raise it.

Not checked by the review: the share of gate capacitance over a swing, the switched channel charge of the
wider switches at ff_hot, the crossings at passives low and at 1.98 V, mismatch of the wide
switches, the replica-switch variants, start-up from a supply ramp, and the V-to-I output's margin
at the candidate's currents (MND's gate near 0.71 V at 40 uA and ss_cold by extrapolation, against
the 0.1 V margin found at the second review). The square-law extrapolations in DR31 and the
inversion level behind DR32 are hand estimates.

Fourth review: start-up and the ring's headroom
-----------------------------------------------

With both analog cells drawn, reviewers who had no part in the work read the landed netlists,
layouts and benches, reran the CI's own start-up deck at other trim codes, and analysed the ring's
remaining curvature by calculation and by transients of the schematic ring on a rail of its own.
Their findings on the linearized mode concern a part that is not built and are not listed here.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - DR35
     - Start-up was judged at code 0. Selected DAC gates settled through a weak pass
       device, so ss_cold took 3.05 us at code 13.
     - serious
     - Gates stay on vbp, drains are steered.
     - startup bench at three codes, every corner
   * - DR36
     - The ring alone on a rail of its own gives a sagitta of +1.56, +1.04 and +0.60 % at ss,
       -40 C and 1.62, 1.80 and 1.98 V, and -0.05, -0.39 and -0.48 % at ff and 105 C. Zero
       curvature at ss and -40 C needs about 2.1 to 2.3 V, beyond the specification's supply.
     - serious for the out-of-reach claim
     - The nonlinearity and sndr rows stand out of reach with this analysis and three attempt
       records (ring stage sizing, skewed PMOS drive, wide ring switches).
     - review runs of the schematic ring on its own rail; not rerun by the project

Found after the fourth review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - DR37
     - Start-up ran at 0.1 V only. At 0.5 V the op-amp slewed its output on 1.6 uA into 2 pF:
       1.445 us at ss_cold.
     - serious
     - 3.2 uA tail, 1 pF Miller capacitor.
     - startup bench at 0.1 and 0.5 V, three codes, every corner

Departures from the plan
------------------------

These came out of the design work and have not been through a review of their own.

- The current sources and the V-to-I mirror are pfet_01v8_lvt, because the plain device at long
  channel needs 1.18 to 1.28 V of source-gate voltage and leaves no headroom at ss_cold.
- The bias makes vbpc as a resistor drop below vbp rather than from a separate 5 uA branch.
- The reference current is 4.8 uA rather than 10 uA, with the bias diode and cascode scaled to
  12 units, so vbp and the DAC's 0.40 uA units are unchanged and 5.2 uA of supply is freed.
- The ring's PMOS switches are pfet_01v8_lvt 2/0.35 um. A plain pfet_01v8 switch of any width tried
  left the ring switch-limited at ss_cold, and a wider LVT switch leaked about 2 uA at ff_hot.
- The ring's MIM is the 1 x 1 um minimum, because the drawn wiring adds 9.5 to 10.8 fF to each ring
  node, and each node carries about 27 fF in all rather than 22 fF. The deviation is still above
  16 MHz at every corner on the extracted core.
- The trim DAC has 12 base units rather than 6, because the drawn core needs about 11 codes more
  current at ff_hot than the schematic. The supply bench's code-31 condition caps the base near
  13 units.
- Every frequency run lasts up to 0.8 us rather than 0.4 us, to hold 30 periods after settling.
