Design failures
===============

Each failure met while the channel was built, with its cause and the fix. Runs named here are
scratch runs at the typical corner unless a corner is given.

Ring oscillator
---------------

- **Diode and starvers of different length did not track.** A 10 um long NMOS diode against 2 um
  starvers gave a mirror ratio that moved from 0.71 to 0.90 over 5 to 30 uA, and a diode built from
  5 x 5 series-parallel units still varied by 2%. The diode, its copy and the starvers are now all
  repeats of one 0.42/0.42 um unit, so the ratio holds over the current range.
- **Large starvers dumped charge onto the ring nodes.** With 100 um2 starvers the ring ran at
  522 MHz instead of 80 MHz, because their channel charge drives the node when the switch closes. The
  starvers are now small units. The spread of the charge per cycle at ff_hot went from 7.1% with
  1 um units to 2.9% with 0.42 um units.
- **The remaining curvature changes sign with the corner.** At ff_hot charge sharing dominates and
  the charge per cycle falls as ictl rises, while at ss_cold the finite switch speed dominates and it
  rises. One sizing cannot null both, so the nonlinearity row is not met by this first cut (see the
  pending list). Not tried yet: cancelling the two terms at tt, and moving the shared charge off the
  ring nodes.
- **The small bias units break the 1/f allocation.** Because the diode, its copy and the PMOS diode
  must be the same small unit as the starvers, they have 0.7, 0.18 and 0.35 um2 of gate instead of
  about 300 um2. The control-current noise therefore misses its 60 dB allocation by a wide margin.
  This needs a change of ring topology or noise plan, which goes back to design review.
- **A switch at the rail with the starver at the output stopped oscillation** in one run. It was not
  pursued.
- **The drawn ring nodes carried about 12 fF of wiring against the 1 fF estimate.** With the
  1.8 x 1.8 um MIM the extracted core reached only 75.9 MHz at code 31 (core bench, tt, 8.40 uA
  bench current), where the schematic reached 120.2 MHz and trimmed to code 11. Each node's m3
  track, its m2 risers and the MIM's m4 riser add about 11 to 14 fF once the coupling between
  ring nodes is weighted by their phase. The MIM is now the 1 x 1 um minimum, the ring tracks
  are packed at the bottom of the channel, and neighbouring tracks carry nodes two stages apart.
  That left 10 to 12 fF of wiring and about 27 fF per node in all. The core then trims to codes
  21 (tt), 29 (ss_cold) and 29 (ff_hot), and code 31 is only 3.5 % above 80 MHz at the two
  extremes. More DAC base current or less wiring is still needed for headroom under mismatch.
  The ring schematic's wire loads are now 12 fF, the extracted figure, so that the ring-alone
  bench sees the drawn node.
- **Moving the MIMs into the channel saved little and broke DRC.** With each MIM on the vssa
  track, the m4 riser shrank to a few um, but the wiring fell by only about 0.5 fF per node and
  the MIM then sat closer to the iin track than capm.11 allows (1.34 um in Magic, 1.2 um in the
  KLayout deck). Raising the ring tracks 0.6 um away from iin gained nothing either, because the
  PMOS risers grew by as much. The MIMs stay below the NMOS row.
- **Less MIM than planned.** Device and charge-sharing capacitance is larger than the 5 fF the plan
  assumed, so about 11.6 fF of MIM per node already gives a charge per cycle near 200 fC (80 MHz at
  16 uA) against the planned 17 fF.

Rebuilt ring
------------

The rebuilt ring uses nfet_01v8_lvt units for the diode MND, its full-current copy MNC and the
starvers MNSk, and pfet_01v8 units of 3.36/0.42 um (nf 4) for the PMOS diode MPD and the starvers
MPSk. The figures below come from the ring bench (ring, buffer and seven flop loads from a bench
current), schematic, one corner at a time. The charge per cycle is period x ictl at 11, 16 and 21 uA,
and the nonlinearity is the 9-point measure over the current range that 0.1 to 0.5 V gives at that
corner (M = 1.4). Every run folder is under ``build/signoff/``.

- **The first switches left the ring switch-limited at ss_cold.** With MPWk pfet_01v8 4/0.15 um and
  MNWk nfet_01v8_lvt 2/0.15 um the charge per cycle rose with ictl at ss_cold, so the period was not
  set by the starvers alone. The PMOS switch only carried the stage current late in its gate's fall,
  because its source sits a starver's Vsd below 1.62 V and its threshold is high at -40 C. At 11 uA
  a node crossed 0.81 V only when the node before it had fallen to 0.02 V, so the next stage waited
  for the slow tail of each falling edge.

  ========  ==========================  ======  ============  ==================
  corner    charge at 11/16/21 uA (fC)  spread  nonlinearity  run
  ========  ==========================  ======  ============  ==================
  ff_hot    251.5 / 245.6 / 241.2       2.10 %  0.345 %       ring071_ff_hot
  tt        202.8 / 201.9 / 202.7       0.22 %  0.442 %       ring071_tt
  ss_cold   211.5 / 219.7 / 226.9       3.52 %  0.819 %       ring071_ss_cold
  ========  ==========================  ======  ============  ==================

- **Wider switches and a wider PMOS unit did not fix it.** Doubling both switches (MPWk 8/0.15 nf 4,
  MNWk 4/0.15) gave 2.99 % spread and 0.670 % at ss_cold (``try_sw2x_ss_cold``) while the charge per
  cycle grew to 301 fC. MPWk 6/0.15 gave 3.40 % (``try_sp6_ss_cold``). A PMOS unit of 6.72/0.42 um
  (nf 8) gave 3.17 % and 0.749 % at ss_cold but 0.463 % at ff_hot (``try_pw2_*``). LVT PMOS starvers
  gave 3.58 % (``try_splvt_ss_cold``). Switches five times wider still spread the charge by 2.4 %
  (``try_huge_ss_cold``).
- **An LVT PMOS switch keeps the ring current-limited at ss_cold.** With MPWk pfet_01v8_lvt
  4/0.35 um (nf 2) and the MIM cut to 1 x 1 um, the charge per cycle at ss_cold was 186 to 191 fC,
  about 5 C vdda, and its spread fell to 1.2 % (``try_v1_*``). The same change raised the charge per
  cycle at ff_hot to 328 fC, because the LVT switch leaks about 2 uA at 105 C (the tuning line meets
  zero frequency at +2.1 uA) and its gate is a larger share of the node. The trim codes were then 12,
  21 and 31 at ss_cold, tt and ff_hot with six base units (3.20 % at ff_hot, ``trim_ff_hot``). With
  13 base units they were 5, 14 and 26 (``trim13_*``), but the ss_cold mismatch run put three of ten
  seeds at code 0 and missed by 2.97 % (``trim_mc_ss_cold``).
- **A plain NMOS switch trades ff_hot against ss_cold.** With MNWk nfet_01v8 2/0.15 um beside the
  wider LVT PMOS switch, ff_hot improved from 0.366 to 0.257 % but ss_cold worsened from 0.741 to
  0.944 % (``try_v2_*``), so MNWk stays LVT.
- **A narrower LVT switch keeps the corners together.** MPWk is now pfet_01v8_lvt 2/0.35 um (nf 1)
  with the 1.8 x 1.8 um MIM kept. The charge per cycle at 16 uA is 203, 223 and 274 fC at ss_cold,
  tt and ff_hot against 188, 244 and 328 fC with the wider switch, and the spread at ss_cold is
  2.25 % (``try_v3_*``, repeated on the committed schematic as ``ring_final_*``).

  ========  ==========================  ======  ============
  corner    charge at 11/16/21 uA (fC)  spread  nonlinearity
  ========  ==========================  ======  ============
  ff_hot    283.1 / 274.3 / 267.6       2.83 %  0.401 %
  tt        228.6 / 223.4 / 220.6       1.79 %  0.133 %
  ss_cold   198.7 / 202.7 / 207.8       2.25 %  0.961 %
  ========  ==========================  ======  ============

- **The 0.71 um2 unit was kept.** Both units were measured with each LVT switch. The 1.44 um2 unit
  (2.4/0.6 um nf 4, PMOS 4.8/0.6 um nf 4) spread the charge more at ff_hot and bent the tuning more
  at ff_hot and ss_cold, as its larger switched channel charge predicts. It was better only at tt,
  where both units meet the row. Without the LVT switch the 1.44 um2 unit gave 0.455 %, 0.368 % and
  0.888 % at ff_hot, tt and ss_cold (``try_u144_*``).

  =======  ======================  ===============================  ===============================
  corner   switch MPWk (LVT)       0.71 um2                         1.44 um2
  =======  ======================  ===============================  ===============================
  ff_hot   2/0.35, nf 1 (final)    283.1 / 274.3 / 267.6, 0.401 %   286.0 / 275.0 / 266.6, 0.512 %
  tt       2/0.35, nf 1 (final)    228.6 / 223.4 / 220.6, 0.133 %   223.8 / 217.1 / 213.3, 0.092 %
  ss_cold  2/0.35, nf 1 (final)    198.7 / 202.7 / 207.8, 0.961 %   183.0 / 186.7 / 191.6, 1.039 %
  ff_hot   4/0.35, nf 2            336.8 / 327.9 / 320.7, 0.366 %   341.2 / 329.8 / 320.7, 0.449 %
  tt       4/0.35, nf 2            250.0 / 243.9 / 239.9, 0.126 %   245.6 / 238.0 / 232.9, 0.224 %
  ss_cold  4/0.35, nf 2            186.1 / 187.6 / 190.5, 0.741 %   171.0 / 172.1 / 174.8, 0.755 %
  =======  ======================  ===============================  ===============================

  Charges are in fC at 11, 16 and 21 uA. The runs are ``try_v3_*`` and ``try_v3u144_*`` for the
  final switch, and ``try_v1_*`` and ``try_v1u144_*`` for the wider one.

  The 0.71 um2 unit leaves the diode's 1/f term near 48.4 dB at tt by the plan's weights, short of
  the 52 dB that the error budget needs at ss_cold.
- **The channel's tuning still misses the nonlinearity row at ss_cold and ff_hot.** The tuning bench
  on the final ring and the 8-unit DAC gave 0.117 % at tt, 0.963 % at ss_cold and 0.436 % at
  ff_hot (``tuning_*``), close to the ring bench's 0.133, 0.961 and 0.401 %. The deviation is 26.2,
  22.5 and 24.9 MHz, so that row is met at every corner.
- **The curvature still changes sign with the corner.** At ff_hot the charge per cycle falls as ictl
  rises (starver channel charge and switch leakage), and at ss_cold it rises. Switches five times
  wider still left 2.4 % of spread at ss_cold, so the switch delay is not the only cause there. No
  sizing of these devices tried here nulls both corners. LVT PMOS starvers and diode
  (pfet_01v8_lvt 3.36/0.42 um, nf 4) with the final switch gave 0.068 % at ff_hot but 0.371 % at tt
  and 0.878 % at ss_cold (``try_v3plvt_*``), so they move the miss to tt and were not kept. The nonlinearity row is not met at ff_hot
  and ss_cold by the ring alone. A stage whose NMOS starver stays saturated while its switch is
  open is the next step, and it is a change of topology.

