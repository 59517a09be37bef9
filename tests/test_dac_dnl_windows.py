import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "dac_dnl_windows"
DECK = ROOT / "benches" / "dac_dnl.sp"
GUARD = "supply_after_windows"


def nanoseconds(text):
    match = re.fullmatch(r"([0-9.]+)n", text)
    if not match:
        raise ValueError(f"{text!r} is not a time in ns")
    return float(match[1])


def run(case, tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    shutil.copy(CASES / case, tmp_path / case)
    result = subprocess.run(["ngspice", "-b", case], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    return result.stdout + result.stderr


def test_run_past_windows_reads_every_window(tmp_path):
    text = run("run_past_windows.sp", tmp_path)
    assert "failed" not in text
    assert re.search(r"^supply_after_windows_v = 1\.8$", text, re.MULTILINE)
    assert re.search(r"^state_1023 = 2$", text, re.MULTILINE)


def test_run_short_of_windows_fails(tmp_path):
    text = run("run_short_of_windows.sp", tmp_path)

    # the hazard: the window past the end reads 0 with no error of its own
    assert re.search(r"^state_1023 = 0$", text, re.MULTILINE)
    assert not re.search(r"state_1023.*failed", text)

    assert re.search(rf"meas tran {GUARD} .* failed!", text)
    assert re.search(r"^supply_after_windows_v = $", text, re.MULTILINE)


def test_bench_guard_lies_past_every_window():
    text = DECK.read_text()
    windows = [nanoseconds(end) for end in re.findall(r"\bto=([0-9.]+n)", text)]
    guard = re.search(rf"^meas tran {GUARD} find \S+ at=([0-9.]+n)$", text, re.MULTILINE)
    stop = re.search(r"^tran \S+ ([0-9.]+n)", text, re.MULTILINE)
    assert windows and guard and stop
    assert max(windows) < nanoseconds(guard[1]) < nanoseconds(stop[1])
    assert re.search(rf'^echo "{GUARD}_v = \$&{GUARD}"$', text, re.MULTILINE)
