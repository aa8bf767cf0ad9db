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
its corner it first repeats the model bench's block runs and builds the model's parameter file, then
runs gt_logic in Icarus on that model from a cold start (trim, CDR, tap and level adaptation) and
reads the controls that the logic holds after lock: the PI code most often held over 256 words, the
mean tap and level, the eight trims, and the assist settings. The transistor lane then runs on those
controls with the slicer bench's mismatch seed 1 on every device, in two ngspice runs side by side:

- the main run sends 288 PRBS7 bits at 16 Gb/s and compares those after the TX idle, the channel
  flight and start-up with the pattern. Energy is the supply energy over the compared bits, bench
  clocks and TX excluded. A run this short proves no low error rate.
- the margin run parks the assist (vctrl at vrdac) and steps the bench I/Q clocks through six delays
  around the eye edges that the model predicts for the code, 16 UI each. Each edge is the
  interpolated zero crossing of the inner eye height over the samples of all four ways in a window.

The bench clocks are smooth (a tanh of a sine, crossing where a 40 ps linear edge would and with its
slope) and the TX legs are behavioural sources on the PWL corners, so no source sets a breakpoint;
ngspice restarts its step after every breakpoint, and the clocks' corners every 31 ps had set most of
the lane's time points. The lane runs on KLU at a 3 ps maximum step. The step sets the accuracy, as
the main deck of `signoff sim ... lane --corner tt` rerun by hand in ngspice at other steps showed
(schematic): the worst-way eye read 93.5 mV at 2 ps, 90.1 mV at 3 ps, 84.6 mV at 4 ps and 94.6 mV
at 4 ps with the charge tolerance at 1e-16 C (which took 55,502 iterations against 28,727 at 3 ps),
so the lane's eyes below are about 5 % under a fully resolved run.

The model is then run on exactly the lane's samples. `margin_error_pct` compares the model's eye
width over the same delays with the lane's, `eye_error_pct` the model's worst-way eye at its own
locked phase with the lane's, and `lock_offset_codes` is the centre of the lane's eye from the code's
own phase, in PI steps.

| Lane figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Controls from the logic: PI, tap, level | 120, 33, 51 | 15, 42, 38 | 2, 21, 62 | |
| Bit errors / bits compared | 0 / 272 | 0 / 272 | 0 / 272 | 0, at least 254 |
| Inner eye at the data slicers, worst way (mVppd) | 85.2 | 68.5 | 141.4 | at least 30 at ss |
| Energy (pJ/b) | 0.261 | 0.265 | 0.302 | at most 1.2 at tt |
| Margin, lane / model (ps) | 49.1 / 49.2 | 50.9 / 51.2 | 50.8 / 54.0 | |
| margin_error_pct | 0.16 | 0.59 | 6.1 | at most 20 |
| Eye on the same samples, model / lane (mVppd) | 315.5 / 85.2 | 207.8 / 68.5 | 411.8 / 141.4 | |
| eye_error_pct | 270.2 | 203.3 | 191.2 | at most 20 |
| lock_offset_codes | 2.26 | 4.77 | 1.50 | 1 (design review R2) |
| CPU a bit of the main run (s) | 3.07 | 2.94 | 3.34 | 3 |
| Newton iterations of the main run | 28,736 | 27,166 | 31,150 | |
| CPU of the margin run, of the block runs (s) | 523, 312 | 492, 304 | 556, 323 | |

These are the lane bench's figures in the clean-clone CI run before the four phases got equal loads
(`.ci/run`, see "How the lane works"). The main run
takes about 6,700 time points at the 3 ps step, against 12,146 with the pulse clocks, the PWL TX and a
2 ps step. Each run's CPU time is now its own (os.wait4): the previous CI's 7.0 to 7.7 CPU s a bit
had the margin run's time in it as well, and the main run itself took about 4.4.

