Design failures
===============

Each entry is a failure met while building the lane, with its cause and the fix that stands now.
Every figure here is from a schematic simulation in ngspice 45: the block's unit deck in
``benches/unit/`` at tt unless a corner is named, the signoff bench named in the entry, or lane runs
of ``benches/lane.py``. The channel figures compare the generated ladder with the closed-form line of
``gangtrack/rlgc.py``.

Channel model
-------------

Skin-effect fit off by 0.9 dB at 8 GHz
   Four skin branches at fixed log-spaced corners, fitted by non-negative least squares, cannot
   follow the square-root law with one corner a decade. The fit now frees the corners, adds a fitted
   series inductance and uses five branches of each kind, which leaves 0.14 dB at 16 GHz.

Dielectric ripple of 0.1 dB between 8 and 16 GHz
   The dielectric branches had fixed Debye corners. Their corners are now fitted with a square-root
   weighting, which removed the ripple.

Generated ladder not reproducible
   The fitter stopped at its default tolerance, so a rerun moved values in the fifth digit and the
   generated file no longer matched its generator. The tolerance is now 1e-13.

Ladder compared digit by digit
   The test of the committed ladder compared it with the generator's output as text, and on another
   x86 host (and on this one under load) the fit moved in the sixth digit (Rdip8 2739.22 against
   2739.21), so ``make test`` stopped before signoff. Element values are now compared within a
   relative tolerance of 1e-4, names and nodes exactly, and a copy with one element moved by 1 %
   fails the comparison.

Behavioural lane
----------------

Supply node read as the parameter vdd
   On the lane's instance line of 123 nodes ngspice replaced the node name ``vdd`` with the
   parameter of the same name from the corner header, so everything inside rx_slice sat at 0 V and
   the operating point was singular. A short instance line does not show it. The bench now names
   its supply node ``supply``.

Summer outputs floating at the operating point
   Outside precharge the behavioural summer's output nodes had only capacitors and current sources,
   so the DC matrix was singular. A 1 Gohm leak to the supply now holds them.

Voltage-controlled capacitor stalled the transient
   A behavioural capacitor written as ``c='expression'`` (and as ``i = C(v) * ddt(v)``) stopped the
   transient at the first clock edge. The varactor stand-in is now a fixed capacitor with a sensed
   current plus a controlled current in proportion to it.

Front end
---------

Cal switch too weak
   The first cal transmission gate (lvt, 32 fins) cut the pad differential by only 10 %, because at a
   0.5 V common mode neither device has overdrive. It is now slvt with 1000 fins a device, which
   gives 16 to 20 dB of attenuation.

CTLE tails dominated the offset
   With 400-fin tails mirrored straight from vbn, the tails ran in weak inversion and gave two thirds
   of a 0.21 sigma1 output offset. The tails now use a local reference copy, 1600 fins and 40 mV of
   source degeneration, which brings the offset to 0.113 sigma1.

CTLE over-equalised the channel
   The first sizing peaked at 23 GHz and left h1 at -22 % of the main cursor with 34 mV of tail
   headroom at ss. The zero was raised (320 ohm, 160 fF), 5 fF output caps were added and the loads
   were lowered to 180 ohm with a 360-fin pair. The sampled h1 stays negative, about -6 % when
   averaged over the 1-UI window at tt.

Summer and tap DAC
------------------

Gain too low for ss
   The first input pair (8 fins at 30 uA) gave a gain of 2.45 at +-50 mV at tt. The pair is now 32
   fins with a 35 uA tail, which gives 3.07 at tt and 2.19 at ss.

OSDI instance names
   Cell devices named M failed in hand decks with "incorrect model type", because ngspice needs OSDI
   instances to start with N. Every cell names its devices N.

Slicers
-------

Trim by long-channel injection worked backwards
   Trim devices with l of 640 nm to 1 um acted mainly as capacitance on the integrating node, so the
   trim moved the wrong way and saturated. The trim is now binary resistors to the tail, each
   switched below its resistor.

Trim sign asymmetric by up to two times
   A weak sign inverter on a shared foot device was pulled down by the tail step at each clock edge.
   Each branch now has its own NAND and inverter enable, which made the two signs agree within
   0.05 mV.

