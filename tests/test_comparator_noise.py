import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "comparator_noise.py"

sys.path.insert(0, str(ROOT / "benches"))
import comparator_noise  # noqa: E402


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], env=environment,
                          capture_output=True, text=True, cwd=ROOT)


def noise_uv(stdout):
    lines = [line for line in stdout.splitlines() if line.startswith("noise_uv = ")]
    assert len(lines) == 1
    return float(lines[0].split("=")[1])


def test_white_density_behind_a_pole():
    # 10 nV/rtHz at the input over 1/(2 x 0.5 ns) = 1 GHz gives 316.23 uV
    result = run(CASES / "comparator_noise_white")
    assert result.returncode == 0, result.stderr
    assert noise_uv(result.stdout) == pytest.approx(316.23, rel=0.005)


def test_bandwidth_follows_integration_time():
    gain = [(1e6, 4.0), (1e9, 4.0), (1e10, 4.0)]
    output = [(1e6, 80e-9), (1e9, 80e-9), (1e10, 40e-9)]
    # 20 nV/rtHz up to 1 GHz, then falling linearly in power to 10 nV/rtHz at 10 GHz
    short = comparator_noise.input_referred_noise(output, gain, 0.25e-9)
    long = comparator_noise.input_referred_noise(output, gain, 0.5e-9)
    assert long == pytest.approx(20e-9 * 1e9 ** 0.5, rel=1e-6)
    assert short > long
    assert short == pytest.approx((400e-18 * 1e9 + 1e9 * (400e-18 + (400e-18 - 1e9 / 9e9 * 300e-18)) / 2) ** 0.5,
                                  rel=1e-6)


def test_garbled_gain_fails():
    result = run(CASES / "comparator_noise_garbled")
    assert result.returncode != 0
    assert "noise_uv" not in result.stdout


def test_missing_integration_time_fails():
    result = run(CASES / "comparator_noise_missing")
    assert result.returncode != 0
    assert "noise_uv" not in result.stdout


def test_unsettled_balance_fails():
    # the common mode was still falling, 89 mV lower when checked than where the level was read
    result = run(CASES / "comparator_noise_unsettled")
    assert result.returncode != 0
    assert "had not stalled" in result.stderr
    assert "noise_uv" not in result.stdout


def test_decided_pair_fails():
    # fn and fp at the rails average to vdd/2 and hold it, but they are 1.8 V apart
    result = run(CASES / "comparator_noise_decided")
    assert result.returncode != 0
    assert "had decided" in result.stderr
    assert "noise_uv" not in result.stdout


def test_incomplete_integration_record_fails(tmp_path):
    path = tmp_path / "noise_integration.txt"
    path.write_text("t_int = 5e-10\nstall_v = 0.926\n")
    with pytest.raises(ValueError):
        comparator_noise.read_integration_time(path)
    path.write_text("t_int = 5e-10\nt_int = 6e-10\nstall_v = 0.926\nstall_later_v = 0.926\napart_v = 0\n")
    with pytest.raises(ValueError):
        comparator_noise.read_integration_time(path)
    path.write_text("5e-10\n")
    with pytest.raises(ValueError):
        comparator_noise.read_integration_time(path)


def test_missing_folder_fails(tmp_path):
    result = run(tmp_path / "absent")
    assert result.returncode != 0
    assert "noise_uv" not in result.stdout


def test_bandwidth_beyond_sweep_fails():
    gain = [(1e6, 4.0), (1e8, 4.0)]
    output = [(1e6, 80e-9), (1e8, 80e-9)]
    with pytest.raises(ValueError):
        comparator_noise.input_referred_noise(output, gain, 0.5e-9)


def test_mismatched_sweeps_fail():
    gain = [(1e6, 4.0), (2e9, 4.0)]
    output = [(1e6, 80e-9), (3e9, 80e-9)]
    with pytest.raises(ValueError):
        comparator_noise.input_referred_noise(output, gain, 0.5e-9)
