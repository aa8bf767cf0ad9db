# gangtrack

gangtrack is a 16 Gb/s NRZ baud-rate receiver slice on ASAP7 FinFETs at 0.7 V. It takes the
differential signal at the pads, after a 15 dB board and package channel, and hands 8 data and 8
error bits at 2 GHz to the logic, which makes 32-bit words at 500 MHz. The clock is recovered by
a phase-interpolator CDR whose interpolator carries an analog proportional path: a pattern-based
phase detector on data and error samples, a misinformation filter, a gated charge pump and MOS
varactors on the four PI outputs. The technique follows "A 37.3-fJ/b/dB 32-Gb/s Baud-Rate Receiver
With JTOL-Enhanced CDR Using Phase Tracking Assistance and Embedded Real-Time QEC", sections II.A
and III.

The lane is hand-written SPICE, one block a file in `cells/`, simulated with ngspice on the kit's
BSIM-CMG models. It is a pre-layout design: resistors and capacitors are ideal with a ±15 % spread
over corners, every local net carries 0.15 fF of estimated wire load, and every device carries its
source and drain junction geometry. The logic is SystemVerilog in `rtl/`, and the link model, which
the logic is trained on, is Python in `model/`.

Each device's junctions follow one rule from the kit's design rule manual (fin pitch 27 nm, gate
pitch 54 nm, gate width 20 nm): a fin's source or drain is a 27 nm by 34 nm box, so a device of nfin
fins has asej = adej = nfin x 918e-18 m^2 and psej = pdej = 2 (nfin x 27 + 34) nm. The kit's cards
set no junction parameters, so BSIM-CMG's defaults give the capacitance, mostly from the perimeter.

## Block diagram

```
 bench TX --> channel --> pads --> rx_term --> ctle_stage x2 --+--> summer x4 --> strongarm (d) --> sr_latch --+--> demux2 --> d[7:0] e[7:0] clk2g
 50 ohm, 800 mVppd  15 dB     200 fF    2 x 50 ohm, cal     RC degenerated |    1-UI window,   strongarm_err (e) --> sr_latch -+   (div 2, retimed)
 15 ps edges        at 8 GHz  a pad                                        |    strobed DFE tap  trim, level
                                                                           |
 bench I/Q 4 GHz --> pi_mixer I (code) --+--> varactor_bank x4 --> cml2cmos x4 --> ck0 ck90 ck180 ck270 --> clk_way x4
                     pi_mixer Q (code+32)+        ^ vctrl (kp units) / vrdac (others)
 d, e of four ways --> pbpd (group latch) --> mfl --> cpump (gated, loop filter, leak to vrdac) --> vctrl
```

## Results

Every figure below names the run that made it and is a schematic simulation in ngspice 45 on the
kit's BSIM-CMG cards, with junction geometry on every device and the channel as the project's own
RLGC ladder, unless it says model. Model figures come from `python3 -m model.run` on the parameter
file of the corner, which `python3 -m model.blocks` wrote from block runs of the present cells
(`model/params/`), with the lane bench's clock offset of 20 ps added so that its codes are the lane's. Corners are those of the specification: tt (0.70 V, 25 °C), ss (0.665 V, 105 °C,
passives +15 %) and ff (0.735 V, 0 °C, passives -15 %). Rows that are not met, and parts not built
yet, stand in `signoff/pending`, so the verdict is `SIGNOFF OPEN`, which is not a sign-off.

### Lane

The lane bench (`signoff sim ... lane`, `benches/lane.py`) trains the lane the way the chip does. At
its corner it first takes the model bench's block runs (simulated by whichever of the two benches comes
first, and kept under a key of all that they read, `model/block_cache.py`) and builds the model's
parameter file, then
runs gt_logic in Icarus on that model from a cold start (trim, CDR, tap and level adaptation) and
reads the controls that the logic holds after lock: the PI code most often held over 256 words, the
mean tap and level, the eight trims, and the assist settings. The transistor lane then runs on those
controls with the slicer bench's mismatch seed 1 on every device, in two ngspice runs side by side:

- the main run sends 280 PRBS7 bits at 16 Gb/s after a 0.5 ns idle and compares the 264 after the
  lead-in bits (the channel flight and start-up) with the pattern. Energy is the supply energy over
  the compared bits, bench clocks and TX excluded. A run this short proves no low error rate.
- the margin run parks the assist (vctrl at vrdac) and steps the bench I/Q clocks through six delays
  around the eye edges that the model predicts for the code, 16 UI each after a 2 UI ramp and a
  6 UI guard. Each edge is the interpolated zero crossing of the inner eye height over the samples
  of all four ways in a window. The run ends 1 UI after the last window.

Both runs start as the chip does after its bring-up, with the supply on and the slow nodes at their
operating point: vrdac, vctrl, the pump's UP switch node and the varactor plates at the rdac level,
the varactor gates at vdd, each PI mixer's unit bias and outputs at the values of a small
operating-point run of bias_gen and one mixer, the converters' self-biased stages at half the
supply, the channel and pads at the termination voltage, and every net of bias_gen, rx_term, both
CTLE stages and the tap DAC at the operating point of their own mismatched devices. BSIM-CMG's
internal drain nodes start at zero under uic and no `.ic` reaches them, so the bench holds vrdac,
vctrl and the front end's bias nets (vbn, vbp, vtap, the tap DAC's mirror gate and each CTLE
stage's tail reference and its copy) through 100-ohm switches until 1 ns. The assist is parked
until 12 UI after the TX's first bit and assist_en then rises with a 20 ps edge.
The lane prints vctrl's mean, minimum and maximum over the compared bits beside the pump's
compliance range from the corner's assist block run, and each way's mean integrate window with the
worst deviation from 62.5 ps.