Non-monotonic trim carries
   Switch losses and the concave offset curve under-weighted the top bits at 31 to 32 and 62 to 63.
   Bits 4 and 5 were made 3 % and 6 % stronger (9 % for the level's bit 5).

Shared side switch under each trim bank
   One switch driven by the sign under each side's binary bank (three devices for the sign) let the
   shared node lag the tail, more so the more bits were on. The trim saturated at 74 to 87 mV, the
   LSB reversed above code 32 and the two signs differed by 20 %. Each branch keeps its own switch.

Stacked bit and side switches slowed the slicer
   A bit switch stacked on a side switch in each branch (43 and 55 devices) was linear and symmetric,
   but the selected side's stack nodes loaded the tail, so at ss it resolved about 2 ps slower, and
   with junction geometry the raw sigma fell to 8.25 mV, below the 9 mV floor. Each enable is now a
   transmission gate from its magnitude bit plus one clear device (65 and 77 devices).

Trim enable held weakly by a single pass device
   A pass device plus a clear device per enable held one output level weakly, which left a
   sign-dependent jump of 2 to 3.5 mV at code 0. The full transmission gate removed it.

Clocking and demux
------------------

Window 72 ps wide
   The window-end path through the loaded ckb inverter had one stage more than the start path. The
   start path now has two inverters as well, sized to trim the window to 62.4 ps.

Tap strobe lost at ss with doubled wire load
   Minimum-fin stacked delay stages were dominated by the 0.15 fF wire loads, so the strobe started
   after the window closed. The delay stages are now 3 to 4 fins and the strobe gate 4 to 6 fins.

Divider stopped at ss with doubled wire load
   Retiming from one phase to the next in 62.5 ps failed once a minimum flop's clock-to-q reached
   60 ps. Every retiming flop now samples an input at least 125 ps old.

Tap strobe lost at ss with junction geometry
   With junction capacitance on every device the stacked strobe delay stage slowed by 8.8 ps at ss,
   the strobe became an 11 ps runt and the full-code tap weight fell to 1.7 mV. Stage 3 is no longer
   stacked, which gives strobe delays of 22.5, 31.1 and 17.8 ps at tt, ss and ff (clk_way unit deck).

Demux latches floated at the assist bench's operating point
   The first pbpd on clocked-inverter latches left one half of every latch off with all phases low,
   so the operating point of the assist bench failed. pbpd now uses pass-gate and inverter latches,
   one half of which conducts whenever the clocks are equal. demux2 keeps clocked-inverter latches,
   so its unit deck starts with uic, as the lane does.

Phase interpolator
------------------

Phase jumped 45 degrees within a quadrant
   The bench's 40 ps edges did not overlap across the 62.5 ps I to Q spacing. An RC low-pass on each
   input (3 kohm, 22 fF) and 30 fF on each output made the blend linear.

Starved unit tails
   A 48-fin polarity switch and the unit switch dropped 140 mV and left the unit sources in triode.
   Polarity switches of 128 fins, 96-fin pairs and 4-fin unit switches leave about 150 mV.

Cross-coupled pair in cml2cmos stalled the lane
   A weak cross-coupled inverter pair between the two sides of cml2cmos made ngspice's Newton
   iteration fail at 5 ps steps, first in the whole lane and then in the cell alone. Without it the
   duty cycle moved from 49.3 % to 49.2 %, so it was removed.

Mixer flops floating at the first operating point
   The smaller mixer's flops had no keeper, so with ck0 held at 0 their outputs floated and the pi
   bench's operating point failed. Each flop output now has one weak keeper.

Wrong phase at code 32
   Flop bit 4 could not drive the 96-fin row switches directly against its keeper. That bit and
   column line 3 now have buffers.

Step glitch of 2.80 degrees at ss
   A column change moved units between row nodes of one bus that sat up to 25 mV apart, and at ss,
   short of tail headroom, the output common mode stepped by 3 to 9 mV, which the single-ended
   cml2cmos turned into edge shifts. Row switches of 256 fins with strong drivers bring the glitch to
   1.99 degrees at ss (pi bench). The table's DNL rose from 1.77 to 2.01 degrees at tt and is 3.96
   at ss, because the first unit into an empty pair now charges more bus capacitance.

Assist
------

Varactor range 3 ps
   The first varactors (lvt, l of 20 or 60 nm, 2-fin plate switches) rode on the switch resistance
   and had their C-V step below the pump's range. They are now slvt at l = 100 nm with 8-fin
   switches a weight, which gives 5.9 ps at tt.

Pump current 87 uA instead of 140 uA
   Weight switches in the source legs degenerated the mirrors by about 33 mV. The weights are now
   switched on the mirror gates, parked at the rail.

Pump mirrors sized for another reference
   The pump was sized for 5 uA a fin at l = 60 nm, while bias_gen's reference gives 2.5 uA a fin at
   l = 40 nm. The pump now re-mirrors locally from 4-fin devices into its own diodes.

Charge per vote 35 % high with the real cpg pulse
   clk_way's cpg is 57 ps wide, more than the 30 to 60 ps first assumed for the pump. The loop
   capacitor went from 300 to 900 fF and the leak resistor to 120 kohm, keeping a 120 ns time
   constant.

Group vote wired to the wrong pulse
   rx_slice first gated the pump with cpg of way 1, which ends on the ck270 edge where the group
   latch changes its votes. It now uses cpg of way 0, which sits in the middle of the votes' hold.

Assist pushed the clocks the wrong way
   The pump raised vctrl on an early (UP) vote, and a higher vctrl shrinks the varactors, so the
   clock edges moved earlier still: positive feedback, which a lane run cannot show because the
   assist then simply sits at one end of its range. The model's block runs gave +11.8 mV a vote and
   -21 ps/V. rx_slice now feeds UP votes to the pump's discharging side with the cp_up weight and DN
   votes to its charging side, and the assist bench drives the pump the same way (an UP vote now
   moves vctrl by -11.4 mV at tt, model block run).

Assist range on the real mixer load
   Measured on the real pi_mixer outputs instead of the CML stand-in with 500-ohm loads, the range is
   4.16, 1.64 and 6.10 ps at tt, ss and ff (assist bench). At ss the PI output common mode is 0.40
   to 0.43 V, so the steep part of the slvt varactors' C-V lies at vctrl below 0.26 V, under the
   pump's compliance of 0.18 to 0.49 V. Units 1.4 times larger gave 2.18 ps at ss and were not kept.
   Not fixed yet: the varactors need a bias that does not follow the PI common mode, or the pump a
   compliance that reaches lower.

Varactor gates followed the PI common mode
   The entry above has this fix. With the varactor gate on the PI output, its C-V moves with the
   output common mode (0.40 V at ss, 0.48 V at tt) while the pump's compliance moves with vdd. Each
   gate is now AC-coupled to the output through a capacitor of 28 fF a weight and held at vdd by a
   resistor of 12 kohm over the weight, so the varactor sees vdd - vctrl at every corner. The
   varactors are rvt at l = 200 nm, 14 fins a weight, whose steepest C-V lies near vdd - vrdac. The
   attempts, as range at ss on the bench's code-16 range deck with settled gates: lvt at l = 100 nm
   with 10 fins, 10 fF and 40 kohm gave 1.91 ps (4.38 ps before the gates had settled, see below);
   rvt at l = 100 nm gave 2.09 ps; rvt at l = 200 nm with 10 fins and 20 fF gave 3.86 ps with
   13 kohm and 3.66 ps with 8 kohm; 14 fins with 28 fF gave 5.06 ps, and 16 fins 5.60 ps. Plate
   switches of 14 fins a weight added only 3.5 %, so they stay at 8. The assist bench now gives
   8.93, 4.96 and 11.67 ps at tt, ss and ff. The steeper C-V also raises the phase of one vote to
   0.82, 0.43 and 1.10 ps (chain runs of the same bench), above the 0.5 ps planned for the pump at
   kp = 1111 at tt and ff, and the charge error to 3.6, 3.1 and 4.8 %.

Range read before the mixer had settled
   The range deck read its first vctrl point 3.5 periods after the start, while the PI output and
   the converters' input bias were still settling, so the old cell's range at tt read 4.16 ps
   where the settled figure is 3.95 ps. The AC-coupled gates made it worse (0.5 ps too much delay at
   ss). The bench clocks now sit at mid-level until their first edge, so the operating point starts
   both outputs near their running common mode, and the first point is read after 6.5 periods.

Assist bench too dear for the CI
   The bench took 9.5 CPU minutes at tt on a loaded machine, almost all of it in device evaluation
   at a 1 ps step: two range runs of 487 devices and the chain of 771. The range and chain runs now
   hold the mixer core's steering lines at the code's levels, as the pi bench's table does, replace
   the static rdac by a source at its own vrdac, and take 2 ps steps. With the old cell at tt the chain
   gave the same figures (charge error 2.619 against 2.631 %, latency 343.4 ps both, phase per vote
   0.147 against 0.149 ps, 32 votes without a mismatch) and the range its settled 3.949 ps, in 2.7
   CPU minutes. With the new cell the bench took 2.9, 2.6 and 3.6 CPU minutes at tt, ss and ff on
   the same loaded machine, and the model's assist block 1.7 minutes at tt against 4.9 before.

Swaps into the behavioural lane
-------------------------------

Each group of cells was swapped into the behavioural lane at tt in turn. The front end (bias_gen,
rx_term, ctle_stage) and then the summers with the tap DAC carried PRBS7 without errors over 96 bits.
Swapping in the StrongARMs and SR latches next to the behavioural summer and clocks stopped the
transient with "timestep too small", because the StrongARM kickback landed on the behavioural summer's
ideal current sources. The remaining cells were taken straight into the whole transistor lane rather
than mixed with stand-ins.

Transistor lane
---------------

Operating point of the whole lane
   With every latch balanced, the DC operating point needed several minutes of gmin stepping and at
   times failed into source stepping. The lane now starts from zero with the supply ramped in 100 ps
   (uic), and the TX idles at the termination voltage so the coupling capacitors start at their
   steady charge.

Newton failures at 5 ps steps
   With a 5 ps maximum step the transient stopped with "timestep too small" near the first clock
   edges, with either integration method and with looser tolerances. A 2 ps maximum step runs
   through, at about 7.5 CPU seconds a bit.

Codes searched at tt fail at ss
   The search picked PI code 3 and tap 24 from 40-bit runs at tt, where the tap sweep compared eyes
   over 16 to 24 bits and the differences were within that short window's scatter. At ss, where the
   clock chain is about 25 ps slower, the lane with these codes gave 15 errors in 264 bits and an eye
   of -51.7 mVppd, while PI 4 and tap 0 had given 0 errors and 30.3 mVppd. Not fixed yet: the codes
   need longer search runs and a search at each corner, and finally the logic on the model.

Lane compared bits from before the data arrived
   The first transistor lane run showed 7 errors in 64 bits with a 322 mVppd eye, because the bench
   skipped its lead bits counted from the first TX bit while the received stream starts at time zero,
   so the TX idle was compared with the pattern. The bench now skips the idle as well, after which
   the same run had no errors.

Search runs measured no eye
   The 40-bit search runs left too few slicer samples after a skip of 24 UI past the idle, so every
   run of the first PI sweep failed its measurement. The eye now leaves out 12 UI after the idle, and
   the search measures finished runs again instead of repeating them (``--resume``).

Larger time steps stop the lane at clock ramps
   Every maximum step above 2 ps stopped some corner (2.25 ps at ff, 2.5 ps at ff, 3 ps and 4 ps at
   tt), always inside a 40 ps bench clock ramp: a few singular-matrix warnings at device internal
   nodes, then the step halved down to 1e-23 s. More Newton iterations (itl4), a shunt resistance or
   looser truncation did not help. The lane keeps 2 ps and gains 1.24 times from KLU with abstol
   1e-10 and vntol 1e-5, with identical bits and eyes at tt, ss and ff on 48-bit runs. The
   behavioural lane stopped at 230 ps under KLU and keeps the default solver.

Logic
-----

Equal PD weights walked the lock early
   On the model's hand-made example parameters, UP and DN weights of 8 let the loop settle 12 ps
   from the eye-height maximum with the tap run away to 53, and the logic bench on the same
   parameters made 2,717 wrong decisions in 32,768. The weights are registers, chosen on the model
   at each corner (15 and 1 at tt on the present block runs).

Frequency offset ended in a fail state
   A bad lock-check window during assist settling went straight to FAILED. It now returns to
   acquisition, whose time-out keeps running, so retries stay bounded. The integral gain was raised
   from 2 to 4, because at 2 the integral had reached only 64 % of a 200 ppm drift after 3,000
   words.

Logic flow
----------

The runs named here are trial runs of ``flow/flow.tcl`` (the stock OpenROAD flow for ASAP7 through
``make -C $FLOW_HOME``) on this tree's RTL, numbered in the order they were made; the figures are
the flow's own timing after clock tree synthesis, or OpenSTA on its placed database, at the slow
corner.

Word clock lost at the clock tree
   In trial run 1 the generated clock sat on the inverter that the divider register drives. The
   flow's clock inverter repair cloned that inverter next to every register, the flow's rewritten
   SDC then named a clone inside the beat counter, and the tree builder found one sink for the word
   clock, so the 1,300 word registers got no tree (worst setup slack -10.6 ns at ``prdata[23]``).
   The generated clock now sits on the divider register's own output, inverted. The tree builder
   did not stop on that pin with this OpenROAD.

Beat counter gates taken for clock nets
   In trial runs 1 and 2 synthesis extracted half adders, after which the word clock register and
   bit 1 of gt_deser's beat counter had the same next state, and the two registers were merged. The
   word clock then fed the counter's half adders, the tree builder took the 51 nets behind them for
   clocks and added 189 delay buffers to the load enable of the word registers (worst setup slack
   -2.2 ns at ``deser.e_shift[1]`` in run 2). ``set_sense -stop_propagation`` on the adders' inputs
   did not keep the tree builder off them. Synthesis now maps once and without adder
   extraction (``SYNTH_ARGS = -noabc``, ``ADDER_MAP_FILE`` empty), which keeps the register apart,
   and the SDC stops the flow if the word clock reaches any pin other than a register clock.

Word ports timed on the wrong edge
   With the generated clock inverted on the divider, the registers take its falling edge. In trial
   run 3 the APB and lane control ports counted from its rising edge, half a word from the
   registers (-311 ps at ``prdata[29]`` from placement estimates). The port delays now count from
   the falling edge (``-clock_fall``).

Word crossing too deep for regular threshold cells
   In trial run 3 (RVT cells, area mapping) the path from ``deser.d_word[0]`` through the PRBS
   checker to ``prbs.sync`` took 1,660 ps at the slow corner from placement estimates, against the
   1,000 ps that the crossing gives (slack -697 ps). The checkers, the CDR and the trim work on
   ``d_word`` straight from the clk2g register, so they have half the word period. The flow now maps
   for speed on SLVT cells, and trial run 4 had no setup violation after the clock tree. Not changed
   in the RTL: a word-clock register ahead of the checkers would give them the whole period, at one
   more word of CDR latency.

Hold repair at the word crossing
   In trial run 4 the crossing's hold check sat at the word clock's own edge. With both corners in
   one session the flow found 573 hold misses down to -163 ps there, and its repair added more than
   700 buffers without reaching zero. ``d_word`` and ``e_word`` change again two clk2g cycles after
   the word clock's edge, so the hold multicycle is now 3 clk2g cycles, which is the nanosecond on
   each side that gt_deser provides.

Flow over its share of the CI budget
   The run of ``flow/flow.tcl`` with the configuration and SDC of commit 1067a22 took 126.8 CPU
   minutes against about 15 for the whole flow: 18.6 up to global routing, 105.1 in the detailed
   router (pin access 9.6, then four passes that left 3,725, 310, 185 and 0 violations) and 3.1 in
   the final steps and the script's timing. Pin access runs twice (before global routing and in the
   detailed router). Metric reports, the routability loop of global placement, timing repair before
   placement and the second ABC pass are off, which halved the time up to detailed placement (11.5
   CPU minutes in trial run 1, 6.1 now). Not fixed.