With equal loads the lane bench prints each way's mean integrate window and the worst deviation of
any window from 62.5 ps (`window_error_ps`). Its block runs, training and transistor lane, run by
hand at tt with two block runs at once instead of under signoff, gave on the new cells PI, tap and
level codes 119, 32 and 51, 0 errors in 272 bits, a 94.4 mVppd worst-way eye, 0.262 pJ/b,
lock_offset_codes 1.60 and windows of 60.2, 62.4, 64.8 and 62.5 ps (window_error_ps 2.66,
schematic). The CI run's way 0 window was 57.7 ps at tt. At ss the same hand run gave codes 13, 44 and
39, 0 errors in 264 bits, a 66.5 mVppd eye, lock_offset_codes 4.62 and windows of 59.7, 61.9, 66.5
and 61.8 ps (window_error_ps 4.34, schematic), over the design review's 3 ps. On this die the
cml2cmos converters' mismatch skews the four phases by up to 1.4 ps at ss (see the design failures).

The margin agrees within 7 % at every corner, but the model's eye is about three times the lane's.
The model treats the summer as linear, while its weak-inversion input pair saturates and holds the
summer outputs within about 150 mV, where the linear model reaches 400 mV (see the design failures).
The model's estimated BER and jitter tolerance are therefore optimistic, and the eye agreement row
stays open. The lane has about 2,350 devices with the varactors' coupling parts.

In that run the model's eye was about three times the lane's, because the summer's weak-inversion
input pair saturated near 150 mV while the model is linear. The summer is now a degenerated pair that
stays linear over the CTLE's output (see Blocks), and the lane bench on it
(`signoff sim signoff/gangtrack.toml lane --corner tt` and `--corner ss`, schematic, run beside other
work) gave the figures below. ff was not run on it.

| Lane figure, degenerated summer | tt | ss | Limit |
|---|---|---|---|
| Controls from the logic: PI, tap, level | 125, 32, 25 | 118, 46, 19 | |
| Bit errors / bits compared | 0 / 264 | 3 / 272 | 0, at least 254 |
| Inner eye at the data slicers, worst way (mVppd) | 97.1 | 66.2 | at least 30 at ss |
| Energy (pJ/b) | 0.280 | 0.282 | at most 1.2 at tt |
| Margin, lane / model (ps) | 51.9 / 48.7 | 52.7 / 51.1 | |
| margin_error_pct | 6.2 | 3.1 | at most 20 |
| Eye on the same samples, model / lane (mVppd) | 100.9 / 97.1 | 68.8 / 66.2 | |
| eye_error_pct | 3.97 | 3.88 | at most 20 |
| lock_offset_codes | -0.65 | 2.72 | 1 (design review R2) |
| Share of the lane's ones above the error slicer's level | 0.81 | 0.95 | 0.35 to 0.65 |
| CPU of the block runs (s) | 525 | 394 | |

The model's eye now agrees with the lane's within 4 % at tt and ss. Two misses remain (see the
design failures). The ss run read 3 ones on way 1 as zeros, whose smallest ones sit at 30 to 35 mV
inside the open eye, and the cause is not established. The lane's ones also sit above the level that
the logic finds on the model, because the lane's main cursor is 86.8 mV against the model's 73.5 mV
at tt: the CTLE output over PRBS7 does not follow its single-bit pulse, which the model superposes.
The slicer block now reads the level and trim steps at the summer outputs' common mode in place. The
ss lane run again after that change (`--out build/lane_ss2`) chose the same codes and gave the same
3 errors, eye_error_pct 4.08 and a share of 0.96, and the tt lane was not run again. The lane has about 2,370 devices with the varactors'
coupling parts.
stays open. The lane has about 2,340 devices with the varactors' coupling parts (60 more with the
present PI mixers, whose lane runs are not yet made).

