Logic flow
==========

The logic (``rtl/``, top ``gt_logic``) is taken from SystemVerilog to a routed ASAP7 block by the
kit's stock OpenROAD flow, driven by one Tcl script. ``tclsh flow/flow.tcl`` (also ``make flow``)
copies ``flow/config.mk`` and ``flow/constraint.sdc`` into its build folder (``build/flow``, or
``flow`` under the bench folder when it runs as a signoff command bench), runs
``make -C $FLOW_HOME`` there with ``WORK_HOME`` inside that folder, and prints the worst setup and
hold slack at each corner and the detailed router's violation count as ``name = number`` lines. It
exits non-zero when the flow fails or any figure cannot be read. Nothing the flow writes is
committed.

Flow settings
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Setting
     - Reason
   * - ``SYNTH_HDL_FRONTEND = slang``
     - the stock flow reads the sources with Yosys' ``read_slang``, as ``rtl/synth.py`` does
   * - ``CORNER = WC``, ``CORNERS = slow fast``
     - synthesis on the slow Liberty; placement, clock tree and routing repair against both the
       slow (SS, 0.63 V, 100 °C) and the fast (FF, 0.77 V, 25 °C) views of the kit
   * - ``ASAP7_USE_VT = SLVT``
     - the checkers behind the word crossing need the fastest cells (see the design failures,
       "Logic flow")
   * - ``HOLD_SLACK_MARGIN = 10``
     - 10 ps of hold margin in repair
   * - ``SYNTH_ARGS = -noabc``, ``ADDER_MAP_FILE`` empty
     - Yosys maps once, through ABC with the kit's speed script. Its own ABC pass and adder
       extraction merge the word clock register into the beat counter and give no fewer cells
       (see the design failures, "Logic flow").
   * - ``SKIP_REPORT_METRICS = 1``, ``REMOVE_ABC_BUFFERS = 1``, ``GPL_ROUTABILITY_DRIVEN = 0``
     - no metric reports, no timing repair before placement and no routability loop in global
       placement, for CPU time
   * - ``DETAILED_ROUTE_ARGS``
     - the stock arguments of the router plus ``-no_pin_access``, so that the router takes the pin
       access that the global routing step computed and stored, instead of computing it again
   * - ``NUM_CORES = 2``
     - two threads at most

Constraints
-----------

All times are in ps. The SDC is read by every step of the flow, and the script's own timing
sessions read the flow's final copy of it.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - Constraint
   * - ``clk2g``
     - 500 (2 GHz), from demux2
   * - ``word_clk``
     - generated clock, divide by 4, on the output of gt_deser's word clock register. The register
       drives the word clock through an inverter, which the flow clones next to every register, so
       the clock sits on the register itself and is inverted.
   * - ``d_word``, ``e_word`` into the word domain
     - multicycle 2 for setup and 3 for hold, counted on clk2g. The word register loads two clk2g
       cycles before the word clock rises and holds for four, so a crossing path has 1000 for setup
       and the register changes again 1000 after the word clock's edge.
   * - ``d``, ``e``
     - input delay 50 to 200 on clk2g
   * - APB inputs, every output but ``word_clk``
     - input and output delay 0 to 600 on the word clock's register edge
   * - ``rst_n``
     - released through two-register synchronisers on each clock: a 500 bound, no hold check
   * - derate
     - 5 % on cells and nets, early and late
   * - ports
     - driven by ``BUFx2``, outputs loaded with 2 fF

The script's timing reads the final database, the flow's parasitics (OpenRCX) and the final SDC in
one OpenROAD session for each corner, with that corner's Liberty alone and propagated clocks. The
flow itself repairs with both corners loaded in one session, where a divided clock takes the slow
corner's latency up to its divider at the fast corner too, so it repairs some hold misses that the
per-corner timing does not show.

Results
-------

The run of ``tclsh flow/flow.tcl`` on commit 871de2f (``build/flow``, two threads, under
``/usr/bin/time -v`` on an 8-core machine loaded by other work) is the latest. Its RTL has the
shared logic in gt_trim, gt_cdr and gt_seq, and its configuration and SDC are those of commit
4ef185f. Its synthesis gave 15,920 cells (2,058 um2, 1,443 registers) against 15,777 in the run of
4ef185f, because the kit's speed mapping took back what the sharing saved. The flow's own repair,
with both corners in one session, cleared every setup and hold miss after the clock tree, and the
detailed router ended with no violation after five passes. The script printed these figures, from
OpenSTA on the routed layout with the flow's OpenRCX parasitics:

.. list-table::
   :header-rows: 1
   :widths: 50 20 20

   * - Figure
     - Slow
     - Fast
   * - Worst setup slack, 5 % derate (ns)
     - 0.1739
     - 0.2820
   * - Worst hold slack, 5 % derate (ns)
     - 0.0143
     - 0.0164
   * - Detailed-routing violations
     - 0
     -

The run of commit 4ef185f gave 0.1624 and 0.2807 ns of setup slack, 0.0281 and 0.0185 ns of hold
slack and no violation. The routed block of the run of 871de2f (62,787 um of wire, 172,972 vias),
drawn by ``benches/flow_image.py`` from its GDS, is ``doc/logic_routed.png`` (M2 to M7 only).

CPU time
--------

The run of 871de2f took 64.5 minutes and 117.8 CPU minutes (user and system time of every process,
from ``/usr/bin/time``, and the same 7,065 CPU s in the script's own record), against 112.9 for the
run of 4ef185f. By step, from the flow's logs:

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Step
     - 4ef185f
     - 871de2f
   * - synthesis (Yosys, one ABC pass)
     - 2.0
     - 1.9
   * - floorplan, tap cells, power grid
     - 0.8
     - 0.8
   * - global placement, timing-driven
     - 3.3
     - 3.6
   * - resizing and detailed placement
     - 0.7
     - 1.0
   * - clock tree and its timing repair
     - 1.9
     - 2.3
   * - global routing (pin access 8.9 and 10.6)
     - 11.2
     - 13.1
   * - detailed routing
     - 90.3
     - 92.2
   * - fill, GDS and the final report with extraction
     - 1.6
     - 1.8
   * - the script's timing at each corner, and the rest
     - 1.1
     - 1.1

All figures are CPU minutes. The router's passes took 34.2, 34.6, 15.5 and 4.6 CPU minutes in the
run of 4ef185f and left 3,725, 310, 185 and 0 violations, and 33.0, 30.2, 16.9, 9.8 and 0.2 in the
run of 871de2f, leaving 4,089, 405, 269, 2 and 0.

The trials since the run of 4ef185f, on the RTL of that commit unless the shared logic is named
(numbered as in the design failures, "Logic flow"):

.. list-table::
   :header-rows: 1
   :widths: 10 50 15 25

   * - Trial
     - Change
     - Cells
     - Result
   * - 9
     - ABC's area script, synthesis only
     - 16,099
     - 1.1 CPU min of synthesis
   * - 10
     - area script, stock synthesis arguments and adder map
     - 16,003
     - stopped at the SDC's word clock check
   * - 11
     - gt_prbs alone, present settings
     - 1,865
     - 17.5 CPU min, router 10.3, routed clean
   * - 12
     - as 11, one site of padding on each side of every cell
     - 1,865
     - router 15.0 CPU min, routed clean
   * - 13
     - router's first pass on the global routing of 11, one thread
     - 1,865
     - 187 CPU s against 222 on two threads
   * - 14
     - shared logic, divider register without its inverter
     - 15,420
     - no clock tree on the word clock, stopped after the clock tree
   * - 871de2f
     - shared logic
     - 15,920
     - 117.8 CPU min, figures above

The flow stays far above the 8 CPU minutes that the CI budget can leave it. The cost follows the
size of the logic and hardly any setting. The router's first pass costs about 0.1 CPU s a net on
ASAP7 on this machine. A die of twice the area and the clock nets' layers left it as it was, and one
site of padding around each cell made it dearer on gt_prbs. Every OpenROAD step also spends about 9
CPU s reading the slow and fast Liberty. gt_prbs alone (1,865 cells after the flow's synthesis) took
17.5 CPU minutes through the same flow and settings, 10.3 of them in the router, so even an eighth
of the logic costs twice the share. Neither ABC's area script nor the stock synthesis arguments gave
fewer cells (see the design failures, "Logic flow"). The flow's bench therefore stays out of the
signoff configuration, and the five flow rows stay in ``signoff/pending`` with the figures of the
run of 871de2f.

LVS is not run. The stock flow's ``make lvs`` fails as installed, so no LVS figure is claimed.