Lower placement density left the router's cost unchanged
   Trial runs 6 and 7 used ``CORE_UTILIZATION = 25`` and ``PLACE_DENSITY = 0.40`` against 50 and
   0.60 (a 92.7 um die against 66.1 um), on two threads each. Trial run 5 (30 and 0.45) was stopped
   in global routing and gave no figure, and trial run 6 was interrupted in global routing and
   resumed from its clock tree result. Up to the end of global routing they took 19.4 and 18.4 CPU
   minutes (pin access 8.2 and 7.9 of it). The detailed router's first pass then took 36.8 and 36.2
   CPU minutes and left 3,464 violations against 3,725 at the denser placement. Most of them sit on
   M2 next to the cell pins (1,437 end-of-line keep-out, 663 recheck, 273 shorts), so they come from
   pin access on ASAP7 and not from congestion, and the first pass alone costs more than the whole
   share. Not fixed: neither run reached the end of detailed routing before the time set for this
   work, so they give no slack and no final violation count.

Pin access computed twice
   The stock flow runs ``pin_access`` before global routing and again inside ``detailed_route``
   (8.7 CPU minutes in trial run 6). Trial run 7 passed the router its stock arguments plus
   ``-no_pin_access`` through ``DETAILED_ROUTE_ARGS``, so the router took the access points that
   the global-routing step had stored in the database. Its first pass gave the same 3,464
   violations, with the same count in every class and layer, as trial run 6 with its own pin access.
   This saves about 9 CPU minutes, but it is not in ``config.mk`` because no run with it has yet
   ended clean. Trial run 7 was stopped 80 % into the router's second pass, with 919 violations
   left, after 95 CPU minutes in all (77 of them in the router).