The bench clocks are smooth (a tanh of a sine, crossing where a 40 ps linear edge would and with its
slope) and the TX legs are behavioural sources on the PWL corners, so no source sets a breakpoint.
The lane runs on KLU with trapezoidal integration at a 4 ps maximum step. On the first 7 ns of a tt
main run this read each way's summer samples within 3 mV of gear at 1.5 ps, where gear at 3 ps was up
to 11.9 mV off, with 16 % fewer Newton iterations than gear at 3 ps (hand reruns, schematic). The
model is then run on exactly the lane's samples. `margin_error_pct` compares the model's eye width over the
same delays with the lane's, `eye_error_pct` the model's worst-way eye at its own locked phase with
the lane's, and `lock_offset_codes` is the centre of the lane's eye from the code's own phase, in PI
steps.

| Lane figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Controls from the logic: PI, tap, level | 0, 0, 51 | 118, 0, 36 | 14, 0, 63 |  |
| Bit errors / bits compared | 0 / 264 | 0 / 264 | 0 / 264 | 0, at least 254 |
| Inner eye at the data slicers, worst way (mVppd) | 207.8 | 148.6 | 277.5 | at least 30 at ss |
| Energy (pJ/b) | 0.352 | 0.344 | 0.422 | at most 1.2 at tt |
| Margin, lane / model (ps) | 54.6 / 54.0 | 53.7 / 53.5 | 57.8 / 56.0 |  |
| margin_error_pct | 1.0 | 0.3 | 3.0 | at most 20 |
| Eye on the same samples, model / lane (mVppd) | 230.8 / 207.8 | 174.8 / 148.6 | 299.3 / 277.5 |  |
| eye_error_pct | 11.05 | 17.63 | 7.84 | at most 20 |
| lock_offset_codes | -4.33 | -5.02 | -1.91 | 1 (design review R2) |
| error_ones_on_ones | 0.39 | 0.71 | 0.29 | 0.35 to 0.65 (design review M5) |
| vctrl mean, min, max over the compared bits (V) | 0.387, 0.370, 0.401 | 0.374, 0.364, 0.382 | 0.417, 0.411, 0.423 |  |
| Pump compliance from the assist block (V) | 0.14 to 0.55 | 0.18 to 0.49 | 0.13 to 0.60 | vctrl inside |
| window_error_ps | 1.23 | 1.48 | 1.64 | 3 (design review M6) |
| Windows of ways 0 to 3 (ps) | 61.7, 61.7, 63.5, 62.0 | 61.3, 62.3, 63.1, 62.5 | 62.1, 61.4, 63.8, 61.8 |  |
| CPU a bit of the main run (s) | 2.71 | 2.35 | 2.94 | 3 (design review L2) |
| CPU of the margin run, of the block runs (s) | 404, 311 | 356, 309 | 455, 321 |  |

These are the lane bench's figures in the clean-clone run of `.ci/run` on commit 0305ae8 with nothing else
on the machine (schematic; the eye and margin errors compare the model with the schematic).

The lane has 2,477 FinFETs. All three corners carry PRBS7 with no error on the controls that the logic
found on the model, and the model's eye and margin agree with the lane's within the specification's
20 % at every corner (17.6 % at ss at the worst). Two changes brought this about. The model now takes
the CTLE's pulse fitted to its PRBS7 run through the channel (main sample 455 mV at tt), not the pulse
of an isolated bit, which the CTLE compresses (288 mV) and widens. And bias_gen's mirror devices are
eight times larger, because with the lane's mismatch seed the old 8- and 32-fin pair set vbn 14 mV
low and every tail about 10 % low (operating point of the front end with the seed's bias_gen devices,
by hand at tt, schematic), which no block run without mismatch describes. On the fitted pulse
the tap trains to code 0 at every corner, since the pulse's h1 at the lock is negative: the CTLE
over-equalises the channel and the DFE does no work (listed). The lane's eye centre lies 1.9 to 5.0 PI
codes after the trained code's phase. The model's eye on the same samples puts its centre within 0.4 ps
of the lane's at tt and ss and 1.6 ps at ff, so the offset is not a disagreement of the model: the
PD locks within 1.2 ps of the statistical eye's height maximum, which lies before the centre of the
eye's width. The share of the lane's ones above the error slicer's level is inside its target at tt,
0.71 at ss and 0.29 at ff, where the logic's level sits at 63, the top of the level DAC (listed). The
four windows lie within 1.7 ps of 62.5 ps at every corner with the lane's mismatch seed 1.

The lane on the second channel of the same loss at 8 GHz and another shape (`make lane-channel2`,
commit af40514, outside CI) gave 0 errors in 272 bits, eye_error_pct 16.8 % and margin_error_pct
10.1 % at tt (`doc/channels.rst`).

