Counter flow
============

The counter (``rtl/talvik_counter.sv``) is taken through the stock OpenROAD-flow-scripts flow on
sky130hd, from ``flow/config.mk`` and ``flow/constraint.sdc``, up to the routed and finished design.
``benches/flow.py`` runs the flow and then times the result itself. signoff runs it as the bench
``flow``, and ``make flow`` runs it by hand into ``build/flow``. Nothing of the flow or the kit is
copied into the repository, and every run lives under the bench's own folder.

Constraints
-----------

.. list-table::
   :header-rows: 1

   * - port
     - constraint
   * - clk_vco
     - 8 ns (125 MHz), above the ring's 107 MHz ceiling
   * - clk_sample
     - 488.28125 ns (2.048 MHz)
   * - rst_n
     - input delay 0 on clk_vco, at most 8 ns to the synchronisers' clears, no removal check
   * - count[5:0], valid
     - output delay of half the sample period (max) and 0 (min) on clk_sample, 10 fF load

Every input is driven by a sky130_fd_sc_hd__buf_4. The clocks are asynchronous to each other. The
Gray word is the one path between them, and each of its bits is held to one clk_vco period with
``set_max_delay -ignore_clock_latency`` and no hold check. One bit at most can then be in flight
when clk_sample samples. The SDC sets a 5 % derate (0.95 early, 1.05 late), so the flow repairs
against the same derated timing that the bench judges.

Corners
-------

.. list-table::
   :header-rows: 1

   * - flow corner
     - Liberty
   * - slow
     - sky130_fd_sc_hd__ss_n40C_1v60
   * - fast
     - sky130_fd_sc_hd__ff_n40C_1v95

These are the kit's slowest and fastest libraries at the two ends of the 1.62 to 1.98 V supply.
The kit has no library above 1.95 V. On the routed counter of the run below, the same sessions
with the 100 C libraries gave 4.739 ns of setup and 0.242 ns of hold (ss, 1.60 V) and 7.011 and
0.132 ns (ff, 1.95 V), so -40 C is the worse end for both. The flow repairs both corners at once
with a hold margin of 0.1 ns.

How the bench judges
--------------------

After ``make finish`` the bench opens one OpenROAD session for each corner with only that corner's
Liberty loaded, reads ``6_final.odb``, the committed SDC and the flow's ``6_final.spef``, and
propagates the clocks. The SPEF comes from OpenRCX with the platform's rules, so both corners use
one RC corner. The bench fails when:

- the flow or an OpenROAD session fails, or a file or figure it reads is missing or unreadable,
- ``check_setup -verbose`` reports anything,
- a net with a load has no parasitics,
- the derates as read back from the timer are not 0.95 and 1.05,
- no path is timed.

The setup and hold slack are the worst over both corners and include recovery and removal on the
asynchronous clears. ``route_violations`` is the sum of the markers that the detailed router's
checker (``drt::check_drc``) finds on ``6_final.odb`` and the nets that ``check_antennas`` flags.

Results
-------

All figures come from ``signoff sim signoff/talvik.toml flow -j 1 --out build/signoff/flow``.

.. list-table::
   :header-rows: 1

   * - figure
     - slow
     - fast
     - limit
   * - setup slack (ns)
     - 4.471
     - 7.017
     - at least 0
   * - hold slack (ns)
     - 0.164
     - 0.117
     - at least 0
   * - route violations
     - 0
     -
     - 0

The worst setup path is the clk_vco incrementer into ``vco_binary[5]`` at the slow corner. The
worst hold path is the removal check of ``sample_rst_n`` at the fast corner. The design holds 36
flops and 160 cells before fill, on 1702 um2 of a 70 x 70 um die (51 % of the core). Synthesis
merges ``vco_gray[5]`` into ``vco_binary[5]``, which always holds the same value. The flow's own
final report gave the same setup slack and 0.111 ns of hold with both corners in one session. One
bench run took 64.9 s of user and 9.3 s of system CPU (1.24 CPU minutes) and 73 s of wall time.

Static timing covers neither metastability in the synchronisers nor the Gray code's one-bit
property. The logic bench covers the function and the reset.