Model
-----

Minimum-phase pad pulse overshot
   The pulse rebuilt from the channel's magnitude overshot by 4 % because |S21| fell to -200 dB
   above the table. The magnitude now holds its last value beyond the table.

PI table read before the edge settled
   Codes held for one period read the clock edge 0.8 ps before it settled. The table now holds each
   code for 1.5 periods and changes it 25 ps after a mixer edge, which leaves less than 0.05 ps.

Whole mixers too dear for the table
   Driving both whole pi_mixer cells through their code pins cost 23 CPU s per simulated ns. The
   table drives the mixer cores through the pi bench's map of the cell, with real edges, and reads
   each code on all four ways, so 34 codes cover the 128.

Assist gain taken from start-up edges
   A fit of delay against vctrl over the whole chain run gave -1094 ps/V, because it took the
   start-up edges of the real mixer. The gain is now measured on the settled edges on either side of
   each vote, with an idle group after each vote.

JTOL scattered between runs
   One start phase of the sinusoidal jitter moved the 40 MHz tolerance by about 0.02 UIpp from run
   to run. Each point is now pooled over three start phases.

Codes of the first lane failed at tt after the cell changes
   With the smaller cells and junction geometry the searched codes (PI 3, tap 24, level 46) gave 51
   errors in 280 bits at tt and a negative eye, while ss and ff stayed error-free. The model's lock
   on the new block runs (PI 2, tap 14, level 52, with the lane bench's 20 ps clock offset) gave 5
   errors. A PI sweep of 72-bit runs at tt found eyes of 204 to 237 mVppd at codes 118 to 126, and
   PI 122 with the model's tap and level gave 0 errors in 280 bits and 201 mVppd. At ss the model's
   PI 124 gave 40 errors and PI 6 with its tap and level 0 errors and 88 mVppd. Not fixed yet: the
   model's code-to-phase map is 8 to 10 codes off the lane's, in opposite directions at tt and ss.

Model sampled 20 ps early against the lane
   Margin runs of the lane at tt (PI 122, tap 14, assist parked, bench clocks stepped from -24 to
   +30 ps) put the eye's late edge near +14 ps, where the model's deterministic eye on the same bits
   put it at +35 ps. The model took the summer output as a flat mean over the integrate window, but
   the summer block's own output rate shows the tail current rising 15 to 25 ps after the integrate
   edge and running on until the slicer clock, 6 ps after the window closes. The summer block now
   records that rate as the summer's integration kernel, and the model weights the CTLE pulse with
   it, which moved the model's eye 10 ps earlier. A lane run also showed way 0's integrate edge 5.3 ps
   later than the PI table's at the same code, with a window 2.1 ps wider, because the table's
   clk_way drove no loads. Loading it with the gates of its summer, slicers and pump moved the table's
   edge by only 1 ps, so the loads were left out; the remaining 4 ps are not explained yet.

Model eye far above the lane's
   On the lane's own samples the model's noise-free eye is about three times the lane's (315 against
   94 mVppd at tt on the trained controls with mismatch, lane bench in the clean-clone CI run). The summer's input pair works in weak
   inversion and saturates: the lane's summer outputs stay within about 150 mV where the linear
   model reaches 420 mV. Three attempts on the tt margin run, none adopted: a hyperbolic tangent on
   the summer input under a flat window (limit 50 to 100 mV) brought the model's largest eye down to
   196 to 235 mVppd but left its edges 20 ps late; the same inside the measured kernel left 46 mV rms
   between model and lane samples; and one on the summer output left 41 mV rms. Not mended: the
   model's eye agreement row stays open.

