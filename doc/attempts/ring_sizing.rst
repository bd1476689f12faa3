Ring stage sizing
=================

The ring is five current-starved stages. Each stage has a PMOS starver MPSk and an NMOS starver MNSk,
the switches MPWk and MNWk at the ring node, and a MIM on the node. The NMOS diode MND takes ictl,
and its copy MNC feeds the PMOS diode MPD. Four sizings of this stage were made against the
nonlinearity row, and the fourth is the stage now built. None holds ss_cold and ff_hot together,
because the curvature of the tuning has opposite signs at the two corners and each resizing traded
one corner against the other.

===========================================  =======  =======  =======  ====================================
stage and bench                              tt       ss_cold  ff_hot   runs
===========================================  =======  =======  =======  ====================================
first cut, channel, schematic                0.905 %  0.876 %  0.118 %  first whole sign-off run
rebuilt, first switches, ring bench          0.442 %  0.819 %  0.345 %  ``ring071_*``
rebuilt, LVT switch, ring bench              0.133 %  0.961 %  0.401 %  ``try_v3_*``, ``ring_final_*``
rebuilt, LVT switch, channel, schematic      0.117 %  0.963 %  0.436 %  ``tuning_*``
1.41 um2 NMOS unit, ring bench               0.064 %  0.858 %  0.457 %  ``stage_nw2_*``
2.82 um2 unit and half copy, ring bench      0.166 %  0.768 %  0.292 %  ``w4h_*``
2.82 um2 unit and half copy, extracted core  0.223 %  0.853 %  0.395 %  ``tuning_*``
built stage, 14 fF a node, ring bench        0.216 %  0.761 %  0.245 %  ``built/ring_*``, ``base_ring_tt``
===========================================  =======  =======  =======  ====================================

Ring bench figures come from the ring, buffer and seven flop loads fed from a bench current, on the
schematic ring or on a trial or edited copy of it. Channel figures come from the tuning bench.
The first cut's ss_cold and ff_hot figures are those of its sign-off run as the README then recorded
them, and its tt figure is the one in the design review, section Second review.

- **First cut.** The bias devices and starvers were repeats of one 0.42/0.42 um unit, with a plain
  nfet_01v8 diode, and the charge per cycle moved by ±2.6 % to ±6.4 % over the current range (the
  design review). At ff_hot charge sharing made it fall as ictl rose, and at ss_cold the finite
  switch speed made it rise (the design failures, section Ring oscillator).
- **Rebuilt ring with LVT switches and the 0.71 um2 unit.** With MPWk pfet_01v8 4/0.15 um the ring
  was switch-limited at ss_cold. Doubled switches and a wider PMOS unit did not cure it
  (``try_sw2x_ss_cold`` 0.670 %, ``try_pw2_*`` 0.749 %). An LVT PMOS switch of 4/0.35 um gave
  0.741 % at ss_cold but leaked about 2 uA at ff_hot (``try_v1_*``), so 2/0.35 um was kept. LVT PMOS starvers moved the
  miss to tt (0.371, 0.878 and 0.068 %, ``try_v3plvt_*``). The 1.44 um2 unit bent ff_hot and ss_cold
  more (0.512 and 1.039 %, ``try_v3u144_*``). See the design failures, section Rebuilt ring.
- **1.41 um2 NMOS unit.** MND, MNC and MNSk at 3.36/0.42 um (nf 8) halve the current density, so
  the ss_cold curvature falls, while the switched channel charge grows by 1.41 and bends ff_hot the
  other way. It ran in a trial schematic on the earlier node, and its rerun on the product node was
  not made. In the design review, section Review of the ring stage trial, the three-point sagittas
  are +1.587 % at ss_cold and -0.846 % at ff_hot for the product ring and +1.424 and -0.924 % for
  the trial, so the difference between the corners falls only from 2.433 to 2.348 %, where about
  1.13 % is needed to hold 0.3 % at both.
- **2.82 um2 unit with the half copy.** MND and MNSk are 6.72/0.42 um (nf 16), and MNC is half the
  diode into a PMOS diode of half a starver. It was taken for the control current's 1/f and the
  DAC base, not for linearity. Against the unedited ring of the time (0.323, 0.920 and 0.163 %,
  ``base_*``) it improved tt and ss_cold and worsened ff_hot (the design failures, section
  Control-current 1/f). On the extracted core the deviation is 20.62, 17.09 and 19.38 MHz.

Headroom limit
--------------

Each edge of the stage is timed by the input level at which the other switch path hands the node
over. At ss_cold the two paths leave a gap in which neither carries ictl, so both edges wait for a
switch to turn on. At ff_hot the paths overlap, so both edges wait for a switch to turn off. The
level moves with ictl in opposite directions at the two corners, and the sizings above left that
dependence in place.
Over each corner's own sweep the built ring's sagitta is +1.292 % at ss_cold, +0.322 % at tt and
-0.378 % at ff_hot (the design failures, section Last ring-stage round).

The ring-rail sweep puts the ring alone on a rail of its own at each corner's process and
temperature (schematic ring, bench current, three-point sagitta over the corner's current range,
typical passives). These are review runs on the schematic ring, recorded in the Talvik design
review, section Fourth review, and not a project run. The project has not rerun the sweep.

==========  ============  ============  ============
ring rail   1.62 V        1.80 V        1.98 V
==========  ============  ============  ============
ss, -40 C   +1.56 %       +1.04 %       +0.60 %
tt, 27 C    +0.97 %       not recorded  not recorded
ff, 105 C   -0.05 %       -0.39 %       -0.48 %
==========  ============  ============  ============

The ss_cold curvature falls as the rail rises and would reach zero only near 2.1 to 2.3 V at ss and
-40 C. The specification's supply of 1.62 to 1.98 V does not reach it, and a higher rail turns ff
further negative. The row is therefore out of reach for a stage of this class at 1.62 V. Not run
for this analysis: the ss_cold probe that would separate the handover reading from the PMOS
starver's falling share (the design review, section Review of the ring stage trial). The other
stages tried are recorded in Skewed PMOS drive and Wide ring switches.

Best figures now, from the CI run at 9afde01 (extracted input block and core, sndr from the model):

============================  ========  ========  ========  =============
row                           tt        ss_cold   ff_hot    limit
============================  ========  ========  ========  =============
nonlinearity (% of span)      0.215     0.850     0.386     at most 0.3
sndr (dB)                     49.92     42.09     47.59     at least 48
============================  ========  ========  ========  =============
