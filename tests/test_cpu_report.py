import json
import subprocess
import sys

import pytest

from gangtrack import cpu_report, cputime


def put(folder, bench, corner, seconds):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / cputime.RECORD).write_text(json.dumps({"bench": bench, "corner": corner, "seconds": seconds}))


def test_records_sum_over_corners(tmp_path):
    put(tmp_path / "lane" / "tt", "lane", "tt", 120.0)
    put(tmp_path / "lane" / "ss", "lane", "ss", 30.0)
    put(tmp_path / "pi" / "tt", "pi", "tt", 45.0)
    shares = cpu_report.read_records([tmp_path])
    assert shares == pytest.approx({"lane": 150.0, "pi": 45.0})


def test_table_orders_and_keeps_the_rest(tmp_path):
    lines = cpu_report.table(600.0, {"pi": 60.0, "lane": 300.0})
    assert lines[1].split()[0] == "lane" and lines[2].split()[0] == "pi"
    assert float(lines[1].split()[1]) == pytest.approx(5.0)
    assert lines[3].split()[-1] == "40.0"
    assert float(lines[-1].split()[1]) == pytest.approx(10.0)


@pytest.mark.parametrize("text", ["{", '{"bench": "lane"}', '{"bench": "lane", "seconds": "x"}',
                                  '{"bench": "lane", "seconds": -1}'])
def test_garbled_record_fails(tmp_path, text):
    (tmp_path / cputime.RECORD).write_text(text)
    with pytest.raises(cpu_report.ReportError):
        cpu_report.read_records([tmp_path])


def test_write_then_read(tmp_path):
    cputime.write(tmp_path / "run", "model", "ff")
    shares = cpu_report.read_records([tmp_path])
    assert list(shares) == ["model"] and shares["model"] > 0


def run_report(tmp_path, budget, seconds=0.3, records=True, enforce=True):
    if records:
        put(tmp_path / "records", "spin", "tt", seconds)
    spin = f"import time\nend = time.process_time() + {seconds}\nwhile time.process_time() < end: pass"
    command = [sys.executable, "-m", "gangtrack.cpu_report", "--budget-minutes", str(budget),
               "--records", str(tmp_path / "records")] + (["--enforce"] if enforce else [])
    command += ["--", sys.executable, "-c", spin]
    return subprocess.run(command, capture_output=True, text=True)


def test_report_measures_the_command(tmp_path):
    result = run_report(tmp_path, budget=10)
    assert result.returncode == 0, result.stderr
    total = [line for line in result.stdout.splitlines() if line.strip().startswith("total")][0]
    assert 0.25 / 60 < float(total.split()[1]) < 3.0 / 60


def test_report_fails_over_budget(tmp_path):
    assert run_report(tmp_path, budget=0.001).returncode == 1


def test_report_states_an_unenforced_budget(tmp_path):
    result = run_report(tmp_path, budget=0.001, enforce=False)
    assert result.returncode == 0 and "OVER the budget" in result.stdout


def test_report_fails_without_records(tmp_path):
    assert run_report(tmp_path, budget=10, records=False).returncode == 1


def burn(seconds):
    return [sys.executable, "-c", f"import time\nend = time.process_time() + {seconds}\n"
                                  "while time.process_time() < end: pass"]


def test_child_time_is_its_own_with_another_child_ending_meanwhile(tmp_path):
    """Two children in threads, the short one ending first: each is charged its own time only, within 0.15 s."""
    import concurrent.futures

    def run(seconds):
        with open(tmp_path / f"{seconds}.log", "w") as log:
            return cputime.run_child(burn(seconds), tmp_path, log)

    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        (long_code, long_cpu), (short_code, short_cpu) = pool.map(run, [1.2, 0.4])
    assert long_code == 0 and short_code == 0
    assert long_cpu == pytest.approx(1.2, abs=0.15)
    assert short_cpu == pytest.approx(0.4, abs=0.15)


def test_child_exit_code_is_kept(tmp_path):
    with open(tmp_path / "log", "w") as log:
        code, cpu = cputime.run_child([sys.executable, "-c", "raise SystemExit(3)"], tmp_path, log)
    assert code == 3 and cpu >= 0.0