PI table skews did not close at ss after the varactor change
   With the varactor gates AC-coupled through 12 kohm, the PI table block at ss stopped with its four
   way skews 1.03 ps from closing (limit 1.0 ps), with or without extra loads on way 0. Each code is
   now held for two periods instead of one and a half, which closed the skews to 0.04 ps at ss. At tt
   the skews then missed by 1.26 ps, because they were read on two overlapping codes whose I and Q
   readings differ by up to 1 ps code to code. The sweep now reads six overlapping codes (38 in all),
   which closed the skews to 0.54, 0.09 and 0.20 ps at tt, ss and ff, at about 240 CPU s a block run.

Margin run paired way 3 with the wrong bits at ss
   The first trained lane at ss stopped with "the eye is closed at every delay" in its margin run,
   while its main run had 0 errors and a 71.2 mVppd eye. The margin run paired each way's samples
   with the sent bits by the best correlation over the whole run, and with delays spanning 72 ps,
   more than a UI, way 3 took a pairing one bit off. Each margin sample is now paired with the bit
   launched a whole number of UI before its instant less the code's phase and the window's delay,
   which gave lane edges at -34.7 and 14.4 ps and a margin within 0.9 % of the model's on the same
   runs.

Margin scan around the model's edges
   The first margin run put one point either side of each edge that the model predicted, and at tt
   the lane's early edge lay 8 ps beyond the model's, outside the scan. The run now takes a close and
   a far point on the outside of each edge (5 and 14 ps) and a close one inside, six delays of 24 UI.

