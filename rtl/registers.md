# Registers

gt_regs is an APB slave on the word clock (`word_clk`, 500 MHz) with 32-bit registers at word
addresses and no wait states (`pready` is always 1, `pslverr` always 0). Writes to read-only
addresses are ignored, and unused bits read as 0. After reset the sequencer starts on its own, so
a lane comes up with no register access, and software only needs the registers to change a gain,
force a control or read the status.

## Control and overrides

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

## Loops, trim and lock

| Address | Field | Bits | Reset | Access | Function |
|---|---|---|---|---|---|
| 0x1C CDR | prop_gain | 5:0 | 16 | rw | proportional gain on the weighted vote sum |
| | int_gain | 11:8 | 4 | rw | integral gain on the weighted vote sum |
| | pd_up_weight | 19:16 | 10 | rw | weight of an UP (early) vote |
| | pd_dn_weight | 23:20 | 6 | rw | weight of a DN (late) vote |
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

## Status and counters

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
