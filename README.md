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

RESULTS_TABLE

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