### Blocks

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| Channel loss at 8 GHz, pad to pad (dB) | 15.24 | 15.42 | 15.08 | 15.0 to 15.5 at tt | `signoff sim ... channel` |
| CTLE peaking at 8 GHz over DC, loaded by four summers (dB) | 15.66 | 15.87 | 14.10 | at least 12 at ss | `signoff sim ... ctle` |
| CTLE DC gain, two stages (dB) | -3.04 | -3.48 | -2.80 | | `signoff sim ... ctle` |
| CTLE worst tail Vds over vdssat, PRBS7 through the channel (mV) | 73.4 | 19.3 | 114.3 | above 0 at ss, design target | `signoff sim ... ctle` |
| Assist phase range on the real PI mixer, kp = 1111 (ps) | 8.93 | 4.96 | 11.67 | at least 3.9 | `signoff sim ... assist` |
| Assist on the model's recorded groups: vote mismatches, charge spread (%), latency (ps) | 0, 0.57, 344 | 0, 0.76, 347 | 0, 0.65, 339 | 0, 10, 1000 (design review R6) | `signoff sim ... assist` |
| Phase of one clean vote (ps) | 0.56 | 0.35 | 0.73 | design target 0.5 | `signoff sim ... assist` |
| PI INL over 128 codes (deg) | 2.65 | 5.19 | 7.79 | at most 15 | `signoff sim ... pi` |
| PI step glitch (deg) | 0.89 | 1.66 | 0.67 | at most 2.8 (design review R7) | `signoff sim ... pi` |
| Worst spacing error of the four phases (ps) | 1.27 | 1.20 | 1.27 | one PI step, 1.95 (L6) | `signoff sim ... pi` |
| CTLE peaking at 8 GHz over DC, loaded by four summers (dB) | 15.20 | 15.67 | 12.86 | at least 12 at ss | `signoff sim ... ctle` |
| CTLE DC gain, two stages (dB) | -3.26 | -3.47 | -3.12 | | `signoff sim ... ctle` |
| Assist phase range on the real PI mixer, kp = 1111 (ps) | 8.63 | 5.73 | 10.78 | at least 3.9 | `signoff sim ... assist` |
| Assist on the model's recorded groups: vote mismatches, charge spread (%), latency (ps) | 0, 0.65, 342 | 0, 0.79, 347 | 0, 0.88, 336 | 0, 10, 1000 (design review R6) | `signoff sim ... assist` |
| Phase of one clean vote (ps) | 0.53 | 0.36 | 0.67 | design target 0.5 | `signoff sim ... assist` |
| PI INL over 128 codes (deg) | 3.16 | 4.44 | 8.46 | at most 15 | `signoff sim ... pi` |
| PI step glitch (deg) | 0.59 | 1.08 | 0.50 | at most 2.8 (design review R7) | `signoff sim ... pi` |
| Worst spacing error of the four phases (ps) | 1.00 | 1.13 | 1.08 | one PI step, 1.95 (L6) | `signoff sim ... pi` |
| PI headroom (Vds less vdsat) of the unit sources, of the pairs of 16 or more units and of every loaded pair (mV) | 85.3, 47.0, -85.8 | 26.1, 11.3, -93.9 | 112.9, 41.6, -72.3 | at least 0 at ss (design review M8) | `signoff sim ... pi` |
| Raw StrongARM offset sigma, 64 seeds (mV) | 9.36 | 10.39 | 8.84 | 9 to 13 at tt | `signoff sim ... slicer` |
| Worst slicer offset after trim, seed 1 (mV) | 6.47 | 3.22 | 2.93 | at most 12 | `signoff sim ... slicer` |
| Total offset sigma at the slicer, 6 seeds (mV) | 17.82 | 15.69 | 23.25 | design target 18 | `signoff sim ... slicer` |
| Trim range (mV) | 136.2 | 146.2 | 138.0 | 5 times the total sigma at ff | `signoff sim ... slicer` |
| Tap weight spread over way n-1 inputs of 5 to 150 mV (%) | 0.39 | 0.92 | 0.26 | 2 (design review R5) | `signoff sim ... slicer` |
| Integrate windows, worst deviation from 62.5 ps (ps) | 0.93 | 1.15 | 0.84 | 3 (design review M6) | `python3 benches/unit/clock_chain.py --corner tt` |