### Blocks

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| Channel loss at 8 GHz, pad to pad (dB) | 15.24 | not run | not run | 15.0 to 15.5 at tt | `signoff ... channel` |
| CTLE peaking at 8 GHz over DC, loaded by four summers (dB) | not run | 15.91 | not run | at least 12 at ss | `signoff ... ctle` |
| CTLE DC gain, two stages (dB) | not run | -3.48 | not run |  | `signoff ... ctle` |
| CTLE worst tail Vds over vdssat, PRBS7 through the channel (mV) | not run | 19.2 | not run | above 0, design target | `signoff ... ctle` |
| Assist phase range on the real PI mixer, kp = 1111 (ps) | 8.80 | 5.86 | 10.85 | at least 3.9 | `signoff ... assist` |
| Assist chain: vote mismatches | 0 | 0 | 0 | 0 (design review R6) | `signoff ... assist` |
| pbpd's way votes against the PD rule, in the pump gate: mismatches of 22 | 0 | 0 | 0 | 0 (design review M2) | `signoff ... assist` |
| Phase of one clean vote (ps) | 0.54 | 0.38 | 0.68 |  | `signoff ... assist` |
| PI INL over 128 codes (deg) | 1.85 | 4.16 | 6.37 | at most 15 | `signoff ... pi` |
| PI step glitch (deg) | 0.68 | 0.70 | 0.32 | at most 2.8 (design review R7) | `signoff ... pi` |
| Worst spacing error of the four phases, codes reached by one step or held (ps) | 1.04 | 1.21 | 0.78 | one PI step, 1.95 | `signoff ... pi` |
| The same, third cycle after a 32-code jump (ps) | 1.72 | 2.75 | 0.71 |  | `signoff ... pi` |
| PI unit source headroom over vdssat (mV) | 85.3 | 26.1 | 112.8 | above 0 (design review M8) | `signoff ... pi` |
| Raw StrongARM offset sigma, 64 seeds (mV) | 9.36 | 10.39 | 8.84 | 9 to 13 at tt | `signoff ... slicer` |
| Worst slicer offset after trim, seed 1, far end idle (mV) | 2.99 | 10.80 | 3.26 | at most 12 | `signoff ... slicer` |
| Total offset sigma at the slicer, 6 seeds (mV) | 12.19 | 12.35 | 13.72 | design target 18 | `signoff ... slicer` |
| Trim range (mV) | 136.2 | 146.2 | 138.0 | 5 times the total sigma at ff | `signoff ... slicer` |
| Tap weight spread over way n-1 inputs of 5 to 150 mV (%) | 0.14 | 0.58 | 0.14 | 2 (design review R5) | `signoff ... slicer` |

The block figures are those of the clean-clone CI run of commit 0305ae8 (schematic), except the two
spacing rows, from the clean-clone CI run of d505c14 (schematic). The CTLE's tails
are 6400 fins at 20 nm (vdssat 85 mV at ss) with 15-ohm degeneration, and about half of the
degeneration capacitance is now the tails' own junctions, so C1 is 88 fF. The ctle bench runs one
PRBS7 period through the channel and reads each tail's Vds less its vdssat at every time point; before
the wider tails the first stage's fell to -33.9 mV at ss. The input pairs still leave saturation on
the widest swings, by up to 109 mV at ss. The PI mixer's units are 48-fin sources on a local diode, its
unit switches are twice as wide, and pmos sources carry a third of each side's current past the loads,
which lifts the output common mode from 0.43 to 0.51 V at ss. A bus without array units opens both
polarity switches and is held near its tails by 100 kohm, which ended the 9.17 degree quadrant step
at ff, 105 °C and 0.665 V (`doc/corners.rst`). Pairs that carry one or a few units still run below
vdssat at every corner. Dummy inverters give every phase ck0's gate load. The converters' second
stage is AC-coupled and self-biased like the first, with a cross-coupled pair between the two sides,
and clk_way's window start and end paths are wider, so that device mismatch moves the window edges
less. The clock chain deck (`python3 benches/unit/clock_chain.py`, the lane's clock path alone,
schematic) puts every integrate window within 0.76, 1.18 and 0.91 ps of 62.5 ps at tt, ss and ff
without mismatch, and within 1.28, 1.80 and 2.29 ps with the lane's mismatch seed 1 (`--seed 1`).
The four phases lie within 1.21 ps of a quarter period apart on every code that the CDR reaches by
one step (pi bench, clean-clone CI run of d505c14). In the third cycle after a 32-code jump the
clocks still drift, and the spacing read there (2.75 ps at ss) is printed apart.

The summer is a 32-fin pair on split 16-fin tails with 3.5 kohm between its sources. Pair and tails
run all the time (125 uA a summer at tt), and an integrate switch and a dump switch on each drain
steer the current into the 26 fF integration capacitors only during the window. The model's summer
block reads its DC transfer as loaded, nine ways at DC inputs of up to +-300 mV with their clk_way and
slicers, and the CTLE output over one PRBS7 period through the channel. The 1 dB compression input is
where the output falls 1 dB below the slope between +-50 mV, and the share counts the CTLE output's
samples on a 1 ps grid whose magnitude lies within it. At 5 kohm every sample lay inside at every
corner (compression near 300 mV); at 3.5 kohm the compression input is 259 mV at ss and 79 % of the
samples lie inside (summer block of the ss lane run), under the 95 % target. The summer's lower gain
cut the total offset sigma at the slicer from 17.8, 15.7 and 23.3 mV on the weak-inversion summer.

