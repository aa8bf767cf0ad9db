#!/usr/bin/env python3
"""Logic bench: gt_logic in Icarus through cocotb, its loops closed around the lane model."""

import json
import math
import os
import pathlib
import resource
import sys
import time
import traceback

ROOT = pathlib.Path(__file__).resolve().parent.parent
# The project's root goes first, ahead of benches/, whose model_bench.py must not be taken for the
# model package whatever PYTHONPATH holds.
sys.path.insert(0, str(ROOT))

from gangtrack import cputime  # noqa: E402

SOURCES = ["gt_deser.sv", "gt_cdr.sv", "gt_trim.sv", "gt_adapt.sv", "gt_prbs.sv", "gt_seq.sv",
           "gt_regs.sv", "gt_logic.sv"]
CLK2G_PS = 500
WORD_UI = 32
LOCK_OFFSET_PS = 3.0
# The specification's worst slicer offset after trim. On the model the search lands within about two
# steps, because the tap pair's coupling of way n-1's decision (tap_offset_v) smears the density
# under cal.
TRIM_RESIDUAL_V = 12e-3

# register addresses (README, Registers)
CONTROL = 0x00
COMMAND = 0x04
TIMEOUT_ACQUIRE = 0x30
STATUS = 0x40
TRIM_D = 0x48
TRIM_E = 0x4C
CDR_INTEGRAL = 0x50
PRBS_ERRORS = 0x54
RELOCKS = 0x58
LOCK = 0x28

# sequencer states and fail codes (gt_seq)
ACQUIRE = 2
LOCKED = 4
FAILED = 15
FAIL_TRIM_RANGE = 1
FAIL_DENSITY = 3
FAIL_SHORT_RUN = 6
FAIL_NO_WINDOW = 7

CONTROL_PORTS = ["pi_code_i", "pi_code_q", "tap", "level", "kp", "assist_en", "rdac", "cp_up", "cp_dn",
                 "cal"] + ["trim_d%d" % way for way in range(4)] + ["trim_e%d" % way for way in range(4)]
OUTPUT_PORTS = CONTROL_PORTS + ["prdata", "pready", "pslverr", "word_clk", "seq_state", "seq_fail",
                                "locked", "prbs_sync"]


def output_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    path = pathlib.Path(folder) if folder else ROOT / "build" / "logic"
    path.mkdir(parents=True, exist_ok=True)
    return path


def signed_trim(code):
    return -(code & 0x3F) if code & 0x40 else code & 0x3F


def unknown_bits(handle):
    text = str(handle.value)
    return sum(text.lower().count(letter) for letter in "xzuwl-") if not text.isdigit() else 0


def corner_params(corner):
    return json.loads((ROOT / "model" / "params" / ("%s.json" % corner)).read_text())


def code_direction(params):
    """cdr_invert for a phase table: 0 when a higher code samples later."""
    delay = params["pi"]["delay_s"]
    turn = 4 * params["ui_s"]
    steps = [(b - a + turn / 2) % turn - turn / 2 for a, b in zip(delay, delay[1:])]
    return 0 if sum(steps) > 0 else 1


def new_model(corner):
    from model.lane_model import LaneModel
    return LaneModel.for_corner(corner), corner_params(corner)


# cocotb side
try:
    import cocotb
    from cocotb.clock import Clock
    from cocotb.triggers import FallingEdge, Timer
except ImportError:  # the runner below reports the missing package
    cocotb = None


