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

Second channel 0.06 dB short at 2 GHz
   The long channel was to have about 6.45, 9.73, 15.25 and 25.00 dB at 2, 4, 8 and 16 GHz. With
   the square-root skin term, a flat loss tangent and the DC resistance scaled with the skin term, a
   least-squares fit of the closed-form line to those four figures, run by hand, gave 6.35 dB at 2
   GHz, and with the DC resistance freed at 6 ohm instead of 3.4 only 6.39 dB. The constants stay
   those of a longer line, and the ladder reads 6.39, 9.69, 15.25 and 24.94 dB in ngspice AC
   (``python channel/gen_channel.py --plot doc/channel_loss.png``). Not fixed.

Lane on the long channel short of compared bits
   ``make lane-channel2`` at tt, on main as merged at 02:50 UTC, stopped with "224 bits to compare
   after skipping 48, need 254". The main run reached its stop, but the four slicer clocks ran
   regularly only from 3.3 to 3.7 ns and clk2g only from 3.69 ns, so the demux delivered 272 bits
   where the bench counts on about 296. The clock chain does not see the channel, so the late start
   is taken for one of the merged clock cells, but its cause was not found and the lane on the base
   channel was not run on the same tree. Not fixed.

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
   code. The same tree with C1 at 160 fF gave no error at ss (68.5 mVppd), so C1 was kept at 160 fF.
   Why way 1 decides wrongly on samples of the right sign was not found.

   The wider tails of the next entry now carry about half of the degeneration capacitance in their
   junctions (about 160 fF a side), which the passives' spread does not move, so C1 fell to 88 fF
   and R3 rose to 328 ohm. ``python3 benches/crossed.py --benches ctle --workers 1`` then read 16.78,
   13.14, 12.19 and 17.92 dB at the four crossings (schematic), and the locked corners 15.66, 15.87
   and 14.10 dB (``signoff sim ... ctle``). The ff peaking rose by 1.24 dB, because ff shares the
   low passives with the crossing that was missed. Note that the kit's cards set no junction
   parameters, so this capacitance is the same at every corner in simulation and its own spread is
   not modelled.

CTLE tails left saturation at ss
   The ctle bench's PRBS7 run through the channel (``signoff sim ... ctle --corner ss``) read the
   worst tail Vds 33.9 mV under vdssat in the first stage and 20.2 mV in the second, under vdssat for
   13 and 28 % of the period, on 1600-fin tails at l=40n with 40 ohm of degeneration. Their vdssat
   was 113 mV, and the sources follow the input down by about 100 mV on wide swings. In a DC survey
   at ss and 1.07 mA, BSIM-CMG's vdssat falls to 88 mV with 3200 fins at l=20n and levels off near
   83 mV with more fins. The tails are now 6400 fins at l=20n with 15 ohm of degeneration, and the
   worst headroom is 19.3 mV and 29.9 mV at ss, 73.4 mV at tt, 114.3 mV at ff and at least 14.8 mV
   at every crossing (``python3 benches/crossed.py --benches ctle --workers 1``). The bench's CPU
   time rose from about 2 to 20 to 32 s a corner. The ss lane on this cell (``signoff sim ... lane
   --corner ss``) trained to PI 15, tap 40 and level 38 and made no bit error in 272, with a
   68.8 mVppd eye against 68.5 before.

   The new tails have twice the gate area of the old ones and more transconductance under less
   degeneration. The project's mismatch model scales the threshold sigma with the fin count alone,
   so there the tails' offset share falls by about 11 %. Scaled with gate area instead, it would rise
   by about 25 %, which the slicer bench cannot show. The slicer bench at ff on this cell
   (``signoff sim ... slicer --corner ff``) gave a total offset sigma at the slicer of 23.27 mV
   against 23.25 before, and the same worst trimmed offset, 2.93 mV. It was not rerun at tt or ss.

Tail current dipped with the sources' common mode
   With the new tails saturated and 20 ohm of degeneration, the tail current still fell to 84.7 % of
   its mean at ss (``signoff sim ... ctle --corner ss``). On wide swings the sources' common mode
   falls by up to 15 mV, and the tail gates followed it by ±5 mV through the tails' gate
   capacitance, besides the tails' own output conductance at l=20n (about 0.9 mS with
   degeneration). A 1 pF decap on the tail reference held the gates within ±1.5 mV and raised the
   lowest current to 89.7 %, but it broke the lane's start-up (next entry) and was removed. The
   reference now carries 40 uA instead of 20, and the lowest current is 85.1 % at ss and 90.2 % at
   tt. Not fixed.

Tail reference too slow for the lane's cold start
   With the 1 pF decap the ss lane (``signoff sim ... lane --corner ss``) made 20 bit errors in 272,
   with every way's eye closed (-35.6 mV at the worst) and 0.184 pJ/b against 0.265. The lane starts
   from zero (uic) and the 20 uA reference charged the decap and the tails' 300 fF of gate so slowly
   that the tail reference was at 0.057 V at 1.5 ns and 0.11 V at 5 ns against its 0.195 V (the ctle
   bench's PRBS7 deck started from zero with the lane's supply ramp, ss). Without the decap and with
   40 uA it is within 3 mV of its final value at 1 ns, where the old cell's was within 16 mV.

CTLE input pairs leave saturation on wide swings
   The same PRBS7 run reads the input pairs as well. The device that carries the current sees its
   drain fall while its source rises with its gate, and at ss the worst pair Vds is 109 mV under
   vdssat in the first stage and 70 mV in the second, under vdssat for 34 and 37 % of the period
   (42 and 37 mV at ff). The old cell read 109 and 70 mV at ss as well, so the tail change did not
   cause it.
   The CTLE therefore compresses its widest swings. The model takes the CTLE's pulse from a
   full-swing transient and so includes this at its one amplitude. Not fixed.

Summer and tap DAC
------------------

Gain too low for ss
   The first input pair (8 fins at 30 uA) gave a gain of 2.45 at +-50 mV at tt. The pair was then
   made 32 fins on a tail meant for 35 uA, which gave 3.07 at tt and 2.19 at ss. That tail carried
   22 uA in fact (design review M5), and the pair has since been replaced (see below).

Weak-inversion pair saturated near 150 mV
   The 32-fin pair at 22 uA was 1 dB compressed at +-50, 60 and 40 mV at tt, ss and ff and fully
   steered near 150 mV, while the CTLE output over PRBS7 has a median of 172 mV at tt (summer block,
   ``python3 -m model.blocks`` at tt). The linear model's eye was therefore about three times the
   lane's. The summer is now a degenerated pair on split tails (5 kohm between the sources) with
   125 uA at tt against 22 uA (DC operating point, hand deck) and 26 fF integration capacitors
   against 5 fF, and its tap tail is a 4.5x copy to keep the tap range over h1 + 30 % at ss.

Switched split tails starved the degenerated pair
   A first degenerated pair kept the integrate switch under both tails (14-fin tails, 6 kohm, 29 fF,
   hand decks in ``build/sumx``). Held at DC it was 1 dB compressed at 290 mV and carried 72 uA at tt,
   but in the window it gave a gain of 0.32 and compressed at about 155 mV, and doubling the tails
   did not raise the output. Between windows the pair's sources float up by about 0.15 V, and the
   tails spent most of the window's charge pulling them down again. The pair and its tails now run
   all the time, and an integrate switch and a dump switch to vdd on each drain steer the current
   into the outputs only during the window. That gave a gain of 0.57 and 1 dB compression at 308 mV
   at tt (summer block).

Transfer deck shortened the window
   The summer's DC transfer first drove 17 ways from one set of bench phases. The heavier load slowed
   the phase edges and shortened the window from 57.4 to 50.9 ps at tt, so its gain read 0.575 against
   0.664 in the summer deck at the same 22 fF. Each set of bench phases now drives five ways, as in the
   summer deck, and the two gains agree within 0.2 %.

Common-mode droop near its limit at ff
   With 20 to 22 fF integration capacitors the droop at ff came to about 180 mV in a transfer deck
   whose window was 6 ps short, so about 200 mV with the full window, against 200 mV. The capacitors
   are now 26 fF, which gave 114, 91 and 157 mV at tt, ss and ff (summer block of
   ``python3 -m model.blocks``).

