Wide ring switches
==================

Candidate B, the seventh attempt on the nonlinearity row, keeps the built current-starved stage and
makes both switches of every stage four times wider (MPWk pfet_01v8_lvt 8/0.35 um and MNWk
nfet_01v8_lvt 8/0.15 um, nf 4 with 2 um fingers). A variant has twice the built width (4/0.35 and
4/0.15 um, nf 2). Each edge of the built stage is timed by the input level at which the other path
hands the node over (see Ring stage sizing). A DC model of one stage's two paths at 11, 16 and
21 uA suggested that wider switches, handing over at a smaller overdrive, would turn the ss_cold
curvature to the sign of tt and ff_hot. That model was read below the stage's own operating
currents (the design review, section Review of candidate B), and the ring bench shows that the sign
change is not cured.

Every figure below is from the ring bench outside signoff (ring, buffer and seven flop clock loads,
M = 1.4, 14 fF of wire a node) on a scratch copy of the ring netlist, in scratch folders
``cand_b/...``. The built column is ``built/ring_*`` with ``base_ring_tt``. The nonlinearity adds
the recorded difference between the built ring bench and the extracted channel's tuning bench at
each corner, so it is the channel figure for the built stage and an estimate for the candidates.
The ring bench figure is in parentheses (the design failures, section Last ring-stage round).

========================================  =====================  =====================  =====================  =====================
figure                                    built stage            candidate B (4x)       variant (2x)           gate
========================================  =====================  =====================  =====================  =====================
nonlinearity, tt                          0.223 % (0.216 %)      0.098 % (0.091 %)      0.078 % (0.071 %)      at most 0.2 %
nonlinearity, ss_cold                     0.853 % (0.761 %)      0.543 % (0.451 %)      0.594 % (0.502 %)      at most 0.2 %
nonlinearity, ff_hot                      0.395 % (0.245 %)      0.226 % (0.076 %)      0.333 % (0.183 %)      at most 0.2 %
nonlinearity, ss_passives_low             1.162 % (1.024 %)      0.699 % (0.561 %)      not run                at most 0.2 %
nonlinearity, ss_cold_high_supply         0.313 % (0.259 %)      0.142 % (0.088 %)      not run                at most 0.2 %
deviation, ss_cold                        16.95 MHz              8.92 MHz               13.61 MHz              at least 18.0 MHz
deviation, tt / ff_hot                    19.85 / 19.11 MHz      9.14 / 8.29 MHz        14.53 / 13.34 MHz      16 MHz, specification
charge at 16 uA, tt/ss_cold/ff_hot (fC)   292.9 / 262.3 / 364.9  664.3 / 509.7 / 886.3  416.3 / 338.7 / 539.4
supply, code 31, 0.5 V, tt                144.68 uA              239.1 uA               not run                at most 147 uA
========================================  =====================  =====================  =====================  =====================

The signed three-point sagitta over each corner's own sweep (centre frequency above the chord
through the ends, in percent of the span) keeps its sign at every corner, and candidate B roughly
halves it (``ring_*``, ``ring2x_*``):

===================  ========  ========  ========  ======================
corner               built     4x        2x        4x sweep
===================  ========  ========  ========  ======================
tt                   +0.322 %  +0.152 %  +0.102 %  47.7 to 58.9 uA
ss_cold              +1.292 %  +0.758 %  +0.863 %  35.8 to 46.0 uA
ff_hot               -0.378 %  -0.118 %  -0.299 %  64.8 to 77.2 uA
ss_passives_low      +1.734 %  +0.956 %  not run   32.9 to 46.6 uA
ss_cold_high_supply  +0.422 %  +0.162 %  not run   46.9 to 57.1 uA
===================  ========  ========  ========  ======================

- **The wide switch acts as a larger node.** The charge per cycle at 16 uA is 1.94, 2.27 and 2.43
  times the built stage's at ss_cold, tt and ff_hot, against 1.6 to 1.75 times from gate area.
  Divided by that growth, the built sagitta predicts +0.67, +0.14 and -0.16 % for candidate B,
  against +0.76, +0.15 and -0.12 % read. The handover's dependence on ictl stays in place.
- **The DC model's currents miss the sweep.** At 11, 16 and 21 uA the rings read +1.259, -0.226
  and -0.814 % (built) and +0.262, -0.548 and -0.452 % (candidate B) at ss_cold, tt and ff_hot.
  Those currents lie below every sweep of candidate B.
- **The deviation cannot be recovered.** For 18.0 MHz the charge per cycle at ss_cold would have to
  fall from 510 to about 250 fC. By scaling, which was not run, the node of about 48 fF without its
  14 fF of wire and its MIM would still hold about 31 fF and give about 13.7 MHz at ss_cold.
- **No leakage offset shows.** At ff_hot the charge line meets zero frequency at +0.83 uA for
  candidate B and +1.00 uA for the built stage, against +0.62 and +0.74 uA at tt.
- **The supply fails on the control current.** The ring's own current per ictl is within 1 % of
  the built stage's (``supply_tt``, ``supply_built_tt``). With ictl at code 31 scaled by the ratio
  of the 80 MHz currents at tt (2.18) and the trim DAC rescaled with it, the arithmetic gives
  239.1 uA, or 229.7 uA with the 9.41 uA freed in the bias and op-amp.
- **The sweep is not centred on 80 MHz.** The tt, ss_cold and ff_hot sweeps centre on 84.8, 78.2
  and 88.6 MHz. A bench copy centred at ff_hot gave 0.106 %, 8.24 MHz and a sagitta of -0.144 %
  (``ring80_ff_hot``), which changes no verdict.

Candidate B was not built. It fails the nonlinearity gate at ss_cold, ff_hot and ss_passives_low,
the deviation gate (8.92 against 18.0 MHz) and the specification's 16 MHz at tt and ff_hot, and the
supply gate. The 2x variant misses ss_cold, ff_hot and the deviation as well. Neither reached the
channel on its extracted cells. Not run were .noise with the 1/f row and the error budget (the design review
estimates the 1/f row 2 to 5 dB lower, 47.4 dB or less at tt), mode probes beyond four at tt
(forward from the bench's start and a 100 ns supply ramp at 11.0 and 50.3 uA), the second-mode
start, kick and MNC and MPD offsets, the 2x variant at the crossings and on supply, and a split of
the added charge between gate, overlap and junction. No mismatch run of the wide switches is
recorded.