The block figures are those of the clean-clone CI run of this tree (`.ci/run`, `signoff run` with
its benches at tt, ss and ff), except the CTLE rows. These come from `signoff sim
signoff/gangtrack.toml ctle --corner tt` (and ss, ff) on the CTLE with 6400-fin tails (schematic).
The channel row is unchanged from the previous CI run, since neither cell nor bench changed. The
ctle bench also runs one PRBS7 period through the channel and reads each tail's Vds less its vdssat
at every time point. Before the wider tails, the first stage's fell to -33.9 mV at ss. The CTLE's
input pairs still leave saturation on the widest swings, by up to 110 mV at ss (see the design
failures). The other block figures, the lane and the model were run on the CTLE before this change.
The lane at ss rerun on the new CTLE (`signoff sim signoff/gangtrack.toml lane --corner ss`,
schematic) trained to PI 15, tap 40 and level 38 and gave 0 bit errors in 272, a 68.8 mVppd eye,
0.269 pJ/b, a 50.5 ps margin and a lock offset of 4.61 codes.
The worst trimmed offset at tt rose from 3.71 to 6.47 mV when the slicer bench's clocks changed by 0.4 ps: one trim step sits at a slicer's flip point, and the previous

| Summer 1 dB compression input, differential (mV) | 307.8 | 315.7 | 290.3 | | `python3 -m model.blocks`, summer block |
| Share of the CTLE's PRBS7 output inside it | 1.000 | 1.000 | 1.000 | at least 0.95 (design review M5) | `python3 -m model.blocks`, summer block |
| Summer gain, common-mode droop (mV) | 0.570, 114 | 0.445, 91 | 0.814, 157 | droop at most 200 | `python3 -m model.blocks`, summer block |

The block figures are those of the clean-clone CI run of this tree (`.ci/run`, `signoff run` with
its benches at tt, ss and ff), except the three summer rows, which come from the summer block of
`python3 -m model.blocks` on the degenerated summer. The slicer rows are from the old summer; the
slicer bench on the new one is given below. The channel and CTLE rows are unchanged from the
previous run, since neither cell nor bench changed.

The summer is a 32-fin pair on split 16-fin tails with 5 kohm between its sources. Pair and tails run
all the time (125 uA a summer at tt) and an integrate switch and a dump switch on each drain steer the
current into the 26 fF integration capacitors only during the window. The summer block reads its DC
transfer as loaded, 15 ways at DC inputs of up to +-500 mV with their clk_way and slicers, and the
CTLE output over one PRBS7 period through the channel. The 1 dB compression input is where the output
falls 1 dB below the slope between +-50 mV, and the share counts the CTLE output's samples on a 1 ps
grid whose magnitude lies within it. The CTLE output's median and peak are 172 and 280 mV at tt, 180
and 305 mV at ss and 156 and 228 mV at ff, so every sample lies inside. The sum of h0 and the
magnitudes of h-1 to h3 (101 mV at tt) stays within the linear output at the compression point
(156 mV at tt).

The slicer bench on the degenerated summer (`signoff sim signoff/gangtrack.toml slicer`, schematic)
gave the figures below. The ss run had the tap tail at its earlier 3x copy, so its tap figures are
of that tail.

| Slicer figure, degenerated summer | tt | ss | ff | Limit |
|---|---|---|---|---|
| Raw StrongARM offset sigma, 64 seeds (mV) | 9.36 | 10.39 | 8.84 | 9 to 13 at tt |
| Worst slicer offset after trim, seed 1 (mV) | 4.10 | 4.38 | 4.10 | at most 12 |
| Total offset sigma at the slicer, 6 seeds (mV) | 11.91 | 11.99 | 13.65 | design target 18 |
| Trim range (mV) | 136.2 | 146.2 | 138.0 | 5 times the total sigma at ff |
| Tap weight spread over way n-1 inputs of 5 to 150 mV (%) | 0.14 | 0.51 | 0.09 | 2 (design review R5) |
| Tap weight at full code (mV) | 41.3 | 17.6 | 66.1 | |