class Lane:
    """Feeds the DUT from a lane model, one word of 32 UI a word clock, and records the trace."""

    def __init__(self, dut):
        self.dut = dut
        self.model = None
        self.hold = True
        self.words = 0
        self.trace = []
        self.record = False
        self.sent_errors = 0
        self.compared = 0
        self.compare = False
        self.phases = []
        self.locked_seen = False
        self.handles = {name: getattr(dut, name) for name in CONTROL_PORTS}

    def controls(self):
        value = {name: int(handle.value) for name, handle in self.handles.items()}
        return {
            "pi_code_i": value["pi_code_i"], "pi_code_q": value["pi_code_q"], "tap": value["tap"],
            "level": value["level"], "kp": value["kp"], "assist_en": value["assist_en"],
            "rdac": value["rdac"], "cp_up": value["cp_up"], "cp_dn": value["cp_dn"], "cal": value["cal"],
            "trim_d": [signed_trim(value["trim_d%d" % way]) for way in range(4)],
            "trim_e": [signed_trim(value["trim_e%d" % way]) for way in range(4)],
        }

    async def feed(self):
        import numpy as np
        dut = self.dut
        while True:
            await FallingEdge(dut.clk2g)
            if self.hold or self.model is None:
                dut.d.value = 0
                dut.e.value = 0
                continue
            controls = self.controls()
            self.model.set_controls(controls)
            d, e = self.model.run(WORD_UI)
            if self.compare:
                self.sent_errors += int(np.count_nonzero(d != self.model.sent_bits))
                self.compared += WORD_UI
                self.phases.append(self.model.sampling_phase_s)
            d_beats = np.packbits(d.reshape(4, 8), axis=1, bitorder="little")[:, 0]
            e_beats = np.packbits(e.reshape(4, 8), axis=1, bitorder="little")[:, 0]
            locked = int(dut.locked.value)
            self.locked_seen |= bool(locked)
            if self.record:
                self.trace.append((self.words, controls["pi_code_i"], controls["tap"], controls["level"],
                                   self.model.assist_phase_s, int(dut.seq_state.value)))
            self.words += 1
            dut.d.value = int(d_beats[0])
            dut.e.value = int(e_beats[0])
            for beat in range(1, 4):
                await FallingEdge(dut.clk2g)
                dut.d.value = int(d_beats[beat])
                dut.e.value = int(e_beats[beat])


async def clk2g_cycles(dut, count):
    for _ in range(count):
        await FallingEdge(dut.clk2g)


async def words(dut, count):
    await clk2g_cycles(dut, 4 * count)


async def apb(dut, address, data=None):
    await FallingEdge(dut.word_clk)
    dut.psel.value = 1
    dut.penable.value = 0
    dut.pwrite.value = int(data is not None)
    dut.paddr.value = address
    dut.pwdata.value = data or 0
    await FallingEdge(dut.word_clk)
    dut.penable.value = 1
    await FallingEdge(dut.word_clk)
    value = int(dut.prdata.value)
    dut.psel.value = 0
    dut.penable.value = 0
    dut.pwrite.value = 0
    return value


def hold_inputs(dut):
    dut.d.value = 0
    dut.e.value = 0
    dut.psel.value = 0
    dut.penable.value = 0
    dut.pwrite.value = 0
    dut.paddr.value = 0
    dut.pwdata.value = 0


async def reset(dut, lane, model, params):
    lane.hold = True
    lane.model = None
    hold_inputs(dut)
    dut.rst_n.value = 0
    await clk2g_cycles(dut, 16)
    lane.model = model
    lane.words = 0
    lane.locked_seen = False
    lane.compare = False
    dut.rst_n.value = 1
    lane.hold = False
    await words(dut, 4)
    direction = code_direction(params)
    if direction:
        control = await apb(dut, CONTROL)
        await apb(dut, CONTROL, control | 0x4)


async def wait_state(dut, states, limit):
    """Words until seq_state is one of states, or None after limit words."""
    for count in range(0, limit, 8):
        if int(dut.seq_state.value) in states:
            return count
        await words(dut, 8)
    return None


async def prbs_window(dut, lane, count):
    """PRBS errors of the checker and of the bench's own comparison over count words."""
    await apb(dut, COMMAND, 0x2)
    lane.sent_errors = lane.compared = 0
    lane.phases = []
    lane.compare = True
    await words(dut, count)
    lane.compare = False
    errors = await apb(dut, PRBS_ERRORS)
    return errors, lane.sent_errors, lane.compared, int(dut.prbs_sync.value)


class Miss(Exception):
    pass


def expect(condition, text):
    if not condition:
        raise Miss(text)


async def lock_register(dut):
    """LOCK, with its window length in words and its loss count."""
    lock = await apb(dut, LOCK)
    return lock, 1 << (lock & 0xF), (lock >> 20) & 0xF


async def lock_from_cold(dut, lane, model, params, limit=6000):
    await reset(dut, lane, model, params)
    waited = await wait_state(dut, (LOCKED, FAILED), limit)
    state = int(dut.seq_state.value)
    expect(waited is not None and state == LOCKED,
           "no lock within %d words (state %d, fail %d)" % (limit, state, int(dut.seq_fail.value)))
    return waited


