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
  extremes. More DAC base current or less wiring is still needed for headroom under mismatch. The ring schematic's wire loads
  are now 12 fF, the extracted figure, so that the ring-alone bench sees the drawn node.
- **Moving the MIMs into the channel saved little and broke DRC.** With each MIM on the vssa
  track, the m4 riser shrank to a few um, but the wiring fell by only about 0.5 fF per node and
  the MIM then sat closer to the iin track than capm.11 allows (1.34 um in Magic, 1.2 um in the
  KLayout deck). Raising the ring tracks 0.6 um away from iin gained nothing either, because the
  PMOS risers grew by as much. The MIMs stay below the NMOS row.
- **Less MIM than planned.** Device and charge-sharing capacitance is larger than the 5 fF the plan
  assumed, so about 11.6 fF of MIM per node already gives a charge per cycle near 200 fC (80 MHz at
  16 uA) against the planned 17 fF.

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