The total offset sigma falls from 17.8, 15.7 and 23.3 mV because the summer's gain is now 0.45 to
0.81 against 1.4 to 2.5, which scales the CTLE's and the summer's share of it. The worst trimmed offset at tt rose from 3.71 to 6.47 mV when the
slicer bench's clocks changed by 0.4 ps: one trim step sits at a slicer's flip point, and the previous
way's decision moves the summer output through its tap pair (see the design failures).

The window row is not from the CI run. It comes from the clock chain deck, the lane's clock path
alone with the lane's codes and every load on its phases, without mismatch (schematic, ss and ff
with `--corner ss` and `--corner ff`). The windows lie within 61.5 to 63.2 ps at every corner. With the lane's
mismatch seed 1 (`--seed 1`) the figure is 2.84 ps at tt and 4.18 ps at ss, mostly from the
converters' mismatch.
The assist and PI rows come from `signoff sim ... assist` and `signoff sim ... pi` at each corner on
the mixer with headroom (schematic), run on a machine shared with other work, not from the CI run.
The mixer's units are now 48-fin sources on a local diode, its unit switches twice as wide, and
pmos sources carry a third of each side's current past the loads, which lifts the output
common mode from 0.43 to 0.51 V at ss. Every unit source keeps its headroom at every code, and so do
the pairs of 16 or more units, but a pair of one or a few units runs below vdsat at every corner:
its tail rises with the falling current towards the outputs' low point (see the design failures).
A bus without array units now opens both polarity switches, which ended the 9.17 degree quadrant
step at ff, 105 °C and 0.665 V (`doc/corners.rst`). Against the previous mixer the step glitch fell
from 0.89, 1.66 and 0.67 degrees at tt, ss and ff, and the INL at ff rose from 7.79 to 8.46 degrees,
over its design target of 8. Each mixer has 362 devices against 332 before.

### Model

The model bench (`signoff sim ... model`, `benches/model_bench.py`) repeats the block runs at its
corner, builds the parameter file and runs `python3 -m model.run` on it. These are its figures in
the clean-clone CI run of this tree:

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Eye height at 1e-12, data slicers (mV) | 203.8 | 132.5 | 251.6 | |
| Sampling margin at 1e-12 (UI) | 0.462 | 0.457 | 0.502 | |
| Estimated BER at the lock point (log10) | below -20 | below -20 | below -20 | below -15 at ss (stretch) |
| JTOL at 40 MHz, assist on (UIpp) | 0.312 | 0.371 | 0.360 | at least 0.25 |
| JTOL at 40 MHz, assist off (UIpp) | 0.408 | 0.391 | 0.453 | |
| Lock error from the eye-height maximum (ps) | -0.28 | 0.59 | -0.91 | 3 (design review R1) |
| PD weights UP / DN, pump weights UP / DN | 5/3, 7/3 | 4/2, 7/2 | 5/3, 7/3 | |
| Block runs, link model (CPU s) | 284, 76 | 273, 66 | 267, 77 | |

These figures are from the old summer, whose weak-inversion pair saturated near 150 mV, so that the
model's eye was about three times the lane's and these rates and tolerances were optimistic. On
the degenerated summer the model bench at tt (`signoff sim signoff/gangtrack.toml model --corner tt`,
run beside other work) gave an eye height of 66.7 mV and a sampling margin of 0.451 UI at 1e-12, a
BER below 1e-20, JTOL at 40 MHz of 0.340 UIpp with the assist on and 0.364 off, tap and level codes
of 29, and 7.5 CPU minutes (391.5 s of block runs, of which the summer block took 143.4). Its eye
agrees with the lane's within 4 % at tt and ss (lane table). In the CI run the assist lowered the
40 MHz tolerance at every corner, by 0.097 UIpp at tt and 0.093 at ff, and on the degenerated summer
by 0.024 UIpp at tt: one clean vote moves the phase 0.35 to 0.73 ps, over the charge
pump's 0.5 ps budget at tt and ff, and the model's pump weights do not yet tame it.

