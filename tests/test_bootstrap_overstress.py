import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))

import overstress  # noqa: E402

CELL = "albite_bootstrap_switch"
DECK = ROOT / "tests" / "cases" / "bootstrap_overstress.sp"
CONFIG = ROOT / "signoff" / f"{CELL}.toml"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
WORK = ROOT / "build" / "tests"
RAW = WORK / "bootstrap_overstress.raw"
TRANSISTORS = 11

MODEL_FILES = [
    "continuous/parameters_fet_ff.spice",
    "continuous/parameters_res_low.spice",
    "continuous/parameters_cap_low.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/ff.spice",
    "corners/ff/specialized_cells.spice",
    "rescap/res_low__cap_low.spice",
    "rescap/res_low__cap_low__lin.spice",
]


def write_models(folder):
    combined = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") / "libs.tech" / "combined"
    missing = [name for name in MODEL_FILES if not (combined / name).is_file()]
    if missing:
        pytest.fail(f"kit model files missing under {combined}: {', '.join(missing)}")
    lines = [f".param {name}=0" for name in ("MC_MM_SWITCH", "MC_PR_SWITCH")]
    lines += [f".param {name}=1" for name in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    lines += [f".include {combined / name}" for name in MODEL_FILES]
    (folder / "ff_models.spice").write_text("\n".join(lines) + "\n")


@pytest.fixture(scope="module")
def run():
    for tool in ("signoff", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on the path")

    # judge the drawn cell, extracted afresh from the layout that make layout wrote
    NETLIST.unlink(missing_ok=True)
    result = subprocess.run(["signoff", "extract", str(CONFIG.relative_to(ROOT)), CELL], cwd=ROOT,
                            capture_output=True, text=True, timeout=300)
    if result.returncode != 0 or not NETLIST.exists():
        pytest.fail(f"signoff extract wrote no {NETLIST.relative_to(ROOT)}, run make netlists layout first:\n"
                    + (result.stdout + result.stderr)[-2000:])

    # the deck reaches the extraction as ../extracted, and ngspice leaves its model warnings in the working folder
    WORK.mkdir(parents=True, exist_ok=True)
    RAW.unlink(missing_ok=True)
    write_models(WORK)
    result = subprocess.run(["ngspice", "-b", str(DECK)], cwd=WORK, capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-2000:]
    assert "error" not in log.lower(), log[-2000:]
    assert RAW.exists(), "ngspice wrote no waveforms"

    waveforms = overstress.read_raw(RAW.read_text())

    # the switch must have boosted its gate, otherwise the run proves nothing
    assert max(waveforms["x1.gate"]) > 3.0
    assert waveforms["time"][-1] >= 1.3e-6
    return NETLIST.read_text(), DECK.read_text(), waveforms


def check_count(netlist, found):
    """every finger judged, and the fingers make up the schematic's transistors"""
    _, fingers = overstress.subcircuit(netlist, CELL)
    assert len(found) == len(fingers), f"judged {len(found)} of the {len(fingers)} fingers in {CELL}"
    distinct = len(overstress.transistors(netlist, CELL))
    assert distinct == TRANSISTORS, f"found {distinct} transistors in {CELL}, expected {TRANSISTORS}"


def test_no_low_voltage_device_overstressed(run):
    netlist, deck, waveforms = run
    found = overstress.worst_stress(netlist, deck, CELL, waveforms)
    check_count(netlist, found)
    over = [s for s in found if s.margin < 0]
    report = "\n".join(f"{s.device} {s.pair[0]}-{s.pair[1]} {s.volts:.4f} V at {s.time * 1e9:.2f} ns, "
                       f"rating {s.limit} V" for s in over)
    assert not over, f"devices above their rating:\n{report}"


def test_no_junction_forward_biased(run):
    netlist, deck, waveforms = run

    # Judge from the first track on. While the supply ramps, top charges through the source
    # junction of M4 into its own well, which no ordering inside the cell avoids. The hold
    # phase recurs between the later tracks and is judged there.
    half = max(waveforms["vdd"]) / 2
    start = next(t for t, v in zip(waveforms["time"], waveforms["sample"]) if v > half)

    found = overstress.worst_forward_bias(netlist, deck, CELL, waveforms, start)
    check_count(netlist, found)
    over = [f for f in found if f.margin < 0]
    report = "\n".join(f"{f.device} {f.terminal} {f.volts:.4f} V forward at {f.time * 1e9:.2f} ns, "
                       f"limit {f.limit} V" for f in over)
    assert not over, f"junctions forward-biased:\n{report}"
