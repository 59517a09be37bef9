import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import overstress  # noqa: E402

CELL = "albite_bootstrap_switch"
DECK = ROOT / "tests" / "cases" / "bootstrap_overstress.sp"
NETLIST = ROOT / "build" / "cells" / f"{CELL}.spice"
WORK = ROOT / "build" / "tests"
RAW = WORK / "bootstrap_overstress.raw"
TRANSISTORS = 9


def test_no_low_voltage_device_overstressed():
    if not NETLIST.exists():
        pytest.fail(f"{NETLIST.relative_to(ROOT)} is missing, run make netlists first")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")

    # the deck reaches the cell as ../cells, and ngspice leaves its model warnings in the working folder
    WORK.mkdir(parents=True, exist_ok=True)
    RAW.unlink(missing_ok=True)
    run = subprocess.run(["ngspice", "-b", str(DECK)], cwd=WORK, capture_output=True, text=True, timeout=300)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log[-2000:]
    assert "error" not in log.lower(), log[-2000:]
    assert RAW.exists(), "ngspice wrote no waveforms"

    waveforms = overstress.read_raw(RAW.read_text())

    # the switch must have boosted its gate, otherwise the run proves nothing
    assert max(waveforms["x1.gate"]) > 3.0
    assert waveforms["time"][-1] >= 1.3e-6

    found = overstress.worst_stress(NETLIST.read_text(), DECK.read_text(), CELL, waveforms)
    assert len(found) == TRANSISTORS, f"found {len(found)} transistors in {CELL}, expected {TRANSISTORS}"
    over = [s for s in found if s.margin < 0]
    report = "\n".join(f"{s.device} {s.pair[0]}-{s.pair[1]} {s.volts:.4f} V at {s.time * 1e9:.2f} ns, "
                       f"rating {s.limit} V" for s in over)
    assert not over, f"devices above their rating:\n{report}"
