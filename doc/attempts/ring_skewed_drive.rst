Skewed PMOS drive
=================

In the skewed stage the PMOS switch of stage k takes its gate from node k-3 instead of node k-1.
That node has the same polarity and leads by two stage delays, so the PMOS path is already on when
the NMOS switch releases the node and already off when it engages. Both edges are then timed by the
NMOS path, and its handover level cancels between them (see Ring stage sizing for the built stage).
The NMOS starvers carry rho times the PMOS starver current, set by a second NMOS starver in
parallel, so that the NMOS path holds the node low while the PMOS path is on.

Fifth attempt, gate from node k-3
---------------------------------

These are ring bench runs on an edited copy of the schematic ring, outside signoff, with the wire
a node given in each row, where the product schematic carries 14 fF. Each cell gives the
nonlinearity and the deviation (the design failures, section Skewed PMOS drive).

================  ====  =================  =================  =================  ====================
variant           M     tt                 ss_cold            ff_hot             runs
================  ====  =================  =================  =================  ====================
product stage     1.4   0.166 %, 20.6 MHz  0.768 %, 18.5 MHz  0.292 %, 20.4 MHz  ``w4h_*``
rho 1.25, 30 fF   1.4   0.114 %, 17.6 MHz  0.090 %, 15.2 MHz  0.126 %, 19.6 MHz  ``skewn125c30_*``
rho 1.25, 23 fF   1.4   0.172 %, 21.2 MHz  0.078 %, 18.2 MHz  0.124 %, 23.6 MHz  ``skewn125c23_*``
rho 1.25, 12 fF   0.93  0.222 %, 20.7 MHz  0.071 %, 17.5 MHz  0.095 %, 22.5 MHz  ``skewn125c12_*``
rho 1.375, 17 fF  1.15  0.269 %, 21.8 MHz  0.117 %, 18.4 MHz  0.214 %, 24.7 MHz  ``skewn1375c17_*``
rho 1.375, 12 fF  1.0   0.301 %, 23.1 MHz  0.132 %, 19.3 MHz  0.166 %, 26.1 MHz  ``skewn1375_*``
rho 1.5, 12 fF    1.0   0.343 %, 23.9 MHz  0.182 %, 19.8 MHz  0.238 %, 27.2 MHz  ``skewn15_*``
rho 1.5, 30 fF    1.4   0.221 %, 18.8 MHz  0.171 %, 15.8 MHz  0.231 %, 21.4 MHz  ``skewn15c30_*``
rho 2, 30 fF      1.4   0.416 %, 20.6 MHz  0.324 %, 16.7 MHz  0.356 %, 24.2 MHz  ``skewn2c30_*``
================  ====  =================  =================  =================  ====================

- **One sign at every corner, and a second mode.** The charge per cycle rises with ictl by 1.7 to
  4.3 % at each corner. With one loop of five inversions through the NMOS switches and one through
  the PMOS switches, the ring can also run with each node 72 degrees ahead of the one before. From a
  genuine second-mode state (``p3_*`` probes) rho 1.25 did not return to the forward mode at tt and
  ff_hot, and rho 1.5 was the lowest that went forward with every NMOS switch width.
- **The level returns with rho.** It enters the charge per cycle with a weight of 1 - 1/rho, 0.20,
  0.33 and 0.50 at rho 1.25, 1.5 and 2 (the design review, section Review of the skewed PMOS
  drive). The sizings free of the second mode give 0.240 to 0.343 % at tt on the ring alone, which
  leaves no room for the V-to-I mirror and the drawn node.
- **Supply.** The PMOS starver current flows through the NMOS path for about two stage delays of
  each period. The ring drew 39.8 uA at 21.5 uA in the product stage and 60.7 uA at 20 uA with
  rho 1.25 and 23 fF, which puts the supply row near 175 uA at code 31 by estimate.

Sixth attempt, gate from an inverter on node k-2 (candidate A)
--------------------------------------------------------------

The skewed switch is driven by a static inverter on node k-2 (pfet_01v8 0.84/0.15 um, nfet_01v8
0.42/0.15 um) at rho 1.25. In the forward mode its output follows node k-3 one stage delay later. In
the second mode it is low around the falling edge of node k, so the PMOS loop holds no inversion
and that mode cannot run. The k-3 ring kept a genuine second-mode state (``pr_base_*``). Of four
means screened from it, a series k-1 switch and the inverter went forward, and the series switch
timed the rise again (0.835 % at ss_cold, ``rb_nor2_c18_m123_*``). The decks carry 18 fF a node,
4 fF of it for the longer skewed tracks, at M = 1.27. All are ring bench runs on edited copies of
the schematic ring, outside signoff, in scratch folders ``cand_a/...`` (the design failures,
section Last ring-stage round).

==================================  =================  =================  =================
figure                              built stage        candidate A        gate
==================================  =================  =================  =================
nonlinearity, tt                    0.223 % (0.216 %)  0.183 % (0.176 %)  at most 0.2 %
nonlinearity, ss_cold               0.853 % (0.761 %)  0.297 % (0.205 %)  at most 0.2 %
nonlinearity, ff_hot                0.395 % (0.245 %)  0.359 % (0.209 %)  at most 0.2 %
nonlinearity, ss_passives_low       1.162 % (1.024 %)  0.395 % (0.257 %)  at most 0.2 %
nonlinearity, ss_cold_high_supply   0.313 % (0.259 %)  0.191 % (0.137 %)  at most 0.2 %
deviation, ss_cold                  16.95 MHz          18.09 MHz          at least 18.0 MHz
supply, code 31, 0.5 V, tt          144.68 uA          149.0 uA           at most 147 uA
mode                                not run            fails              forward mode alone
==================================  =================  =================  =================

The ring bench figure is in parentheses (``rb_inv042_c18_m127_*``). The nonlinearity adds the
recorded difference between the built ring bench and the channel's tuning bench at each corner
(+0.007, +0.092, +0.150, +0.138 and +0.054 %). For the built stage the sum is its channel figure,
and for candidate A it is an estimate. Its supply adds the ring's draw at the code-31 current
(70.30 uA at 28.73 uA, ``sp_inv042_tt_code31``) less the built ring's (60.29 uA,
``sp_built_tt_code31``), with the DAC rescaled to the lower charge per cycle.

- **The ring rests after a supply ramp at tt and ss_cold.** With the nodes low, the inverter
  outputs are high, so both paths of each stage are off. After 1 us the nodes sat at 0.02 to
  0.46 V at tt and 0.21 to 0.28 V at ss_cold with no oscillation (``md_inv042_tt_*_ramp*``,
  ``md_inv042_ss_cold_*_ramp*``), and at ff_hot leakage freed the ring. The loop that removes the
  second mode creates this rest state. The kick, the 3 sigma offsets of MNC and MPD and the
  lowest currents ended in the forward mode.
- **ss_cold stays above the gate.** Inverter and rho variants at M = 1.23 reached 0.137 % at best
  (``rb_invf_r1125_c18_m123_ss_cold``) against the 0.108 % left there, and drew 6.0 ictl at ff_hot.
  We read the loss as the pre-enable shrinking to one stage delay less the inverter's, which was
  not checked on the node waveforms.

Neither stage was built. The fifth holds a second mode unless rho reaches 1.5, where tt uses up the
room left for the mirror and the drawn node. The sixth fails the nonlinearity gate at ss_cold,
ff_hot and ss_passives_low, the supply gate without freed current, and the mode gate. Not run for
either were the channel on its extracted cells, .noise of the skewed ring (so the 1/f row and the
error budget), the drawn skewed tracks, the rescaled trim DAC and a startup bench that checks the
mode.