The slicer bench reads each way's third sampling instant in place, runs the trim search in the
ngspice session of the lane die's code-zero run and turns the tap deck's inputs once (see the design
failures); it took 15.0 CPU minutes over three corners in the CI run of 0305ae8. The worst
trimmed offset moves with the clock cycle that the search reads, because a slicer near its flip
alternates its decision from one clock to the next: 10.80 mV at ss in the CI run of 0305ae8, 5.14 mV on the
earlier clk_way and 3.81 mV reading the fourth instant, all under the 12 mV limit (listed).

### Model

The model bench (`signoff sim ... model`, `benches/model_bench.py`) takes the block runs at its corner
(simulated once for it and the lane bench), builds the parameter file and runs `python3 -m model.run`
on it. These are its figures in the clean-clone CI run of commit 0305ae8:

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Eye height at 1e-12, data slicers (mV) | 194.2 | 139.8 | 252.7 |  |
| Sampling margin at 1e-12 (UI) | 0.693 | 0.658 | 0.709 |  |
| Estimated BER at the lock point (log10, -20 means below 1e-20) | -20.0 | -20.0 | -20.0 | below -15 at ss (stretch) |
| JTOL at 40 MHz, assist on (UIpp) | 0.583 | 0.569 | 0.563 | at least 0.25 |
| JTOL at 40 MHz, assist off (UIpp) | 0.604 | 0.549 | 0.590 |  |
| Assist gain at 40 MHz (UIpp) | -0.021 | 0.021 | -0.027 | at least 0.04 (stretch) |
| pd_reversal_ui, the nearest turn of the PD's or the pump's open-loop vote from lock (UI) | 0.434 | 0.416 | 0.416 | above 0.35 (design review M2) |
| Lock from the statistical eye's maximum (ps) | 1.15 | 0.78 | -0.60 |  |
| Summer 1 dB compression input (mV) | 263 | 267 | 249 |  |
| Share of the CTLE's PRBS7 samples inside it | 0.82 | 0.83 | 0.99 | at least 0.95 (design review M5) |
| PD pair UP, DN; pump pair UP, DN | 6, 2; 7, 1 | 6, 2; 7, 2 | 4, 2; 7, 1 |  |

The rates are estimates with 300 fs rms random jitter and 0.5 mV rms input noise referred to the
pads, the slicers' residual offsets after an ideal trim, and the model's own CDR. They prove nothing
of the transistors. The model takes the CTLE's pulse fitted by least squares to one PRBS7 period
through the channel (the summer block's run), which leaves 8.5, 11.8 and 5.8 mV rms of a 196, 196 and
171 mV rms output at tt, ss and ff, against 78, 88 and 57 mV for the isolated bit's pulse. The PD and
the pump vote only where d(n-1) differs from d(n+1), so their open-loop votes keep their sign to
beyond 0.4 UI from lock. The assist still lowers the 40 MHz tolerance at tt and ff (`signoff/pending`).
The planted fault on the CTLE (its degeneration resistor at the half-circuit value) is no longer caught:
with it the model gives 0.5225 UIpp at tt, because the lower peaking leaves a positive h1 that the DFE
tap cancels, and it is listed in `signoff/pending` with the other slips tried.

The parameter files in `model/params/`, which the logic bench and the model tests read, were written
by `make params` (`python3 -m model.blocks`, schematic block runs, commit bb6d566); the lane and model
benches build their own at each run. Their cursors at the summer output for a ±1 symbol, at the
model's best phase:

| Corner | h-1 | h0 | h1 | h2 | h3 (mV) |
|---|---|---|---|---|---|
| tt | 13.1 | 146.4 | -20.1 | -4.9 | 4.0 |
| ss | 11.1 | 114.9 | -19.1 | -7.5 | 1.7 |
| ff | 15.4 | 181.1 | -15.0 | 3.4 | 7.4 |

h1 is negative at every corner on the fitted pulse, so the unipolar tap trains to 0 and the DFE does
no work; the CTLE's 15.9 dB of peaking at ss is more than the channel needs (listed as
`dfe-tap-at-zero`).

### Logic

