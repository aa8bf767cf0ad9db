Design review findings
======================

The plan was reviewed once before any design work, against ordinary operation, limits and mode
changes, and budgets. Each finding below was worked by hand on a concrete case. The table keeps the
failing case, its severity, the fix that the plan now carries and the test or run that covers it. A
finding whose test belongs to a part that is not built yet is marked open, and the same item stands
in ``signoff/pending``. Figures in the status column are from schematic simulations by the
benches named there.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 22 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - With a causal channel and a 1-UI window h-1 is positive everywhere in the eye, so equal UP and
       DN weights walk the loop early. A worked Gaussian case lost the eye from 45 to 26 mVppd 17 ps
       early.
     - blocker
     - UP and DN carry programmable weights (pd_weight in gt_cdr, cp_up and cp_dn in cpump), chosen
       with the model so that lock lies within 3 ps of the eye-height maximum at every corner.
     - Model time-step CDR from a cold start, 1e6 UI at tt, ss and ff, then the logic bench on the
       same model.
     - covered on the model: with the reset weights 4 and 2 the logic bench locks every corner 0.2 to
       0.7 ps from the eye maximum, and the lane bench runs the transistor lane on the controls that
       the logic found on its own block runs (0 errors at every corner, see R2 for how far the lane's
       own eye centre lies from that code)
   * - R2
     - The chain after the PI (varactor node, cml2cmos, clk_way, summer switch) is 40 to 90 ps at tt
       and slower at ss, far more than the assist's reach, so a code found on a model that ignores it
       samples far from the lock point.
     - blocker
     - The model's phase table is the measured delay from the bench I/Q crossing to each way's
       integrate edge for all 128 codes at each corner, with the lane's loads.
     - Lane prints lock_offset_codes at tt, ss and ff.
     - open: lock_offset_codes -4.33, -5.02 and -1.91 at tt, ss and ff (lane bench, clean-clone CI run
       of 0305ae8), against 1. The model's eye centre on the same samples lies within 0.4 ps of the
       lane's at tt and ss and 1.6 ps at ff, and the model locks within 1.2 ps of its statistical
       eye's height maximum, so the offset is the distance from that maximum to the centre of the
       eye's width. Three attempts are recorded in the design failures; listed as ``review-R2``
   * - R3
     - Nine runs on whole codes know each eye edge only to one PI step, 12 to 25 % of the eye, and a
       live assist pulls off-centre runs back.
     - blocker
     - Margin runs with the charge pump off, bench I/Q clocks delayed in steps around the predicted
       edges, each edge the interpolated zero crossing of the inner eye height.
     - Unit tests of the margin code, then the lane's margin_error_pct.
     - covered: ``tests/test_margin.py`` (widths of 21.0 and 12.0 ps off the grid within 0.5 ps,
       unequal sides in both orders, an edge outside the scan, swapped and missing points), and the
       lane bench's margin run gives margin_error_pct 0.08, 0.24 and 1.9 % at tt, ss and ff
   * - R4
     - The trim nulls CTLE, summer and slicer offsets together. With summer gain 3 to 4 the total
       sigma at the slicer reaches 17 to 43 mV, so a 5-sigma StrongARM trim covers only 1.5 to 3.2
       sigma of it.
     - major
     - Total sigma kept at or below 18 mV by sizing the summer and CTLE pairs, trim range at least
       five times that at ff, steps of at most 3 mV, trims of sign and 6 bits.
     - Slicer bench (offset_total_sigma_mv, trim_range_mv, offset_trimmed_max_mv).
     - partly covered: the slicer bench runs at every corner, but its total sigma (15.7 to 23.6 mV on
       6 seeds, not 64) is over the 18 mV target at tt and ff
   * - R5
     - A direct tap driven by the way n-1 StrongARM weighs each bit by how fast it decided, 0.68 to
       0.81 of full scale at ss, leaving 7 to 12 mV of residual ISI.
     - major
     - The tap tail is switched on by a clk_way strobe at a fixed time after the window opens, later
       than the slowest in-eye decision.
     - Summer bench with way n-1 inputs of 5, 20, 50 and 150 mV at each corner (tap weight spread at
       most 2 %), then the lane's eye_error_pct.
     - partly covered: the slicer bench prints tap_weight_spread_pct with way n-1 inputs of 5, 20, 50
       and 150 mV at full tap code, 0.46, 1.01 and 0.32 % at tt, ss and ff; the lane's eye_error_pct
       is printed and misses (178 to 236 %), from the summer's saturation, which the model leaves out
   * - R6
     - Each sr_latch holds 4 UI and neighbours update 1 UI apart, so one vote in four paired bits of
       different groups and the charge per vote followed overlaps of 1 to 3 UI.
     - major
     - A group latch presents one group's d and e and the next group's d0 together, and the charge
       pump is gated by a fixed-width clk_way pulse.
     - Assist bench on recorded model bits: vote_mismatches = 0, charge per group within 10 %,
       latency_ps at most 1000.
     - covered: the assist bench drives pbpd, mfl and cpump with 24 groups of d and e recorded from
       the lane model at tt on PRBS7 (8 each at -0.25, 0 and +0.25 UI from its lock, in
       ``tests/cases/assist_groups.txt`` with its generator) and fails on any miss of the three
       checks; vote_mismatches 0, charge spread 0.57, 0.76 and 0.65 %, latency 344, 347 and 339 ps
       at tt, ss and ff (assist bench, schematic); the run holds 4 UP votes (one from the clean
       latency group) and 4 DN votes
   * - R7
     - The obvious PI decoder flips the quadrant and 31 units together at 31/32, so a 10 to 20 ps
       skew at ss points the mixer far off and a runt on clk2g can slip the divider.
     - major
     - Decoder in which every one-code step moves exactly one unit, thermometer direction alternating
       by quadrant, codes retimed to the PI clock.
     - PI bench steps the code with running clocks across every quadrant boundary and mid-quadrant,
       both ways, at every corner (step_glitch_deg, clk2g edge count).
     - partly covered: the pi bench gives step_glitch_deg of 0.83, 1.66 and 0.43 at tt, ss and ff; the clk2g
       edge count during steps is not checked yet
   * - R8
     - With d held at 0 the rule gives no votes and the self-synchronising checker counts no errors,
       so a dead data path reads as locked and error-free.
     - major
     - gt_prbs synchronises only at a one density near 50 % and counts an all-zero stream as errors,
       gt_seq needs a vote rate and a one density near 50 % on every way before lock.
     - Logic bench cases with the data forced to all zeros and all ones after lock, and a gt_prbs test
       on an all-zero stream.
     - covered: the logic bench's cases data_all_zeros and data_all_ones end in fail code 3 within
       their time-outs, and a gt_prbs test counts every bit of an all-zero stream as an error
   * - R9
     - Every lane run pays about 30 UI of channel flight, and block runs repeat in three benches, so
       the CPU budget was short by about three times.
     - major
     - Lane main and margin runs as parallel processes on short fixed bit windows, the PI table as one
       stepped transient, faults aimed at block rows, each bench's minutes set from its measured CPU
       seconds a bit.
     - The lane prints cpu_s_per_bit, and a whole signoff run in a clean clone records each bench's
       CPU time.
     - covered: the lane's main and margin runs go side by side on fixed bit windows, the PI table is
       one stepped transient, cpu_s_per_bit is printed and ``.ci/run`` prints each bench's CPU minutes
       and the total, and the block runs that the lane and model benches share are simulated once and
       kept by key (``model/block_cache.py``), which the CTLE fault's model runs also read for the
       blocks it leaves alone; the clean-clone CI run of 0305ae8 took 134.2 CPU minutes against 150
       (163.6 in the run of 8aa978b, 204.6 before the shared block runs)