The rates are estimates with 300 fs rms random jitter and 0.5 mV rms input noise referred to the
pads, the slicers' residual offsets after an ideal trim, and the model's own CDR. They prove nothing
of the transistors.

Cursors at the summer output for a ±1 symbol, at the model's best phase, from the parameter files of
the degenerated summer (`python3 -m model.blocks --corner C --write model/params/C.json`):

| Corner | h-1 | h0 | h1 | h2 | h3 (mV) |
|---|---|---|---|---|---|
| tt | 10.8 | 73.7 | 9.4 | -2.4 | 4.8 |
| ss | 9.5 | 57.4 | 14.0 | -7.9 | 2.4 |
| ff | 15.2 | 95.0 | 9.3 | 7.4 | 7.0 |

h1 keeps its sign and stays within 9 to 14 mV at every corner, so one unipolar tap covers it. The tap
reaches 42.8, 22.6 and 69.0 mV at full code at tt, ss and ff, over h1 + 30 % at each. The
residue that limits the eye is h-1 and h2 to h3, which no tap removes. The summer's measured
integration kernel has its centre 38 to 41 ps after the integrate edge, against 29 ps for a flat
window.

### Logic

The logic bench (`python3 benches/logic.py`, the same command that signoff runs: cocotb on Icarus
with the loops closed around the lane model on each corner's parameter file in `model/params/`) ran
9 cases with no failure and no unknown output bit after reset, on the parameter files of the
degenerated summer (run on this tree beside other work, 151 CPU s). With the reset PD weights (UP 4,
DN 2) the lane model locked from a cold start in 832, 768 and 896 words at tt, ss and ff, with no
PRBS error in 32,768 bits, -0.36, 0.58 and -0.87 ps from the eye centre, and trims within 2.0 to
2.7 mV of each slicer's offset. An offset beyond the trim range ends in fail code 1 with
only that slicer flagged and no lock; data forced to all zeros or all ones after lock ends in fail
code 3 within 8,312 words; a 0.4 UI phase step re-locks after one relock and a 200 ppm frequency
offset after one, without error; a 32-word acquisition limit ends in FAILED. The training trace of the tt
case is `doc/training_trace.png`.

### Flow

The logic goes through the kit's stock OpenROAD flow for ASAP7 by `flow/flow.tcl` (`make flow`, and
the signoff bench `flow`), with both clocks constrained, the word crossing as a multicycle path and
a 5 % derate, at the slow and fast corners (`doc/flow.rst`). Its one run with the present settings
(the configuration and SDC of commit 1067a22, `build/flow`) gave the figures below (OpenSTA on the
routed layout with OpenRCX parasitics), with 15,777 cells after synthesis. The routed block is
`doc/logic_routed.png`. The run took 126.8 CPU minutes, 105 of them in the detailed router, far
above the flow's share of the CI budget (about 15). The flow's `make lvs` fails as installed, so no
LVS result is claimed.

| Flow figure | Slow | Fast | Limit |
|---|---|---|---|
| Worst setup slack, 5 % derate (ns) | 0.162 | 0.281 | at least 0 |
| Worst hold slack, 5 % derate (ns) | 0.028 | 0.018 | at least 0 |
| Detailed-routing violations | 0 | | 0 |

### CPU