Ring stage at ss_cold
---------------------

These runs look for the cause of the rising charge per cycle at ss_cold. Runs under
``build/work/expA/`` use benches/ring_charge.py outside signoff on an edited copy of the ring netlist
(ideal sources where named), and they reproduce ``ring_final_ss_cold`` exactly on the unedited copy
(``base_ss_cold``, 0.961 %). The DC and .noise decks are in ``build/work/dc/``.

- **The copy MNC's drain voltage is not the cause.** At ss_cold the copy delivers 0.923, 0.914 and
  0.906 of ictl at 11, 16 and 21 uA with its drain at vpb (0.419, 0.380 and 0.347 V), while the diode
  sits at 0.712, 0.744 and 0.772 V (``copy_ss_cold.sp``). With its drain forced to the diode's drain
  it delivers exactly ictl. A ring with that ideal copy gave 190.2 / 193.7 / 198.2 fC and 0.924 %
  (``ideal_ss_cold``). Holding MPD's drain at the PMOS starvers' mean level as well (Vsd 0.43 V) gave
  0.969 % (``B_ss_cold``), and holding MND, MNC and MPD at the starvers' levels gave 0.967 %
  (``C_ss_cold``). The bias chain is therefore worth at most 0.04 % of the 0.96 %. Note also that
  vpb lies below the diode's drain at ss_cold, so a cascode on MNC could only lower its drain.
- **The stage itself bends the tuning.** Between 11 and 21 uA the rising edge of a node (from the
  input's crossing of vdda/2 to the output's) grew from 21.35 to 22.87 fC in units of ictl x time,
  and the falling edge from 18.06 to 18.49 fC (probe of stage 1, ``base_ss_cold/probe2_*``). During
  the rise the PMOS starver carried 0.881 and 0.847 of ictl and the NMOS starver 0.934 and 0.926 on
  its edge. We read this as the NMOS switch's trip level. Because the NMOS path is the stronger
  one, a node starts to rise only once the previous node has fallen to the level at which the NMOS
  switch carries less than the PMOS starver (its threshold, its overdrive and the starver's drain
  voltage), and that level rises with ictl. A PMOS starver widened to 3.64 um, which evens the two
  currents, gave 0.976 % (``pbal_ss_cold``), and the wider NMOS unit below gave 0.858 %, which fits
  this reading.
- **Other stage changes did not help.** Each run is at ss_cold and ff_hot.

  ==========================================================  ========  ========  ==============
  change (all else as the final ring)                         ss_cold   ff_hot    run
  ==========================================================  ========  ========  ==============
  switches at the rails, starvers at the ring node            1.192 %   0.706 %   ``swap_*``
  MPWk body on psk, no well capacitance                       0.943 %   0.371 %   ``body_*``
  MPWk body on psk, 2 fF of n-well on psk                     1.014 %   0.435 %   ``bodyc_*``
  MPWk and MNWk in two fingers, source in the middle          0.961 %   0.371 %   ``ssrc_*``
  ==========================================================  ========  ========  ==============

  With the switches at the rails the node between switch and starver is charged from the ring node
  to about the starver's overdrive each cycle, so the charge per cycle rose by 7.2 % at ss_cold and
  3.1 % at ff_hot. The body tie only helps while the separate n-well's capacitance is left out.
- **A starver that stays saturated is too costly.** Such a starver carries its full current all the
  time, either into the ring node or into the dump node, so five PMOS starvers draw 5 ictl from
  vdda against about ictl for the starved ring, whose five nodes take 5 C vdda per cycle. At tt the
  80 MHz current is 17.9 uA, so the stage would add about 72 uA against the 6 uA left in the supply
  row. It was not built.
- **An NMOS unit of twice the width helps ss_cold and tt but not ff_hot.** MND, MNC and MNSk are
  nfet_01v8_lvt 3.36/0.42 um (nf 8, 1.41 um2) in a trial schematic, and every other device is as
  in the final ring. The charge per cycle and the nonlinearity on the ring bench are:

  ========  ==========================  ======  ============  ===================
  corner    charge at 11/16/21 uA (fC)  spread  nonlinearity  run
  ========  ==========================  ======  ============  ===================
  ff_hot    279.2 / 271.4 / 265.0       2.61 %  0.457 %       stage_nw2_ff_hot
  tt        225.6 / 220.4 / 217.4       1.84 %  0.064 %       stage_nw2_tt
  ss_cold   196.6 / 200.1 / 204.6       1.99 %  0.858 %       stage_nw2_ss_cold
  ========  ==========================  ======  ============  ===================

  Against 0.401, 0.133 and 0.961 % for the 0.71 um2 unit, ss_cold and tt improve and ff_hot moves
  further from the 0.3 % row. With the two-finger switches of the table above as well, ss_cold
  gave 0.860 % and ff_hot 0.426 % (``nw2ssrc_*``). The analog supply at tt (vin 0.5 V, code 31)
  is 144.5 uA against 143.0 uA for the final ring (``stage_nw2_supply_tt``, ``supply_tt``), 1.6 uA
  more.

  The unit's drain-current noise in 31 Hz to 10 kHz at 16 uA and tt gives 52.9 dB against the
  11 % rms signal, where the 0.71 um2 unit gives 49.8 dB and the 1.44 um2 unit (2.4/0.6 um, nf 4)
  52.0 dB (``noise_u141.sp``, ``noise_u071.sp``, ``noise_u144.sp``). With the plan's weights (copy
  one half, each starver one tenth, the rest at 65 dB) the sum is about 51.5 dB at tt, against
  53 dB needed there. The ss_cold figure was not run.

  Doubling W at the same L halves the current density. Every NMOS device that carries ictl is the
  same unit, so the mirror ratio of one between the diode and the starvers is kept, and the diode's
  gate falls from 0.687 to 0.625 V at 16 uA and tt, which leaves the ictl node more headroom. The
  starver's saturation voltage scales with the overdrive, about 1/sqrt(2) of the old one in strong
  inversion, so the NMOS trip level above rises less between 11 and 21 uA and the ss_cold
  curvature falls. The switched channel charge, about Cox W L Vov / 3, grows by 2/sqrt(2) = 1.41,
  and it is the term that bends ff_hot the other way, so ff_hot gets worse. The copy's error is the
  same as before (0.921 to 0.902 of ictl over 11 to 21 uA at ss_cold, ``copy141_ss_cold.sp``),
  because it comes from MNC's drain voltage, not from the unit. The nonlinearity row is therefore
  still missed at ss_cold and ff_hot, and the unit trades the two corners as every sizing before it
  did.

Control-current 1/f
-------------------

The model bench read 46.65, 40.31 and 46.11 dB of SNDR at tt, ss_cold and ff_hot with the 0.71 um2
NMOS unit, below the 48 dB row at every corner, and the 1/f noise of the ring's bias units set it.
The NMOS diode MND, its copy MNC and the PMOS diode MPD gave 2.64, 2.68 and 1.21 x 10^-4 V rms at
the input at tt, and every other device less than 10^-5 V (``make budget``). Each lever below was
first checked on a DC copy of the ring's bias (diode, copy, PMOS diode and one starver of each
polarity into a fixed drain, .noise at 16 uA), and then on the ring bench with the schematic ring,
both run outside signoff on an edited copy of the ring netlist. The ring bench gave 0.323, 0.920 and
0.163 % of nonlinearity at tt, ss_cold and ff_hot for the unedited ring (``base_*``).

- **Source degeneration takes the stage's headroom at ss_cold.** A res_high_po of 5 kohm in the
  source of the diodes, the copy and every starver lowered the mirror's 1/f by 5.4 dB, but the ring
  bench gave 5.19 % at ss_cold (11.72 MHz of deviation), 1.05 % at tt and 0.11 % at ff_hot
  (``r5_*``). With 2 kohm (2.6 dB less 1/f) ss_cold was still 1.61 % (``r2_ss_cold``). The
  resistor's drop lifts the NMOS starver's source by up to 0.15 V, which the stage cannot spare at
  -40 C and 1.62 V.
- **Longer bias devices do not track the starvers.** With MND, MNC and MPD twice as long as the
  starvers (same W/L), the PMOS side's ratio moved from 1.63 to 1.26 of ictl over 10 to 28 uA.
- **nfet_01v8 is noisier than the LVT device.** At the same size its relative 1/f was 2.2 times the
  LVT unit's.
- **Area pays slowly.** Twice the NMOS width lowered the mirror's 1/f by 2.7 dB, and four times by
  5.1 dB, the PMOS side unchanged. On the ring bench the four-fold unit (6.72/0.42 um, nf 16, for
  MND, MNC and every MNSk) gave 0.167, 0.774 and 0.295 % (``w4n_*``), better at tt and ss_cold and
  worse at ff_hot. On the drawn core it needed more current, so ff_hot trimmed to code 31 at
  3.03 % (core bench, ``core``), and the supply bench read 150.46 uA at code 31 and tt
  (``supply_tt``).
- **A half copy pays for a larger DAC base.** MNC is now half the diode (3.36/0.42 um, nf 8) and
  drives a PMOS diode of half a starver (1.68/0.42 um, nf 2), so the PMOS starvers still carry
  ictl and the copy draws half of it. The ring bench gave 0.166, 0.768 and 0.292 % (``w4h_*``).
  The saved current carries a DAC base of 20 units. On the extracted core the channel's tuning
  bench gave 0.223, 0.853 and 0.395 % and 20.62, 17.09 and 19.38 MHz at tt, ss_cold and ff_hot
  (codes 15, 14 and 25, ``tuning_*``), f0 with mismatch at ff_hot was 0.717 % at worst (codes 19
  to 28, ``mismatch_ff_hot``), the supply 144.68 uA (``supply_tt``), and the 1/f row of the error
  budget 49.8, 49.1 and 49.5 dB against 46.4, 46.1 and 45.8 dB before. The half copy and half
  PMOS diode now give most of the 1/f at the PMOS bias (2.03 and 1.79 x 10^-4 V), and the budget's
  totals are 48.8, 41.9 and 46.7 dB. The drawn core is 19,728 um2 against 15,418 um2.

Skewed PMOS drive
-----------------

The stage curvature changes sign between ss_cold and ff_hot because each edge of the present
stage is timed by a different device. At ss_cold the two paths leave a gap of input voltage in
which neither carries ictl, so both edges wait for a switch to turn on. At ff_hot the paths
overlap, so both edges wait for a switch to turn off. Each level moves with ictl, and the two
corners move it the opposite way. We tried a stage in which the PMOS switch of stage k takes its
gate from node k-3 instead of node k-1. That node has the same polarity and leads by two stage
delays, so the PMOS path is already on when the NMOS switch releases and already off when it
engages, and both edges of a stage are timed by the same NMOS path. Its level then cancels
between the two edges. The NMOS starvers carry rho times the PMOS starver current so that the
NMOS path holds the node low while the PMOS path is already on.

