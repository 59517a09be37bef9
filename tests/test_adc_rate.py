import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "adc_rate"
SCRIPT = ROOT / "benches" / "adc_rate.py"

sys.path.insert(0, str(ROOT / "benches"))
import adc_rate  # noqa: E402


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], env=environment,
                          capture_output=True, text=True, cwd=ROOT)


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        found.setdefault(name, []).append(float(value))
    return found


def test_known_record():
    # Codes 1019, 1021 and 1020. The boosted gate settles at 3.100 V and falls to 3.090 V before
    # the sampling edge, and starts to fall only with that edge. vdd draws 10 uA through the idle
    # frames and 50 uA through the slow conversion, the references 2 uA each, 100 uA and 20 uA
    # outside the window.
    result = run(CASES / "known")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["code"] == [1019, 1021, 1020]
    assert found["input_mv"] == pytest.approx([1200.0] * 3)
    assert found["rate_code_spread_lsb"] == [2]
    assert found["gate_droop_mv"] == pytest.approx([10.0], abs=0.01)
    assert found["vdd_slow_current_ua"] == pytest.approx([-10 - 40 * 312.5 / 4000], abs=0.01)
    assert found["vrefp_slow_current_ua"] == pytest.approx([-2.0], abs=0.01)
    assert found["vrefn_slow_current_ua"] == pytest.approx([2.0], abs=0.01)
    assert found["slow_supply_current_ua"] == pytest.approx([17.125], abs=0.01)
    assert found["vdd_idle_current_ua"] == pytest.approx([-10.0], abs=0.01)
    assert found["idle_current_ua"] == pytest.approx([14.0], abs=0.01)


def test_code_spread_in_either_order():
    assert adc_rate.code_spread([1019, 1021, 1020]) == 2
    assert adc_rate.code_spread([1020, 1021, 1019]) == 2
    assert adc_rate.code_spread([1021, 1019, 1019]) == 2
    assert adc_rate.code_spread([1019, 1019, 1021]) == 2
    assert adc_rate.code_spread([1019, 1019, 1019]) == 0
    with pytest.raises(adc_rate.MeasurementError):
        adc_rate.code_spread([1019])


def test_droop_sign_and_window():
    time = np.linspace(0, 4e-6, 401)
    falling = 3.1 - 2.5e3 * time
    # 10 mV lost over the 4 us
    assert adc_rate.droop(time, falling, 0.0, 4e-6) == pytest.approx(10e-3)
    assert adc_rate.droop(time, 3.1 + 2.5e3 * time, 0.0, 4e-6) == pytest.approx(-10e-3)
    with pytest.raises(adc_rate.MeasurementError):
        adc_rate.droop(time, falling, 1e-6, 1e-6)
    with pytest.raises(adc_rate.MeasurementError):
        adc_rate.droop(time, falling, 1e-6, 5e-6)
    with pytest.raises(adc_rate.MeasurementError):
        adc_rate.droop(time, falling, -1e-6, 1e-6)


def conversions(*sampled_cycles):
    return [{"sampled_at": cycles * adc_rate.PERIOD_S, "code": 1019} for cycles in sampled_cycles]


def test_sequence_of_rates():
    adc_rate.check_sequence(conversions(13, 141, 157))
    # a slow conversion one idle frame short, the rates swapped, and a fast conversion missing
    for sampled in [(13, 125, 141), (13, 29, 157), (13, 141)]:
        with pytest.raises(adc_rate.MeasurementError):
            adc_rate.check_sequence(conversions(*sampled))


def test_garbled_record_fails():
    result = run(CASES / "garbled")
    assert result.returncode != 0
    assert "not a number" in result.stderr
    assert result.stdout == ""


def test_missing_valid_pulse_fails():
    result = run(CASES / "missing_valid")
    assert result.returncode != 0
    assert "2 conversions" in result.stderr
    assert result.stdout == ""


def test_record_cut_short_fails():
    result = run(CASES / "cut_short")
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_record_fails(tmp_path):
    result = run(tmp_path)
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert result.stdout == ""


def test_missing_column_fails(tmp_path):
    lines = (CASES / "known" / "adc_rate.txt").read_text().splitlines()
    names = lines[0].split()
    keep = [index for index, name in enumerate(names) if name != "gate"]
    rows = [" ".join(line.split()[index] for index in keep) for line in lines]
    (tmp_path / "adc_rate.txt").write_text("\n".join(rows) + "\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "no column gate" in result.stderr
    assert result.stdout == ""
