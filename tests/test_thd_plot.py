import subprocess
import sys
from pathlib import Path

import pytest

TOOL = Path(__file__).resolve().parent.parent / "tools" / "thd_plot.py"


def wake_run(folder, text):
    log = folder / "spec" / "wake" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)
    return folder


def plot(tmp_path, *folders):
    return subprocess.run([sys.executable, str(TOOL), *map(str, folders), "--output", str(tmp_path / "thd.png")],
                          capture_output=True, text=True)


def test_two_codes_in_order(tmp_path):
    high = wake_run(tmp_path / "a", "code = 31\nfunction_ok = 1\nthd_dbc = -46.17\n")
    low = wake_run(tmp_path / "b", "code = 0\nfunction_ok = 1\nthd_dbc = -34.07\n")
    done = plot(tmp_path, high, low)
    assert done.returncode == 0, done.stderr
    rows = [line for line in done.stdout.splitlines() if line.startswith("| ") and line[2].isdigit()]
    assert rows == ["| 0 | -34.1 |", "| 31 | -46.2 |"]
    assert (tmp_path / "thd.png").stat().st_size > 0


def test_a_part_that_did_not_work_is_listed_not_drawn(tmp_path):
    good = wake_run(tmp_path / "a", "code = 3\nfunction_ok = 1\nthd_dbc = -40.0\n")
    dead = wake_run(tmp_path / "b", "code = 6\nfunction_ok = 0\nnote: READY is low\n")
    done = plot(tmp_path, good, dead)
    assert done.returncode == 0, done.stderr
    assert "| 6 | no oscillation or READY |" in done.stdout


@pytest.mark.parametrize("text", ["function_ok = 1\nthd_dbc = -40\n", "code = 3\nthd_dbc = loud\n", None])
def test_missing_or_garbled_run_fails(tmp_path, text):
    folder = tmp_path / "a" if text is None else wake_run(tmp_path / "a", text)
    done = plot(tmp_path, folder)
    assert done.returncode == 1
    assert "thd_plot:" in done.stderr