These are ring bench runs on an edited copy of the schematic ring, outside signoff, with the
mirror ratio M of the sweep set as given (the product has M = 1.4). rho is set by a second NMOS
starver instance in parallel, because a single nfet_01v8_lvt of 8.4/0.42 um (nf 20) finds no
model bin in ngspice. The decks carry 12 fF of wire per node, where the product schematic carries
14 fF.

==========================  ====  =====================  =====================  =====================
variant                     M     tt                     ss_cold                ff_hot
==========================  ====  =====================  =====================  =====================
product stage               1.4   0.166 %, 20.6 MHz      0.768 %, 18.5 MHz      0.292 %, 20.4 MHz
rho 1.25, 30 fF wire        1.4   0.114 %, 17.6 MHz      0.090 %, 15.2 MHz      0.126 %, 19.6 MHz
rho 1.25, 23 fF wire        1.4   0.172 %, 21.2 MHz      0.078 %, 18.2 MHz      0.124 %, 23.6 MHz
rho 1.25, 12 fF wire        0.93  0.222 %, 20.7 MHz      0.071 %, 17.5 MHz      0.095 %, 22.5 MHz
rho 1.375, 17 fF wire       1.15  0.269 %, 21.8 MHz      0.117 %, 18.4 MHz      0.214 %, 24.7 MHz
rho 1.375, 12 fF wire       1.0   0.301 %, 23.1 MHz      0.132 %, 19.3 MHz      0.166 %, 26.1 MHz
rho 1.5, 12 fF wire         1.0   0.343 %, 23.9 MHz      0.182 %, 19.8 MHz      0.238 %, 27.2 MHz
rho 1.5, 30 fF wire         1.4   0.221 %, 18.8 MHz      0.171 %, 15.8 MHz      0.231 %, 21.4 MHz
rho 2, 30 fF wire           1.4   0.416 %, 20.6 MHz      0.324 %, 16.7 MHz      0.356 %, 24.2 MHz
==========================  ====  =====================  =====================  =====================

Each cell gives the nonlinearity and the deviation. The runs are ``skewn125c30_*``,
``skewn125c23_*``, ``skewn125c12_*``, ``skewn1375c17_*``, ``skewn1375_*``, ``skewn15_*``,
``skewn15c30_*`` and ``skewn2c30_*``, and the product stage is ``w4h_*`` (the half-copy ring).

- **The curvature has one sign at every corner.** The charge per cycle now rises with ictl at
  tt, ss_cold and ff_hot alike (1.7 to 4.3 % over the range), and rho sets how much. A larger
  node capacitance lowers it as well, because the switched device charge is then a smaller share
  of the node.
- **The skewed ring has a second mode.** With two loops of five inversions, one through the
  NMOS switches (k-1 to k) and one through the PMOS switches (k+2 to k), the ring can also run
  with the phase of each node 72 degrees ahead of the node before it. We classified the mode from
  the phase of n2 after n1 in probes from five starts: the bench's initial condition, every node
  low, a 100 ns supply ramp, two other patterns, and a start taken from a waveform of the second
  mode. With rho 1 the ring ran in the second mode at tt below 11.5 uA and at ff_hot. With rho
  1.125 an all-low start at ff_hot settled in it, and the sweep jumped modes (22.1 %). With rho
  1.25 and 23 fF every ordinary start gave the forward mode at every corner at 20 uA, but the seeded start stayed in
  the second mode at tt and ff_hot (56.7 and 73.5 MHz at 11 and 15 uA at tt, against about 90 MHz
  forward). With rho 1.375, 1.5 and 2 the seeded start fell back to the forward mode at 10 to
  18 uA at tt and ff_hot, and with rho 1.5 at ss_cold too. With the product's switch these
  sizings give 0.301 % (rho 1.375) and 0.343 % (rho 1.5) at tt.
- **Pre-enabling the PMOS path costs supply.** The PMOS starver's current flows through the NMOS
  path for about two stage delays of every period, about one ictl on average. The ring alone
  drew 39.8 uA at 21.5 uA and 80 MHz at tt in the product stage, and 60.7 uA at 20 uA with rho
  1.25 and 23 fF of wire. By our estimate that variant would put the supply row near 175 uA at code 31. With the
  12 fF node the skewed stage needs less charge per cycle (about 155 to 166 fC at tt against
  274 fC), so the ring drew 41.0 uA at 12.3 uA with rho 1.5 and 49.1 uA at 15.4 uA with rho 1.375
  and 17 fF. Those need M near 1.0 and a DAC rescaled to the lower centre current.
- **A real second-mode state needs rho 1.5 with the product's NMOS switch.** To start from a
  genuine second-mode state, the part of the NMOS starver above one unit was switched in at
  0.3 us by a series switch, after the ring had settled in the second mode at rho = 1 (``p3_*``
  probes, tt and ff_hot at 11 and 15 uA, ss_cold as well). At ss_cold every rho from 1.25 went to
  the forward mode. At tt and ff_hot rho 1.25 stayed in the second mode with NMOS switches of 4
  and 8 um and ran in yet another pattern (206 to 232 degrees, 112 to 175 MHz) with the 2 um
  switch. rho 1.375 left tt at 11 uA in the second mode and ff_hot at 11 uA in a disordered
  pattern with the 2 um switch, and went forward with 4 and 8 um switches. rho 1.5 went forward with every switch. The wider switches add node
  capacitance, so at M = 1.0 rho 1.375 with a 4 um switch gave 0.240 % at tt (20.0 MHz) and
  with an 8 um switch 0.157 % at 15.3 MHz of deviation (13.3 MHz at ss_cold), with the centre
  current up from 13.0 to 15.0 and 19.5 uA (``pl_r1375_s4_*``, ``pl_r1375_s8_*``). One tt run of the 4 um case stopped on a model
  parameter check (Pclm) in a starver and passed when repeated.
- **A standard PMOS switch beside the skewed one holds the forward mode but bends ff_hot.** A
  minimum pfet_01v8_lvt (0.42/0.35 um) gated from node k-1 and fed from the same starver took
  the rho 1.25 ring from the second mode to the forward mode at tt and ff_hot, and gave 0.103 %
  at tt but 0.218 % at ss_cold and 0.375 % at ff_hot (``as_r125_plain_*``), because it brings
  back a PMOS path that turns off during the falling edge. A longer (0.42/1.0 um) or plain
  pfet_01v8 switch gave 0.268 or 0.291 % at tt and 0.051 or 0.097 % at ff_hot, but after the
  step the ring ran at 110 to 170 MHz in a disordered pattern (``asL1_*``, ``asreg_*``).
- **Not built.** The level cancels between the two edges only at rho = 1, and it enters the
  charge per cycle with a weight of 1 - 1/rho (DR21), while the second mode needs rho above 1.25
  (DR22). The sizings free of the second mode give 0.240 to 0.343 % at tt on the ring alone at
  the product's node, which leaves no room for the V-to-I mirror's 0.05 to 0.1 % and the longer
  tracks of the drawn node (DR23). The 8 um switch gives 0.157 %, but at 19.5 uA of centre
  current, where the pre-enabled PMOS path puts the supply row out of reach as with 23 fF. The trim DAC would also need new
  units for the lower centre current (DR24). The trial is recorded as the fifth attempt on the
  nonlinearity row, and the stage stays as built. A means other than rho of holding the forward
  mode would let rho fall toward 1.25, which gave 0.222, 0.071 and 0.095 %.

Last ring-stage round
---------------------

The third review (DR26 to DR30) allowed one more round on the stage, with at most two candidates,
each judged on one table against a gate. The gate adds to each ring-bench nonlinearity the
difference between the built stage's ring bench and the extracted channel's tuning bench at the
same corner. The built stage's ring bench (product schematic, M = 1.4, 14 fF of wire a node)
gave 0.216, 0.761 and 0.245 % at tt, ss_cold and ff_hot, and 1.024 % (ss, -40 C, 1.62 V, passives
low) and 0.259 % (ss, -40 C, 1.98 V, passives high) at the crossings, with 16.95 MHz of deviation
at ss_cold (``built/ring_*``, ``base_ring_tt``). The recorded differences are therefore +0.007,
+0.092 and +0.150 % at the corners and +0.138 and +0.054 % at the crossings. Note that the built
stage itself misses the 18.0 MHz deviation gate at ss_cold.

Skewed PMOS drive, sixth attempt (candidate A)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The stage is the skewed ring of the fifth attempt with a different drive for the skewed PMOS
switch. In the fifth attempt the PMOS switch of stage k is gated from node k-3 and the NMOS
starvers carry rho = 1.25 times the PMOS starver current, set by a second NMOS starver of
1.68/0.42 um (nf 4) in parallel with the unit. Here the gate of that switch is driven by a static
inverter on node k-2 (pfet_01v8 0.84/0.15 um, nfet_01v8 0.42/0.15 um) instead. In the forward mode
the inverter output follows node k-3 one stage delay later, so the PMOS path is still enabled
before the NMOS switch releases the node and disabled before it engages. In the second mode the
inverter output is low around the falling edge of node k instead of its rising edge, and the PMOS
loop then holds no inversion, so that mode cannot run. Every other device is as in the product
stage.

The decks carry 18 fF of wire per node (the product's 14 fF plus 4 fF for the longer skewed
tracks) and run with M = 1.27 on the ring bench, which reaches 18.0 MHz at ss_cold (M = 1.23
gave 17.53 MHz). All runs are ring bench runs on edited copies of the schematic ring, outside signoff,
and every folder named below is a scratch folder ``cand_a/...``. The ring's own supply is a separate
source in our copy of the ring bench, so the ring current excludes ictl.

Gate table
^^^^^^^^^^

Nonlinearity is the ring bench figure plus the recorded ring-to-channel difference at that corner
(tt +0.007 %, ss_cold +0.092 %, ff_hot +0.150 %, ss_passives_low +0.138 %, ss_cold_high_supply
+0.054 %). The ring bench figure alone is given in parentheses.

.. list-table::
   :header-rows: 1
   :widths: 30 25 25 20

   * - figure
     - built stage
     - candidate A
     - gate
   * - nonlinearity, tt
     - 0.223 % (0.216 %)
     - 0.183 % (0.176 %)
     - at most 0.2 %
   * - nonlinearity, ss_cold
     - 0.853 % (0.761 %)
     - 0.297 % (0.205 %)
     - at most 0.2 %
   * - nonlinearity, ff_hot
     - 0.395 % (0.245 %)
     - 0.359 % (0.209 %)
     - at most 0.2 %
   * - nonlinearity, ss_passives_low
     - 1.162 % (1.024 %)
     - 0.395 % (0.257 %)
     - at most 0.2 %
   * - nonlinearity, ss_cold_high_supply
     - 0.313 % (0.259 %)
     - 0.191 % (0.137 %)
     - at most 0.2 %
   * - deviation, ss_cold
     - 16.95 MHz
     - 18.09 MHz
     - at least 18.0 MHz
   * - 1/f row, tt / ss_cold / ff_hot
     - 49.8 / 49.1 / 49.5 dB
     - not run
     - 53 / 52 / 52 dB
   * - budget total, tt / ss_cold / ff_hot
     - 48.8 / 41.9 / 46.7 dB
     - not run
     - at least 48.5 dB
   * - supply, code 31, 0.5 V, tt
     - 144.68 uA
     - 149.0 uA
     - at most 147 uA
   * - mode
     - not run
     - fails (ring rests after the supply ramp at tt and ss_cold)
     - forward mode alone

