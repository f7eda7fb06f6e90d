# ---------------------------------------------------------------------------
# test_cpu_minutes.py   CPU minutes read from bench logs
# ---------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "tools" / "cpu_minutes.py"


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)],
                          capture_output=True, text=True)


def write_log(folder, bench, corner, text):
    path = folder / "spec" / bench / corner
    path.mkdir(parents=True)
    (path / "run.log").write_text(text)


def test_last_cumulative_line_is_taken(tmp_path):
    write_log(tmp_path, "mod_dc", "tt_27C_1v20",
              "Total analysis time (seconds) = 60\nTotal analysis time (seconds) = 300\n")
    result = run(tmp_path)
    assert result.returncode == 0
    line = [row for row in result.stdout.splitlines() if row.startswith("mod_dc")][0]
    assert line.split()[2] == "5.00"
    assert line.split()[3:] == ["-", "-"]


def test_acct_counts_are_read(tmp_path):
    write_log(tmp_path, "mod_dc", "tt_27C_1v20",
              "Transient iterations = 5052\nAccepted timepoints = 2309\nRejected timepoints = 17\n"
              "Total analysis time (seconds) = 90\n")
    line = [row for row in run(tmp_path).stdout.splitlines() if row.startswith("mod_dc")][0]
    assert line.split()[2:] == ["1.50", "2309", "5052"]


def test_log_without_time_is_unknown_not_zero(tmp_path):
    write_log(tmp_path, "comparator", "tt_27C_1v20", "offset_mv = 1.0\n")
    result = run(tmp_path)
    line = [row for row in result.stdout.splitlines() if row.startswith("comparator")][0]
    assert line.split()[2] == "unknown"


def test_missing_folder_fails(tmp_path):
    assert run(tmp_path / "absent").returncode != 0
