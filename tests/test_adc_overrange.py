import importlib.util
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("adc_overrange", ROOT / "benches" / "adc_overrange.py")
adc_overrange = importlib.util.module_from_spec(spec)
spec.loader.exec_module(adc_overrange)

from test_adc_dc import synthetic_record  # noqa: E402


def judged(codes, inputs):
    return adc_overrange.judge(adc_overrange.conversions(synthetic_record(codes, inputs)))


def test_end_codes_and_next_code():
    assert judged([0, 1023, 512], [-1.5, 1.5, 0.0007]) == (0, 0)


def test_missed_end_codes_counted():
    assert judged([1, 1022, 512], [-1.5, 1.5, 0.0007]) == (2, 0)
    assert judged([0, 1023, 1023], [-1.5, 1.5, 0.0007])[0] == 0


def test_next_code_against_ideal_converter():
    # 0.301 V is 128.4 LSB above mid-scale, so 640, and a code held over from +1.5 V is 383 away
    assert judged([0, 1023, 642], [-1.5, 1.5, 0.301]) == (0, 2)
    assert judged([0, 1023, 1023], [-1.5, 1.5, 0.301]) == (0, 383)
    assert adc_overrange.nominal_code(-1.5) == 0
    assert adc_overrange.nominal_code(1.5) == 1023


def test_wrong_record_fails():
    with pytest.raises(adc_overrange.MeasurementError):
        judged([0, 1023], [-1.5, 1.5])
    with pytest.raises(adc_overrange.MeasurementError):
        judged([0, 1023, 1023], [-1.5, 1.5, 1.3])


def test_missing_record_fails(tmp_path):
    with pytest.raises(adc_overrange.MeasurementError):
        adc_overrange.main(str(tmp_path))