The candidate fails the nonlinearity gate at ss_cold, ff_hot and ss_passives_low, the supply gate
without freed current, and the mode gate. The 1/f row and the budget total were not run, because
the earlier gates had failed. The stage is not built.

Supply estimate
^^^^^^^^^^^^^^^

The DAC is assumed rescaled with the charge per cycle at tt (230.1 fC against 292.9 fC for the
product ring on the same bench), so code 31 gives 20.4 x 230.1 / 292.9 = 16.03 uA. The mirror
gives 1.27 x 10 uA = 12.70 uA at 0.5 V, so ictl at code 31 is 28.73 uA. At that current the ring
drew 70.30 uA (2.447 ictl, 122.4 MHz, ``sp_inv042_tt_code31``). The product ring drew 60.29 uA
(1.753 ictl) at 34.4 uA on the same bench (``sp_built_tt_code31``). Then

    144.68 + (70.30 - 60.29) - (20.40 - 16.03) - (14.00 - 12.70) = 149.0 uA.

If the candidate's schematic figure is set against the extracted core's 1.85 ictl (63.6 uA)
instead, the total is 145.7 uA. We take 149.0 uA because both ring figures then come from the
same bench. At least 2.0 uA must be freed before the row holds. The fifth attempt's ring drew
80.65 uA (2.954 ictl) at 27.3 uA (``sp_skew125_tt_code31``).

Findings
^^^^^^^^

- **The fifth attempt is reproduced at the honest node.** With rho 1.25 and 18 fF, the k-3
  ring gave 0.189 % and 20.72 MHz at tt and 0.066 % and 17.76 MHz at ss_cold with M = 1.2, and
  0.041 % and 23.62 MHz at ff_hot with M = 1.23. The ring drew 3.15 ictl at tt and 3.80 ictl at
  ff_hot at 16 uA (``rb_skew125_c18_m12_tt``, ``rb_skew125_c18_m12_ss_cold``,
  ``rb_skew125_c18_m123_ff_hot``). Scaled with M to the 1.23 that ss_cold needs for 18 MHz, tt
  would read about 0.194 % on the ring, so even this ring is at the edge of the tt gate.
- **The genuine second-mode state persists in that ring.** The ring was started from a
  second-mode pattern at rho 1, settled in the second mode (32.7 and 42.6 MHz at tt, 29.9 and
  41.4 MHz at ff_hot, at 11 and 15 uA), and the rest of the NMOS starver was switched in at
  0.3 us by a bench switch. It stayed in the second mode at 43.6 and 56.0 MHz (tt) and 43.4 and
  60.5 MHz (ff_hot) against about 52 and 70 MHz forward (``pr_base_*``). The mode is read from
  the phase of each node after the one before it over the last 0.25 us, about 216 degrees in the
  forward mode and 288 degrees in the second mode.
- **Four means were screened, each at tt and ff_hot at 11 and 15 uA from that state.**

  ===============================================  ===========================================  ====================
  means                                            result after the step                        probes
  ===============================================  ===========================================  ====================
  k-1 PMOS switch (2/0.35 um) in series with the   forward at all four, and the seed already    ``pr_nor2_*``
  skewed one, so the path needs both inputs low    fell forward at rho 1
  weak steering path, its own 0.42/0.42 um         second mode at tt 11 and 15 uA and ff_hot    ``pr_weak042_*``
  starver and a 0.42/1.0 um LVT switch from k-1    15 uA, disordered at ff_hot 11 uA
  gate capacitance (nfet_01v8 1/1 um) from node    second mode at tt 15 uA, disordered at the   ``pr_feed1_*``
  k-2 to node k                                    other three (up to 99.9 MHz)
  skewed gate from an inverter on node k-2         forward at all four (49.1 and 65.9 MHz at    ``pr_inv042_*``
                                                   tt, 48.8 and 65.6 MHz at ff_hot)
  ===============================================  ===========================================  ====================

  The inverter was kept. The series switch is not worth its genuine-state probe (a bench bypass
  across the added switch was prepared but not run), because it fails the nonlinearity gate
  by far.
- **The series k-1 switch times the rise again.** It gave 0.730 % at tt and 0.835 % at ss_cold
  with 11.79 MHz of deviation there (``rb_nor2_c18_m123_tt``, ``rb_nor2_c18_m123_ss_cold``). When
  the NMOS switch releases the node, node k-1 is still part way down, so the added PMOS switch
  conducts only once its source is above that level by a threshold, and the starver loses its
  headroom at 1.62 V. The charge per cycle rose by 4.1 % over 11 to 21 uA at ss_cold. Note that
  without the pre-enabled path the ring drew only 2.1 ictl at tt and 1.5 ictl at ss_cold.
- **The inverter drive bends ss_cold and ff_hot.** The kept ring gave 0.176 % at tt, 0.205 % at
  ss_cold and 0.209 % at ff_hot against 0.189, 0.066 and 0.041 % for the k-3 ring
  (``rb_inv042_c18_m127_*``). The charge per cycle rises by about the same 1.2 % over the range,
  but more evenly, so less of it is taken up by the fitted line. We read this as a loss of timing
  margin, because the pre-enable shrinks from two stage delays to one less the inverter's delay,
  and that delay is a larger share of the period at the higher currents. The reading was not
  checked on the node waveforms. The variants below, all at M = 1.23, did not bring ss_cold
  near the 0.108 % that the gate leaves there.

  =====================================================  ========  ========  ========================================
  variant at M = 1.23                                    tt        ss_cold   run
  =====================================================  ========  ========  ========================================
  inverter 0.84/0.42 um, rho 1.25                        0.163 %   0.198 %   ``rb_inv042_c18_m123_*``
  inverter 1.68/0.42 um (higher trip point), rho 1.25              0.191 %   ``rb_inv168_c18_m123_ss_cold``
  inverter 0.84/0.42 um and k-3 switch in series                   0.365 %   ``rb_invs_c18_m123_ss_cold``
  inverter 0.84/0.42 um, rho 1.125                       0.130 %   0.178 %   ``rb_inv042_r1125_c18_m123_*``
  inverter 1.68/0.84 um, rho 1.25                                  0.179 %   ``rb_invf_c18_m123_ss_cold``
  inverter 1.68/0.84 um, rho 1.125                                 0.137 %   ``rb_invf_r1125_c18_m123_ss_cold``
  inverter 1.68/0.84 um, rho 1                                     0.148 %   ``rb_invf_r1_c18_m123_ss_cold``
  =====================================================  ========  ========  ========================================

  The 1.68/0.84 um inverter with rho 1.125 gave 0.128 % at ff_hot, and the ring drew 6.0 ictl
  there, because the inverters conduct through their slow input edges at 1.98 V
  (``rb_invf_r1125_c18_m123_ff_hot``). The 0.84/0.42 um inverter drew 4.65 ictl at ff_hot.
- **The kept ring rests after a supply ramp at tt and ss_cold.** With every node low, every
  inverter output is high, so every PMOS path is off, and every NMOS switch is off as well. The
  nodes then drift only by leakage. After 1 us they sat between 0.02 and 0.46 V at tt and
  between 0.21 and 0.28 V at ss_cold, the same in every such probe whatever the current and
  offsets, with no oscillation (``md_inv042_tt_*_ramp*``, ``md_inv042_ss_cold_*_ramp*``). At
  ff_hot the leakage frees the ring and it starts in the forward mode (``md_inv042_ff_hot_*_ramp*``).
  The non-inverting PMOS loop that removes the second mode is what creates this rest state.
- **Every other mode probe of the kept ring ended in the forward mode.** The probes ran at
  every corner at the lowest operating current of the sweep (13.33, 14.81 and 12.90 uA at tt,
  ss_cold and ff_hot) and at 8.3 uA for the startup bench (code 0 and 0.1 V with the DAC
  rescaled as above), 1 us each (``md_inv042_*``). The kick is 100 uA for 1 ns out of n1 at
  0.3 us, which took the node 0.67 V below ground at tt. The half copy MNC and the PMOS diode MPD were
  offset by 3 sigma together, both in the direction that lowers rho and both in the direction
  that raises it, by series gate sources on a scratch copy (13.8 mV on MNC and 20.9 mV on MPD
  from the kit's 5.456 and 5.856 mV um over 1.41 and 0.71 um2). Note that a genuine second-mode
  state formed only at tt and ff_hot at the lowest operating current (36.5 and 33.4 MHz before
  the step). At ss_cold the seed fell forward already at rho 1, at 8.3 uA it stopped at rho 1,
  and with the offsets in place from the start it either stopped (rho below 1) or fell forward
  before the step. Those cases show the step from a stopped or forward ring, not from the
  second mode.

Run count
^^^^^^^^^

We made 21 ring bench runs, 62 mode probes of 0.8 to 1 us (about five ring bench runs of
CPU time) and three single ring transients at the code 31 current. Every run used ngspice with
one thread, at most two at a time, and the kit's fixed seed.

Wide switches, seventh attempt (candidate B)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Candidate B keeps the built current-starved stage and makes both switches of every stage four
times wider (MPWk pfet_01v8_lvt 8/0.35 um and MNWk nfet_01v8_lvt 8/0.15 um, nf 4 with 2 um
fingers). Each edge of the built stage is timed by the input level at which the other path hands
the node over, and that level moves with ictl in opposite directions at ss_cold and ff_hot. A DC
model of one stage's two paths at 11, 16 and 21 uA suggested that wider switches, handing over at
a smaller overdrive, would turn the ss_cold curvature to the sign of tt and ff_hot. The review of
the proposal pointed out that the model was read at the wrong currents, and the ring bench now
shows that the sign change is not cured. The wide switches roughly halve the curvature at every
corner, by about the factor by which they raise the charge per cycle, and the deviation at
ss_cold falls to 8.9 MHz. The candidate is recorded as an attempt and not built.

Every figure below is from the project's ring bench outside signoff (ring, buffer and the seven
flop clock loads, M = 1.4, 14 fF of wire a node) on a scratch copy of the ring netlist. Run folders are scratch folders ``cand_b/...``, and the
built stage's column is ``built/ring_*`` with ``base_ring_tt``. The
nonlinearity rows add the recorded difference between the built ring bench and the extracted
channel's tuning bench at the same corner. The variant has switches of twice the built width
(4/0.35 and 4/0.15 um, nf 2).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - figure
     - built stage
     - candidate B (4x switches)
     - variant (2x switches)
     - gate
   * - nonlinearity tt
     - 0.216 + 0.007 = 0.223 %
     - 0.091 + 0.007 = 0.098 %
     - 0.071 + 0.007 = 0.078 %
     - at most 0.2 %
   * - nonlinearity ss_cold
     - 0.761 + 0.092 = 0.853 %
     - 0.451 + 0.092 = 0.543 %
     - 0.502 + 0.092 = 0.594 %
     - at most 0.2 %
   * - nonlinearity ff_hot
     - 0.245 + 0.150 = 0.395 %
     - 0.076 + 0.150 = 0.226 %
     - 0.183 + 0.150 = 0.333 %
     - at most 0.2 %
   * - nonlinearity ss_passives_low
     - 1.024 + 0.138 = 1.162 %
     - 0.561 + 0.138 = 0.699 %
     - not run
     - at most 0.2 %
   * - nonlinearity ss_cold_high_supply
     - 0.259 + 0.054 = 0.313 %
     - 0.088 + 0.054 = 0.142 %
     - not run
     - at most 0.2 %
   * - deviation ss_cold
     - 16.95 MHz
     - 8.92 MHz
     - 13.61 MHz
     - at least 18.0 MHz
   * - deviation tt / ff_hot (specification limit, not a gate row)
     - 19.85 / 19.11 MHz
     - 9.14 / 8.29 MHz
     - 14.53 / 13.34 MHz
     - at least 16 MHz
   * - charge per cycle at 16 uA, tt / ss_cold / ff_hot
     - 292.9 / 262.3 / 364.9 fC
     - 664.3 / 509.7 / 886.3 fC
     - 416.3 / 338.7 / 539.4 fC
     -
   * - ring current per ictl at tt, 80 MHz current / code-31 current
     - 1.831 (23.12 uA) / 1.747 (34.52 uA)
     - 1.815 (50.41 uA) / 1.738 (75.11 uA)
     - not run
     -
   * - supply at code 31, 0.5 V, tt
     - 144.68 uA (supply bench)
     - 239.1 uA (arithmetic below), 229.7 uA with the supply work's 9.41 uA
     - not run
     - at most 147 uA
   * - 1/f row, tt / ss_cold / ff_hot
     - 49.8 / 49.1 / 49.5 dB
     - not run, failed at an earlier gate (estimate in review DR32: 2 to 5 dB lower, 47.4 dB or
       less at tt)
     - not run, failed at an earlier gate
     - 52 dB (53 dB at tt)
   * - error budget total, tt / ss_cold / ff_hot
     - 48.8 / 41.9 / 46.7 dB
     - not run, failed at an earlier gate (estimate in review DR32: at most about 47.4 dB at tt)
     - not run, failed at an earlier gate
     - at least 48.5 dB
   * - mode
     - not run
     - forward from the bench's start and from a 100 ns supply ramp at tt, 11.0 and 50.3 uA.
       Second-mode start, kick, MNC and MPD offsets and the other corners not run
     - not run
     - forward mode alone in every probe

