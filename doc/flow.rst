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
     - one technology mapping pass only; it keeps the word clock register apart from the beat
       counter and saves CPU time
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

The run of ``tclsh flow/flow.tcl`` with the configuration and SDC of commit 4ef185f (``build/flow``,
two threads, under ``/usr/bin/time -v`` on an 8-core machine loaded by other work) is the only one
with the present settings. Its synthesis gave 15,777 cells (2,056 um2, 1,443 registers). The flow's
own repair, with both corners in one session, cleared every setup and hold miss after the clock
tree and found none after global routing, and the detailed router ended with no violation after
four passes. The script printed these figures, from OpenSTA on the routed layout with the flow's
OpenRCX parasitics:

.. list-table::
   :header-rows: 1
   :widths: 50 20 20

   * - Figure
     - Slow
     - Fast
   * - Worst setup slack, 5 % derate (ns)
     - 0.1624
     - 0.2807
   * - Worst hold slack, 5 % derate (ns)
     - 0.0281
     - 0.0185
   * - Detailed-routing violations
     - 0
     -

The run of commit 1067a22 before it, which computed pin access again in the router, gave the same
figures, the same violation count after each of the router's passes and the same routed wire
length (60,494 um) and via count (167,380). The routed block, drawn by ``benches/flow_image.py``
from that run's GDS, is ``doc/logic_routed.png`` (M2 to M7 only).

The run took 64.0 minutes and 112.9 CPU minutes (user and system time of every process, from
``/usr/bin/time``; the script's own record gave 6,771 CPU s), against 126.8 for the run of commit
1067a22. By step, from the flow's logs:

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Step
     - CPU min
   * - synthesis (Yosys, one ABC pass)
     - 2.0
   * - floorplan, tap cells, power grid
     - 0.8
   * - global placement, timing-driven
     - 3.3
   * - resizing and detailed placement
     - 0.7
   * - clock tree and its timing repair
     - 1.9
   * - global routing (8.9 of it in pin access)
     - 11.2
   * - detailed routing: four passes of 34.2, 34.6, 15.5 and 4.6 that left 3,725, 310, 185 and 0
       violations
     - 90.3
   * - fill, GDS and the final report with extraction
     - 1.6
   * - the script's timing at each corner, and the rest
     - 1.1

So the flow is still far over the 8 CPU minutes that the CI budget can leave it, and the router's
first pass alone costs four times that. The cost follows the size of the logic and not a setting
of the flow: the router's first pass costs about 0.11 CPU s a net here, and the kit's own gcd
example (291 cells) took 5.4 CPU minutes through the same flow on this machine. A lower placement
density and the clock nets' routing layers left the first pass unchanged, and the router's second
pin access, now skipped, was the one saving found (see the design failures, "Logic flow"). The
flow's bench therefore stays out of the signoff configuration, and the flow rows stay in
``signoff/pending`` with the figures of the run above.

LVS is not run. The stock flow's ``make lvs`` fails as installed, so no LVS figure is claimed.