async def case_cold(dut, lane, corner, figures):
    model, params = new_model(corner)
    lane.record = corner == "tt"
    lane.trace = []
    waited = await lock_from_cold(dut, lane, model, params)
    await words(dut, 256)
    errors, sent_errors, compared, sync = await prbs_window(dut, lane, 1024)
    lane.record = False
    status = await apb(dut, STATUS)
    figures["lock_words_%s" % corner] = waited
    figures["prbs_bits_%s" % corner] = compared
    expect((status >> 16) & 0xFF == 0, "slicers flagged out of trim range: %02x" % ((status >> 16) & 0xFF))

    # residual offset after trim, in trim steps
    step = params["slicer"]["trim_step_v"]
    words_d = await apb(dut, TRIM_D)
    words_e = await apb(dut, TRIM_E)
    residual = []
    for way in range(4):
        residual.append(params["slicer"]["offset_d_v"][way] / step + signed_trim((words_d >> (8 * way)) & 0x7F))
        # the error slicers are trimmed at level code 0, whose threshold is the level DAC's offset
        residual.append((params["slicer"]["offset_e_v"][way] - params["slicer"]["level_offset_v"]) / step
                        + signed_trim((words_e >> (8 * way)) & 0x7F))
    worst = max(abs(x) for x in residual)
    figures["trim_residual_steps_%s" % corner] = round(worst, 2)
    figures["trim_residual_mv_%s" % corner] = round(worst * step * 1e3, 2)
    expect(worst * step <= TRIM_RESIDUAL_V, "trim residual up to %.1f mV" % (worst * step * 1e3))

    # lock point against the model's eye centre at the adapted tap
    offset_ps = (sum(lane.phases) / len(lane.phases) - model.eye_centre_phase_s) * 1e12
    figures["lock_offset_ps_%s" % corner] = round(offset_ps, 2)
    expect(abs(offset_ps) <= LOCK_OFFSET_PS, "lock point %.1f ps from the eye centre" % offset_ps)
    expect(sync == 1 and errors == 0 and sent_errors == 0,
           "PRBS sync %d, %d errors counted by gt_prbs, %d of %d decisions differ from the bits sent"
           % (sync, errors, sent_errors, compared))
    expect(int(dut.seq_state.value) == LOCKED, "lock lost during the PRBS window")


async def case_trim_range(dut, lane, figures):
    model, params = new_model("tt")
    beyond = 1.5 * params["slicer"]["trim_range_v"]
    model.add_offset("d", 2, beyond)
    await reset(dut, lane, model, params)
    waited = await wait_state(dut, (FAILED, LOCKED), 2000)
    await words(dut, 256)
    status = await apb(dut, STATUS)
    flags = (status >> 16) & 0xFF
    expect(waited is not None and int(dut.seq_state.value) == FAILED, "no fail state after the trim")
    expect(int(dut.seq_fail.value) == FAIL_TRIM_RANGE, "fail code %d, not trim range" % int(dut.seq_fail.value))
    expect(flags == 0x04, "out-of-range flags %02x, expected only data slicer 2" % flags)
    expect(not lane.locked_seen, "lock claimed with a slicer beyond its trim range")


async def case_forced(dut, lane, value, figures):
    model, params = new_model("tt")
    await lock_from_cold(dut, lane, model, params)
    await words(dut, 256)
    lock, window, loss = await lock_register(dut)
    timeout = await apb(dut, TIMEOUT_ACQUIRE)
    limit = (loss + 2) * window + timeout + 2 * window
    await apb(dut, COMMAND, 0x2)
    model.force_data(value)
    lane.locked_seen = False
    waited = await wait_state(dut, (FAILED,), limit)
    figures["forced_%d_fail_words" % value] = waited if waited is not None else -1
    errors = await apb(dut, PRBS_ERRORS)
    expect(waited is not None, "no fail state within %d words of all %ds" % (limit, value))
    expect(int(dut.seq_fail.value) == FAIL_DENSITY,
           "fail code %d, not one density" % int(dut.seq_fail.value))
    expect(errors > 0, "gt_prbs counted no errors on a stream of all %ds" % value)
    expect(int(dut.prbs_sync.value) == 0, "PRBS checker still in sync on a stream of all %ds" % value)