- **The sign change between corners is not cured.** The signed three-point sagitta over each
  corner's own sweep (centre frequency above the chord through the ends, in percent of the span)
  keeps its sign at every corner and shrinks by about half. The DC model's sign at ss_cold came
  from reading it at 11, 16 and 21 uA, where the ring itself reads differently (table below).
  Runs ``ring_*`` and ``ring2x_*``.
- **The node capacitance doubles.** The charge per cycle at 16 uA is 1.94, 2.27 and 2.43 times
  the built stage's at ss_cold, tt and ff_hot, against the 1.6 to 1.75 times estimated from gate
  area, so the deviation at ss_cold is 8.92 MHz against the 10.1 MHz estimate. We did not split
  the added charge between gate, overlap and junction. No cut of the wire or the MIM brings
  candidate B to 18.0 MHz, because the charge per cycle at ss_cold must fall from 510 to about
  250 fC. By scaling (not run), the node of about 48 fF at ss_cold without its 14 fF of wire and
  its MIM would still hold about 31 fF and give about 13.7 MHz, so that variant was not run.
  Runs ``ring_ss_cold``, ``ring_tt`` and ``ring_ff_hot``.
- **The gain follows the charge per cycle.** Divided by the growth of the charge per cycle, the
  built stage's sagitta predicts +0.67, +0.14 and -0.16 % for candidate B at ss_cold, tt and
  ff_hot and +1.00, +0.23 and -0.26 % for the variant, against +0.76, +0.15 and -0.12 % and
  +0.86, +0.10 and -0.30 % read on the ring. The wider switch therefore acts roughly as a larger
  node and leaves the handover's dependence on ictl in place. Twice the built width gives 0.502 %
  at ss_cold and 0.183 % at ff_hot with 13.6 MHz of deviation, so neither width meets the
  nonlinearity gate at ss_cold or ff_hot. Runs ``ring2x_*``.
- **The passives-low crossing stays the worst case.** At ss, -40 C, 1.62 V and passives low the
  wider sweep (33 to 47 uA) gives 0.561 % on the ring bench and 0.699 % with the recorded
  difference. Run ``ring_ss_passives_low``.
- **Switch leakage at ff_hot is not visible on the ring.** The line of ictl against frequency
  through the 11, 16 and 21 uA points meets zero frequency at +0.83 uA for candidate B and
  +1.00 uA for the built stage at ff_hot, against +0.62 and +0.74 uA at tt, where leakage is
  negligible. The intercept is set mainly by the charge per cycle falling with ictl, and the
  wider switch adds no measurable offset. The current offset of 4 to 8 uA estimated from
  the DC runs does not appear. Runs ``ring_ff_hot`` and ``ring_tt``.
- **The wide switches draw no extra ring current.** The ring's own supply current per ictl is
  within 1 % of the built stage's at the same frequencies (80 and 120 MHz), so the supply row fails on the larger
  control current alone. Runs ``supply_tt`` and ``supply_built_tt``.
- **The bench's sweep is not centred on 80 MHz for this stage.** The bench sets its centre from
  the charge at 16 uA, and candidate B's charge per cycle changes by 2 to 10 % between 16 uA and
  its operating current, so the tt, ss_cold and ff_hot sweeps centre on 84.8, 78.2 and 88.6 MHz.
  A copy of the bench centred on the 80 MHz current at ff_hot gave 0.106 % and 8.24 MHz
  (``ring80_ff_hot``), which changes no verdict. The table keeps the bench's own figures.

The signed three-point sagitta over each corner's own sweep, with the charge per cycle at the low
end, the centre and the high end of the sweep:

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - corner
     - built stage
     - candidate B
     - variant (2x)
   * - tt
     - +0.322 % (291.3 / 288.1 / 286.9 fC, 18.0 to 29.1 uA)
     - +0.152 % (630.2 / 627.9 / 626.4 fC, 47.7 to 58.9 uA)
     - +0.102 % (403.7 / 400.2 / 398.0 fC, 27.8 to 39.0 uA)
   * - ss_cold
     - +1.292 % (262.2 / 267.7 / 273.7 fC, 16.0 to 26.2 uA)
     - +0.758 % (518.2 / 522.7 / 527.9 fC, 35.8 to 46.0 uA)
     - +0.863 % (341.8 / 345.6 / 350.1 fC, 22.1 to 32.3 uA)
   * - ff_hot
     - -0.378 % (354.9 / 348.1 / 342.7 fC, 23.1 to 35.5 uA)
     - -0.118 % (807.5 / 801.9 / 797.0 fC, 64.8 to 77.2 uA)
     - -0.299 % (507.6 / 501.1 / 495.5 fC, 37.1 to 49.5 uA)
   * - ss_passives_low
     - +1.734 % (245.9 / 252.6 / 260.2 fC, 13.2 to 26.8 uA)
     - +0.956 % (501.9 / 507.4 / 514.1 fC, 32.9 to 46.6 uA)
     - not run
   * - ss_cold_high_supply
     - +0.422 % (308.8 / 309.3 / 310.5 fC, 19.7 to 30.0 uA)
     - +0.162 % (639.5 / 639.3 / 639.5 fC, 46.9 to 57.1 uA)
     - not run

At 11, 16 and 21 uA the same rings read +1.259, -0.226 and -0.814 % (built) and +0.262, -0.548 and
-0.452 % (candidate B) at ss_cold, tt and ff_hot. Those currents lie below every sweep of
candidate B, so the DC model's comparison at 11, 16 and 21 uA says nothing about its tuning
range. The centred ff_hot sweep (``ring80_ff_hot``, 58.4 to 70.8 uA) gives -0.144 %.

The supply at code 31 was taken from the ring's own supply current, measured on a copy of the ring
bench that puts the ring's vdda pin on a source of its own (ictl not counted), and averaged
over whole periods. The control current at code 31 is the built channel's 34.4 uA scaled by the
ratio of the 80 MHz currents at tt (50.32 against 23.06 uA, read from the two sweeps), 2.18. The
trim DAC is rescaled by the same ratio, and the other blocks stay as built (``supply_tt``,
``supply_built_tt``).

.. list-table::
   :header-rows: 1
   :widths: 70 30

   * - term
     - current
   * - built channel, supply bench
     - 144.68 uA
   * - ring, candidate B at 75.1 uA (130.58 uA) less the built ring at 34.5 uA (60.29 uA), same bench
     - +70.29 uA
   * - trim DAC at code 31, 20.4 uA x 2.18
     - +24.10 uA
   * - candidate B at code 31
     - 239.07 uA
   * - freed by the bias and op-amp changes (supply bench, below)
     - -9.41 uA
   * - candidate B with the freed current
     - 229.66 uA

Both figures are far above the 147 uA gate. The review's 208 uA used a ratio of 1.75 from the
estimated node capacitance, and the measured ratio is 2.18.

Outcome of the round
~~~~~~~~~~~~~~~~~~~~

Neither candidate passed its gate, so neither was built, and the stage stays as it is. The
nonlinearity and sndr rows stay in the pending list with their best figures. Three things stand
against any stage of this family at the nonlinearity gate:

- The gate leaves little for the ring at ff_hot. The extracted channel reads 0.150 % more than the
  built ring bench there, so a ring must hold about 0.05 % at ff_hot, and the best ring run of the
  round (the k-3 drive at rho 1.25, 0.041 %) still holds a second mode.
- Every means that removes the second mode shortens or weakens the pre-enabled PMOS path, and the
  handover level then returns to the timing of an edge (0.205 % at ss_cold with the inverter,
  0.835 % with the series switch).
- The built stage itself reaches only 16.95 MHz at ss_cold on the ring bench, so a stage that adds
  node capacitance (the wide switches) leaves the deviation gate further behind, and a stage that
  adds supply current meets the 147 uA gate with only the 9.41 uA that the bias and op-amp freed.

Drawn core
----------

The figures below come from the channel benches on the extracted core (capacitance only) with the
LVT PMOS switches and the 8-unit DAC base. The core is 14,438 um2, with zero DRC errors and an LVS
match of 74 devices and 11 ports (``core_drawn_final``). Every run folder is under
``build/signoff/``.

