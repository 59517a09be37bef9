import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("adc_dc", ROOT / "benches" / "adc_dc.py")
adc_dc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(adc_dc)


def test_endpoint_error_known_answer():
    inputs = [-1.0, -0.5, 0.0, 0.5, 1.0]
    codes = [0, 255, 512, 765, 1020]
    # the line runs from 0 to 1020, so the middle code sits 2 above it
    assert adc_dc.endpoint_error_lsb(inputs, codes) == pytest.approx(2.0)


def test_endpoint_error_sign_and_order():
    inputs = [0.5, -1.0, 1.0, 0.0, -0.5]
    low = [700, 0, 1000, 500, 245]
    high = [755, 0, 1000, 500, 250]
    assert adc_dc.endpoint_error_lsb(inputs, low) == pytest.approx(50.0)
    assert adc_dc.endpoint_error_lsb(inputs, high) == pytest.approx(5.0)
    # the worst point is found wherever it stands in the list
    assert adc_dc.endpoint_error_lsb(inputs[::-1], high[::-1]) == pytest.approx(5.0)


def test_endpoint_error_needs_inputs():
    with pytest.raises(adc_dc.MeasurementError):
        adc_dc.endpoint_error_lsb([0.0, 1.0], [0, 1])
    with pytest.raises(adc_dc.MeasurementError):
        adc_dc.endpoint_error_lsb([0.0, 0.0, 0.0], [1, 2, 3])
    with pytest.raises(adc_dc.MeasurementError):
        adc_dc.endpoint_error_lsb([0.0, 0.5, 1.0], [1, 2])


def test_mean_current_of_a_pulse():
    time = np.linspace(0, 1e-6, 1001)
    current = np.where((time >= 0.2e-6) & (time < 0.3e-6), 1e-3, 0.0)
    # a 1 mA pulse for a tenth of the window
    assert adc_dc.mean_current(time, current, 0.0, 1e-6) == pytest.approx(1e-4, rel=0.02)
    assert adc_dc.mean_current(time, current, 0.5e-6, 1e-6) == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(adc_dc.MeasurementError):
        adc_dc.mean_current(time, current, 0.0, 2e-6)


def test_supply_current_counts_shoot_through():
    # 10 uA flowing from vrefp to vrefn through a static path, 30 uA from vdd
    means = {"vdd": -30e-6, "vrefp": -10e-6, "vrefn": 10e-6}
    assert adc_dc.supply_current(means) == pytest.approx(50e-6)
    assert adc_dc.supply_current({"vdd": -30e-6, "vrefp": 0.0, "vrefn": 0.0}) == pytest.approx(30e-6)


def synthetic_record(codes, inputs):
    frame = 500e-9
    time = np.arange(0, frame * len(codes) + 100e-9, 0.5e-9)
    waves = {"time": time, "vinp": np.zeros_like(time), "vinn": np.zeros_like(time),
             "sample": np.zeros_like(time), "valid": np.zeros_like(time)}
    for name in adc_dc.DATA_BITS:
        waves[name] = np.zeros_like(time)
    for n, (code, vin) in enumerate(zip(codes, inputs)):
        start = n * frame
        track = (time >= start + 50e-9) & (time < start + 200e-9)
        waves["sample"][track] = 1.8
        held = (time >= start) & (time < start + frame)
        waves["vinp"][held] = 0.9 + vin / 2
        waves["vinn"][held] = 0.9 - vin / 2
        done = (time >= start + 400e-9) & (time < start + 431.25e-9)
        waves["valid"][done] = 1.8
        loaded = (time >= start + 400e-9) & (time < start + frame)
        for position, name in enumerate(adc_dc.DATA_BITS):
            if code >> (9 - position) & 1:
                waves[name][loaded] = 1.8
    return waves


def test_conversions_read_code_and_input():
    waves = synthetic_record([1, 512, 1023], [-1.1, 0.0007, 1.1])
    results = adc_dc.conversions(waves)
    assert [r["code"] for r in results] == [1, 512, 1023]
    assert [r["input_v"] for r in results] == pytest.approx([-1.1, 0.0007, 1.1], abs=1e-6)


def test_conversions_bit_order():
    # 0b1000000001 reversed would read 0b1000000001 too, so use an asymmetric code
    results = adc_dc.conversions(synthetic_record([0b1100000000], [0.3]))
    assert results[0]["code"] == 768


def test_conversions_without_valid_fail():
    waves = synthetic_record([5], [0.0])
    waves["valid"][:] = 0.0
    with pytest.raises(adc_dc.MeasurementError):
        adc_dc.conversions(waves)


def test_read_wrdata(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" time  a  b\n 0 1 2\n 1e-9 3 4\n 2e-9 5 6\n")
    waves = adc_dc.read_wrdata(good)
    assert list(waves) == ["time", "a", "b"]
    assert waves["b"][2] == 6.0

    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time a\n 0 1\n 1e-9 x\n 2e-9 3\n")
    with pytest.raises(adc_dc.MeasurementError):
        adc_dc.read_wrdata(garbled)

    short_row = tmp_path / "short.txt"
    short_row.write_text(" time a b\n 0 1 2\n 1e-9 3\n")
    with pytest.raises(adc_dc.MeasurementError):
        adc_dc.read_wrdata(short_row)

    with pytest.raises(adc_dc.MeasurementError):
        adc_dc.read_wrdata(tmp_path / "missing.txt")


def test_main_fails_on_missing_record(tmp_path):
    with pytest.raises(adc_dc.MeasurementError):
        adc_dc.main(str(tmp_path))
