import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "adc_model"
spec = importlib.util.spec_from_file_location("adc_model", ROOT / "benches" / "adc_model.py")
adc_model = importlib.util.module_from_spec(spec)
spec.loader.exec_module(adc_model)
model = adc_model.model


def dac_figures(gain, offset, down, up, inputs=(0.99, -0.98)):
    figures = {"input_first_v": inputs[0], "input_second_v": inputs[1]}
    first = gain * inputs[0] + offset
    second = gain * inputs[1] + offset
    figures["hold_first_v"], figures["hold_second_v"] = first, second
    for step in range(model.STEPS):
        first -= down[step]
        second += up[step]
        figures[f"after_one_{step}"] = first
        figures[f"after_zero_{step}"] = second
    return figures


def test_dac_parameters_known_answer():
    down = [0.59, 0.295, 0.147, 0.0737, 0.0368, 0.0184, 0.0092, 0.0046, 0.0023]
    up = [0.58, 0.296, 0.148, 0.0736, 0.0369, 0.0185, 0.0093, 0.0045, 0.0024]
    gain, offset, found_down, found_up = adc_model.dac_parameters(dac_figures(0.9727, 1.5e-4, down, up))
    assert gain == pytest.approx(0.9727)
    assert offset == pytest.approx(1.5e-4)
    assert found_down == pytest.approx(down)
    assert found_up == pytest.approx(up)
    # the two samples in the other order give the same converter
    swapped = dac_figures(0.9727, 1.5e-4, down, up, inputs=(-0.98, 0.99))
    assert adc_model.dac_parameters(swapped)[:2] == pytest.approx((0.9727, 1.5e-4))


def test_dac_parameters_missing_or_equal():
    figures = dac_figures(1.0, 0.0, [0.1] * 9, [0.1] * 9)
    del figures["after_zero_8"]
    with pytest.raises(adc_model.BenchError):
        adc_model.dac_parameters(figures)
    with pytest.raises(adc_model.BenchError):
        adc_model.dac_parameters(dac_figures(1.0, 0.0, [0.1] * 9, [0.1] * 9, inputs=(0.5, 0.5)))


def test_read_figures():
    text = "Circuit: x\nhold_first_v = 9.7e-01\nnoise  =  3.05e-04\nNo. of Data Rows : 1\n"
    assert adc_model.read_figures(text, "case") == {"hold_first_v": 0.97, "noise": 3.05e-4}
    with pytest.raises(adc_model.BenchError):
        adc_model.read_figures("offset_mv = 1.2.3\n", "case")


def test_assemble_puts_the_corner_first(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title line\n.include spice/albite_adc.spice\n.include /abs/x.spice\n"
                    ".model m d_cosim(simulation=\"$ROOT/build/a.so\")\n.end\n")
    lines = adc_model.assemble(deck, "/h/header.spice", "/h/cells.spice").splitlines()
    assert lines[:3] == ["title line", ".include /h/header.spice", ".include /h/cells.spice"]
    assert lines[3] == f".include {ROOT / 'spice/albite_adc.spice'}"
    assert lines[4] == ".include /abs/x.spice"
    assert f'simulation="{ROOT}/build/a.so"' in lines[5]


def test_unit_sigma_from_the_kit_coefficient(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f".include {CASES / 'models_global.spice'}\n.param vdd=1.8\n")
    # 0.47 % over the root of 2.09 um by 2.09 um
    assert adc_model.unit_sigma(header) == pytest.approx(4.7e-3 / 2.09)
    header.write_text(f".include {CASES / 'no_mim' / 'models_global.spice'}\n")
    with pytest.raises(adc_model.BenchError):
        adc_model.unit_sigma(header)
    header.write_text(".param vdd=1.8\n")
    with pytest.raises(adc_model.BenchError):
        adc_model.unit_sigma(header)


def test_simulate_reads_figures_and_fails_on_error(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.25\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    figures, cpu, _ = adc_model.simulate("good", CASES / "one_figure.sp", tmp_path, header, netlist)
    assert figures["value"] == pytest.approx(1.25)
    assert cpu >= 0
    with pytest.raises(adc_model.BenchError):
        adc_model.simulate("bad", CASES / "unknown_cell.sp", tmp_path, header, netlist)
    # the second measure fails and the first one's value would be printed in its place
    with pytest.raises(adc_model.BenchError):
        adc_model.simulate("stale", CASES / "measure_past_end.sp", tmp_path, header, netlist)
    with pytest.raises(adc_model.BenchError):
        adc_model.need(figures, "offset_mv", "one_figure")


def staircase_record(thresholds_v, half=0.9):
    """q of the threshold staircase for a comparator whose comparisons flip at the given inputs."""
    frame = adc_model.FRAME_CYCLES * adc_model.PERIOD_S
    time = np.arange(0, adc_model.STEPS * frame + adc_model.PERIOD_S, 0.05e-9)
    step = np.floor(time / frame).astype(int)
    comparison = np.floor((time - step * frame) / adc_model.PERIOD_S).astype(int) - adc_model.TRACKING_CYCLES
    inputs = adc_model.FIRST_STEP_V + adc_model.STEP_V * step
    q = np.zeros_like(time)
    for number, threshold in enumerate(thresholds_v):
        q[(comparison == number) & (inputs > threshold)] = 2 * half
    return time, q


def test_comparator_thresholds_known_answer():
    # every comparison flips between -1.05 and -0.95 mV but the first, which flips near +0.5 mV
    thresholds = [0.51e-3] + [-1.0e-3] * 9
    found, weighted = adc_model.comparator_thresholds(*staircase_record(thresholds), 0.9)
    assert found == pytest.approx([0.55e-3] + [-0.95e-3] * 9)
    assert weighted == pytest.approx((0.55e-3 - 0.95e-3 * 1022) / 1023)


def test_comparator_thresholds_refuse_reversals_and_short_records():
    time, q = staircase_record([-1.0e-3] * 10)
    frame = adc_model.FRAME_CYCLES * adc_model.PERIOD_S
    reversed_q = q.copy()
    reversed_q[(time > 60 * frame) & (time < 61 * frame)] = 0
    with pytest.raises(adc_model.BenchError):
        adc_model.comparator_thresholds(time, reversed_q, 0.9)
    with pytest.raises(adc_model.BenchError):
        adc_model.comparator_thresholds(time, np.zeros_like(q), 0.9)
    with pytest.raises(adc_model.BenchError):
        adc_model.comparator_thresholds(time[time < 40 * frame], q[time < 40 * frame], 0.9)