- **The nonlinearity row is still missed at ss_cold and ff_hot.** Against the schematic with the
  1.8 x 1.8 um MIM and 1 fF of wire, the drawn node moved tt from 0.117 % to 0.286 % and ff_hot
  from 0.436 % to 0.326 %, while ss_cold stayed near 1 %. The deviation fell by about 4 MHz at
  every corner, because the wiring adds about 10 fF per node.

  ========  ====  =============  ============  ======================
  corner    code  deviation      nonlinearity  run
  ========  ====  =============  ============  ======================
  tt        23    21.88 MHz      0.286 %       final_tuning_tt
  ss_cold   21    18.65 MHz      1.014 %       final_tuning_ss_cold
  ff_hot    31    20.81 MHz      0.326 %       final_tuning_ff_hot
  ========  ====  =============  ============  ======================

- **The extracted ring nodes broke the channel's initial condition and the supply window.** Magic
  names the ring's nodes ``xring_n1`` and so on in the flat netlist, so ``.ic`` on
  ``xcore.xring.n1`` stopped ngspice with a syntax error. The benches now read the name from the
  netlist they simulate, and the supply deck holds ``ring_out`` alone, which both views have. At
  0.1 V the heavier drawn node also left fewer than 40 edges in the supply bench's 0.6 us at
  ss_cold and ff_hot, so its transient is now 1 us.
- **The drawn node misses two crossings.** ``make crossings`` on the extracted core (12 base
  units, merged fingers not yet in use) gave 14.83 MHz of deviation with ff devices and passives
  high at 105 C and 1.98 V, where code 31 reaches only 72.69 MHz, and 1.38 % of nonlinearity with
  ss devices and passives low at -40 C and 1.62 V (``doc/crossings.rst``). The plan sized 22 fF a
  node for 17 MHz at the first crossing, and the drawn node carries about 27 fF, because the
  wiring adds 9.5 to 10.8 fF and the MIM is already the minimum. The second is the stage
  curvature of the nonlinearity row. Neither is mended, and both stand in the pending list.

Drawn input block
-----------------

The bias and the V-to-I converter are drawn as one cell, talvik_input, by ``layout/talvik_input.tcl``,
and every channel row now simulates its extraction beside the core's. The figures below compare the
whole CI run at edf0e4f (schematic input block) with the whole CI run at 9afde01 (drawn input block);
runs outside CI are named where they are used.

- **Long resistors and single-finger pair devices could not be drawn matched.** The reference
  resistor was one 75 um res_high_po, the compensation zero one of 30 um and the sense resistor one
  of 152.8 um, and the op-amp's input devices were single 16/2 um fingers. The schematics now hold
  what the script draws: the reference as four segments of 17.86 um, the zero as two of 14.405 um
  and the sense resistor as eight of 18.06 um with a dummy at each end, each shorter in sum because
  every segment adds its two heads, and M2 and M3 in four fingers each, placed ABBA by drain column.
- **The first DRC found fingers too far from a tap.** The 24 um NMOS fingers of M6 and the 15 um
  PMOS fingers of the mirror reached more than 15 um from the rail taps on the far side of each
  row. Each row now has a second tap on the channel side, and the cascode M11's rail was moved
  nearer to its fingers. DRC is then clean with the KLayout deck and Magic.
- **The benches named the two schematic instances.** The loop, mirror and supply decks probed
  ``xv2i.copy`` and friends and metered ``xbias`` and ``xv2i`` apart. They now instantiate
  talvik_input once and probe ``xinput.xv2i.*``, and the supply bench meters the block on its one
  supply pin (16.14 and 35.29 uA at 0.1 and 0.5 V, against 16.14 and 35.26 uA for the two
  schematic meters together at edf0e4f).
- **The extraction renumbers devices, so probes by device name found nothing.** The mirror bench
  read the diode current from M9's own probe, and the noise estimate found the sense resistor's
  noise by its schematic names. The mirror fit now takes v(src) as its abscissa (on the schematic
  at tt the diode current gave 0.00722 % and v(src) 0.00720 %), and the noise estimate finds the
  sense resistor's segments by model and nets in the netlist that the run holds. The core bench,
  which copies the sense resistor for its zero-input current, follows the chain of segments from
  src to vssa in the schematic.
- **The mirror bench divided by a single-piece copy of R2.** Its ratio came from a copy of the
  sense resistor drawn as one 152.8 um piece, while the schematic and layout hold eight segments
  with their heads, so the divisor was not the current in R2. The copy is now the same eight
  segments. On the extracted block the mirror gave 0.0072, 0.00017 and 0.0036 % of span at tt,
  ss_cold and ff_hot against 0.05 %, with ratios 1.4007, 1.3983 and 1.4024
  (``signoff sim signoff/talvik.toml mirror`` on the clean clone of 9afde01).
- **The small-compensation fault patched only the schematic.** With the block drawn, the channel
  benches simulate the extraction, which kept the full MIM, and LVS would no longer match. The
  patch now shrinks the compensation MIM in both the schematic and the layout script, and the
  fault's build draws and extracts. signoff caught it at 31.6 degrees at ff_hot and 0.5 V.
- **The model bench crashed at every corner, and CI was green.** The noise estimate gained an
  argument, the sense resistor's segments, and the model bench still called it without them. In
  the whole CI run at 6ce2d33 the sndr, sndr_stretch and jitter_snr rows and the quarter-copy fault
  gave no figure, but signoff counts a pending row as open whether its bench gave a figure or
  crashed, so the run ended SIGNOFF OPEN with exit 0. The bench now passes the segments, a unit test
  runs the bench with stand-in simulations on both extractions, and ``.ci/run`` fails when any item
  of the three reports gave no figure. The whole CI was then run a second time, at 9afde01.
- **The datasheet table of the core's own run failed.** ``doc/plots.py`` asked every run to hold
  both drawn cells from their extractions, and the core bench holds the core alone. It now judges
  the drawn cells that each run holds and fails on a run that holds neither.

Every row that held at edf0e4f still holds at 9afde01. The rows that moved are below. The trim code
at ff_hot moved from 24 to 25, and the f0 error moves within one trim step with it. The runs were
not split to show how much of each change comes from the drawn wiring and how much from the
segmented resistors.

  ===================================  ======================  ======================
  row                                  edf0e4f                 9afde01
  ===================================  ======================  ======================
  f0 (%)                               0.646, 0.418, 0.150     0.579, 0.781, 0.638
  f0_mismatch (%)                      0.819, 0.798, 0.591     0.987, 0.677, 0.795
  deviation (MHz)                      20.64, 17.15, 19.37     20.65, 17.10, 19.43
  nonlinearity (%)                     0.215, 0.852, 0.392     0.215, 0.850, 0.386
  gain_drift (%)                       6.82, 4.42, 7.99        6.65, 4.24, 7.76
  op-amp loop margin (deg)             81.9, 83.5, 79.9        81.6, 83.2, 79.6
  cascode loop margin (deg)            74.5, 78.6, 75.0        73.5, 77.1, 74.5
  startup (us)                         0.590, 0.637, 0.457     0.567, 0.614, 0.468
  sndr, model (dB)                     49.95, 42.10, 47.45     49.92, 42.09, 47.59
  jitter_snr, model (dB)               69.33, 64.54, 67.90     69.16, 63.82, 67.80
  supply_current at tt (uA)            135.27                  135.25
  core_f0 (%)                          0.951, 0.683, 0.493     0.917, 0.679, 0.429
  ===================================  ======================  ======================

Each cell gives tt, ss_cold and ff_hot. The core bench takes the reference bias from its schematic
as its current source and copies the segmented sense resistor for its zero-input current, so
core_f0 moved with those two schematics (code 14 at tt, from 15); which of the two moved it was not
run apart.

Trim DAC
--------

- **Six base units left the codes high.** The 80 MHz current moves from about 16 uA at ss_cold to
  22 uA at ff_hot with the final ring, so the base grew from 6 to 8 units (M1 and M2, nf 8). The
  codes are then 13, 15 and 21 at ss_cold, tt and ff_hot, with 0.87, 0.43 and 0.78 % (``trim8_*``).
  With ten mismatch seeds the codes ran from 7 to 19 at ss_cold, 9 to 20 at tt and 15 to 26 at
  ff_hot, a sigma of 3.4 to 3.8 codes, and the worst errors were 0.72, 1.12 and 0.87 %
  (``trim8_mc_*``).
- **Eight base units leave the drawn core at code 31 at ff_hot.** The extracted core carries 9.5
  to 10.8 fF of wiring on each ring node, and with the LVT switch its 80 MHz current at ff_hot is
  about 1.2 codes above the top of the DAC. The core bench trims to codes 23, 21 and 31 at tt,
  ss_cold and ff_hot (``corefinal_*``), and code 31 gives only 78.4 MHz at ff_hot (1.98 %). Ten
  mismatch seeds at ff_hot put codes from 23 to 31, and three seeds miss by up to 6.07 %
  (``final_trim_mc_ff_hot``).
- **Sixteen base units clear ff_hot but raise the supply current at code 31.** With M1 and M2 at
  38.4 um (nf 16) and four more base units in each half of the array, the core trims to 15, 13 and
  24 at tt, ss_cold and ff_hot (``try16_core_*``), and the ff_hot seeds run from code 20 to 28
  with a worst error of 0.83 % (``try16_trim_mc_ff_hot``). The supply bench at tt, which holds
  code 31, then gives 153.3 uA against 150 uA (``base16_supply_tt``), where eight units give
  142.1 uA. Tuning and startup moved little (0.311 % against 0.326 % at ff_hot, startup
  0.399 us against 0.393 us at ss_cold).
- **Twelve base units keep the supply row but not the ff_hot mismatch row.** With M1 and M2 at
  28.8 um (nf 12) and six base units in each half of the array, the drawn core trims to code 28 at
  ff_hot with 0.23 % (``core12_ff_hot``) and the supply bench gives 147.7 uA at code 31 at tt
  (``supply12_tt``). Ten mismatch seeds at ff_hot put codes from 20 to 31 with a sigma of 3.65
  codes, and one seed needs about code 35, so it misses by 7.37 % at code 31
  (``trim12_mc_ff_hot``, fingers not yet merged). Twelve units were kept. In the final CI run, on
  the netlist with merged fingers, two ff_hot seeds miss by 2.72 and 2.73 % at code 31 while tt and
  ss_cold meet the row (0.834 and 0.819 %). The span is not the limit, since 11 codes of corner
  spread and two sigma of mismatch each way (2 x 2 x 3.65 codes) fit in 31 codes. The top of the
  range is, because the supply bench holds code 31 and every base unit costs 1.4 uA there (DR19).
  The levers are supply current freed in the bias, op-amp or buffer, less 80 MHz current at ff_hot
  (the LVT switches leak about 2 uA at 105 C), or a DAC current that rises toward ff_hot.