async def case_phase_step(dut, lane, figures):
    model, params = new_model("tt")
    await lock_from_cold(dut, lane, model, params)
    await words(dut, 512)
    before = int(dut.pi_code_i.value)
    step = 0.4 * params["ui_s"]
    model.phase_step(step)
    await words(dut, 1024)
    waited = await wait_state(dut, (LOCKED, FAILED), 4000)
    relocks = await apb(dut, RELOCKS)
    figures["phase_step_relocks"] = relocks
    expect(waited is not None and int(dut.seq_state.value) == LOCKED,
           "no lock after the phase step (state %d, fail %d, %d relocks)"
           % (int(dut.seq_state.value), int(dut.seq_fail.value), relocks))
    await words(dut, 256)
    after = int(dut.pi_code_i.value)
    moved = (after - before + 64) % 128 - 64
    expected = -step / (params["ui_s"] * 4 / 128) * (1 if code_direction(params) == 0 else -1)
    figures["phase_step_codes"] = moved
    expect(abs(moved - expected) <= 4, "code moved %d for a step of %.1f codes" % (moved, expected))
    errors, sent_errors, compared, sync = await prbs_window(dut, lane, 1024)
    expect(sync == 1 and errors == 0 and sent_errors == 0,
           "after the step: sync %d, %d errors, %d bench errors" % (sync, errors, sent_errors))


async def case_frequency(dut, lane, figures):
    model, params = new_model("tt")
    ppm = 200.0
    await lock_from_cold(dut, lane, model, params)
    await words(dut, 256)
    model.frequency_offset(ppm)
    await words(dut, 3000)
    waited = await wait_state(dut, (LOCKED, FAILED), 4000)
    relocks = await apb(dut, RELOCKS)
    figures["frequency_relocks"] = relocks
    expect(waited is not None and int(dut.seq_state.value) == LOCKED,
           "no lock with the frequency offset (state %d, fail %d, %d relocks)"
           % (int(dut.seq_state.value), int(dut.seq_fail.value), relocks))
    integral = await apb(dut, CDR_INTEGRAL)
    integral = integral - (1 << 32) if integral & (1 << 31) else integral
    codes_per_word = ppm * 1e-6 * WORD_UI * 128 / 4
    expected = codes_per_word * 4096 * 256 * (1 if code_direction(params) == 0 else -1)
    figures["frequency_integral_ratio"] = integral / expected
    expect(0.6 < integral / expected < 1.4, "integral %d against %.0f for %.0f ppm" % (integral, expected, ppm))
    errors, sent_errors, compared, sync = await prbs_window(dut, lane, 1024)
    expect(sync == 1 and errors == 0 and sent_errors == 0,
           "with the offset: sync %d, %d errors, %d bench errors" % (sync, errors, sent_errors))


async def case_timeout(dut, lane, figures):
    model, params = new_model("tt")
    limit = 32
    await reset(dut, lane, model, params)
    await apb(dut, TIMEOUT_ACQUIRE, limit)
    lock = await apb(dut, LOCK)
    window = 1 << (lock & 0xF)
    lock_windows = (lock >> 16) & 0xF
    expect(window * lock_windows > 2 * limit, "time-out too long to test")
    waited = await wait_state(dut, (FAILED, LOCKED), 2000)
    figures["acquire_timeout_fail_code"] = int(dut.seq_fail.value)
    expect(waited is not None and int(dut.seq_state.value) == FAILED, "no fail state")
    expect(int(dut.seq_fail.value) == FAIL_NO_WINDOW,
           "fail code %d, not %d (no window ended)" % (int(dut.seq_fail.value), FAIL_NO_WINDOW))
    expect(not lane.locked_seen, "lock claimed before the time-out")


async def case_short_run(dut, lane, figures):
    model, params = new_model("tt")
    await lock_from_cold(dut, lane, model, params)
    await words(dut, 256)
    lock, window, loss = await lock_register(dut)
    most_windows = (lock & ~(0xF << 16)) | (0xF << 16)
    timeout = 3 * window + window // 2
    await apb(dut, TIMEOUT_ACQUIRE, timeout)

    # No window passes while every bit must vote, so lock is lost with the loop undisturbed. The vote
    # floor is put back before the first window of the acquisition ends.
    await apb(dut, LOCK, most_windows & ~(0xF << 8))
    waited = await wait_state(dut, (ACQUIRE,), (loss + 2) * window)
    expect(waited is not None, "lock not lost with no window passing")
    await apb(dut, LOCK, most_windows)
    waited = await wait_state(dut, (FAILED, LOCKED), timeout + 2 * window)
    status = await apb(dut, STATUS)
    figures["short_run_fail_code"] = int(dut.seq_fail.value)
    expect(waited is not None and int(dut.seq_state.value) == FAILED,
           "no fail state (state %d)" % int(dut.seq_state.value))
    expect((status >> 11) & 0xF == 1, "last window not good (status %08x)" % status)
    expect(int(dut.seq_fail.value) == FAIL_SHORT_RUN,
           "fail code %d, not %d (windows good, too few)" % (int(dut.seq_fail.value), FAIL_SHORT_RUN))