OSDI instance names
   Cell devices named M failed in hand decks with "incorrect model type", because ngspice needs OSDI
   instances to start with N. Every cell names its devices N.

Slicers
-------

Level and trim steps read at the wrong common mode
   The model's slicer block read the level and trim steps with the slicers at 0.55 V common mode, the
   slicer bench's, while the larger droop of the degenerated summer leaves its outputs near 0.61 V at
   the sampling instant in the lane (``signoff sim ... lane --corner tt``, mean of the four ways). At
   0.61 V the level step is 2.71 mV against 2.97 mV (hand run of the slicer bench's threshold search
   at tt), so the level that the logic set on the model (code 25) sat about 6 mV low in the lane. The
   slicer block now reads its own thresholds, the trim ends and the level at the summer outputs'
   common mode in its in-place run. The slicer bench's own rows keep 0.55 V.

Lane's ones above the model's level
   With the degenerated summer the lane's eye agrees with the model's within 4 % (eye_error_pct 3.97
   at tt and 3.88 at ss, lane bench), but the share of the lane's ones above the error slicer's level
   is 0.81 at tt and 0.95 at ss against 0.35 to 0.65. Fitted over the tt main run's samples, the
   lane's main cursor is 86.8 mV against the model's 73.5 mV, and its residual h1 after the tap is
   -17.8 against -0.8 mV. Regressed on the lane's own CTLE output under the summer's kernel, the
   summer's gain in the lane is 0.50 to 0.58 against 0.570 from the summer block, so the summer is
   not the cause. The CTLE output of the block's PRBS7 run is 1.24 times the superposed single-bit
   pulse that the model uses, with 66 mV rms left over, so the CTLE does not follow its pulse at
   full swing. Not mended here: the level's common mode is fixed (above), and the rest waits on the
   CTLE's large-signal model.

Three errors at ss on one way
   The ss lane on the degenerated summer (``signoff sim ... lane --corner ss``) read 3 of 272 bits
   wrong, all ones on way 1, whose smallest ones sit at 30 to 35 mV at the summer output, inside an
   open eye of 66 mVppd, so that slicer flipped near +35 mV in place. Way 1's data slicer has the
   largest offset of seed 1 (-21.6 mV at tt, trim code 10), and its trim came from the model's
   offsets read at 0.55 V common mode, against 0.56 to 0.58 V at the lane's summer outputs at ss.
   That difference alone does not explain 35 mV. With the slicer block reading the offsets at the
   lane's common mode, the ss lane ran again and the logic chose the same codes (level 19, way 1's
   data trim 10) with the same 3 errors. The slicer there held its decision against 25 to 30 mV at
   the summer output through the 30 ps after its clock, so its threshold in place lay near +30 mV
   while the model's residual offset for it was under 3 mV. A likely cause, not checked, is that the
   model's own thresholds are found behind a held summer output of 2 kohm and 5 fF, while the
   degenerated summer's outputs carry about 30 fF, so each slicer's kickback differs between alone
   and in place. Not mended.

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

Slicer bench too dear for the CI
   The slicer bench took 6.8, 6.8 and 7.8 CPU minutes at tt, ss and ff (``signoff sim ... slicer``,
   two workers, beside other work), 22 of the CI's 150 at three corners, nearly all of it in device
   evaluation. ngspice searches every node for each nodeset in each iteration that holds them, so the
   operating point of a bisection step cost up to half its transient, and with one worker the ss
   slicers alone took 277 CPU seconds in one deck of 112 slicers against 138 in two of 56. The decks
   now set nodesets only on the latch, clock and output nodes, start their first step from every
   slicer in reset instead of from source stepping, hold at most 14 slicers and stop once every
   slicer has decided at 0.3 of the supply or just past the decision instant. They give the same
   thresholds as before to the last digit at every corner. The in-place runs read each way's third
   sampling instant instead of its fourth, and those of the dies other than the lane's end at 0.79 ns.
   On seeds 1 and 2 at tt the summer outputs there lay within 0.11 mV of the fourth instant, but on
   seed 3 one way's output moved by 1.7 mV, so the total offset sigma moved from 12.15 to 12.23 mV at
   tt. The trim search, which took six in-place runs of 1.1 ns, now goes on in the ngspice session of
   the lane die's code-zero run, and the tap deck turns its way n-1 inputs once instead of running
   each polarity in a deck of its own (next entries). Run side by side with the bench before these
   changes, one ngspice run each at a time beside other work, the bench took 3.40, 3.80 and 4.48 CPU
   minutes at tt, ss and ff against 5.81, 6.57 and 7.48, so 40 to 42 % less. The same pairs varied
   by up to 20 % from one run to the next with the machine's load. The worst trimmed offset moved with
   the clock cycle that the trim search reads (below).

Mismatch of the next die altered into a running deck
   To save the settling of each total-offset run, the mismatch of seed 2 was altered into every device
   of a running seed 1 deck at 0.85 ns (hand run at tt, schematic). Four clocks later the summer
   outputs still lay 0.1 to 0.3 mV from those of seed 2's own run and were still moving, because a
   run of its own starts the slow nodes at their operating point with the new mismatch. Each die
   keeps its own run.

Tap weight read one period after the turn
   With the way n-1 inputs turned from positive to negative in one tap deck, the negative side one
   period after the turn read 0.39 mV more at tt and 3.5 mV less at ss than a deck of its own at the
   same instant, so the weight at ss fell from 22.70 to 21.02 mV (``signoff sim ... slicer --corner
   ss``). The summer's tap path thus keeps about 8 % of a full tap step for one period at ss. Two
   periods after the turn the negative side read 0.3 mV under its own deck at ss, and the deck now
   reads it there.