- **Selected units started slowly at ss_cold.** Each switched unit's gate reached vbp through a
  pfet_01v8_lvt pass device of 0.42/2 um with its gate at 0 V and its body on vdda. At ss_cold vbp
  sits near 0.80 V, so that device had little more than its threshold of drive, and a selected
  unit's gate (1.5 pF in bit 4) settled over microseconds after a supply ramp. The start-up bench
  ran code 0 alone, where no unit is selected, and took the steady period from its own last
  periods, so CI passed. The bench now trims, ramps the supply at codes 0, 31 and the trimmed
  code, and holds each run to a run from its operating point. On the old DAC at ss_cold it gave
  0.614 us at code 0, 3.053 us at code 13 (the trimmed code) and code 31 still 7.7 % short of
  88.08 MHz after 4.8 us (``startup_switched_ss_cold``). Every unit's gate now stays on vbp, and
  each bit's cascodes drain into a node of its own (steer0 to steer4) that two nfet_01v8_lvt
  switches pass to iout or to a dump diode (nfet_01v8_lvt 3.36/0.42 um, nf 8, half the ring's
  diode, so the dump sits within 50 mV of ictl at codes 0 and 13). The same bench then gave 0.737,
  0.801 and 0.612 us at tt, ss_cold and ff_hot, the worst of the three codes, with codes 0, 0 and
  25 the slowest (``startup_steered``). The first steered layout met DRC and LVS, so this fix is
  the first attempt.
- **Bits 1 and 2 needed wider switches than their current suggests.** At ss_cold and the highest
  ictl (code 31, 0.5 V), 0.42 and 0.84 um switches for bits 1 and 2 dropped 14 and 10 mV on the
  corner's own models, and 34 and 43 mV on the kit's binned ss models. The switches are 0.42,
  0.84, 1.68, 1.68 and 3.36 um (nf 2) for bits 0 to 4 at L 0.15 um, which keeps every on drop under
  about 18 mV on either model set. On the extracted core each steered unit equals a base unit
  within 0.02 % at ss_cold and ff_hot, whether it goes to iout or the dump, and the off switches
  leak at most 0.24 nA (DC checks ``dac_runs/dc_check``).
- **vbp carries every unit gate, so code 0 starts later.** With all 51 unit gates on vbp at every
  code, start-up at code 0 went from 0.567, 0.614 and 0.468 us to 0.737, 0.801 and 0.601 us at
  tt, ss_cold and ff_hot. It is now the slowest code at tt and ss_cold and leaves 0.2 us of
  margin at ss_cold.
- **The steered DAC moves the tuning curvature a little.** On the tuning bench with both drawn
  cells the nonlinearity is 0.2157, 0.8483 and 0.3896 % at tt, ss_cold and ff_hot against 0.850
  and 0.386 % at ss_cold and ff_hot with the switched DAC (``tuning_steered``, ``tuning_switched``)
  and 0.215 % at tt in the CI run at 9afde01, so ff_hot is
  0.004 points worse and ss_cold 0.002 points better. The difference held with a 0.07 ns largest
  step (0.3932 against 0.3892 % at ff_hot), which itself moves the figure by 0.003 points. The DAC's
  DC output at code 25 and ff_hot is 2.8 nA lower than before and flat within 0.08 nA over 0.35 to
  0.75 V of ictl (``dac_dc``), so the change is not a static one. The steered layout took about
  137 fF of wiring off the ictl node, but 140 fF added back to ground made both corners worse
  (0.3935 and 0.8545 %), and 11 fF from ictl to vbpc or 3 pF on vbp changed nothing
  (``tuning_steered_c140``, ``tuning_steered_vbpc11``, ``tuning_steered_vbp3p``). With the
  switches of the selected bits (0, 3 and 4 at code 25) replaced by 1 ohm in a copy of the
  extraction, ff_hot read 0.3883 % (``short_ff``, outside signoff, against 0.3896 % from the same
  script on the unchanged copy), so their on resistance accounts for about a third of the change.
  The rest was not traced. In the CI run at ba88496 the model's SNDR moved with it, 49.90, 42.11
  and 47.55 dB against 49.92, 42.09 and 47.59 dB, while the jitter-limited SNR at ss_cold rose
  from 63.82 to 68.80 dB. We read that rise as the noise of the old pass devices, whose weak
  channels fed the selected units' gates at ss_cold, but no run separated it.

Supply freed by design
----------------------

The analog supply current at code 31, 0.5 V and tt was 144.68 uA against the 150 uA row, which left
too little room for the trim's top and for a better ring stage. We freed current in the bias and in
the V-to-I converter's op-amp and cascode OTA, with every copy of vbp kept at its value. The supply
bench now reads 135.27 uA at 0.5 V (92.83 uA at 0.1 V), 9.41 uA less than the landed channel.

- **The bias ran on a 10 uA reference.** The reference is now 4.8 uA. The diode M1 and its cascode
  M2 went from 25 units to 12 (W 60 to 28.8 um, nf 25 to 12, L 5 and 0.5 um kept), and R1 from 36
  to 75 squares, so a unit still carries 0.40 uA and the cascode drop is unchanged. With an ideal
  reference, vbp moved by at most 0.2 mV, vbpc by at most 2 mV and the trim DAC's code 31 current
  by at most 0.1 % at tt, ss_cold and ff_hot. The bias draws 4.90 uA against 10.10 uA at tt, and
  the supply bench read 140.31 uA after this step alone.
- **The benches' 10 Mohm reference resistance now takes a larger share.** It draws about 0.10 uA
  from ibias, which is 2.2 % of the new reference against 1.0 % of the old one. Every vbp copy
  therefore runs 0.7 to 1.5 % higher in the benches (20.88 against 20.65 uA at code 31 and tt), and
  the trim code moved down by one at every corner (15, 14 and 25 became 14, 13 and 24). A reference
  whose output resistance scales with its current (about 21 Mohm at 4.8 uA) would bring the codes
  back. Every bench keeps 10 Mohm.
- **The smaller diode does not set the 1/f row.** The 144 um2 diode is now the largest noise source
  in the bias and the converter, at 1.04 x 10^-5 V rms at the input at tt, against about
  2 x 10^-4 V for each of the ring's bias units. The error budget's 1/f rows read 49.9, 49.2 and
  49.5 dB against 49.8, 49.1 and 49.5 dB.
- **Half the reference slows start-up.** vbp rides up with vdda and only the reference pulls it
  back, so the bias settles about 0.2 us later. With the bias change alone, start-up went from
  0.30, 0.42 and 0.19 us to 0.50, 0.54 and 0.40 us at tt, ss_cold and ff_hot.
- **The op-amp had 84 to 90 degrees of phase margin.** Its tail M1 went from 8 bias units to 4
  (W 19.2 to 9.6 um, 3.2 to 1.6 uA) and the second-stage source M7 from 12 to 6 (W 28.8 to 14.4 um,
  4.8 to 2.4 uA). The ratio of the two currents is kept, so M6 stays three loads wide. The op-amp
  loop now has 79.9 to 84.6 degrees.
- **Two and three bias units in the op-amp start too slowly.** The Miller capacitor then slews on
  0.8 uA, and start-up took 0.96 us at ss_cold and 0.88 us at tt, although the op-amp loop kept
  77.4 degrees at worst. We kept four and six units.
- **The cascode OTA's tail M14 went from three sinks to two** (W 3 to 2 um, nf 3 to 2, 1.2 to
  0.8 uA), which frees 0.8 uA with the OTA's two output mirrors. The cascode loop's worst margin
  rose from 72.9 to 74.5 degrees, and start-up at ss_cold fell from 0.70 to 0.64 us against the
  three-sink OTA with the same op-amp. One sink gave 75.3 degrees but 0.74 us at ss_cold, so it was
  not kept.

The converter now draws 30.36 uA against 35.27 uA at tt and 0.5 V (28.01 and 33.23 uA at ss_cold
and ff_hot), and the planted small-compensation fault still misses the phase margin row
(36.4 degrees at ff_hot and 0.5 V).

Results
~~~~~~~

Phase margins are given as op-amp loop / cascode loop, in degrees.

.. list-table::
   :header-rows: 1

   * - figure
     - landed
     - now
   * - supply current, tt, 0.5 V (uA)
     - 144.68
     - 135.27
   * - supply current, tt, 0.1 V (uA)
     - 102.24
     - 92.83
   * - phase margin, tt, 0.1 V
     - 87.4 / 72.9
     - 83.6 / 74.5
   * - phase margin, tt, 0.5 V
     - 86.7 / 77.5
     - 81.9 / 78.3
   * - phase margin, ss_cold, 0.1 V
     - 90.0 / 76.9
     - 84.6 / 78.6
   * - phase margin, ss_cold, 0.5 V
     - 89.8 / 81.2
     - 83.5 / 82.0
   * - phase margin, ff_hot, 0.1 V
     - 85.3 / 76.3
     - 82.4 / 75.0
   * - phase margin, ff_hot, 0.5 V
     - 83.8 / 74.7
     - 79.9 / 75.2
   * - start-up, tt / ss_cold / ff_hot (us)
     - 0.304 / 0.419 / 0.190
     - 0.590 / 0.637 / 0.457
   * - mirror nonlinearity, tt / ss_cold / ff_hot (%)
     - 0.0071 / 0.0003 / 0.0063
     - 0.0072 / 0.0004 / 0.0042
   * - trim code, tt / ss_cold / ff_hot
     - 15 / 14 / 25
     - 14 / 13 / 24
   * - f0 error at the trim code, tt / ff_hot (%)
     - 0.528 / 0.488
     - 0.646 / 0.150
   * - 1/f row of the error budget, tt / ss_cold / ff_hot (dB)
     - 49.8 / 49.1 / 49.5
     - 49.9 / 49.2 / 49.5
   * - budget total, tt / ss_cold / ff_hot (dB)
     - 48.8 / 41.9 / 46.7
     - 49.0 / 41.9 / 46.8
   * - tuning nonlinearity, tt / ss_cold / ff_hot (%)
     - 0.223 / 0.853 / 0.395
     - 0.215 / 0.852 / 0.392
   * - deviation, tt / ss_cold / ff_hot (MHz)
     - 20.62 / 17.09 / 19.38
     - 20.64 / 17.15 / 19.37
   * - gain drift, tt / ss_cold / ff_hot (%)
     - 6.77 / 4.43 / 8.03
     - 6.82 / 4.42 / 7.99
   * - channel span at tt (count)
     - 20.22
     - 20.25
   * - channel agreement at tt (count)
     - 0.031
     - 0.000

The landed supply, loop, start-up and mirror figures are our own runs on the unchanged branch. The
landed trim, f0, tuning, drift, channel and budget figures are those of the error budget and the
README.
With mismatch, the trim codes spread over 9 to 18 at tt and 18 to 28 at ff_hot, and the f0 error
was at most 0.819 %.

At the four crossings, the op-amp loop has 79.9 to 84.7 degrees and the cascode loop 75.1 to
81.0 degrees, start-up takes 0.454 to 0.598 us (ss_passives_low the slowest), and the mirror
nonlinearity is at most 0.0118 % (ff_passives_high).

The runs are scratch folders ``supply/base_*`` (landed design), ``supply/bias_*`` (bias step),
``supply/opamp46_*``, ``supply/opamp23_*`` and ``supply/ota1_*`` (variants), and ``supply/ota2_*``,
``supply/final_*`` and ``supply/fault_small_compensation_loop`` (final design). Not run on the
final design before the whole CI run: the channel bench at ss_cold and ff_hot, the model, loads, flow and
logic benches, and the tuning bench at the crossings.

V-to-I converter
----------------