async def case_train(dut, lane, figures):
    """Cold start on the model of LOGIC_PARAMS, then the controls that the logic holds, for the lane."""
    from model.cdr import circular_mode
    from model.lane_model import LaneModel, load_params
    params = load_params(os.environ["LOGIC_PARAMS"])
    model = LaneModel(params)
    waited = await lock_from_cold(dut, lane, model, params)
    await words(dut, 256)
    seen = []
    lane.phases = []
    lane.compare = True
    for _ in range(TRAIN_WORDS):
        await words(dut, 1)
        seen.append(lane.controls())
    lane.compare = False
    expect(int(dut.seq_state.value) == LOCKED, "lock lost while the controls were read")
    codes = dict(seen[-1])
    for name in ("pi_code_i", "tap", "level"):
        codes[name] = int(circular_mode([controls[name] for controls in seen])) if name == "pi_code_i" else \
            int(round(sum(controls[name] for controls in seen) / len(seen)))
    codes.pop("pi_code_q")
    codes.pop("cal")
    figures["train"] = {"codes": codes, "lock_words": waited,
                        "pi_codes_seen": sorted({controls["pi_code_i"] for controls in seen}),
                        "sampling_phase_s": sum(lane.phases) / len(lane.phases),
                        "eye_centre_phase_s": model.eye_centre_phase_s,
                        "errors": lane.sent_errors, "compared": lane.compared}


CASES = [
    ("cold_start_tt", lambda dut, lane, figures: case_cold(dut, lane, "tt", figures)),
    ("cold_start_ss", lambda dut, lane, figures: case_cold(dut, lane, "ss", figures)),
    ("cold_start_ff", lambda dut, lane, figures: case_cold(dut, lane, "ff", figures)),
    ("offset_beyond_trim", case_trim_range),
    ("data_all_zeros", lambda dut, lane, figures: case_forced(dut, lane, 0, figures)),
    ("data_all_ones", lambda dut, lane, figures: case_forced(dut, lane, 1, figures)),
    ("phase_step", case_phase_step),
    ("frequency_offset", case_frequency),
    ("acquire_timeout", case_timeout),
    ("acquire_short_run", case_short_run),
]
# Asked for by name only: the lane bench's training on its own block runs
TRAIN = ("train", case_train)
TRAIN_WORDS = 256


if cocotb is not None:
    @cocotb.test()
    async def logic_cases(dut):
        results = {"cases": {}, "figures": {}, "traces": {}}
        hold_inputs(dut)
        dut.rst_n.value = 1
        # the simulator's own clock, which wakes no Python twice a cycle
        cocotb.start_soon(Clock(dut.clk2g, CLK2G_PS, unit="ps", impl="gpi").start())
        await Timer(3 * CLK2G_PS, unit="ps")

        # reset test: every input held, reset asserted then released
        dut.rst_n.value = 0
        await clk2g_cycles(dut, 16)
        during = sum(unknown_bits(getattr(dut, name)) for name in OUTPUT_PORTS)
        dut.rst_n.value = 1
        await clk2g_cycles(dut, 64)
        after = sum(unknown_bits(getattr(dut, name)) for name in OUTPUT_PORTS)
        results["reset_unknown_outputs"] = during + after

        lane = Lane(dut)
        cocotb.start_soon(lane.feed())
        only = os.environ.get("LOGIC_CASES")
        for name, case in CASES + [TRAIN]:
            if (only and name not in only.split(",")) or (name == TRAIN[0] and not only):
                continue
            started = time.process_time()
            try:
                await case(dut, lane, results["figures"])
                results["cases"][name] = "pass"
            except Miss as miss:
                results["cases"][name] = "miss: %s" % miss
            except Exception:
                results["cases"][name] = "error: %s" % traceback.format_exc().splitlines()[-1]
            results["figures"]["cpu_s_%s" % name] = round(time.process_time() - started, 2)
            if lane.trace and name == "cold_start_tt":
                results["traces"][name] = lane.trace
                lane.trace = []
        pathlib.Path(os.environ["LOGIC_RESULTS"]).write_text(json.dumps(results))