PI bench read its first step before the varactors settled
   The first clean-clone CI run with the AC-coupled varactors stopped the pi bench at ss: the step
   from 31 to 32, the first of the step deck, moved 8.96 degrees against 2.8, because the varactors'
   coupled gates were still settling five cycles after the operating point. The deck now starts with
   eight cycles, and the second CI run gave a step glitch of 1.66 degrees and INL of 5.18 degrees at
   ss.

Margin run clock schedule refused its own delays
   The first trained lane at tt stopped before its margin run because the bench refused a schedule
   step of more than an eighth of a clock period, while the jump between the delays about the early
   and the late edge is near 40 ps. The steps ramp over two UI, so a quarter of a period is now
   allowed, and the corners of the clock are checked never to fold.

Logic bench could not import the model in CI
   In the first clean-clone CI run the logic bench exited with "cannot import name 'blocks' from
   'model'": with PYTHONPATH set by make, the project root came after the script's own folder, so
   ``benches/model.py`` was taken for the model package. The model bench script is now
   ``benches/model_bench.py``, and the logic bench puts the project root first on its path.

JTOL at 40 MHz held back by the PD weights
   With PD weights of 15 and 1 the model bench gave 0.158 to 0.266 UIpp with the assist on. The
   digital loop barely follows 40 MHz at any setting, so the loss came from where it sat. At ss the
   lock lay 8.2 ps from the late 1e-12 edge and 18.6 ps from the early one, and the weighted PD
   drives about six times harder on its early side than on its late side, so a 0.2 UIpp sinusoid
   moved the mean phase 3 ps later (1.2 ps at 0.1, 6 ps at 0.3). With the loop frozen the same lock
   gave 0.27 UIpp. A quarter of the proportional gain did not help (0.195 UIpp), but a lower UP to
   DN ratio did: the lock moves earlier, the tap adapts to the larger h1 there, and the lock stays
   within about 1 ps of the eye-height maximum of its own tap. At ss, 15/1, 5/1, 3/1, 2/1 and 3/2
   gave 0.19, 0.26, 0.34, 0.41 and 0.35 UIpp with the assist off. The vote curves that chose the
   weights before were taken at a tap that had not settled, and the eye-height maximum does not
   pick one pair, so the model now locks each candidate pair from cold and ranks it by the BER
   under probe jitter. The reset pair is now 4 and 2. Its lower vote sum cut the loop bandwidth
   to about 1.8 MHz at tt (0.1 UIpp) and a 200 ppm offset took six relocks in the logic bench, so
   the proportional gain went from 16 to 24 (about 2.5 MHz) and the integral gain from 4 to 10
   (two relocks, one before).

Assist railed by the pump weights
   With 7/1 pump weights the misinformation filter left almost no UP groups near the lock, so vctrl
   sat at its limit (0.345 V of 0.346 at ss) and the assist took 0.01 to 0.03 UIpp off the
   tolerance. The model now picks the pump pair that centres vctrl at the lock (7/2 at tt and ss,
   7/3 at ff on the present block runs). The assist still adds little, because its measured reach
   is small: half of 1.64 ps at ss, and 0.018 ps a group vote there against the 0.8 ps a group of a
   0.4 UIpp sinusoid at 40 MHz. At ss the pump pairs from 7/1 to 7/3 gave 0.33 to 0.44 UIpp with
   no order in the share of vctrl, which is the scatter of the estimate near the 5.3 ps PI step
   between codes 127 and 0, where the ss lock lies.