The clean-clone CI run (`.ci/run`, 37 minutes on 8 cores, signoff running four benches at once)
ended `SIGNOFF OPEN` with 16 of 22 items of the specification passed and the logic fault caught, and
took 159.2 CPU minutes: lane 88.1, slicer 22.2, model 17.6, pi 11.0, assist 9.5, logic 5.9, pytest
3.8 and signoff with its decks 1.2. A second clean-clone run on the tree with only the assist decks'
source stepping moved into the bench (09d7f6f) gave the same figures in 152.2 CPU minutes and 34
minutes (lane 84.1, slicer 21.4, model 16.8, pi 9.6, assist 9.0, logic 6.2, pytest 3.8). Both are
still over the plan's 150. The CI run before this work took 222.5.
Most of the saving came from sources without breakpoints in the lane and the block benches, the
lane's 3 ps step, its 16-UI margin windows and trapezoidal integration in the PI table. Each lane
corner costs 28 to 31 CPU minutes: about 5 in its block runs, 8 to 9 in the margin run and 14 to 16
in the main run. On the degenerated summer the lane's block runs took 525 CPU s at tt and 394 and
406 at ss, against 312 and 304, mostly in the summer block's transfer and PRBS7 decks (the summer
block took 143 to 153 CPU s at tt). CPU seconds on this machine move by 15 to 25 % with its load. `.ci/run` prints this
account at its end and does not fail on it while `signoff/pending` holds `ci-cpu-budget`.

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
quadrant boundaries, and its code is retimed to its own output clock. The four PI output nodes carry
the varactor banks and feed cml2cmos converters, whose CMOS phases drive the four clk_way blocks.
Every phase carries the same gate load, so that the four integrate windows are equal: demux2 has a
dummy inverter on each of ck90, ck180 and ck270 for the divider and latch clocks that only ck0 drives,
and rx_slice copies the mixers' retiming inverter, which ck0 and ck90 drive, onto ck180 and ck270.
quadrant boundaries, and its code is retimed to its own output clock. A bus that holds no array unit
opens both of its polarity switches, so at a quadrant boundary only the quadrant unit moves and no
empty bus flips its polarity. The four PI output nodes carry the varactor banks and feed cml2cmos
converters, whose CMOS phases drive the four clk_way blocks.

The assist works on whole groups of four ways. pbpd latches the data and error bits of one group
together with the next group's first data bit and applies the rule below to each way with d(n) = 1.
mfl keeps a vote only where both halves of the group agree, and cpump turns each surviving vote into
one fixed packet of charge on vctrl during the cpg pulse of way 0. A higher vctrl shrinks the
varactors and moves the clock edges earlier, so an UP (early) vote discharges vctrl, weighted by
cp_up, and a DN vote charges it, weighted by cp_dn. A 120 kohm leak returns vctrl to the rdac
voltage, so the digital CDR keeps the average phase and the assist only follows the fast part.

| Rule | Vote |
|---|---|
| d(n) = 1 and e(n) XNOR d(n+1) | DN (late) |
| d(n) = 1 and e(n) XOR d(n+1) | UP (early) |
| d(n) = 0 | none |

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
then acquisition with the CDR, tap and level adapting together, then the assist, then lock. Every wait
has a time-out, and a failure stops in FAILED with a code in the status register.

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

The loop latency from a sample to a new PI code is 4 word clocks in gt_cdr (votes at k+2, sum at k+3,
code at k+4) plus under one word in gt_deser, so at most 5 word clocks (10 ns) against the 8 of the
budget. The model's time-step CDR uses the same count, and its loop filter and delta-sigma
(`model/cdr_loop.py`) are checked against the RTL word by word on a recorded vote stream
(`tests/test_cdr_loop.py`). Synthesis with Yosys (`read_slang`, `rtl/synth.py`) gives 14,396 cells
with no latch, multiple driver or unknown module.

## Registers

gt_regs is an APB slave on the word clock (`word_clk`, 500 MHz) with 32-bit registers at word
addresses and no wait states (`pready` is always 1, `pslverr` always 0). Writes to read-only
addresses are ignored, and unused bits read as 0. After reset the sequencer starts on its own, so
a lane comes up with no register access, and software only needs the registers to change a gain,
force a control or read the status.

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
votes of gt_cdr. Both pairs were chosen on the lane model with its hand-made example parameters, so
that each loop on its own settles at the eye centre, and may need new values once the parameters
come from block runs.