- **The mirror's simple diode side was not linear enough on its own terms.** Equal drains at mid-scale
  only change the gain, because the curved part of the error (the current times the diode's Vsg)
  remains. The output cascode's gate is now driven by a current-mirror OTA that holds the output
  drain at the diode drain at every current. The mirror then measured 0.0071 % (tt), 0.0003 %
  (ss_cold) and 0.0063 % (ff_hot) of span on the mirror bench, against 0.05 % allotted.
- **The first cascode amplifier could not swing high enough.** NMOS followers in front of a PMOS pair
  put its ceiling about 0.3 V under vdda, so at ff_hot and low current the drains differed by 60 to
  130 mV (0.065 % of span). An NMOS pair without followers failed at ss_cold instead, because its
  tail sat above the needed cascode gate. It was replaced by the current-mirror OTA.
- **A two-stage Miller cascode amplifier was unstable** (-70 degrees at 10 MHz). It was replaced by
  the same single-stage OTA, which has 73 to 94 degrees in the loop bench.
- **Start-up took 0.94 us at ss_cold** with the new mirror. The diode gate rode up with vdda and only
  the follower current could discharge it, the amplifier's NMOS bias charged from 0.4 uA, and the
  OTA then slewed its gate 1.1 V on 0.8 uA. A 1 pF MIM on the diode gate, small NMOS bias devices
  and a 1.2 uA tail with 0.2 pF on the OTA output brought it to 0.37 us.
- **Start-up missed 1 us above 0.1 V of input.** After the supply rises, the op-amp's output (the
  follower M8's gate) starts at 0 V and must climb to vin plus the follower's Vgs, 1.15 V at 0.5 V
  and ss_cold. Once the bias was up it rose at 0.65 to 0.77 V/us, because only the tail's 1.6 uA
  charged the 2 pF Miller capacitor. The start-up bench ran 0.1 V alone, where the gate has least
  to rise, so CI passed. Run at 0.1 and 0.5 V, the bench gave 1.263, 1.445 and 1.090 us at tt,
  ss_cold and ff_hot, each at 0.5 V and code 0 (``signoff sim`` of the startup bench,
  ``startup_tt_before``, ``startup_ss_cold_before``, ``startup_ff_hot_before``). With the input
  block from its schematic at ss_cold, 0.5 V and code 13 (1.370 us as drawn before), a 1 pF
  capacitor alone gave 0.926 us, with the tail at 6 units and M7 at 8 it gave 0.815 us (M6 then no
  longer three loads wide), and with 8 and 12 units 0.783 us (scratch runs ``c1half``,
  ``c1half_t6``, ``c1half_t8``). The tail M1 is now 8 bias units (3.2 uA), M7 12 (4.8 uA) and C1
  22.6 x 22.6 um (about 1 pF), so the capacitor slews at about 3 V/us and the bias's settling near
  0.7 us sets start-up. This first attempt met DRC and LVS. In the CI run at d53332d start-up took
  0.691, 0.819 and 0.633 us at the worst of both inputs and three codes, the op-amp loop kept
  79.0 degrees at worst, and the supply rose by 4.2 uA to 139.46 uA.
- **A 150 um2 diode started faster but lost the cascode loop.** Its higher Vsg left the loop 22 dB
  short of unity gain at ss_cold and 0.5 V with the first-cut ring's plain nfet_01v8 diode at ictl.
  The diode stays at 300 um2.
- **Folded units bin on their total width outside the kit's compatibility mode.** Without
  ``ngbehavior=hsa`` a 25-finger device of 2.4/5 um fingers carried 0.400 uA a finger against
  0.473 uA for a single unit at the same gate voltage. signoff sets the mode for its runs, and
  ``talvik.ngspice.run`` now sets it for every run outside signoff (the error budget).

Benches
-------

- **The planned 0.4 us trim window was too short.** After 0.1 us of settling it holds only 24
  periods at 80 MHz, fewer than the 30 whole periods that every frequency measurement needs, and
  about 15 at code 0. Every frequency run now lasts 0.8 us, which holds 30 periods down to 43 MHz.
- **Holding CI to one simulation a core raised its wall time and not its CPU time.** The whole
  CI at ba88496 took 184.2 CPU minutes and 1584 s with a load of 12 to 17 on 8 cores, and a
  0.56 us frequency run took 11.0 s of CPU alone against 15.4 s with sixteen copies at once. With
  every bench's ngspice runs sharing one lock-file slot a core (45a5c93), the same simulations gave
  identical figures in 227.7 CPU minutes and 2065 s, because one channel transient waited for a
  slot until about 17 minutes into the run and then ran alone. The slots were reverted.
- **uic charged ictl from 0 V in the ring sweeps.** The runs then measured the bias start-up rather
  than the ring. Frequency runs use .ic on two ring nodes without uic, and only the start-up bench
  uses uic.
- **The ring's initial condition named a node that does not exist.** The ring's output port is the
  core's ``ring_out`` net, so ``.ic`` on ``xring.out`` was ignored with only a warning and the first
  channel runs started from the operating point. ngspice's "non-existent node" warning now voids a
  run, and the initial condition is on ``xcore.ring_out`` and ``xcore.xring.n1``.
- **Icarus reports a "time reversal" when ngspice rejects a step.** The Verilog time cannot step
  back, so the shim holds it until ngspice catches up, and the counts stay whole (the channel at
  typical gave 27.50, 39.19 and 50.22 counts, as the trimmed frequency predicts). These lines no
  longer void a run. The channel bench prints how many each run had, and any other error still
  voids it.
- **A 10 ps transient step also capped the largest step.** In the counter harness, `tran 10p` gave
  505,000 points and 20 s for 5 us. The benches give the output step and the largest step separately.
- **Dropping the 0.1 ns largest step made the ring slow.** With a 1 ns largest step the trimmed
  oscillator read 79.19 MHz against 80.28 MHz (tt, code 15, 0.8 us run), -1.35 %, which is about
  0.5 count a sample. trtol=1, gear integration or reltol=1e-4 read 79.11 to 79.73 MHz. A 0.2 ns
  step read -0.22 % and 0.05 ns +0.05 %. The frequency runs keep the 0.1 ns largest step, and so
  does the channel, since -1.35 % moves the mean count at 0.3 V by about 0.5 against the 0.15 count
  of the agreement row. No channel run was made with the larger step. KLU is used in the transients
  (46.6 against 52.6 s of CPU for one frequency run, frequency within 0.002 %; an 8-sample channel
  run gave the same counts with and without it).
- **The channel counts move without the 0.1 ns largest step.** We ran the channel transient at tt,
  0.3 V and code 15 on the rebuilt ring's first schematic (pfet_01v8 switches, 6-unit DAC) for ten
  sample clock edges, six of them valid,
  in three forms. The 0.1 ns cap gave 40 41 41 41 41 41 (245 counts in all, 153 s), no cap gave
  41 40 41 40 41 40 (243, 118 s) and a 0.2 ns cap gave 41 41 41 40 41 41 (245, 114 s). Two counts
  fewer in six samples is about -0.8 % of frequency, or 0.3 count a sample, so the cap stays. The
  same ring's frequency run (code 15, 0.3 V) read 83.645 MHz at 0.1 ns against 83.683 MHz at
  0.05 ns (+0.045 %) and 83.216 to 83.653 MHz with trtol=1, reltol of 2e-3 to 1e-4 or gear
  integration at larger steps, none of which saved CPU at equal accuracy.
- **The clock-net transistors load the buffer as the whole flops do.** The loads bench on the same
  schematic (code 15, 0.3 V) read 83.6494 against 83.6453 MHz at tt (0.0049 %), 72.5570
  against 72.5544 MHz at ss_cold (0.0036 %) and 74.1251 against 74.1238 MHz at ff_hot (0.0017 %),
  within the 0.05 % that lets trim, tuning and drift use them. The channel bench keeps the whole
  flops.
- **Magic's extraction slowed every run on the drawn core.** Magic writes each finger as its own
  transistor, so the extracted core held 196 transistors against 77 instances in its schematic, and
  the channel bench at tt took 33.2 CPU minutes (1992 s, ``channel_tt``) against about 25 estimated
  from the schematic. ``layout/merge_parallel.py`` now merges the fingers that share all four nets,
  model, W and L into one instance with ``m`` and ``mult`` (71 transistors), and signoff simulates
  that netlist after matching it to the schematic. The trim at tt gave the same five frequencies to
  1 kHz (49.187 to 98.808 MHz) in 44 s of CPU.

Counter and d_cosim
-------------------

- **A missing or garbled vvp did not fail.** d_cosim only warns when Icarus cannot load it, and
  ngspice then hangs or drives zeros. The vvp is now checked before ngspice starts (it must exist,
  have the wrapper as its one root module and load in vvp), and the warning voids a run.
- **An undecided input band counted every edge twice.** A band between in_low and in_high passes x
  to Icarus, and 0 to x is already a posedge. The input bridges switch at exactly vdda/2.
- **Icarus 13 mis-evaluated two system functions in the testbench.** `$isunknown` of a concatenation
  returned 1 with every bit known, and `$countones` of an expression miscounted. The bench uses a
  reduction XOR against x and counts through a variable.
- **A synchronous reset in the clk_vco domain went unnoticed** while clk_vco ran from time 0. The
  testbench now starts clk_vco after the first release, which catches it.
- **A one-flop sampler passes the d_cosim test**, because constant clocks give constant counts. Only
  the Icarus bench catches it, and the d_cosim test is left as it is.

Counter flow
------------

- **The bound on rst_n timed nothing.** The first SDC put ``set_max_delay`` on rst_n but gave it no
  input delay, so the timer had no arrival at the port and left its paths to the synchronisers'
  clears unconstrained, which only a warning from ``check_setup`` showed. rst_n now has an input
  delay of 0 on clk_vco, the bound times those paths, and the flow bench fails whenever
  ``check_setup`` reports anything.

Channel model
-------------

- **The model misses the SNDR row at ss_cold and ff_hot.** The model bench read 49.72 dB at tt,
  42.10 dB at ss_cold and 47.43 dB at ff_hot against 48 dB (``build/signoff/model_tt``,
  ``model_ss_cold``, ``model_ff_hot``), close to the error budget's totals for the same runs. The
  tuning nonlinearity sets it at ss_cold, and at ff_hot it shares the loss with the 1/f noise of
  the control current, so the fix lies in the ring (the nonlinearity and flicker budget rows), not
  in the model. The jitter figure (69.50, 65.11 and 68.18 dB) misses the 70 dB stretch row at
  every corner.
- **The first model build ran on its default parameters.** numpy 2 prints a float64 as
  ``np.float64(...)``, and iverilog took each such ``-P`` value as zero without a message. The
  records with and without the white part came out equal, and the run stopped only because their
  difference held no power. The values are now written as plain numbers, and each build is run
  once to compare the parameters that the model prints with those asked for.
- **The plain mean left a constant in bins 1 to 3.** On the shaped-tone test case the first SNDR
  measurement read 41.3 dB against 66.6 dB, because the mean of a record that ends part way
  through a tone cycle is not the DC that the window sees. The measurement now removes the
  weighted mean.
