# gangtrack

gangtrack is a 16 Gb/s NRZ baud-rate receiver slice on ASAP7 FinFETs at 0.7 V. It takes the
differential signal at the pads, after a 15 dB board and package channel, and hands 8 data and 8
error bits at 2 GHz to the logic, which will make 32-bit words at 500 MHz. The clock is recovered by
a phase-interpolator CDR whose interpolator carries an analog proportional path: a pattern-based
phase detector on data and error samples, a misinformation filter, a gated charge pump and MOS
varactors on the four PI outputs. The technique follows "A 37.3-fJ/b/dB 32-Gb/s Baud-Rate Receiver
With JTOL-Enhanced CDR Using Phase Tracking Assistance and Embedded Real-Time QEC", sections II.A
and III.

The lane is hand-written SPICE, one block a file in `cells/`, simulated with ngspice on the kit's
BSIM-CMG models. It is a pre-layout design: resistors and capacitors are ideal with a ±15 % spread
over corners, and every local net carries 0.15 fF of estimated wire load.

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

Every figure below is from a schematic simulation in ngspice 45 on the kit's BSIM-CMG cards, with
the channel as the project's own RLGC ladder. The run that made each one is named. Corners are those of
the specification: tt (0.70 V, 25 °C), ss (0.665 V, 105 °C, passives +15 %) and ff (0.735 V, 0 °C,
passives -15 %). Rows of the specification that are not met or not built yet stand in
`signoff/pending`, and `SIGNOFF OPEN` is the present verdict.

The lane results come from the lane bench inside one whole `signoff run` in a clean clone, with the
codes of `benches/lane_codes.json` (PI 3, tap 24, level 46, trims 0, assist on with kp = 1111). Each
run sends 288 PRBS7 bits at 16 Gb/s and compares 264 of them after the TX idle, the channel flight and
start-up. 264 bits prove no low error rate. Energy is the supply energy over the compared bits, bench
clocks and TX excluded.

| Lane figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Bit errors / bits compared | 0 / 264 | 15 / 264 | 0 / 264 | 0, at least 254 |
| Inner eye at the data slicers, worst way (mVppd) | 179.6 | -51.7 | 210.3 | at least 30 at ss |
| Energy (pJ/b) | 0.300 | 0.284 | 0.355 | at most 1.2 at tt |
| CPU a bit (s) | 8.5 | 8.1 | 8.9 | |

At ss the codes found at tt leave the lane sampling too late and the tap too strong. A run at ss with
the coarse search's PI 4 and tap 0 gave 0 errors in 264 bits and a 30.3 mVppd eye, and at ff 0 errors
and 148.7 mVppd (runs `build/probe_ss`, `build/probe_ff` of `benches/lane.py --corner`, not kept). The
sampled eye at tt is in `doc/lane_eye_tt.png`, the channel's loss in `doc/channel_loss.png`.


| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| Channel loss at 8 GHz, pad to pad (dB) | 15.24 | 15.42 | 15.08 | 15.0 to 15.5 at tt | `signoff sim ... channel` |
| CTLE peaking at 8 GHz over DC, loaded by four summers (dB) | 14.29 | 15.26 | 11.49 | at least 12 at ss | `signoff sim ... ctle` |
| CTLE DC gain, two stages (dB) | -3.26 | -3.47 | -3.12 | | `signoff sim ... ctle` |
| Assist phase range, kp = 1111 (ps) | 5.91 | 4.71 | 7.02 | at least 3.9 | `signoff sim ... assist` |
| PI INL over 128 codes (deg) | 3.53 to 4.5 | 3.53 to 4.5 | 10.61 | at most 15 | whole `signoff run` |
| Raw StrongARM offset sigma, 64 seeds (mV) | 10.99 | 12.06 | 10.36 | 9 to 13 at tt | `slicer` bench |
| Worst slicer offset after trim, seed 1 (mV) | 3.52 | 4.41 | 3.96 | at most 12 | `slicer` bench |
| Total offset sigma at the slicer, 6 seeds (mV) | 22.96 | 18.76 | 28.03 | design target 18 | `slicer` bench |

The assist range comes from the assist bench, which drives the varactor bank from a CML stand-in with
ideal 500-ohm loads rather than from the real PI mixer. The whole signoff run printed only the worst PI INL (10.61 degrees at ff) and the lowest over the
corners (3.53); earlier bench runs gave 4.52 at tt and 4.53 at ss. The slicer figures at each corner
were confirmed by `signoff sim ... slicer` runs and again in the whole run.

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

The assist works on whole groups of four ways. pbpd latches the data and error bits of one group
together with the next group's first data bit and applies the rule below to each way with d(n) = 1.
mfl keeps a vote only where both halves of the group agree, and cpump turns each surviving vote into
one fixed packet of charge on vctrl during the cpg pulse of way 0. A 120 kohm leak returns vctrl to
the rdac voltage, so the digital CDR keeps the average phase and the assist only follows the fast part.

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

## Tools

The project needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, Python 3.11 and
`signoff`, the sign-off command of this workplace. `signoff run signoff/gangtrack.toml` runs every
bench at the typical, slow and fast corners and holds each figure to the specification. Only a
last line of `SIGNOFF PASS` is signed off. While items stand in `signoff/pending` the verdict is
`SIGNOFF OPEN`, which is not a sign-off.

## Use

| Command | What it does |
|---|---|
| `make test` | installs the Python packages into `build/venv`, runs pytest, then `signoff run` on each configuration in `signoff/` (this is what `.ci/run` calls) |
| `make lane` | installs the same packages and runs the transistor lane at tt through `signoff sim` |
| `make lane-behavioural` | runs the lane on the behavioural stand-ins of `benches/behavioural.lib` |
| `make lane-codes` | searches the PI, tap and level codes on the transistor lane at tt and writes `benches/lane_codes.json` |
| `make channel` | regenerates `channel/channel.sp` from `channel/gen_channel.py` |

Until the logic and the model exist, the lane's codes come from `make lane-codes`, a search on the
transistor lane at tt. The file `benches/lane_codes.json` names the run that wrote it. The open item
`lane-codes-from-logic` in `signoff/pending` stays until the logic finds them on the model.

## Files

| Folder | Contents |
|---|---|
| `cells/` | one leaf block a file, plus the lane top `rx_slice.sp` (not a leaf, included by the benches) |
| `benches/` | signoff benches (`channel.sp`, `ctle.sp`, `lane.py`, `pi.py`, `assist.py`, `slicer.py`), the behavioural lane library, the code search and `unit/` decks used while sizing the cells |
| `channel/` | the channel generator and the ladder it writes |
| `gangtrack/` | Python: PRBS7, TX source, RLGC line, waveform reader, lane measurements, mismatch |
| `tests/` | pytest for the measurement code, the channel, PRBS, TX source and mismatch |
| `doc/` | design review table, design failures, plots |
| `signoff/` | the signoff configuration, the locked limits and the open items |

## Limits of this version

The lane has transistors in every block, but it is the first cut. Its codes come from the search
above, not from the logic, which is not written yet, nor is the link model. The lane runs without
device mismatch, and the cells set no source and drain junction geometry, so the kit's cards add no
junction capacitance. CPU time is well above the plan's one second a bit, which is why a whole
signoff run takes about an hour on 8 cores. All of this stands in `signoff/pending`.