The fail code says why the sequencer stopped. A trim that runs out of range gives 1 and a trim
time-out 2. An acquisition time-out gives the fault of the last lock check window: 3 when a way's
ones density was off 50 %, 4 when there were too few votes, 5 when the weighted votes were out of
balance, and 7 when no window had ended. A dead or stuck data path therefore ends in code 3.

## Tools

The project needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, Python 3.11, Icarus
Verilog, Yosys, OpenROAD with its flow scripts in `$FLOW_HOME`, and `signoff`.
`signoff run signoff/gangtrack.toml` runs every bench at the typical, slow and fast corners and holds
each figure to the specification. Only a last line of `SIGNOFF PASS` is signed off. While items
stand in `signoff/pending` the verdict is `SIGNOFF OPEN`, which is not a sign-off.
The project needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, Python 3.11 and
`signoff`, the sign-off command of this workplace. The logic's flow also needs the stock OpenROAD
flow under `$FLOW_HOME` with its OpenROAD and Yosys, `tclsh`, and KLayout's Python module for the
layout image. `signoff run signoff/gangtrack.toml` runs every
bench at the typical, slow and fast corners and holds each figure to the specification. Only a
last line of `SIGNOFF PASS` is signed off. While items stand in `signoff/pending` the verdict is
`SIGNOFF OPEN`, which is not a sign-off.

## Use

| Command | What it does |
|---|---|
| `make test` | installs the Python packages into `build/venv`, runs pytest, then `signoff run` on each configuration in `signoff/` (this is what `.ci/run` calls, with the CPU minutes of every bench counted and printed) |
| `make lane` | runs the transistor lane at tt through `signoff sim` |
| `make lane-behavioural` | runs the lane on the behavioural stand-ins of `benches/behavioural.lib` |
| `make lane-codes` | searches the PI, tap and level codes on the transistor lane at tt |
| `make params` | regenerates `model/params/{tt,ss,ff}.json` from block runs of the present cells |
| `make crossed` | runs the block benches at the crossed corners, outside CI (`doc/corners.rst`) |
| `make channel` | regenerates `channel/channel.sp` from `channel/gen_channel.py` |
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
| `channel/` | the channel generator and the ladder it writes |
| `gangtrack/` | Python: PRBS7, TX source, RLGC line, waveform reader, lane and phase measurements, mismatch, CPU account |
| `tests/` | pytest for the measurement code, the channel, the model, the logic against its Python twin, synthesis and reset; `tests/cases/` holds inputs the project wrote, `tests/faults/` the planted faults |
| `doc/` | design review table, design failures, crossed corners, plots |
| `signoff/` | the signoff configuration, the locked limits and the open items |

## Limits of this version

The lane trains itself: the logic finds its controls on a model built from block runs at the corner,
and the transistor lane, with device mismatch at the slicer bench's seed and the logic's trims,
carries PRBS7 on them at every corner. The model's sampling margin agrees with the lane's within 7 %,
and with the degenerated summer its eye height agrees within 4 % at tt and ss. The ss lane on that
summer read 3 ones of one way wrong, and the lane's ones sit above the model's error slicer level
because the CTLE does not follow its single-bit pulse at full swing. The lane's eye centre lay 1.5 to
5 PI codes from the code the logic holds in the last CI run, and 0.65 and 2.7 codes on the new summer. The assist lowers the model's JTOL at
40 MHz at every corner, and one vote moves the phase more than the charge pump's budget at tt and ff.
The PI steps too far at its quadrant boundaries at one crossed corner, and one slicer's trim reads
unsteadily at ss and 0 °C (`doc/corners.rst`). The whole `make test`
The CTLE loses peaking at some crossed corners, the PI's full pairs or unit sources run below vdsat
at two of them, and one slicer's trim reads unsteadily at ss and 0 °C (`doc/corners.rst`). The whole `make test`
takes 152 to 159 CPU minutes against its budget of 150, mostly in the lane's main and margin runs. The flow for the logic, the faults other than the logic's, the JTOL
sweep, the doubled wire loads and the datasheet are not built. All of this stands in
`signoff/pending`.