Review of the first lane
------------------------

The first transistor lane was read again as netlists and rerun on a second host. Its findings take
the same form, and the same rule holds for figures: each names its bench and is a schematic
simulation unless it says model.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 22 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - L1
     - The channel test compared the regenerated ladder with the committed one as text, and on another
       x86 host the fit moved in the sixth digit, so ``make test`` stopped before signoff.
     - blocker
     - Element values compared within a relative tolerance of 1e-4, names and nodes exactly.
     - ``tests/test_channel.py``: the committed ladder passes, a copy with one element moved by 1 %
       fails, a sixth-digit move passes.
     - covered
   * - L2
     - The lane cost 8.5 to 10.4 CPU s a bit, with 4,612 devices, 600 time points a ns and 4 Newton
       iterations a point, so corners, margin runs and faults could not fit CI.
     - blocker
     - PI mixers (1,022 to 332 devices each, Gray-coded code with one retiming rank), demux2 (894 to
       259), pbpd (324 to 152) and slicer trim decoding (856 to 568 for eight) cut the lane to about
       1,400 devices; KLU with abstol 1e-10 and vntol 1e-5 at the 2 ps step.
     - ``.ci/run`` prints each bench's CPU minutes and the total; the lane prints cpu_s_per_bit,
       time_points and newton_iterations.
     - covered: the lane (2,477 FinFETs with mismatch) took 2.71, 2.35 and 2.94 CPU s a bit at tt,
       ss and ff in the clean-clone CI run of 0305ae8, against the 3 s target, with bench sources that
       set no breakpoints and trapezoidal integration at a 4 ps step; the whole CI run took 134.2 CPU
       minutes against 150
   * - L3
     - With the tt codes ss gave 15 errors in 264 bits and a negative eye, and about a third of the
       main cursor was left as ISI after the tap.
     - blocker
     - Cursor table at the summer output from the model's block runs, codes from the logic at each
       corner, CTLE, summer and tap sized for 45 mVppd at ss.
     - The model bench prints the cursors at each corner; ``prbs_errors`` and ``eye_height_slow`` at
       ss.
     - covered: the cursor table is in the README, and the lane runs on the logic's controls at every
       corner with the eye at ss 71.2 mVppd
   * - L4
     - Mismatch and junction capacitance were absent from the lane.
     - major
     - Junction geometry on every device by one rule from the kit's design rules; the lane at the
       slicer bench's seed with gt_trim's codes.
     - Every cell carries asej, adej, psej and pdej; the lane bench runs at seed 1 with the trims that
       gt_trim found on the model, whose offsets come from the in-place slicer runs of that seed.
     - covered
   * - L5
     - The assist range was measured on a CML stand-in with ideal 500-ohm loads.
     - major
     - Range measured on the real pi_mixer outputs, with bias_gen and cml2cmos loads.
     - ``assist_range`` at each corner: 8.93, 4.96 and 11.67 ps at tt, ss and ff with the varactor gates
       AC-coupled.
     - covered
   * - L6
     - cml2cmos takes each phase from one leg of the PI pair, so the four phases' spacing follows two
       separate self-biased chains.
     - minor
     - Measure the spacing error of all four phases at each corner; a differential converter if it
       exceeds one PI step.
     - The pi bench prints phase_spacing_error_ps on codes reached by one step or held: 1.04, 1.21
       and 0.78 ps at tt, ss and ff (clean-clone CI run of d505c14) and 0.82 to 1.19 ps at the
       crossed corners (``make crossed``), under the 1.95 ps step. The third cycle after a 32-code
       jump reads up to 3.30 ps (phase_spacing_after_jump_ps, ss at 0 °C), while the clocks still
       settle.
     - covered