CPU time
--------

pi bench over its share of the CI budget
   In the clean-clone CI run the pi bench took 29 of the 150 CPU minutes of ``make test``. At tt on
   a loaded 8-core host it took 15.5 CPU minutes: 3.5 in the table deck (273 devices, 21,099 time
   points at a 2 ps maximum step) and about 12 in the step deck (899 devices, 19,069 time points at
   1 ps), and device evaluation is nearly all of each. The rdac only holds vrdac in both decks, so
   a source now holds vrdac at the rdac's own operating point (68 devices fewer a deck, table codes
   within 0.013 deg). The start is five cycles instead of eight, since the converters' AC coupling
   settles to 0.02 deg in five, and the maximum steps are 4 ps in the table and 3 ps in the steps.
   On the same host the bench went from 15.5, 14.2 and 13.2 CPU minutes at tt, ss and ff to 5.5,
   5.4 and 5.5, or about 3.7 a corner on the CI run's scale, against a target of 3. Every figure
   stayed within 0.1 deg or 0.1 ps of the old bench's (INL 2.80, 5.41 and 8.09 deg, step glitch
   1.00, 1.99 and 0.79 deg, spacing 1.16, 1.42 and 0.86 ps).

   A Q mixer driven as a core from the map, at the time its decoder would move, saved another 1.1
   CPU minutes a corner and gave the same figures at tt. At ss it gave a spacing of 2.26 ps against
   1.44 ps, because the worst spacing is read in the cycle after a 32-code jump, where both
   decoders' transients still show, and a glitch of 1.86 deg against 1.99 deg, since the Q mixer
   also loads the bench clocks that both mixers share. The Q mixer stays whole.

Hold after each jump of the step deck kept
   The edges still drift by up to 0.8 deg three cycles after a 32-code jump (0.3 deg at code 16 even
   after the hold), so a step read right after a jump would count that drift as glitch. Each jump
   keeps its hold of three cycles, and the 32 to 33 step, which gives the worst glitch at tt (ck180
   falling), stays in the sequence.

pi bench table read before its edges settle
   The table holds each code for one period and reads the ck0 edge 170 ps after the change. Against
   the step deck's edges three cycles after a step at tt, with code 31 as the reference, code 33
   differs by 1.5 deg and codes 16 and 17 by 1.0 to 2.0 deg (the step deck's edges at 16 were
   still drifting after the jump), while codes 32, 63 and 64 agree within 0.1 deg. The model's
   table holds each code for 1.5 periods for this reason. Not fixed yet: the bench's INL, DNL and
   quadrature error still come from the one-period table.

PI table block stopped under KLU
   With KLU and gear, and the default tolerances, the model's PI table block stopped at 4.5 ns with a
   time step of 2.5e-24 s at the bench clock node. With the lane's abstol and vntol it ran, but
   with the same Newton iterations and a few percent less CPU time, so the block keeps the default
   solver. A 4 ps maximum step moved the table by up to 0.66 ps a code and a 3 ps step by 0.28 ps
   after a mean shift of 0.34 ps, so the block keeps 2 ps. The rdac and the idle charge pump, which
   carry no signal with the assist off, are now a source at the rdac's operating point: 252 against
   185 CPU s at tt, 216 against 177 at ss and 203 against 160 at ff, with the table within 0.07 ps
   a code and the way skews within 0.05 ps of the parameter files.

Lane's main run charged with the margin run's CPU time
   The lane runs its main and margin transients in two threads, and each read the CPU time of all
   finished children before and after its own run. The margin run ended first, so its time was
   counted again in the main run's: cpu_s_per_bit read 7.4 at tt in the clean-clone CI run where
   the main run itself took about 4.4 CPU s a bit. The block runs in their pool had the same fault
   in their per-block figures (their sum was right). Each ngspice run is now waited for with
   os.wait4, which gives the time of that child alone, and a test runs two children in threads with
   the shorter ending first.

Breakpoints set the lane's time step
   The bench clocks were pulse sources and the TX a PWL source, so a corner came every 20 ps or so.
   After each breakpoint ngspice restarts the step at a tenth of the gap to the next one, at first
   order, and most of the lane's 600 time points a nanosecond came from these restarts: a 4 ps
   maximum step alone took only 28 % off. The clock legs are now smooth (0.5 V plus 0.15 V times
   tanh(k sin), with the slope of the 40 ps edge at each crossing, which falls where it did) and the
   TX legs are behavioural sources on the same corners, which set no breakpoints. A behavioural
   pwl() carries its last slope on, which a test caught, so each TX leg ends on a held point. A 6 ps
   maximum stopped in the channel during the idle and 8 ps at the TX node.

Lane eye read low at a 4 ps step
   With no breakpoints left the maximum step sets the lane's accuracy, because the charge tolerance
   is loose for the femtofarad nodes. The main deck of ``signoff sim ... lane --corner tt`` rerun by
   hand with ngspice read a worst-way eye of 93.5 mV at 2 ps, 90.1 mV at 3 ps (28,727 iterations),
   84.6 mV at 4 ps (24,232 iterations) and 94.6 mV at 4 ps with chgtol at 1e-16 C (55,502
   iterations, against 45,506 for the old deck at 2 ps). The lane runs at 3 ps, and its eyes read
   about 5 % low.

