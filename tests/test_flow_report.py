"""Report reading of the flow script, run through tclsh as the bench runs it."""

import json
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "flow.tcl"
TOLERANCE = 1e-6


def write_reports(folder, slow, fast, scale="1e-12", violations="0"):
    for corner, (setup, hold) in (("slow", slow), ("fast", fast)):
        (folder / ("timing_%s.rpt" % corner)).write_text(
            "corner %s\ntime_scale %s\nsetup_slack %s\nhold_slack %s\n" % (corner, scale, setup, hold))
    (folder / "route.json").write_text(
        '{\n  "detailedroute__route__wirelength": 41234,\n'
        '  "detailedroute__route__drc_errors": %s,\n  "detailedroute__antenna__violating__nets": 0\n}\n'
        % violations)


def read(folder):
    tclsh = shutil.which("tclsh")
    assert tclsh, "tclsh is not on PATH"
    result = subprocess.run([tclsh, str(SCRIPT), "--read", str(folder)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def test_known_slacks_in_ns(tmp_path):
    write_reports(tmp_path, slow=("123.4", "12.5"), fast=("456.7", "34.5"))
    code, figures, _ = read(tmp_path)
    assert code == 0
    assert figures["setup_slack_slow_ns"] == pytest.approx(0.1234, abs=TOLERANCE)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.0125, abs=TOLERANCE)
    assert figures["setup_slack_fast_ns"] == pytest.approx(0.4567, abs=TOLERANCE)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.0345, abs=TOLERANCE)
    assert figures["route_violations"] == 0


def test_time_scale_of_ns(tmp_path):
    write_reports(tmp_path, slow=("0.2", "0.05"), fast=("0.3", "0.06"), scale="1e-09")
    code, figures, _ = read(tmp_path)
    assert code == 0
    assert figures["setup_slack_slow_ns"] == pytest.approx(0.2, abs=TOLERANCE)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.06, abs=TOLERANCE)


def test_negative_slack_keeps_its_sign(tmp_path):
    write_reports(tmp_path, slow=("-25.0", "8.0"), fast=("40.0", "-3.5"))
    code, figures, _ = read(tmp_path)
    assert code == 0
    assert figures["setup_slack_slow_ns"] == pytest.approx(-0.025, abs=TOLERANCE)
    assert figures["hold_slack_fast_ns"] == pytest.approx(-0.0035, abs=TOLERANCE)


@pytest.mark.parametrize("slow, fast", [(("100", "10"), ("300", "30")), (("300", "30"), ("100", "10"))])
def test_each_corner_keeps_its_own_figures(tmp_path, slow, fast):
    write_reports(tmp_path, slow=slow, fast=fast)
    code, figures, _ = read(tmp_path)
    assert code == 0
    assert figures["setup_slack_slow_ns"] == pytest.approx(float(slow[0]) / 1000, abs=TOLERANCE)
    assert figures["hold_slack_slow_ns"] == pytest.approx(float(slow[1]) / 1000, abs=TOLERANCE)
    assert figures["setup_slack_fast_ns"] == pytest.approx(float(fast[0]) / 1000, abs=TOLERANCE)
    assert figures["hold_slack_fast_ns"] == pytest.approx(float(fast[1]) / 1000, abs=TOLERANCE)


def test_violations_counted(tmp_path):
    write_reports(tmp_path, slow=("100", "10"), fast=("100", "10"), violations="17")
    code, figures, _ = read(tmp_path)
    assert code == 0
    assert figures["route_violations"] == 17


def test_missing_section_fails(tmp_path):
    write_reports(tmp_path, slow=("100", "10"), fast=("100", "10"))
    path = tmp_path / "timing_fast.rpt"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if "hold" not in line))
    code, figures, error = read(tmp_path)
    assert code != 0
    assert figures == {}
    assert "hold_slack" in error


@pytest.mark.parametrize("name", ["timing_slow.rpt", "timing_fast.rpt", "route.json"])
def test_missing_report_fails(tmp_path, name):
    write_reports(tmp_path, slow=("100", "10"), fast=("100", "10"))
    (tmp_path / name).unlink()
    code, figures, _ = read(tmp_path)
    assert code != 0
    assert figures == {}


@pytest.mark.parametrize("line", ["setup_slack 12.5 ps", "setup_slack twelve", "setup_slack 1e+30",
                                  "setup_slack", "== garbled =="])
def test_garbled_line_fails(tmp_path, line):
    write_reports(tmp_path, slow=("100", "10"), fast=("100", "10"))
    path = tmp_path / "timing_slow.rpt"
    path.write_text(path.read_text().replace("setup_slack 100", line))
    code, figures, _ = read(tmp_path)
    assert code != 0
    assert figures == {}


def test_report_of_the_other_corner_fails(tmp_path):
    write_reports(tmp_path, slow=("100", "10"), fast=("100", "10"))
    (tmp_path / "timing_slow.rpt").write_text((tmp_path / "timing_fast.rpt").read_text())
    code, figures, _ = read(tmp_path)
    assert code != 0
    assert figures == {}


def test_last_violation_count_stands(tmp_path):
    write_reports(tmp_path, slow=("100", "10"), fast=("100", "10"))
    (tmp_path / "route.json").write_text('{"detailedroute__route__drc_errors": 0,\n'
                                         ' "detailedroute__route__drc_errors__iter:1": 0,\n'
                                         ' "detailedroute__route__drc_errors": 2}')
    code, figures, _ = read(tmp_path)
    assert code == 0
    assert figures["route_violations"] == 2


@pytest.mark.parametrize("text", ['{"detailedroute__route__wirelength": 4}',
                                  '{"detailedroute__route__drc_errors": "ERR"}',
                                  '{"detailedroute__route__drc_errors": -1}', ''])
def test_unusable_violation_count_fails(tmp_path, text):
    write_reports(tmp_path, slow=("100", "10"), fast=("100", "10"))
    (tmp_path / "route.json").write_text(text)
    code, figures, _ = read(tmp_path)
    assert code != 0
    assert figures == {}


def test_failed_flow_fails_the_bench(tmp_path):
    tclsh = shutil.which("tclsh")
    assert tclsh, "tclsh is not on PATH"
    environment = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path), "FLOW_HOME": str(tmp_path / "none")}
    result = subprocess.run([tclsh, str(SCRIPT)], capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert (tmp_path / "flow" / "cpu_seconds.json").exists()


@pytest.mark.parametrize("burn_seconds", [0.5, 1.5])
def test_cpu_record_counts_the_flow_children(tmp_path, burn_seconds):
    tclsh = shutil.which("tclsh")
    assert tclsh, "tclsh is not on PATH"
    flow_home = tmp_path / "orfs"
    flow_home.mkdir()
    burn = "import time; start = time.process_time()\\nwhile time.process_time() - start < %g: pass" % burn_seconds
    (flow_home / "Makefile").write_text("all:\n\tpython3 -c \"exec('%s')\"\n" % burn)
    environment = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path), "FLOW_HOME": str(flow_home)}
    result = subprocess.run([tclsh, str(SCRIPT)], capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    record = json.loads((tmp_path / "flow" / "cpu_seconds.json").read_text())
    assert record["bench"] == "flow"
    assert burn_seconds - 0.05 <= record["seconds"] <= burn_seconds + 0.4