Review of the trained lane
--------------------------

The trained lane was read again as netlists, waveforms and code, and run again in a clean clone with
the link model's loops opened. Its findings M1 and M5 to M8 changed the front end, the clocking and
the lane's start, and M11 the documents. The figures in the status column are schematic simulations
of this tree by the bench named, and the lane figures are those of the lane bench
(``signoff sim signoff/gangtrack.toml lane``) at each corner.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 22 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - M1
     - The lane's main run started every node at 0 V, so vctrl sat at 0.05 to 0.13 V for the whole run,
       under the pump's compliance and far from vrdac, and the lane's figures were those of a railed
       assist.
     - blocker
     - The assist starts parked with vrdac, vctrl, the pump's UP switch node and the varactor plates at
       the rdac level and the varactor gates at vdd. The bench holds vrdac and vctrl until 1 ns,
       because the devices' internal drain nodes start at zero under uic. assist_en rises 12 UI after
       the first bit with a 20 ps edge.
     - The lane prints vctrl_mean_v, vctrl_min_v and vctrl_max_v over the compared bits beside the
       compliance range of the corner's assist block run; ``tests/test_lane_start.py``.
     - covered: vctrl stays within 0.364 to 0.423 V over the compared bits at every corner, inside the
       pump's compliance of 0.14 to 0.55, 0.18 to 0.49 and 0.13 to 0.60 V at tt, ss and ff (lane bench,
       clean-clone CI run of 0305ae8), with the front end also started at its operating point
   * - M2
     - The d(n) = 1 samples with d(n-1) = d(n+1) carry the residual h1 with the sign opposite to
       h-1, so away from lock they point the wrong way: the weighted vote of the digital PD turned back
       at +0.111 UI and the pump's at +0.166 UI at tt, and a 0.36 UIpp jitter carried the phase to
       +0.30 UI with the assist on.
     - blocker
     - gt_cdr, its Python twin, the model's PD and group votes and pbpd vote only where d(n-1)
       differs from d(n+1); way 0 of pbpd takes the previous group's d3 through a window latch (ck0
       and ck90 high) and a ck270 latch. The first group of a run has no valid previous bit, and the
       assist bench leaves it out; in the lane the assist is parked until after lock.
     - The twin against gt_cdr word by word (``tests/test_cdr_loop.py``); the rule's known answers
       (``tests/test_model_cdr.py``, ``tests/test_assist.py``); pbpd's eight way outputs against the
       rule in the assist bench; the model bench prints pd_reversal_ui.
     - covered: pd_reversal_ui 0.434, 0.416 and 0.416 UI at tt, ss and ff against 0.35, pbpd with no
       way or group vote against the rule at any corner (model and assist benches, clean-clone CI run
       of 0305ae8)
   * - M5
     - The summer's weak-inversion pair was 1 dB compressed at 40 to 60 mV while the CTLE output's
       median was 179 mV, so the linear model's eye was 2.9 to 3.7 times the lane's.
     - blocker
     - A degenerated summer pair (5 kohm between split tails, 125 uA at tt) with integrate and dump
       switches and 26 fF integration capacitors; the error slicer's level step cut to about 1/1.6.
     - The summer block prints the 1 dB compression input and the share of the CTLE's PRBS7 samples
       inside it; the lane prints eye_error_pct and error_ones_on_ones.
     - partly covered: eye_error_pct 11.05, 17.63 and 7.84 % at tt, ss and ff with 0 errors at every
       corner (lane bench, clean-clone CI run of 0305ae8), with the model on the CTLE pulse fitted to
       its PRBS7 run and bias_gen's mirror devices eight times larger. With a 5 kohm degeneration
       every PRBS7 sample lay inside the compression, but way 1 at ss read ones of 38 mV as zeros, so
       the degeneration is 3.5 kohm, with 82, 83 and 99 % of the samples inside (model bench, same
       run), listed as ``review-M5-linear-share``. error_ones_on_ones is 0.39, 0.71 and 0.29, with
       the level at the top of its DAC at ff, listed as ``lane-level-share``
   * - M6
     - ck0 alone carried the demux divider, a latch clock and the mixer's retiming inverter, so way
       0's window was 57.7 ps at tt and 56.0 ps at ss.
     - major
     - Dummy inverters give each phase ck0's 7 pmos and 7 nmos gate fins; clk_way's output pull-up
       from 4 to 5 fins centres the windows; the model's PI table carries the same phase loads.
       Later, against the mismatch, the converters' second stage became AC-coupled and self-biased
       with a cross-coupled pair between the two sides, and clk_way's window start and end paths
       were widened.
     - ``gangtrack/way_windows.py`` with ``tests/test_way_windows.py``; the lane prints
       window_error_ps and each way's window; the clock chain deck with and without the lane's seed.
     - covered: with the changed converters and clk_way the lane gives window_error_ps 1.23, 1.48 and
       1.64 ps at tt, ss and ff with the lane's mismatch seed 1 (lane bench, clean-clone CI run of
       0305ae8; 3.06 and 3.80 ps at tt and ss before), and the clock chain deck 0.76, 1.18 and
       0.91 ps without mismatch and 1.28, 1.80 and 2.29 ps with seed 1. The worst phase spacing
       stays within one PI step (row L6)
   * - M7
     - The first CTLE stage's tail fell to 89 mV Vds against 113 mV vdsat at ss over PRBS7 and stayed
       under it 18 % of the time.
     - major
     - Tails of 6400 fins at 20 nm (vdsat 85 mV at ss) with 15-ohm degeneration, the zero shared
       between C1 and the tails' junctions.
     - The ctle bench reads each tail's Vds less its vdssat over one PRBS7 period through the channel
       (tail_headroom_mv); ``make crossed``.
     - covered for the tails: 73.4, 19.3 and 114.3 mV at tt, ss and ff, and both crossed CTLE misses
       mended (12.22 and 13.16 dB, Crossed corners). The input pairs still leave saturation
       by up to 109 mV at ss and 101 mV at the crossings on the widest swings, listed as
       ``ctle-pair-headroom``
   * - M8
     - The PI mixer's unit sources ran at 107 mV Vds against 150 mV vdsat at ss, its pairs near the
       edge, the idle bus floating, and every quadrant step moved 9.17 degrees at ff, 105 C and 0.665 V.
     - major
     - Unit sources of 48 fins on a local diode (vdsat 113 mV at ss), 8-fin unit switches, pmos
       sources that carry a third of each load's current, and an empty bus with both polarity
       switches open, held near its tails by 100 kohm.
     - The pi bench prints pi_headroom_mv and the unit, pair and loaded-pair headroom; ``make crossed``.
     - partly covered: unit sources 85.3, 26.1 and 112.8 mV above vdssat and pairs of 16 units or more
       45.6, 9.8 and 40.9 mV at tt, ss and ff (``signoff sim ... pi`` on 10bd40d, schematic); the
       crossed quadrant step is 1.95 to 2.01 degrees (``make crossed``, step deck read by hand). Pairs
       that carry one or a few units run below vdssat at every corner, listed as
       ``review-M8-light-pairs``
   * - M10
     - gt_seq kept its window faults from the trim, so a 32-word acquisition limit reported fail code
       3 (density) on a healthy path, and good windows short of lock_windows reported 7, "no window
       ended". PRBS_ERRORS counted each bit error three times.
     - major
     - The lock check windows wait for acquisition, a flag records whether a window ended in the
       present acquisition, code 6 stands for good windows short of the count, and the PRBS checker
       counts each flipped bit once.
     - The logic bench's acquire_timeout and acquire_short_run cases expect 7 and 6 exactly; RTL tests
       of the PRBS count.
     - covered: 10 cases with no failure (logic bench, clean-clone CI run of 0305ae8)
   * - M11
     - The README called the lane's codes hand-chosen, named signoff by a workplace term and said
       the pump weights came from example parameters, and two pending rows quoted CPU figures of
       runs made beside other work.
     - minor
     - Statements rewritten from the runs; CPU quoted only from a CI run with nothing else on the
       machine.
     - README read against the last CI run.
     - covered
   * - T1
     - PRBS7 sent during the trim passes the cal short, and trimmed offsets exceed 12 mV.
     - major
     - Far end idle during TRIM, stated in the README.
     - Slicer bench, no data at the pads.
     - documented, not simulated