Assist chain changed under the model's block run
   The assist bench's chain came to return the vote counts as well, and the model's assist block,
   which calls it, still unpacked the old five values, so a lane run at ss stopped before its
   transistor runs. The block now unpacks the new tuple.

CTLE peaking lost where the passives run low
   With ss transistors and passives at -15 % the peaking was 10.74 dB, and 11.86 dB with ff
   transistors at 105 °C and 0.665 V, both under 12 dB (``make crossed``). The degeneration zero
   1/(2 pi R3 C1) moves with the product of both spreads, to 4.3 GHz at -15 %, so the response peaks
   near 19 GHz and 8 GHz sits 3.7 dB under its maximum; at the hot crossing the input pair's gm/Id
   also falls from 20.5 to 14.5. A larger C1 (210 fF) met every crossing (12.54 dB at the worst) and
   raised the locked corners' peaking to 17.05, 17.02 and 15.07 dB (``signoff sim ... ctle``), but the
   lane at ss (``signoff sim ... lane --corner ss``) then trained
   to PI 21, tap 23 and level 41 and made 3 bit errors in 272 (4 at a 2 ps step), all on way 1 and
   on its smallest summer samples (33 to 44 mV, right sign), with its eye centre 13 ps from the
   code. The same tree with C1 at 160 fF gave no error at ss (68.5 mVppd), so C1 stays at 160 fF and
   both crossings stay listed. Why way 1 decides wrongly on samples of the right sign was not found.

PI step at every quadrant boundary grows when hot
   At ff, 105 °C and 0.665 V every quadrant boundary moves the phase 9.1 to 9.3 degrees and the pi
   bench stops on its step check. An empty bus of the mixer core still carries a weight, most likely
   the charge its pair moves into the bus on each clock edge, and the boundary's polarity flip
   reverses it. Opening or closing both polarity switches of the empty bus and halving the row
   switches did not remove it. Not fixed.

Tap pair moves the summer output at tap code zero
   The data decision of the previous way moves a summer's output 2 to 7 mV through its tap pair even
   with the tap at code zero, so the slicer bench's in-place trim runs see two input levels. At ss and
   0 °C one error slicer's flip fell between them, was counted as not bracketed, and the bench's
   fallback read 15.61 mV. Not fixed: the tap pair's gate kick and the bench's reading under a moving
   neighbour both need work.

PI table block under KLU, again
   In the model bench at tt, with source stepping the PI table's operating point failed under KLU, and with gmin stepping its
   transient stopped at 9.19 ns on a singular matrix at an AC-coupled varactor gate, then "timestep
   too small" at the bench clock. The block keeps the default solver. It now runs on trapezoidal
   integration at a 3 ps maximum step (32,439 iterations against 42,496 at tt), with one set of the
   varactor banks' select inverters driving the static select nets of all four banks.

Jitter tolerance with the assist on moves with small block changes
   These figures are from the link model (model bench at tt) on block runs at the settings named. A PI
   table at 3.5 ps moved the delays 0.16 ps rms and the logic's tap code from 36 to 37, and
   jtol_on_uipp rose from 0.306 to 0.316; assist runs at 3 ps moved the assist gain 0.15 % and
   jtol_on_uipp 0.03 UIpp. Both settings were left out, and the block runs keep settings that leave
   the parameters within 0.09 ps rms (PI table) and 0.01 % (assist) of the earlier ones at tt.

Summer block on trapezoidal integration
   In the model bench at tt, at a 3 ps step on trapezoidal integration the summer's integration kernel moved by up to 38 % of
   its peak, because the kernel is read from the rate of the output. The summer block stays on gear
   at 2 ps.

Slicer trim search unsteady at a slicer's flip point
   In the slicer bench at tt one step of the trim search ran decks that differed only in the phase sources, whose edges
   moved by 0.4 ps. Way 1's data slicer decided the other way, way 2's summer output moved 6.7 mV,
   two trim codes changed and the worst offset after trim went from 3.71 to 6.47 mV (limit 12). This
   is the neighbour's decision reaching the summer, as in the tap pair note above. Not fixed: the
   search should read its decisions with the neighbouring ways held.

Pulse clocks in the block benches
   As in the lane, the pulse sources' corners set a large share of the slicer and pi benches' time
   points (397 against 286 a slicer in-place run, 6,236 against 4,468 in the pi step deck, both
   benches at tt). Their
   clocks are now behavioural trapezoids on the same corners, which set no breakpoints.

Slicer in-place runs at a 5 ps step
   In the slicer bench at 5 ps a trim run at ff stopped with "timestep too small" at the pad under KLU, and the default
   solver then failed its operating point. The in-place runs keep 4 ps. Skipping the bisection runs'
   operating points with the first run's node voltages as initial conditions gave a 23 mV trim range
   against 136 mV, so every bisection run keeps its operating point.
