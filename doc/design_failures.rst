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
- **Less MIM than planned.** Device and charge-sharing capacitance is larger than the 5 fF the plan
  assumed, so about 11.6 fF of MIM per node already gives a charge per cycle near 200 fC (80 MHz at
  16 uA) against the planned 17 fF.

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
