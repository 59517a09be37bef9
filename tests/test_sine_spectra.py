import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import adc_sine  # noqa: E402
import switch_sine  # noqa: E402

RECORD = 128
SIGNAL_BIN = 63


def tone(order, amplitude, phase=0.3):
    n = np.arange(RECORD)
    return amplitude * np.sin(2 * math.pi * order * SIGNAL_BIN * n / RECORD + phase)


def frames(held):
    return {
        "index": np.arange(RECORD),
        "held_v": held,
        "gate_fall_p_ns": np.full(RECORD, 0.8),
        "gate_fall_n_ns": np.full(RECORD, 0.9),
        "boost_v": np.full(RECORD, 1.6),
    }


def test_switch_third_harmonic_read_at_its_folded_bin():
    # bin 189 folds to bin 61, next to the signal's 63
    held = tone(1, 1.146) + tone(3, 1.146 * 10 ** (-75 / 20), phase=1.1)
    figures = switch_sine.figures(frames(held))
    assert figures["sfdr_dbc"] == pytest.approx(75.0, abs=0.01)
    assert figures["largest_harmonic_order"] == 3
    assert figures["largest_harmonic_dbc"] == pytest.approx(-75.0, abs=0.01)
    assert figures["gate_fall_ns"] == pytest.approx(0.9)


def test_switch_spur_that_is_no_harmonic_sets_the_sfdr():
    held = tone(1, 1.146) + tone(3, 1.146 * 10 ** (-80 / 20))
    n = np.arange(RECORD)
    held = held + 1.146 * 10 ** (-72 / 20) * np.sin(2 * math.pi * 20 * n / RECORD)
    figures = switch_sine.figures(frames(held))
    assert figures["sfdr_dbc"] == pytest.approx(72.0, abs=0.01)
    assert figures["largest_harmonic_dbc"] == pytest.approx(-80.0, abs=0.01)


def test_switch_record_without_the_signal_is_refused():
    n = np.arange(RECORD)
    held = np.sin(2 * math.pi * 20 * n / RECORD)
    with pytest.raises(switch_sine.MeasurementError):
        switch_sine.figures(frames(held))


def test_converter_harmonics_and_noise_floor():
    # a fifth harmonic at -70 dBc on codes without rounding, then the same rounded
    codes = 511.5 + tone(1, 500) + tone(5, 500 * 10 ** (-70 / 20), phase=0.7)
    figures, signal, distortion = adc_sine.spectrum_figures(codes, SIGNAL_BIN)
    assert figures["h5_dbc"] == pytest.approx(-70.0, abs=0.01)
    assert figures["sfdr_db"] == pytest.approx(70.0, abs=0.01)
    assert figures["sndr_db"] == pytest.approx(70.0, abs=0.01)

    rounded, _, _ = adc_sine.spectrum_figures(np.round(codes), SIGNAL_BIN)
    # 500 codes peak against the rounding's 1/sqrt(12) and the harmonic
    expected = 10 * math.log10(500 ** 2 / 2 / (1 / 12 + (500 * 10 ** (-70 / 20)) ** 2 / 2))
    assert rounded["sndr_db"] == pytest.approx(expected, abs=1.0)


def test_fitted_sine_recovers_amplitude_and_offset():
    codes = np.round(511.5 + tone(1, 480, phase=2.0))
    fit, amplitude = adc_sine.fitted_sine(codes, SIGNAL_BIN)
    assert amplitude == pytest.approx(480, abs=0.1)
    assert np.mean(fit) == pytest.approx(511.5, abs=0.1)


def test_switch_frame_without_its_gate_edge_is_refused(tmp_path):
    # a failed meas leaves the deck's sentinel of -1 s, which reads as a fall of about 1e9 ns
    lines = []
    for index in range(RECORD):
        fall = 1e9 if index == 40 else 0.8
        lines += [f"index = {index}", f"held_v = {math.sin(index):.6f}", f"gate_fall_p_ns = {fall}",
                  "gate_fall_n_ns = 0.9", "boost_v = 1.6"]
    path = tmp_path / "switch_sine.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(switch_sine.MeasurementError):
        switch_sine.read_frames(str(path))