The logic bench (`python3 benches/logic.py`, cocotb on Icarus with the loops closed around the lane
model on each corner's parameter file in `model/params/`) runs 10 cases: a cold start to lock with no
PRBS error at tt, ss and ff, an offset beyond the trim range (fail code 1, no lock), data forced to
all zeros and to all ones after lock (fail code 3), a 0.4 UI phase step and a 200 ppm frequency
offset (re-lock), a 32-word acquisition limit (FAILED, fail code 7), and a loss of lock whose
next acquisition passes its windows but not enough of them before its limit (FAILED, fail code 6). The training trace of the tt case is
`doc/training_trace.png` (model), drawn by `signoff sim signoff/gangtrack.toml logic` on the parameter files that `make params` wrote from the present cells. In the clean-clone CI run of commit 0305ae8 the
bench ran the 10 cases with no failure and no unknown output bit after reset (161.3 CPU s), and the
planted fault that swaps the PD's UP and DN was caught.

### Flow

The logic goes through the kit's stock OpenROAD flow for ASAP7 by `flow/flow.tcl` (`make flow`),
with both clocks constrained, the word crossing as a multicycle path and
a 5 % derate, at the slow and fast corners (`doc/flow.rst`). Its one run with the present settings
(the configuration and SDC of commit 4ef185f, `build/flow`) gave the figures below (OpenSTA on the
routed layout with OpenRCX parasitics), with 15,777 cells after synthesis. The routed block is
`doc/logic_routed.png`. The run took 112.9 CPU minutes, 90 of them in the detailed router, far
above the 8 or so that the CI budget can leave the flow, so its bench is left out of the signoff
configuration and the five flow rows stay in `signoff/pending` with these figures. The router's
cost follows the size of the logic: its first pass alone takes 34 CPU minutes, and lower placement
density or the clock nets' layers left it unchanged (`doc/flow.rst`). The flow's `make lvs` fails
as installed, so no LVS result is claimed.

| Flow figure | Slow | Fast | Limit |
|---|---|---|---|
| Worst setup slack, 5 % derate (ns) | 0.162 | 0.281 | at least 0 |
| Worst hold slack, 5 % derate (ns) | 0.028 | 0.018 | at least 0 |
| Detailed-routing violations | 0 | | 0 |

### CPU

The clean-clone CI run of commit d505c14 (24.4 minutes on 8 cores with nothing else on the machine)
took 111.3 CPU minutes against the budget of 150: lane 62.9 (with the block runs that the model
bench and the CTLE fault then read), slicer 13.8, pi 10.3, assist 8.5, model 7.6 (with the circuit
fault's three corners), logic 4.3, pytest 2.3, ctle 0.6 and the rest 1.2. Its `signoff run` ended
`SIGNOFF OPEN`: 17 of 22 specification items passed (the five flow rows open), the logic's planted
fault was caught and the CTLE's is listed as no longer caught. Runs of the same lane, model and
benches took from 64.7 (41d91d2) to 138.6 (04965c9) CPU minutes, each with nothing beside it, so
this machine's CPU seconds move by up to a factor of two between runs.
Against the run of 2f1e09d (151.4 CPU minutes) the lane runs on trapezoidal integration at a 4 ps
step instead of gear at 3 ps, which took its main run from 3.1 to 3.6 down to 1.8 to 2.9 CPU s a
bit over the two runs, and pbpd's new vote rule added 34 devices. The lane and model benches run the
same block runs at each corner once, kept under a key of all that they read
(`model/block_cache.py`). `.ci/run` prints this account and enforces the budget.

## How the lane works

Way n integrates bit n for one UI (62.5 ps) between the rising edges of two adjacent quarter phases,
holds, and is read by its data and error StrongARMs when the window closes. The DFE tap pair of way n
is driven by the data StrongARM of way n-1, but its tail is switched on by a strobe from clk_way about
half a UI after the window opens, so the tap weight is set by the clock and not by how fast way n-1
decided. Each decision is held for 4 UI in an SR latch, and demux2 retimes the eight latches to a
2 GHz clock that it divides from the phases. Either start state of the divider gives words of eight
consecutive bits with d0 first; only the word boundary moves by four bits.

The two PI mixers share the bench's 4 GHz I and Q clocks. The Q mixer gets the I code plus 32. Each
mixer's decoder moves exactly one of its 32 current units for every one-code step, including the
quadrant boundaries, and its code is retimed to its own output clock. A bus that holds no array unit
opens both of its polarity switches, so at a quadrant boundary only the quadrant unit moves and no
empty bus flips its polarity. The four PI output nodes carry the varactor banks and feed cml2cmos
converters, whose CMOS phases drive the four clk_way blocks. Every phase carries the same gate load,
so that the four integrate windows are equal: demux2 has a dummy inverter on each of ck90, ck180 and
ck270 for the divider and latch clocks that only ck0 drives, and rx_slice copies the mixers' retiming inverter, which ck0 and ck90 drive, onto ck180 and ck270.
Each converter AC-couples and self-biases both of its inverter stages, and a cross-coupled pair ties
the two sides' second stages, so that a device's threshold offset moves its phase little.

The assist works on whole groups of four ways. pbpd latches the data and error bits of one group
together with the previous group's last and the next group's first data bit, and applies the rule
below to each way.
mfl keeps a vote only where both halves of the group agree, and cpump turns each surviving vote into
one fixed packet of charge on vctrl during the cpg pulse of way 0. A higher vctrl shrinks the
varactors and moves the clock edges earlier, so an UP (early) vote discharges vctrl, weighted by
cp_up, and a DN vote charges it, weighted by cp_dn. A 120 kohm leak returns vctrl to the rdac
voltage, so the digital CDR keeps the average phase and the assist only follows the fast part.

| Rule | Vote |
|---|---|
| d(n) = 1, d(n-1) XOR d(n+1), e(n) XNOR d(n+1) | DN (late) |
| d(n) = 1, d(n-1) XOR d(n+1), e(n) XOR d(n+1) | UP (early) |
| d(n) = 0, or d(n-1) = d(n+1) | none |

A sample whose neighbours are equal carries the residual h1 after the tap with the sign opposite to
h-1, so away from lock it points the wrong way, and it does not vote. The digital PD in gt_cdr and
the assist's pbpd use the same rule.

## Ports of rx_slice

| Port | Direction | Function |
|---|---|---|
| padp, padn | in | pads, after the channel's 200 fF pad capacitance |
| ckip, ckin, ckqp, ckqn | in | bench I and Q clocks at 4 GHz |
| cal | in | foreground trim, shorts the first CTLE stage's inputs |
| pii0..6, piq0..6 | in | PI codes, 2.8125 degrees a step, q = i + 32 |
| tap0..5 | in | DFE tap weight |
| lvl0..5 | in | error slicer level |
| trd{0..3}_0..6, tre{0..3}_0..6 | in | slicer trims, bit 6 is the sign |
| kp0..3, assist_en, rd0..3 | in | assist units, charge pump enable, vrdac code |
| cpu0..2, cpd0..2 | in | charge pump UP and DN weights |
| d0..7, e0..7, clk2g | out | data and error bits at 2 GHz, d0 first in time |
| vdd, vss | supply | 0.7 V |

## Logic

The logic runs on the 2 GHz clk2g from demux2 and on the 500 MHz word clock that gt_deser divides
from it. After reset the sequencer brings the lane up on its own: foreground trim with `cal` set,
then acquisition with the CDR, tap and level adapting together, then the assist, then lock. The far
end must be idle (no differential signal) while the trim runs (state TRIM, `trim_busy` set). The cal
short leaves part of the pad signal at the CTLE, and with PRBS7 sent during the trim the trimmed
offsets exceed the specification's 12 mV. Every wait has a time-out, and a failure stops in FAILED
with a code in the status register.

| Module | Clock | Function |
|---|---|---|
| gt_deser | clk2g | 1:4 deserialiser of d and e to 32 + 32 bits, divide-by-4 word clock |
| gt_seq | word | bring-up, lock check (vote rate, weighted vote balance and a one density near 50 % on every way), re-acquisition on loss of lock |
| gt_trim | word | search of the eight trim codes on ones density, all slicers at once; a slicer whose density does not cross 50 % is flagged, never claimed trimmed |
| gt_cdr | word | weighted PD rule on 32 samples, proportional and integral paths, first-order delta-sigma to pi_code_i (at most one code a word), q = i + 32 |
| gt_adapt | word | sign-sign tap and level adaptation |
| gt_prbs | word | PRBS7 generator and self-synchronising checker, synchronised only at a one density near 50 % |
| gt_regs | word | APB registers below |
| gt_logic | both | top; its lane outputs are exactly rx_slice's control ports |

The RTL and the model count a loop latency of 5 word clocks (10 ns) from a word to the PI code step
it causes. Four are in gt_cdr (votes at k+2, sum at k+3, code at k+4), stated as `LATENCY_WORDS` in
gt_cdr and in its twin `model/cdr_loop.py`, and one covers gt_deser, which hands each word over less
than a word clock after its last bit (`DESERIALISER_WORDS` in the time-step CDR of `model/cdr.py`).
The delay from a new code through the PI's decoder and retiming and through demux2 to the sampled
bits is not part of this count, and it needs a transistor-level figure before the whole loop can be
held against the budget of 8 word clocks. The twin's loop filter and delta-sigma are checked
against the RTL word by word on a recorded vote stream (`tests/test_cdr_loop.py`). Synthesis with
Yosys (`read_slang`, `rtl/synth.py`, without ABC's optimisation) gives 16,828 generic gates on commit 2a0fa79, with no latch, multiple driver or unknown module.

## Registers

gt_regs is an APB slave on the word clock (`word_clk`, 500 MHz) with 32-bit registers at word
addresses and no wait states (`pready` is always 1, `pslverr` always 0). Writes to read-only
addresses are ignored, and unused bits read as 0. After reset the sequencer starts on its own, so
a lane whose far end starts sending after the trim comes up with no register access, and software
only needs the registers to change a gain, force a control or read the status.

### Control and overrides

| Address | Field | Bits | Reset | Access | Function |
|---|---|---|---|---|---|
| 0x00 CONTROL | seq_enable | 0 | 1 | rw | start the bring-up from IDLE |
| | assist_allowed | 1 | 1 | rw | turn the assist on once the digital loop is locked |
| | cdr_invert | 2 | 0 | rw | flip the sign of every PI code step (set when a higher code samples earlier) |
| | prbs_loopback | 3 | 0 | rw | check the own PRBS7 generator instead of the received data |
| | tap_adapt_enable | 4 | 1 | rw | adapt the DFE tap |
| | level_adapt_enable | 5 | 1 | rw | adapt the error slicer level |
| 0x04 COMMAND | restart | 0 | 0 | w, pulse | back to IDLE, clears the fail code and the relock count |
| | prbs_clear | 1 | 0 | w, pulse | clear the PRBS error counter |
| | prbs_inject | 2 | 0 | w, pulse | flip one received bit ahead of the checker |
| 0x08 OVERRIDE | pi | 0 | 0 | rw | load the forced PI code into the CDR every word (the CDR goes on from it when released) |
| | tap | 1 | 0 | rw | drive the forced tap |
| | level | 2 | 0 | rw | drive the forced level |
| | trim | 3 | 0 | rw | drive the forced trims |
| | assist_en | 4 | 0 | rw | drive the forced assist_en |
| | cal | 5 | 0 | rw | drive the forced cal |
| 0x0C OVERRIDE_CODES | pi_code | 6:0 | 0 | rw | forced pi_code_i (pi_code_q is always pi_code_i + 32) |
| | tap | 13:8 | 0 | rw | forced tap |
| | level | 21:16 | 0 | rw | forced level |
| | assist_en | 24 | 0 | rw | forced assist_en |
| | cal | 25 | 0 | rw | forced cal |
| 0x10 OVERRIDE_TRIM_D | trim_d0..3 | 6:0, 14:8, 22:16, 30:24 | 0 | rw | forced data slicer trims (bit 6 sign, 1 = negative) |
| 0x14 OVERRIDE_TRIM_E | trim_e0..3 | 6:0, 14:8, 22:16, 30:24 | 0 | rw | forced error slicer trims |
| 0x18 ASSIST | kp | 3:0 | 0xF | rw | assist varactor units |
| | rdac | 7:4 | 8 | rw | vrdac code |
| | cp_up | 10:8 | 4 | rw | charge pump UP weight |
| | cp_dn | 14:12 | 1 | rw | charge pump DN weight |

### Loops, trim and lock

| Address | Field | Bits | Reset | Access | Function |
|---|---|---|---|---|---|
| 0x1C CDR | prop_gain | 5:0 | 24 | rw | proportional gain on the weighted vote sum |
| | int_gain | 11:8 | 10 | rw | integral gain on the weighted vote sum |
| | pd_up_weight | 19:16 | 4 | rw | weight of an UP (early) vote |
| | pd_dn_weight | 23:20 | 2 | rw | weight of a DN (late) vote |
| 0x20 ADAPT | tap_threshold | 7:0 | 16 | rw | net tap votes for one tap step |
| | level_threshold | 15:8 | 16 | rw | net level votes for one level step |
| | tap_start | 21:16 | 0 | rw | tap loaded when acquisition starts after trim |
| | level_start | 29:24 | 20 | rw | level loaded when acquisition starts after trim |
| 0x24 TRIM | trim_window_log2 | 3:0 | 3 | rw | words in each density measurement, as a power of 2 (at most 8) |
| | trim_settle_words | 7:4 | 4 | rw | words waited after each trim change |
| 0x28 LOCK | window_log2 | 3:0 | 6 | rw | words in each lock check window, as a power of 2 (at most 8) |
| | density_shift | 7:4 | 3 | rw | ones of every way within half the samples plus or minus samples >> density_shift |
| | vote_shift | 11:8 | 3 | rw | votes in a window at least bits >> vote_shift |
| | balance_shift | 15:12 | 2 | rw | weighted vote sum at most the weighted vote total >> balance_shift |
| | lock_windows | 19:16 | 2 | rw | good windows in a row to leave acquisition |
| | loss_windows | 23:20 | 2 | rw | bad windows in a row that start a new acquisition |
| | prbs_window_log2 | 27:24 | 4 | rw | words in each PRBS sync window, as a power of 2 (at most 8) |
| | prbs_tolerance_shift | 31:28 | 4 | rw | ones in a sync window within half the bits plus or minus bits >> prbs_tolerance_shift |
| 0x2C TIMEOUT_TRIM | limit | 15:0 | 1024 | rw | words allowed for the trim |
| 0x30 TIMEOUT_ACQUIRE | limit | 15:0 | 8192 | rw | words allowed for an acquisition, still counting after a return from assist settling |
| 0x34 TIMEOUT_ASSIST | limit | 15:0 | 512 | rw | words of assist settling before LOCKED |

### Status and counters

| Address | Field | Bits | Reset | Access | Function |
|---|---|---|---|---|---|
| 0x40 STATUS | state | 3:0 | 0 | r | 0 IDLE, 1 TRIM, 2 ACQUIRE, 3 ASSIST, 4 LOCKED, 15 FAILED |
| | fail_code | 7:4 | 0 | r | see below |
| | locked | 8 | 0 | r | state is LOCKED |
| | prbs_sync | 9 | 0 | r | PRBS checker in sync |
| | trim_busy | 10 | 0 | r | trim search running |
| | window_good | 11 | 0 | r | last lock check window passed |
| | window_faults | 14:12 | 0 | r | last window: density (12), votes (13), balance (14) out of limits |
| | trim_out_of_range | 23:16 | 0 | r | slicers whose density did not cross 50 % (d0..d3, then e0..e3) |
| 0x44 CODES | pi_code_i, pi_code_q, tap, level | 6:0, 14:8, 21:16, 29:24 | 0 | r | codes as driven to the lane |
| 0x48 TRIM_D | trim_d0..3 | 6:0, 14:8, 22:16, 30:24 | 0 | r | data slicer trims as driven |
| 0x4C TRIM_E | trim_e0..3 | 6:0, 14:8, 22:16, 30:24 | 0 | r | error slicer trims as driven |
| 0x50 CDR_INTEGRAL | integral | 31:0 | 0 | r | CDR integral path, 20 bits sign-extended |
| 0x54 PRBS_ERRORS | errors | 31:0 | 0 | r | PRBS error count, saturating |
| 0x58 RELOCKS | count | 15:0 | 0 | r | acquisitions started after a loss of lock |
| 0x5C PRBS_PATTERN | pattern | 31:0 | 0 | r | latest 32 bits of the PRBS7 generator, bit 0 first |

The charge pump weights differ from the PD weights because the assist votes on whole groups after
the misinformation filter, whose UP and DN rates depend on the phase differently from the per-bit
votes of gt_cdr. The logic, and so the lane, keep the reset pairs unless software writes others. On
the block runs of each corner the model bench's own search picks its PD and pump pairs: in the
clean-clone CI run of this tree it kept the reset PD pair (UP 4, DN 2) at tt and ss and chose a pump
pair of UP 7, DN 2, where the reset pump pair is UP 4, DN 1.

The fail code says why the sequencer stopped. On an acquisition time-out it is taken from the lock
check windows of that acquisition alone, which starts after the trim or on a loss of lock. Windows
do not run during the trim, so words taken with `cal` set never decide the code. A return from the
assist settling continues the same acquisition. When a window misses more than one limit, the lowest
code is given, so a dead or stuck data path ends in code 3.

| Code | Cause |
|---|---|
| 0 | no failure |
| 1 | trim ended with a slicer out of range (see trim_out_of_range) |
| 2 | trim time-out |
| 3 | acquisition time-out, the last window had a way's ones density off 50 % |
| 4 | acquisition time-out, the last window had too few votes |
| 5 | acquisition time-out, the last window's weighted votes were out of balance |
| 6 | acquisition time-out, the last window passed but fewer than lock_windows passed in a row |
| 7 | acquisition time-out before any window of the acquisition ended |

## Tools

The project needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, Python 3.11, Icarus
Verilog, `signoff`, and for the logic's flow the stock OpenROAD flow under `$FLOW_HOME` with its
OpenROAD and Yosys, `tclsh`, and KLayout's Python module for the layout image.
`signoff run signoff/gangtrack.toml` runs every bench at the typical, slow and fast corners and holds
each figure to the specification. Only a last line of `SIGNOFF PASS` is signed off. While items
stand in `signoff/pending` the verdict is `SIGNOFF OPEN`, which is not a sign-off.

## Use

| Command | What it does |
|---|---|
| `make test` | installs the Python packages into `build/venv`, runs pytest, then `signoff run` on each configuration in `signoff/` (this is what `.ci/run` calls, with the CPU minutes of every bench counted and printed) |
| `make lane` | runs the transistor lane at tt through `signoff sim` |
| `make lane-behavioural` | runs the lane on the behavioural stand-ins of `benches/behavioural.lib` |
| `make lane-codes` | searches the PI, tap and level codes on the transistor lane at tt |
| `make params` | regenerates `model/params/{tt,ss,ff}.json` from block runs of the present cells |
| `make crossed` | runs the block benches at the crossed corners, outside CI (`doc/corners.rst`) |
| `make channel` | regenerates `channel/channel.sp` from `channel/gen_channel.py` (`--channel long` writes the second channel, `channel/channel_long.sp`) |
| `make lane-channel2` | runs the trained lane at tt on the second channel, outside CI (`doc/channels.rst`) |
| `make flow` | runs the logic through the stock OpenROAD flow into `build/flow` and prints its slack and routing figures (`doc/flow.rst`) |
| `make flow-image` | draws `doc/logic_routed.png` from the last flow run's GDS |

Under signoff the lane runs on the controls that the logic holds after training on the model of its
own block runs. `benches/lane_codes.json` keeps one hand-chosen set of codes for each corner, with
the runs that chose them, for hand runs of the lane (`python3 benches/lane.py --corner tt`) and for
`make lane-codes`.

## Files

| Folder | Contents |
|---|---|
| `cells/` | one leaf block a file, plus the lane top `rx_slice.sp` (not a leaf, included by the benches) |
| `rtl/` | the logic, one module a file, and its synthesis check |
| `flow/` | the OpenROAD flow script of the logic, its SDC and the flow's design configuration |
| `model/` | the link model (lane model, statistical eye, CDR, JTOL), the block runs that feed it and the parameter files they wrote |
| `benches/` | signoff benches (`channel.sp`, `ctle.py`, `lane.py`, `pi.py`, `assist.py`, `slicer.py`, `model_bench.py`, `logic.py`), the behavioural lane library, the code searches, the crossed-corner runs and `unit/` decks used while sizing the cells |
| `channel/` | the channel generator and the two ladders it writes |
| `gangtrack/` | Python: PRBS7, TX source, RLGC line, waveform reader, lane and phase measurements, mismatch, CPU account |
| `tests/` | pytest for the measurement code, the channel, the model, the logic against its Python twin, synthesis and reset; `tests/cases/` holds inputs the project wrote, `tests/faults/` the planted faults |
| `doc/` | design review table, design failures, crossed corners, plots |
| `signoff/` | the signoff configuration, the locked limits and the open items |

## Limits of this version

The lane trains itself: the logic finds its controls on a model built from block runs at the corner,
and the transistor lane, started at its operating point with device mismatch at the slicer bench's
seed and the logic's trims, carries PRBS7 on them at every corner. The model's sampling margin and
eye height agree with the lane's on the same samples (see Lane for the figures). These are not met
or not understood yet. The lane's eye centre lies 1.9 to 5.0 PI codes after the trained code's phase,
because the PD locks at the eye's height maximum, which lies before the centre of its width. The
logic's error slicer level sits at the top of its DAC at ff, and the lane's ones lie 0.71 and 0.29
above it at ss and ff against 0.35 to 0.65. The DFE tap trains to 0 at every corner, because the
CTLE over-equalises the channel. The planted CTLE fault is no longer caught, and no slip tried brings
the model's JTOL at 40 MHz under its limit with a figure. The assist lowers the model's JTOL at 40 MHz
at tt and ff, and one vote moves the phase more than the charge pump's budget at tt and ff and at
both crossed corners with ff transistors. At ss way 1's data slicer decided near +38 mV in earlier
lane runs whatever its trim. At two of the crossed corners the PI's loaded pairs or unit sources run
below vdssat (`doc/corners.rst`). The logic routes clean through the stock flow, but
its 118 CPU minutes keep it out of CI. The faults other than the logic's and the CTLE's, the JTOL
sweep, the doubled wire loads and the datasheet are not built. All of this stands in
`signoff/pending`, with the lane and model figures of the clean-clone CI run of 0305ae8.
