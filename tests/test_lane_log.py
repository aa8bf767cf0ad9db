import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "ngspice_rusage_lane_tt.txt"


def lane_bench():
    spec = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches" / "lane.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


lane = lane_bench()


def excerpt():
    return CASE.read_text()


def test_counts_of_a_lane_run():
    assert lane.solver_counts(excerpt()) == (3026, 12146)


def test_counts_amid_progress_and_other_output():
    text = "Reference value :  4.97810e-09 Reference value :  4.98000e-09\n" + excerpt() + "\nngspice-45 done\n"
    assert lane.solver_counts(text) == (3026, 12146)


def test_last_point_iterations_are_not_taken():
    # The line for the last time point also starts with "Transient iterations".
    text = excerpt().replace("Transient iterations = 12146\n", "")
    assert "Transient iterations for the last time point" in text
    with pytest.raises(lane.BenchError, match="Transient iterations"):
        lane.solver_counts(text)


@pytest.mark.parametrize("line", ["Transient timepoints = 3026", "Transient iterations = 12146"])
def test_missing_line_fails(line):
    with pytest.raises(lane.BenchError, match=line.split(" =")[0]):
        lane.solver_counts(excerpt().replace(line + "\n", ""))


@pytest.mark.parametrize("old, new", [
    ("Transient timepoints = 3026", "Transient timepoints = 30x26"),
    ("Transient timepoints = 3026", "Transient timepoints = 3026.5"),
    ("Transient timepoints = 3026", "Transient timepoints = -3026"),
    ("Transient timepoints = 3026", "Transient timepoints = 0"),
    ("Transient iterations = 12146", "Transient iterations = "),
    ("Transient iterations = 12146", "Transient iterations = nan"),
])
def test_garbled_count_fails(old, new):
    with pytest.raises(lane.BenchError):
        lane.solver_counts(excerpt().replace(old, new))


def test_swapped_counts_fail():
    text = excerpt().replace("Transient timepoints = 3026", "Transient timepoints = 12146")
    text = text.replace("Transient iterations = 12146", "Transient iterations = 3026")
    with pytest.raises(lane.BenchError, match="iterations for"):
        lane.solver_counts(text)


def test_two_runs_in_one_log_fail():
    with pytest.raises(lane.BenchError, match="not one"):
        lane.solver_counts(excerpt() + excerpt())


@pytest.mark.parametrize("text", ["", "garbage\n\x00\x01", excerpt()[:200]])
def test_empty_or_cut_log_fails(text):
    with pytest.raises(lane.BenchError):
        lane.solver_counts(text)