# runner side
def plot_trace(trace, path, ui_s):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np
    rows = np.asarray(trace, dtype=float)
    time_us = rows[:, 0] * WORD_UI * ui_s * 1e6
    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(8, 8))
    labels = ["PI code", "tap", "level", "assist phase (ps)"]
    values = [rows[:, 1], rows[:, 2], rows[:, 3], rows[:, 4] * 1e12]
    for axis, label, value in zip(axes, labels, values):
        axis.plot(time_us, value, linewidth=0.8)
        axis.set_ylabel(label)
        axis.grid(True, alpha=0.3)
    locked = rows[:, 5] == LOCKED
    if locked.any():
        for axis in axes:
            axis.axvline(time_us[np.argmax(locked)], color="gray", linestyle="--", linewidth=0.8)
    axes[-1].set_xlabel("time (us)")
    axes[0].set_title("Training from a cold start at tt (dashed: lock)")
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def simulate(folder, cases=None, params=None):
    """gt_logic in Icarus on the lane model; the results the cocotb side wrote, or None."""
    from cocotb_tools.runner import get_runner
    results_path = folder / "logic_results.json"
    if results_path.exists():
        results_path.unlink()
    os.environ["LOGIC_RESULTS"] = str(results_path)
    os.environ.pop("LOGIC_PARAMS", None)
    if cases:
        os.environ["LOGIC_CASES"] = ",".join(cases)
    if params:
        os.environ["LOGIC_PARAMS"] = str(params)
    # The bench raises Miss, never asserts, and cocotb would otherwise run pytest's assertion
    # rewriting over every module imported, numpy and scipy among them, on every run.
    os.environ["COCOTB_REWRITE_ASSERTION_FILES"] = ""
    os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
    os.environ["PYTHONPATH"] = os.pathsep.join(
        [str(ROOT), str(ROOT / "benches")] + [p for p in os.environ.get("PYTHONPATH", "").split(os.pathsep) if p])

    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / name for name in SOURCES], hdl_toplevel="gt_logic",
                 build_args=["-g2012"], build_dir=folder / "sim_build", always=True, timescale=("1ps", "1ps"))
    runner.test(hdl_toplevel="gt_logic", test_module="logic", test_dir=folder, build_dir=folder / "sim_build",
                results_xml=str(folder / "results.xml"))
    if not results_path.exists():
        return None
    return json.loads(results_path.read_text())


def train(folder, params):
    """Controls that the logic holds after a cold start on the model of a parameter file."""
    folder.mkdir(parents=True, exist_ok=True)
    results = simulate(folder, ["train"], params)
    if results is None:
        raise RuntimeError(f"the logic wrote no results in {folder}")
    outcome = results["cases"].get("train")
    if outcome != "pass":
        raise RuntimeError(f"the logic's training on the model did not lock: {outcome}")
    return results["figures"]["train"]


def main():
    folder = output_folder()
    cputime.record_at_exit(folder, "logic")
    if cocotb is None:
        print("cocotb is not installed", file=sys.stderr)
        return 2
    try:
        for corner in ("tt", "ss", "ff"):
            new_model(corner)
    except Exception as error:
        print("the lane model can't be built: %s" % error, file=sys.stderr)
        return 2

    results = simulate(folder)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    cpu_s = children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime
    if results is None:
        print("the simulation wrote no results", file=sys.stderr)
        return 1
    cases = results["cases"]
    if not cases:
        print("no case ran", file=sys.stderr)
        return 1
    misses = [name for name, outcome in cases.items() if outcome != "pass"]
    for name, outcome in cases.items():
        print("case %s: %s" % (name, outcome))
    for name in misses:
        print("miss: %s" % name)
    for name, value in sorted(results["figures"].items()):
        print("%s: %s" % (name, value))
    if "cold_start_tt" in results["traces"]:
        path = folder / "logic_training_tt.png"
        plot_trace(results["traces"]["cold_start_tt"], path, corner_params("tt")["ui_s"])
        print("training trace: %s" % path)
    print("cpu_s = %.1f" % cpu_s)
    print("failures = %d" % len(misses))
    print("cases = %d" % len(cases))
    print("reset_unknown_outputs = %d" % results["reset_unknown_outputs"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