Trim codes hang on the clock cycle that is read
   The in-place decision of a slicer near its flip changes from one clock to the next, often in turn
   (1010 over four clocks on two slicers of seed 1 at tt, trim run of the search's fifth bit). The
   cause was not checked. The trim search therefore lands on codes that depend on which cycle it
   reads. With the search unchanged and every in-place run one period longer (1.35 ns), the ss codes
   of seed 1 moved from -3 11 7 -3 -3 5 -7 -11 to -3 11 7 -1 3 5 -7 -13, and the search in one
   session with one clock a trial gave -3 11 7 -2 -2 5 -5 -11 from the same code-zero run (hand runs
   of the search, schematic, ss). The largest trimmed offset stayed 3.81 mV in the first of these
   because its largest residual is a bracketed step. A slicer whose last decision does not confirm
   its flip takes the difference of its summer output and its threshold alone instead, which reached
   5.14 mV at ss in the bench as it stands, so offset_trimmed_max_mv moves by more than a trim step
   with the cycle read. Not fixed.

Trim trials counted on the second clock
   To bring the session's trials closer to runs of their own, each trial's decision was counted on the
   second clock after its trims switched. The ss codes moved further from those of separate runs
   (-3 11 8 -1 0 7 -3 -15, two slicers unconfirmed), and the session cost 68 against 45 CPU seconds,
   so a trial counts on the first clock.

Trimmed offset at ss after the clk_way change
   With clk_way's window paths widened and its slicer clock and strobe retimed, the slicer bench's
   worst trimmed offset at ss rose from 5.14 to 10.76 mV and at ff from 3.08 to 5.29 mV (clean-clone
   CI run of 8aa978b), under the 12 mV limit. The trim search reads one sampling instant in place, and
   a slicer near its flip alternates its decision from clock to clock, so the code found follows the
   cycle read (entries above). Not fixed; listed as ``slicer-trim-cycle``.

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

Way 0's window short and late in the lane
   The lane's main runs gave way 0 a window of 57.7 ps at tt and 56.0 ps at ss against 61.3 to
   64.0 ps for the other ways (clean-clone CI run). Besides the four clk_ways, ck0 carried 27 gate fins
   (demux2's divider, its k180 inverter and a latch clock, four pbpd latch clocks and the I mixer's
   retiming inverter) against 14, 15 and 7 on ck90, ck180 and ck270. In the clock chain deck
   (``benches/unit/clock_chain.py``, tt, no mismatch) ck0 rose 0.83 ps after the pattern of the four
   phases and ck270 0.70 ps before it, and the windows were 60.3, 61.4, 60.7 and 63.5 ps. A 96-bit
   lane run at tt (``benches/lane.py --corner tt --bits 96``) gave the same windows within 0.05 ps, and
   with the lane's mismatch seed 1 the deck gave way 0 57.7 ps, as the CI lane did. demux2 now carries
   one inverter on each of ck90, ck180 and ck270 that makes up ck0's 7 pmos and 7 nmos fins, and
   rx_slice a copy of the mixers' retiming inverter on ck180 and ck270. The four phases then rise
   within 0.25 ps of their pattern at tt, ss and ff (clock chain deck). The lane bench's own block
   runs, training and transistor lane, run by hand at tt with two block runs at once rather than
   under signoff, then gave windows of 60.2, 62.4, 64.8 and 62.5 ps with mismatch seed 1
   (window_error_ps 2.66), 0 errors in 272 bits and lock_offset_codes 1.60 (2.26 in the CI run).

Windows 1 ps short with the lane's phases
   With equal loads the four windows averaged 61.5, 61.1 and 61.9 ps at tt, ss and ff (clock chain
   deck), because the converters' phases rise more slowly than the bench buffers of the clk_way unit
   deck, on which the window was trimmed. The int driver's pmos now has 5 fins instead of 4, which
   gives windows of 61.7 to 63.0 ps at tt, 61.5 to 63.2 ps at ss and 62.0 to 63.2 ps at ff
   (window_error_ps 0.93, 1.15 and 0.84, clock chain deck). Ways 1 and 3, whose windows open on a Q
   phase, stay about 1 ps shorter than ways 0 and 2 with the phases replayed into clk_way from
   sources, so the difference lies in the edges of the I and Q phases themselves. Not fixed.

Windows 4 ps apart at ss with the lane's mismatch
   With the lane's mismatch seed 1 the clock chain deck gives windows of 60.4, 62.2, 65.2 and 62.1 ps
   at tt (window_error_ps 2.84) and 59.8, 61.9, 66.5 and 61.9 ps at ss (4.18), and the trained lane
   run by hand at ss gave 59.7, 61.9, 66.5 and 61.8 ps (4.34, lock_offset_codes 4.62, 0 errors in 264
   bits). The same seed on the four cml2cmos converters alone moves ck0, ck90, ck180 and ck270 by
   +0.65, -0.70, -0.75 and +0.80 ps at tt and by +1.23, -0.87, -1.39 and +1.03 ps at ss, so ck180 to
   ck270 is 2.4 ps long at ss. clk_way's own devices add 1.4 ps on way 2 at ss; the largest draws on
   its window-end path are -17 mV on the 2-fin NAND pull-up and -9.7 mV on the ckb inverter's nmos.
   Equal loads cannot remove either part. A converter deck run by hand at ss (one converter on a 4
   GHz sine of 88 mV amplitude through 500 ohm, the PI output at ss, each device's threshold moved by
   10 mV in turn) showed that the second stage, tied straight to the self-biased first, switched
   where its trip point met the first stage's, so an offset in either stage moved ck's rising edge,
   by up to 1.6 ps per 10 mV on one device. The second stage is now AC-coupled and self-biased like
   the first (12 fF and 40 kohm) with 9 and 6 fins, and a cross-coupled pair of a third of its size
   ties the two sides' second-stage outputs, so that out crosses near the mean of both sides' edges.
   In the same deck the first stage's devices then moved the edge by under 0.2 ps per 10 mV and the
   largest, the second stage's 6-fin nmos, by 0.65 ps. Summed over all devices at the mismatch
   model's sigma, the edge's sigma fell from 1.9 to 0.6 ps in that deck. In clk_way the window's end
   path (ckb inverter nmos 8 fins, NAND pull-up 4) and start path (cka inverter nmos 4, the next pmos
   6, stacked pull-down 5 and 5, int pmos 6) are wider, which cut way 2's share on this die at ss
   from 1.41 to about 0.7 ps (clk_way deck run by hand on the converters' phases). The clock chain
   deck (``python benches/unit/clock_chain.py --corner CORNER [--seed 1]``) now gives:

   ======  =============================  ===============  =============================  ===============
   Corner  Windows, no mismatch (ps)      window_error_ps  Windows, seed 1 (ps)           window_error_ps
   ======  =============================  ===============  =============================  ===============
   tt      63.03, 62.22, 62.82, 61.87     0.76             61.86, 62.13, 63.60, 62.39     1.28
   ss      62.99, 61.97, 62.82, 61.62     1.18             61.85, 61.52, 64.05, 62.07     1.80
   ff      63.21, 62.55, 63.04, 62.23     0.91             63.02, 61.52, 64.64, 61.78     2.29
   ======  =============================  ===============  =============================  ===============

   The trained lane at ss (``signoff sim signoff/gangtrack.toml lane --corner ss``, run with two
   block runs at once) then gave windows of 61.34, 62.33, 63.25 and 62.61 ps (window_error_ps 1.57,
   against 3.80 in the CI run), 0 errors in 272 bits, a 103.0 mVppd eye, 0.309 pJ/b (0.302 in the
   CI run), PI code 119 (115), lock_offset_codes -2.29 (-1.74) and error_ones_on_ones 0.96 (0.87).
   As a check on another die, seed 2 gives window_error_ps 2.18 and 1.56 at ss and ff in the clock
   chain deck, against 2.92 and 1.73 with the old converters and clk_way over the same span (run by
   hand), and its four phases then lie within 1.2 ps of each other at both corners, against 2.6 and
   1.7 ps. The lane has been run with seed 1 only.

Cross-coupled pair latched on the DC-coupled converter
   A cross-coupled pair of 3 and 2 fins on the second-stage outputs of the converter as it was, with
   its second stage tied straight to the first, latched and out stopped toggling (converter deck at
   ss). A pair of 1 and 1 fins on the first-stage outputs instead moved ck's edge by 1.6 to 3.4 ps
   per 10 mV on every first-stage device, twice as far as before, because the pair's fight then set
   the stage's delay. The pair now sits on the outputs of the AC-coupled second stage.

Window 7 ps short after widening its end path
   With the ckb inverter's nmos at 8 fins, the NAND pull-up at 4 and the cka inverter's nmos at 4,
   the window fell from 61.9 to 54.5 ps at ss (clk_way deck run by hand on the converters' phases),
   because the end path gained more speed than the start path. The start path's next pmos (6 fins),
   stacked pull-down (5 and 5) and int pmos (6) were widened to match, which gave 62.2 ps in the same
   deck.

Strobe and slicer clock off the faster window edges
   With the wider window paths int rose 5.7 ps sooner after ck0 at tt (clk_way unit deck, 17.8
   against 23.5 ps), so the tap strobe started 29.4 ps into the window instead of 23.1 ps and was
   6 ps shorter, sclk trailed the int fall by 4.8 ps instead of 1.0 ps, and the strobe outlasted int
   by 2.7 ps. The strobe delay line's second stage is no longer stacked, the slicer clock's first
   pull-up has 2 fins and the strobe's end pull-up 3. The unit deck then gives a strobe start of
   22.8 ps, an sclk delay of 0.88 ps and a strobe end 0.97 ps ahead of int at tt, and 31.8, 1.44 and
   1.43 ps at ss (the deck on the ss cards, run by hand) against 32.0, 1.53 and 3.22 ps before. The
   windows still open 5.7 ps (tt) and 8.0 ps (ss) sooner after their phase. The model's PI table
   takes this from its block runs, so the trained code moves by about three PI steps. Not changed.

Phase spacing 0.7 ps worse with the cross-coupled converter
   With the changed converters the pi bench at tt (``signoff sim signoff/gangtrack.toml pi --corner
   tt``) gave a worst spacing error of the four phases of 1.72 ps at code 63, against 0.99 ps in the
   clean-clone CI run before the change, which is still inside one PI step of 1.95 ps; its INL fell
   from 3.16 to 1.85 degrees. In the converter deck run by hand at tt the new converter's delay falls
   by 1.6 ps from 70 to 110 mV of input amplitude, where the old one's rose by 1.2 ps, so the
   converters may now add to an amplitude difference of the I and Q mixers at some codes rather than
   offset it. That link has not been checked in the pi bench. In the clean-clone CI run of 8aa978b
   the pi bench gave 1.72, 2.75 and 0.78 ps at tt, ss and ff, so at ss the spacing is over one PI
   step. Not fixed; listed as ``pi-phase-spacing-ss``.

Phase spacing read while the clocks still drifted after a jump
   At ss and 0 °C (``make crossed``) the pi bench gave a spacing error of 3.30 ps at code 127. Its
   worst spacings all came from the cycle that ends the first hold after a 32-code jump (31 to 63, 63
   to 95, 95 to 127), where the ck0 period still read 251.8 ps, and the four spacings of that cycle
   added up to 1.7 ps more than the period. At ss the same cycles gave the 2.75 ps of the entry above,
   with 2.2 ps of drift, and at tt the 1.72 ps, with 0.7 ps. The step deck's ck0 after the jump from 95
   to 127 at ss and 0 °C ran 254.1, 251.8, 250.6 and 250.2 ps before it settled. The CDR moves the code
   one step an update, so the bench now reads the spacing only on codes reached by one step or held,
   and fails if a read cycle's spacings miss the period by more than 0.5 ps (0.21 ps at most at the
   locked and crossed corners). The reading after a jump is printed apart as
   phase_spacing_after_jump_ps. On the same designs the pi bench (``signoff sim ... pi``, schematic)
   now gives 1.04, 1.21 and 0.78 ps at tt, ss and ff, and after a jump 1.72, 2.75 and 0.71 ps.

Clock chain deck measured the start-up at ss
   At ss the clock chain deck's phases began regular edges only near 2.5 ns and the windows moved
   by up to 47 ps at 3 ns, where the deck began to measure, and settled by 4.3 ns. It gave
   window_error_ps 8.85 without mismatch and 46.7 with seed 1 at ss, against 2.03 and 4.03 ps from
   4.5 to 6 ns of the same runs (``python benches/unit/clock_chain.py --corner ss [--seed 1]``, the
   cells before the change above). The deck now measures from 4.5 to 7 ns.

Window figures hidden by the margin windows
   The first lane run with the window figures stopped after both transients, because transistor_lane
   keeps its margin windows in a local list named windows, which hid the measurement module of the
   same name. The module is now ``gangtrack/way_windows.py``.

PI table's phase loads out of date
   The model's PI table deck loaded the phases besides way 0's clk_way and the mixers' retiming
   inverters as an earlier demux2 and pbpd did (31, 43, 40 and 49 gate fins on ck0 to ck270), 12 fins
   fewer on ck0 than the lane. It now carries 43, 55, 54 and 57 fins and rx_slice's two retiming
   inverter copies, the lane's loads. Way 0's integrate edge at the tt code 122 then lies 0.59 ps
   later in the clock chain deck than in the table (88.66 against 88.07 ps from the bench I
   crossing, model block run at tt), and the four ways at the ss code 6 lie between 0.88 ps earlier
   and 0.29 ps later. Started from zero, with vrdac and the parked vctrl still rising
   behind their capacitors, the same deck put the edge 5.9 ps later than the table. The lane's main
   runs start that way too (vctrl at 0.05 to 0.13 V, design review M1), which fits the 4 ps that
   "Model sampled 20 ps early against the lane" leaves unexplained; no lane was run to confirm it.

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

Unit sources and pairs short of headroom at ss
   With the lane's loads at ss the unit sources sat at 107 mV against a vdsat of 150 mV, and the pair
   of a full bus at the low point of its output swing 34 mV short of its vdsat (the pi bench's new
   headroom figure on the previous cell, its table deck run by hand at ss). The stack was the output
   at 0.43 V, the tail at 0.22 V, 54 mV in the polarity switch, 12 mV in the row switch and 50 mV in
   the unit switch. The units are now 48-fin sources on a local diode (vdsat 113 mV) and the unit
   switches 8 fins (27 mV), and pmos sources carry a third of each side's current past the loads,
   which lifts the output common mode from 0.43 to 0.51 V at the same swing. ``signoff sim ... pi
   --corner ss`` then gave 26.1 mV for the unit sources and 11.3 mV for the pairs of 16 or more units
   (schematic); on 10bd40d it gives 26.1 and 9.8 mV.

Pairs of few units below vdsat
   Not fixed. A pair's tail follows its gate-source voltage, which falls by about 0.17 V from 32 units
   to one in the 96-fin pairs, so with a full tail where the units need it, the tail of a one-unit
   pair sits within a few tens of mV of the outputs' low point. Its devices then run below vdsat:
   ``pair_headroom_mv`` is -85.8, -93.9 and -72.3 mV at tt, ss and ff (``signoff sim ... pi``), each
   time on a pair of one unit. Saturating it as well would need its tail 94 mV lower at ss, where the
   unit sources keep only 26 mV. The bench prints ``loaded_pair_headroom_mv`` for the pairs of 16 or
   more units beside it.

Empty bus joined to both tails
   The first attempt at the 9.17 degree quadrant step at ff, 105 °C and 0.665 V closed both polarity
   switches of a bus without units, with the quadrant unit moved onto the buses, so that the bus's
   capacitance would load the straight and the crossed pair alike. At ss the table's DNL fell to 1.51
   degrees, but at the crossing the joined tails acted like almost two units on the straight side:
   code 32 settled 0.56 degrees before code 31, and the step to 33 was 8.5 degrees (table and a deck
   holding each code for six periods, run by hand). Not kept.

Open empty bus sagged
   The second attempt opened both polarity switches of a bus without array units. The open bus then
   sank through its off unit switches to 0.20 V at ss, and the first unit back had to pull it up to
   its one-unit level through the pair, so the table's step from code 0 to 1 read 7.58 degrees at ss
   and its quadrature error 5.20 degrees (table deck run by hand). 100 kohm from the bus to each of its
   tails now holds the open bus near the tails' level. The resistors are far too slow to follow the
   tails at 4 GHz, and on a loaded bus they pass about 3 uA into the other tail. This is the fix that
   stands (see the crossed corners).

Overshoot when the last unit left a bus
   With 256-fin polarity switches the step from code 33 to 32 overshot by 2.03 degrees at tt and 6.01
   at ff with passives at +15 % (``signoff sim ... pi`` and ``make crossed``). The tail that loses the
   bus's last unit rises to its idle level, and the charge for the switch's junction on that tail
   comes through the pair, as a burst of the old weight. Delaying column line 0 by four inverters, so
   that the polarity switch opens before the unit leaves, changed little (2.76 and 4.82 degrees), and a
   quarter unit kept on every tail did not help (5.94 degrees at the crossing). The polarity switches
   are back at 128 fins, which gave 1.83 degrees at the crossing (``make crossed``) and 0.59 degrees
   at tt, at the cost of 22 mV of unit headroom at ss.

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

pbpd's first sizing too slow at ss for the new PD rule
   With the previous group's d3 brought to way 0 and each way gated by d(n-1) XOR d(n+1), the first
   sizing (two-fin pmos in the three-high NOR stacks, one-fin latch and inverter outputs that now
   also drive the new XNOR pass gates) let mfl's output settle only 2 ps before the pump gate opened
   at ss, and one group read wrong (pbpd, mfl and clk_way decks with ideal phases on the assist
   bench's groups, by hand). The group latch's d outputs got two-fin output inverters, the vote
   inverters two fins and the three-high pmos three fins. mfl now settles 134.0, 98.5 and 75.5 ps
   after ck270 rises at ss, tt and ff, against the pump gate at 169, 157 and 151 ps, and earlier than
   the old cell at every corner measured. pbpd went from 152 to 186 devices.

Assist bench without votes under the new PD rule
   The bench's recorded groups and its clean UP group (d 1111, e 0000) cast no group vote once a way
   votes only where d(n-1) differs from d(n+1), because the misinformation filter needs a voting way
   in each half. The bench now leads with hand-set groups (an UP group for the latency, an idle
   group, a DN group and way 0 across the group boundary) and also samples pbpd's eight way outputs
   in the pump gate against the rule. The model's assist block measured its vote steps on 1111/0000
   and 1111/1111, which no longer vote, so it now uses 0110/0010 (UP) and 0110/0100 (DN), one packet
   a vote as before.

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

Assist railed from a cold start
   The lane's main run started every node at 0 V, so the 900 fF loop capacitor charged through the
   120 kohm leak and vrdac behind its 0.5 pF decap, and vctrl stayed near 0.1 V, under the pump's
   compliance, for the whole run. The assist is now parked until 12 UI after the TX's first bit, and
   assist_en then rises with a 20 ps edge. vrdac, vctrl, the pump's UP switch node and the varactor
   plates start at the rdac level and the varactor gates at vdd (``.ic``). The lane prints vctrl's
   mean, minimum and maximum over the compared bits beside the compliance range of the assist block.

Start values lost to the devices' internal nodes
   With that ``.ic`` alone, vctrl still fell from 0.40 to 0.33 V in the first 20 ps and vrdac to
   0.36 V over 3 ns, recovering over some 20 ns (hand lane run at tt, 120 bits). Every BSIM-CMG
   device has an internal drain node that starts at zero under uic, and ngspice refuses an ``.ic`` on
   it, so the varactors' and switches' internal nodes drew about 90 fC from vctrl. The whole lane's
   DC operating point at full supply failed again with the default solver (gmin and source stepping,
   7 CPU minutes) and with KLU. The bench now holds vrdac and vctrl at the rdac level through 100-ohm
   switches until 1 ns, which stands for the microseconds that the chip spends parked before its
   assist is enabled. On the same hand run vrdac then stayed at 0.397 to 0.400 V and vctrl at 0.394 V
   until the assist was enabled.

PI clocks started 3 ns late
   With the mixers' new local unit bias, the lane's clocks ran regularly only from about 3.4 ns at tt,
   so the demux gave 224 bits to compare against the 254 needed and the lane bench stopped at tt and
   ff. The 200 fF and 100 fF that hold the unit bias and its pmos mirror gate charged from one unit's
   current, and under uic the mirror gate's capacitor to vdd pushed that gate to 1.0 V as the supply
   ramped. The lane now runs a small operating point of bias_gen and one mixer first, starts both
   nodes of both mixers there with ``.ic``, names the supply in the ``.ic`` line and switches the
   supply on at once. A tt main deck started that way had clk2g running from 2 ps.

Margin scan too narrow at ff
   In the clean-clone CI run of this tree the ff lane stopped because its right eye edge lay beyond
   the margin run's scan, which ended 14 ps past the edge that the model predicts (42.3 ps). The lane's
   eye centre now lies several PI codes later than the model's code phase. The far pair of the scan is
   now 24 ps out, with the same six delays. Not yet run again at ff.

A way 1 data slicer that reads ones as zeros at ss
   On the degenerated summer the ss lane read 1 to 3 ones on way 1 as zeros, whose summer output at
   the slicer clock was 38.6 mV, although the eye at the summer outputs was open by 77 mVppd
   (``signoff sim ... lane --corner ss``, seed 1). The slicer decided, without metastability, for a
   threshold near +40 mV. The logic had set that slicer's trim to +10, and the slicer bench's own
   search in place finds +11 with a residual of -2.6 mV. Runs of the same main deck at ss over 110
   bits with only that trim changed put the threshold between -44.5 and +37.6 mV at trims of -10, 0
   and +5 and between +37.9 and +47.5 mV at +10; with tap code 24 or 0 it stayed above 34.5 mV at +10.
   So a positive trim acts about three times as strongly in the lane as in the slicer bench and the
   model's slicer block. Our reading is that the trim current pulls the integrating node down faster,
   and its kick through the input device lands on a summer output that now floats on 26 fF during the
   slicer's evaluation, while the slicer bench drives the slicer from a held source. The
   weak-inversion summer, put back into the same tree for one ss lane run, read a one of 41.1 mV on
   way 1 as a zero too, with that slicer's trim at +15, so the summer's change did not cause it. The
   summer's degeneration is now 3.5 kohm instead of 5 kohm, which raises its gain at ss from 0.45 to
   0.57, and the ss lane then gave 0 errors in 264 bits. The slicer's behaviour itself is not fixed:
   the slicer bench and the model's slicer block must measure the trim behind the real summer output.

Lane eye centre away from the trained code (design review R2)
   The lane's eye centre on its margin scan must lie within one PI code (1.96 ps) of the phase of the
   code that the logic trained on the model. Three attempts are recorded. First, the model's phase
   table took the measured delay to each way's integrate edge with the lane's loads and the summer's
   measured integration kernel: 2.26, 4.77 and 1.50 codes at tt, ss and ff (clean-clone CI run of
   2d342ab). Second, the lane started at its operating point and with equal phase loads: -5.44 and
   -1.74 codes at tt and ss (clean-clone CI run of b026389) and -4.71 at tt with the later margin
   scan (``signoff sim ... lane --corner tt`` on 1c8cc44). There the lane's centre lay 9.2 ps after
   the code's phase and the model's own centre, on the same samples, 5.5 ps after it: most of the
   offset is the model's own, because the baud-rate PD with weights 4 and 2 does not lock on the
   centre of the eye's width. Third, the model on the pulse fitted to the CTLE's PRBS7 run, which
   brought the lane's and the model's centres within 1.2 ps of each other but left both 12 to 13 ps
   before the code (+6.27 codes at tt, entry "Model on the PRBS7 pulse locked late of its eye").
   Not mended: the lock must rest on a PD characteristic whose zero lies at the eye's centre, which
   is what design review M2's rule (vote only where d(n-1) differs from d(n+1)) was shown to give on
   the model. The row stays in ``signoff/pending`` with these figures.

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

Acquisition time-out reported the wrong cause
   The lock check windows ran through the trim, and the fault bits they left were kept. With a
   32-word acquisition limit the fail code was 3 (density), taken from a window of words with cal
   set, so a healthy path read as dead, and with every window good but lock_windows not reached the
   code was 7, which means no window ended. The windows now wait for acquisition, a flag records
   whether a window ended in the present acquisition, and code 6 stands for good windows short of the
   count. The logic bench's acquire_timeout and acquire_short_run cases expect 7 and 6 exactly; the
   old RTL gave 3 and 7.

PRBS errors counted three times
   The self-synchronising checker predicts each bit from the bits 6 and 7 before it, so one flipped
   bit also failed the two later predictions that use it. In sync, a word with a mismatch is now
   compared with a reference that runs on from the last clean word (one flipped bit counts 1, RTL
   tests).

Model tests that rested on the old PD rule
   With votes only where d(n-1) differs from d(n+1), equal PD weights of 8 lock 1.2 ps from the eye
   centre on the example parameters with the tap at 63, (8, 8) meets the lock bound that the weight
   search must refuse, and the tolerance with the assist off is 0.603 against twice the early margin,
   0.535. These tests stay in as listed misses until they are restated.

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
   Trial run 7 was stopped 80 % into the router's second pass, with 919 violations left, after 95
   CPU minutes in all (77 of them in the router). The run of commit 4ef185f has it in
   ``config.mk`` and ended clean, with the same violations after each pass, the same wire length
   and vias and the same slack as the run of commit 1067a22, in 112.9 CPU minutes against 126.8
   (the router 90.3 against 105.1).

Clock nets on M4 and above did not slow the router
   The clock tree step clones the word clock's inverter next to each of the 1,327 word registers,
   so the global router counts 1,443 clock nets, which the kit keeps on M4 to M7. Trial run 8
   started from the placement of the run of commit 1067a22 with ``MIN_CLK_ROUTING_LAYER = M2`` and
   the router's stored pin access. Its first pass reached the same 691 violations at 30 % as that
   run, at the same pace (3.9 against 3.7 elapsed minutes to 30 %), so the clock layers are not what
   costs. It was stopped at 50 % of the first pass.

Router cost set by the size of the logic
   The kit's own example (gcd, 291 cells) through the same stock flow on this machine, with two
   threads and the machine loaded by other work, took 5.4 CPU minutes: 30 and 35 CPU s of pin
   access before global routing and in the router, then router passes of 30, 36, 33 and 5 CPU s,
   and 2 to 15 CPU s for each of its 17 other steps. The router's first pass costs about 0.07 CPU s
   a net there and 0.11 in gt_logic (2,072 CPU s for 18,798 nets in the run of commit 1067a22),
   and it did not change with a die of twice the area (trial runs 6 and 7) or with the clock nets'
   layers (trial run 8). With 15,777 cells after synthesis, gt_logic's first pass alone costs 34
   to 37 CPU minutes and pin access 8 to 11, so no setting of the flow brings the whole run near
   the 8 CPU minutes that CI leaves for it, and the kit's 291-cell example already takes two
   thirds of that. Not fixed: the run of commit 4ef185f still took 112.9 CPU minutes. Only a much
   smaller logic, or the flow outside CI, would fit the budget.

Synthesis options gave no fewer cells
   With ``SYNTH_ARGS = -noabc`` Yosys still maps once, through ABC with the kit's speed script, so
   the mapping is optimised. ABC's area script instead (trial run 9, synthesis only) gave 16,099
   cells against 15,777, smaller (1,990 against 2,056 um2) but with more cells. The stock synthesis
   arguments and adder map on top of it (trial run 10) gave 16,003 cells, 569 of them full and
   1,107 half adders, merged the word clock register into the beat counter again and stopped at the
   SDC's check that the word clock reaches register clock pins only. The configuration keeps
   ``-noabc`` and the speed script.

Logic shared in gt_trim, gt_cdr and gt_seq
   Each slicer in gt_trim had three distance computations, two comparisons of distances and three
   midpoint adders, although its end test, bisection and final choice never fall in the same step,
   and gt_cdr and gt_seq each built the products of the UP and DN counts with their weights. Each
   slicer now has one comparison and one midpoint adder, and both modules share the products.
   Yosys' equivalence check (``equiv_make``, ``equiv_simple``, ``equiv_induct``) proved each changed
   module equal to the one before, and failed on a copy with one ``<=`` turned into ``<``. Yosys'
   own synthesis (``rtl/synth.py``) went from 14,444 to 13,619 cells, but the flow's speed mapping
   gave 15,920 against 15,777 (the run of commit 871de2f), and the flow took 117.8 CPU minutes
   against 112.9. The same check could not prove the adaptation's UP and DN counts rewritten as the
   ones of the word less the UP count within 14 CPU minutes, so gt_adapt is unchanged.

Divider register without its inverter
   The divider register drives the word clock through an inverter, which the clock tree step clones
   next to each of the 1,327 word registers. In trial run 14 (synthesis gave 15,420 cells) the
   register held the word clock inverted, so that its QN pin drove the clock net directly. The
   buffer that placement puts on every output port then sat on the clock net, the tree builder
   skipped that net as already buffered (CTS-0105), and the word registers got no tree: hold slack
   -3.36 ns at 1,349 endpoints after the clock tree. The run was stopped there, and the register and
   the SDC are as before.

Stock flow too slow for CI even on one module
   gt_prbs alone (trial run 11, 1,865 cells after the flow's synthesis, 2,497 nets) took 17.5 CPU
   minutes through the same flow and settings: 31 CPU s of synthesis, 7 to 11 for each of ten
   OpenROAD steps that do little more than read the design and the slow and fast Liberty (about 9
   CPU s of that is the Liberty), 42 in the clock tree step, 167 in global routing (88 of it in pin
   access) and 621 in the router, whose passes took 200, 256, 118 and 27 CPU s and left 378, 42, 21
   and 0 violations. One site of padding on each side of every cell (trial run 12) raised the
   router's share to 901 CPU s. On trial run 11's global routing the router's first pass took 187
   CPU s on one thread and 222 on two (trial run 13), so two threads cost 19 % more CPU time than
   one. A module with an eighth of the logic's cells thus takes twice the 8 CPU minutes that CI can
   leave the flow. Not fixed: the flow stays outside CI.

Model
-----

Recorded groups at a quarter UI off lock
   The record-groups test held the code, tap and level of the old parameter files' lock (code 2, tap
   32, level 53), so on the degenerated summer's files its phases wrapped and its bits failed. It now
   holds the present lock at tt (code 10, tap 23, level 30). Even there the model reads one bit wrong in
   12 groups at -0.25 and at +0.25 UI, because its eye is now narrower than that (0.20 UI gave none),
   so the test that the bits agree at every offset is a listed miss until the assist bench's recorded
   groups get new offsets.

Circuit faults that did not move the model's tolerance
   Four slips were planted in copies and run through the model bench at tt before one moved
   jtol_40mhz past its limit. The pump's UP and DN ports swapped in its subckt line stopped the
   model's assist block, whose chain check counted 2 votes against the rule in 7, so the bench gave
   no figure at all. The loop capacitor at 90 fF instead of 900 fF made each vote move vctrl by 62 mV
   and raised jtol_40mhz to 0.334 UIpp. With the present CTLE, C1 tied to vss instead of the other
   source gave 0.359 UIpp, because the tails' own junctions now carry half of the zero. R3 at a tenth
   of its value closed the eye, and the model then found no lock point and stopped. The planted fault
   is R3 at its half-circuit value (164 ohm): cursors of 37, 144, 93, 36 and 26 mV (h-1 to h3), an
   estimated BER of 1e-2.6 at lock and jtol_40mhz of 0 UIpp at tt (model, on the CTLE of the present
   tree with the summer before its change).

   Once the model took the CTLE pulse fitted to the PRBS7 run, R3 at 164 ohm left jtol_40mhz at
   0.5225 UIpp at tt, because the fault's lower peaking leaves a positive h1 that the DFE tap now
   cancels (tap 31). C1 at 176 fF gave 0.3525 and 0.3848 UIpp at tt and ss, and C1 at 8.8 fF 0.499
   and 0.575 UIpp. R3 at twice its value (656 ohm) over-equalises the channel (h1 of -54 mV at the
   summer output at tt), and the link model found no weight pair that locks near its eye at tt and
   ss, so the row had no figure. The clean-clone CI run of 0305ae8 planted R3 at 656 ohm, and its
   fault check failed, because a row with no figure is not a caught fault. One summer integration
   capacitor at 260 fF stopped the link model in the same way. The CTLE tails' degeneration at 150
   ohm gave 0.6162 UIpp, the summer's degeneration at 35 kohm stopped the summer block (no 1 dB
   compression within 300 mV), and the pump's loop capacitor at 90 fF gave 0.4922 UIpp (model bench
   at tt on patched copies, by hand). The planted fault stays R3 at 164 ohm, listed as a fault that
   is no longer caught, until a slip that brings jtol_40mhz under its limit with a figure is found.

Jitter tolerance method over the CPU budget
   A tolerance method for design review M9 (40 jitter periods of settling a point, the eye at the tap
   in force, an upward scan on a 1/32 UIpp grid to the first failure, the lane given the trims that
   the eye assumes, the worst of three starts) gave jtol_40mhz of 0.5625, 0.5625 and 0.625 UIpp at
   tt, ss and ff with the assist on, but the link model took 142 to 151 CPU s a corner against about
   50, and the clean-clone CI run of its branch (1de0253) took 158.4 CPU minutes, 19.9 of them in the
   model bench with its fault, against 150. It is not adopted; the settling dominates, so sharing it
   between the points of a scan is the next thing to try.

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

Isolated bit's pulse compressed in the CTLE
   The model takes the CTLE's pulse from one bit after all-zero data, which swings the CTLE input from
   its zero level to twice a symbol's excursion. Fitted by linear least squares to the CTLE output of
   the summer block's PRBS7 run, the pulse's main sample is 455, 454 and 402 mV at tt, ss and ff
   against the isolated bit's 288, 277 and 274 mV, and its first postcursor at tt is -86 mV against
   +61 mV. Over that run the fitted pulse leaves 8.5, 11.9 and 5.8 mV rms of an output of 196, 196
   and 171 mV rms, the isolated bit's 78, 88 and 57 mV (block runs of the clean-clone CI lane). On
   the CTLE output of the lane's own main runs the two leave 30 and 58 mV rms at tt. One bit from the
   common mode at half that swing, doubled, gave a main sample of 452 mV and a first postcursor of
   -81 mV (the CTLE block's deck rerun at tt with that TX), so the isolated bit's pulse is
   compressed. The block runs now print the fit beside it. Not mended: the model keeps the
   isolated bit's pulse, see the next entry.

Model on the PRBS7 pulse locked late of its eye
   With the fitted pulse in the model, the lane at tt (``signoff sim ... lane --corner tt``) trained
   to PI 10, tap 0 and level 49 and agreed with the model far better than before: eye_error_pct
   2.10 % against 17.4, margin_error_pct 1.57 % against 11.2, error_ones_on_ones 0.359 against 0.649,
   0 errors in 272 bits, with an eye of 105.6 mVppd against 155.8. The lane's and the model's eye
   centres on the margin scan agreed within 1.2 ps, but both lay 12 to 13 ps before the trained
   code's phase, so lock_offset_codes was +6.27. At the code phase the fitted h1 is negative, so the
   unipolar tap sits at 0 and the PD's lock moves late. On the clean-clone CI block runs at ss every
   PD pair of the model's search locked 20 to 27 ps late of the eye-height maximum, where it accepts
   2 ps, so the model bench stops there, and at ff the logic's level reached code 63, the top of
   its DAC (link model). Estimated offline on the CI lane's samples at the old codes, the eye error
   at ss and ff would be 26.2 and 29.8 %, but the same estimate at tt gave 7.7 % against the 2.10 %
   that the lane then measured, so those two figures need lane runs. The model was set back to the
   isolated bit's pulse. Not mended: a CTLE with less peaking, or a PD whose lock does not rest on
   h1, would let the model take the fitted pulse.

   With votes only where d(n-1) differs from d(n+1) (design review M2) the model on the fitted pulse
   locked within 1.2 ps of its eye maximum at tt, ss and ff (model bench at each corner, by hand), so
   the model now takes the fitted pulse. The tap then trains to 0 at every corner, because the
   fitted pulse's h1 at the lock is negative and the tap DAC is unipolar, and the ff level trains to
   63, the top of its DAC.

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

Subcircuit multiplier lost on OSDI devices
   The model's PRBS deck carried its four load summers as four instances. One instance with m=4 on
   its subcircuit call gave CTLE samples up to 5.6 mV off those of the four (peak 295.38 against
   294.43 mV, PRBS deck of the summer block run by hand at tt), because ngspice does not pass a
   subcircuit's multiplier to OSDI devices: a check deck with m=4 on the call drew one cell's
   current. The block now writes a copy of the summer with m on every device, resistor and
   capacitor, which gave the same samples within 1 uV at 20.5 against 29.8 CPU s (both on KLU).

PRBS deck at a larger step
   At 3 and 4 ps the PRBS deck's CTLE samples moved by up to 26.6 and 66.3 mV against 2 ps (same hand
   runs at tt), because the behavioural TX legs set no breakpoints and the step then shapes their
   edges. The deck keeps 2 ps.

KLU in the summer and transfer decks
   KLU took a quarter off the PRBS deck, whose channel ladder makes the matrix large, with the same
   iterations and samples. The summer deck took 28.1 against 26.6 CPU s and the transfer deck 81.8 CPU
   s against about 74 (hand runs at tt), with the same iterations, because device evaluation is nearly
   all of their time. Both keep the default solver.

PI table's Newton iterations barely follow the tolerances
   The PI table deck takes about 3.9 Newton iterations a time point at tt. The lane's abstol and
   vntol cut them by 4 % (26,647 against 27,749) and moved the table by at most 0.007 ps, and a
   relative tolerance of 2e-3 cut them by as much (26,587) and moved it by 0.011 ps (hand runs of the
   block's deck at tt). The deck now runs on the lane's tolerances. Read from the same run, the table
   with one overlap code fewer moved by 0.06, 0.09 and 0.05 ps rms at tt, ss and ff, and way 0's edge
   at code 0 still moved by 0.6 ps in the last period before the sweep, so the sweep and its leading periods stay.

Assist chain cut short
   The assist chain's run read back to 3.0 instead of 3.25 ns moved the phase gain per volt by 0.1 %
   at tt, because the gain of the last vote takes the last clock edge of the run. At 0.15 % the link
   model's jitter tolerance had moved by 0.03 UIpp, so the chain keeps its length.

Varactor range on one code
   The assist block reads the range at a quadrant's end and its middle and keeps the smaller. The
   middle (code 16) gave the smaller range at tt and ss (8.63 and 5.73 ps against 9.27 and 6.76) but
   the end (code 0) at ff (10.78 against 11.44 ps), in block runs of the previous tree, so both
   codes stay.

Block runs short of a 35 % CPU cut
   The summer, PI and assist block runs were to take 35 % less CPU at every corner with the same
   parameters. Run side by side with the previous tree, one ngspice each on a shared host, they took
   249, 281 and 288 CPU s at tt, ss and ff against 334, 378 and 413 s, 25 to 30 % less, and their
   device time points fell by 28 % at each corner. The summer block fell by about 60 % and the assist
   block's decks by a quarter, but the PI table deck, 40 % of the time before, only lost 3 to 4 % of its
   Newton iterations (see the entries above on its tolerances, its overlap codes and its lead, on KLU,
   and on the assist chain and range). Not met: a further cut needs the PI table itself read in fewer
   device time points without moving it.

Link model on the cheaper block runs
   On parameter files whose summer, PI and assist blocks came from the cheaper runs (the other blocks
   unchanged), ``python3 -m model.run`` moved the eye by +0.04, +0.55 and -0.4 mV, jtol_on_uipp by
   -0.006, -0.008 and -0.012 UIpp and the tap code from 36 to 37 and from 60 to 63 at tt, ss and ff;
   the lock code moved from 126 to 125 at ss only and the level code nowhere. Each block alone moves
   these as much: at ss the PI table alone, within 0.014 ps of the old one, moved the lock code to 125
   and the tap code to 63, and at ff the summer alone moved jtol_on_uipp by -0.031 UIpp. Left as they
   are, since the model's lock and tap search turn on such small changes.

Block runs simulated twice at each corner
   The lane bench and the model bench each ran the same block runs at every corner, about 480 CPU s a
   corner each, and the CTLE fault's model runs ran all of them again on the patched copy: with the
   fault at three corners the clean-clone CI run of b026389 took 204.6 CPU minutes. A block run reads
   only its block, its corner, the header, the cells that its decks instantiate and the project's
   sources, so ``model/block_cache.py`` now keeps each finished run under a key of exactly those, and
   the second bench, and a fault that leaves the block's cells alone, read it. A deck that names a
   cell outside its block's declared roots fails the run, so a wrong root list cannot hide a changed
   cell. A tt model run followed by a tt lane run by hand gave the lane the same figures with 0.17
   CPU s of block runs (``signoff sim ... model`` then ``... lane``, 1c8cc44). The clean-clone CI run
   of 8aa978b took 163.6 CPU minutes, with the model bench at 10.2 including the fault's three
   corners. Not met: the 150-minute budget.

Looser Newton tolerances did not cut the lane's iterations
   The lane's main run spends 90 % of its time in device evaluation at about 4.3 Newton iterations a
   3 ps step. Copies of the tt main deck of 1c8cc44 cut to 7 ns took 10,174 iterations as they are,
   10,134 with abstol 1e-9 and 9,950 with reltol 2e-3, all in 316 to 317 CPU s, run side by side by
   hand. Not fixed: the lane's CPU a bit stays over 3 s at tt and ff.

Assist runs simulated twice at each corner
   The assist bench and the model's assist block each run the compliance, varactor range and chain
   decks at every corner, the block for 75 to 87 CPU s. On 82843b9 the three runs were kept once in
   ``model/block_cache.py`` and read by both, with B sources in place of the PWL and pulse sources,
   which had restarted the time step at every corner of their waveforms (2,417 time points in the tt
   range deck against 2,033). The bench then took 149 to 156 CPU s a corner against 177 to 202, with
   its own figures within 0.01 ps, 0.1 ps/V, 0.05 ps and 0.005 ps of the old runs. The block, though,
   then read its phase gain from the bench's vote pattern and its range from five points, which moved
   phase_per_volt_s by -0.09, +1.61 and -0.56 % at tt, ss and ff. In the clean-clone CI run of
   e1d5d1f the tt model eye came out 0.2 mV lower on the same lane samples, and eye_error_pct reached
   20.03 % against the limit of 20 (19.91 % with the block's own runs). The change was taken back, so
   the bench and the block again run their own decks. Not fixed: the duplicated runs, and the tt eye
   agreement's lack of margin.

PI step deck at two cycles a code
   With two clock cycles a code rather than three, the PI outputs still moved 0.1 to 1.8 ps between
   the second and third cycle after a step at tt (ck270 rising by 1.76 ps on 32 to 33), so the spacing
   would be read before it settles. A 5 ps step saved 24 CPU s of 170 but moved the step glitch from
   0.674 to 0.806 degrees. Both were dropped, and the pi bench and the PI table block keep their own
   decks, which share only the rdac operating point (0.1 CPU s).

Python costs in the logic bench and the link model
   Profiles of the logic bench and of ``python -m model.run`` found three costs outside the model's
   equations. cocotb rewrote the assertions of every module that the bench imported, numpy and scipy
   included, on every run (about 5 s); idle OpenBLAS thread pools spun at 3 to 6 % of the CPU; and
   ``scipy.signal`` was imported for a noise kernel that no corner uses (about 2 s a process). The
   bench now turns assertion rewriting off (it raises its own misses), both run OpenBLAS on one
   thread, and the import waits for a kernel that needs it. With the pulse lookup, the slicers and
   the sign-sign adaptation worked a word at a time in numpy, the link model took 38.5 to 45.0 CPU s
   against 60.7 to 65.6 on the three committed parameter files and a tt model run's file, and the
   logic bench 112.7 against 163.7 (by hand beside other work, 8164460), with every printed figure,
   case and trace unchanged.

Front end still settling when the compared bits began
   Under uic the bias generator, the tap DAC's mirrors, the CTLE tail references, the channel, the
   PI outputs and the converters all started from zero, while only the assist's slow nodes had
   initial conditions. In the tt main run of 8aa978b the supply current rose from 4.2 to 6.9 mA over
   3.5 ns and the CTLE output common mode fell 70 mV, so eye samples 12 to 24 UI after the 1.5 ns
   idle were up to 19.6 mV off a settled run, and at ff the worst-way eye was set by way 0's first
   zero (187.8 against 200.3 mVppd settled). The lane now starts every net of bias_gen, rx_term, both
   CTLE stages and the tap DAC at the operating point of their own mismatched devices, the channel and
   pads at the termination voltage, the PI outputs at their common mode and the converters at half
   the supply. The devices' internal drain nodes take no ``.ic`` and still start at zero, which kicked
   vbn up 27 mV and the tail references up 60 mV, so the bench holds those bias nets through 100-ohm
   switches until 1 ns, as it does vrdac and vctrl. The samples are then within 2.1 mV of a run that
   idles 2.5 ns, the idle is 0.5 ns, and the runs stop with their last bits: 8.2 to 8.5 % fewer Newton
   iterations in the main run and 14.8 to 15.3 % in the margin run at tt, ss and ff (by hand, 947882b).
   With the old start, a 1.0 ns idle had read the tt eye at 144.5 mVppd.

Shorter margin windows and guards
   Re-reading the tt margin run of 947882b with windows shorter than 16 UI, 14 UI opened the point
   5 ps inside the left edge and moved that edge 6 ps, and 15 UI put margin_error_pct at 11.8 %. Over
   every placement of the windows in the pattern the margin's spread grew from 3.8 ps (16 UI) to
   5.0 ps (12 UI) and the centre's from 1.4 to 2.35 ps. After a clock delay step the slicer clocks are
   still 2.7 to 3.7 ps off 2 to 4 UI after the ramp, because the ramp disturbs the converters'
   AC-coupled self-bias. Windows stay at 16 UI and the guard at 6 UI.

Trapezoidal integration on the lane
   On a 7 ns copy of the tt main deck, trap at 3 ps took 4 % fewer iterations than gear and tracked
   gear at 1.5 ps within 0.9 mV, against 11.7 mV (5.5 mV rms) for gear at 3 ps, so most of the step's
   error is gear's damping. It was not adopted in this step, because it moves every eye, and the
   block runs that train the codes share the setting. maxord 3 matched gear, and trap with xmu 0.3
   was worse.

Trapezoidal integration on the lane, again
   We reran the first 7 ns of the tt main deck of the clean-clone CI run of 2f1e09d by hand with
   ngspice and compared each way's summer output at its slicer clock with gear at 1.5 ps. Gear at
   3 ps, as the lane runs, read the samples up to 11.9 mV off and 2.4 to 6.2 mV smaller on average.
   Trap read them within 1.1 mV at 3 ps, 3.0 mV at 4 ps and 7.0 mV at 5 ps, with the slicer clock
   edges within 0.3, 1.0 and 1.6 ps. Against the lane's gear at 3 ps (27,007 iterations for the whole
   run, about 10,360 for these 7 ns), trap took 1 %, 16 % and 25 % fewer Newton iterations. Trap at
   4 ps would therefore make the lane both cheaper and closer, and save about 11 CPU minutes of the
   CI run. It waited at first, because the model's tt eye lay 19.9 % under the lane's against the
   20 % limit (see the next entry). With the PD rule of design review M2 in place, the tt lane on
   trap at 4 ps and on gear at 3 ps read the same worst-way eye on the same codes (160.7 against
   160.9 mVppd) with 2.68 against 3.32 CPU s a bit (``signoff sim ... lane --corner tt`` on both), so
   the lane now runs on trap at 4 ps.

Model and lane cursors on the same samples
   We fitted the cursors h-1 to h4 by least squares to the summer outputs of the lane's main runs
   (clean-clone CI run of 2f1e09d, 272 samples a corner) and to the model's samples of the same bits.
   The main cursors agree within 6 % at tt and ff and are 15 % low in the model at ss (101.4 against
   107.6, 77.6 against 91.1 and 130.5 against 128.0 mV), but the model's first precursor is 2 to 3
   times the lane's (7.1, 9.3 and 6.4 against 2.4, 2.8 and 2.9 mV) and the lane keeps 7.3 and 16.5 mV
   of negative h1 after its tap at tt and ss, where the model keeps about 1 mV. The isolated bit's
   pulse is compressed and wide, which the model's precursor shows. The CTLE output of the lane's run
   is also smaller than the block's: 177 against 200 mV rms over PRBS7 at tt, and a pulse fitted to
   it peaks at 401 against 455 mV. The lane's own seed causes this. In its bias_gen N1's threshold
   is 3.4 mV low and N2's 1.3 mV high, against a Vgs step across R1 of only 53 mV, so vbn
   sits at 0.310 V against 0.324 V and every tail runs about 10 % low (operating point of the block's
   PRBS7 front end with the seed's bias_gen devices, by hand at tt). The model's eye on the
   single-bit pulse meets the row only because these errors cancel. With the lane's own fitted pulse
   the model's eye came within 2.9 %, 17.2 % and 4.0 % of the lane's on the same codes. On the
   summer block's PRBS7 front end with four clocked ways and slicer loads (by hand at tt), the summer
   outputs gave cursors within 5 % of the model's on the pulse fitted to that run (h0 104.2 against
   105.6 mV), against 18 % under them on the isolated bit, so the summer and its kernel are
   described well once the pulse is. The fitted pulse has a negative h1, so it needed the PD rule of
   design review M2 (see "Model on the PRBS7 pulse locked late of its eye"). bias_gen's four mirror devices now have eight times the
   fins and current (64, 64, 256 and 64 fins, 160 uA a branch, R1 387.5 ohm), which leaves vbn and vbp
   within 1 uV at each corner, starts up in 0.62 to 0.66 ns from a 1 ns supply ramp and adds about
   0.2 mW. With it and the fitted pulse, the lanes at tt, ss and ff trained to tap 0 and
   gave eye_error_pct 11.1, 17.6 and 7.8 % and margin_error_pct 1.0, 0.3 and 3.0 % with no bit
   error (``signoff sim ... lane`` at each corner, by hand).
