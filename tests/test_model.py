import pathlib
import sys
from dataclasses import replace

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import albite_model as model  # noqa: E402


def centres(parameters):
    """An input in the middle of every code's interval, and one beyond each end."""
    levels = model.transitions(parameters)
    middle = (levels[1:] + levels[:-1]) / 2
    return np.concatenate(([levels[0] - 0.5 * model.LSB_V], middle, [levels[-1] + 0.5 * model.LSB_V]))


def test_ideal_transitions_sit_on_whole_lsb():
    levels = model.transitions(model.ideal())
    assert levels / model.LSB_V == pytest.approx(np.arange(-511, 512), abs=1e-9)


def test_every_code_at_its_centre():
    for parameters in (model.ideal(), model.ideal(gain=0.973, attenuation=0.98, comparator_offset_v=1.3e-3)):
        codes = model.convert(parameters, centres(parameters))
        assert np.array_equal(codes, np.arange(model.CODES))


def test_inputs_beyond_full_scale_give_end_codes():
    codes = model.convert(model.ideal(), [-2.0, -1.25, 1.25, 2.0])
    assert list(codes) == [0, 0, 1023, 1023]


def test_gain_and_offset_move_transitions():
    # a gain of 0.5 doubles every input, and an offset of +1 LSB moves every input up by 2 LSB
    levels = model.transitions(model.ideal(gain=0.5, comparator_offset_v=model.LSB_V))
    assert levels[511] / model.LSB_V == pytest.approx(2.0)
    assert levels[512] / model.LSB_V == pytest.approx(4.0)


def test_short_msb_step_loses_a_mid_scale_code():
    # Weight 8 one LSB short after a decision of 1 leaves the upper codes one LSB low, so code 512
    # has no width. dnl[c - 1] is the DNL of code c.
    ideal = model.ideal()
    down = list(ideal.step_down_v)
    down[0] -= model.LSB_V
    dnl, _ = model.linearity(replace(ideal, step_down_v=tuple(down)))
    assert int(np.argmax(np.abs(dnl))) == 511
    assert dnl[511] == pytest.approx(-1.0, abs=0.01)
    # the same fault after a decision of 0 takes code 511 instead
    up = list(ideal.step_up_v)
    up[0] -= model.LSB_V
    dnl, _ = model.linearity(replace(ideal, step_up_v=tuple(up)))
    assert int(np.argmax(np.abs(dnl))) == 510
    assert dnl[510] == pytest.approx(-1.0, abs=0.01)


def test_ideal_sndr_is_quantisation_only():
    cycles = 1193
    amplitude = model.FULL_SCALE_V * 10 ** (-0.5 / 20)
    codes = model.convert(model.ideal(), model.coherent_sine(amplitude, cycles, 4096))
    # 6.02 N + 1.76 dB for a full-scale sine, less 0.5 dB
    assert model.sndr(codes, cycles) == pytest.approx(61.46, abs=0.3)
    assert model.enob(61.96) == pytest.approx(10.0, abs=0.01)


def test_sndr_of_a_known_noise():
    rng = np.random.default_rng(5)
    cycles, points = 101, 8192
    amplitude, sigma = 1.0, 0.01
    record = model.coherent_sine(amplitude, cycles, points) + sigma * rng.standard_normal(points)
    expected = 10 * np.log10(amplitude ** 2 / 2 / sigma ** 2)
    assert model.sndr(record, cycles) == pytest.approx(expected, abs=0.3)


def test_comparator_noise_lowers_sndr():
    cycles = 1193
    amplitude = model.FULL_SCALE_V * 10 ** (-0.5 / 20)
    sine = model.coherent_sine(amplitude, cycles, 4096)
    noisy = replace(model.ideal(), comparator_noise_v=model.LSB_V)
    first = model.convert(noisy, sine, rng=np.random.default_rng(2))
    again = model.convert(noisy, sine, rng=np.random.default_rng(2))
    assert np.array_equal(first, again)
    # one LSB rms of noise once on the input adds to the quantisation's 1/12 LSB squared
    expected = 61.46 - 10 * np.log10((1 + 1 / 12) / (1 / 12))
    sampled = replace(model.ideal(), sampled_noise_v=model.LSB_V)
    assert model.sndr(model.convert(sampled, sine, rng=np.random.default_rng(2)), cycles) == pytest.approx(expected, abs=0.4)
    # Drawn afresh at each comparison it costs a little less, since only the comparisons that
    # come close to their threshold can be turned by it.
    assert expected - 0.5 < model.sndr(first, cycles) < expected + 1.5


def test_mismatch_draw():
    parameters = replace(model.ideal(), unit_sigma=0.01)
    first = model.with_mismatch(parameters, 1)
    assert first == model.with_mismatch(parameters, 1)
    assert first != model.with_mismatch(parameters, 2)
    assert model.with_mismatch(replace(model.ideal(), unit_sigma=0.0), 1) == model.ideal()
    # the msb halves average 128 units each, so their step moves by about 0.01 / 16
    spread = [model.with_mismatch(parameters, seed).step_down_v[0] / parameters.step_down_v[0] - 1
              for seed in range(200)]
    assert np.std(spread) == pytest.approx(0.01 / 16, rel=0.2)


def test_sampled_noise_of_known_capacitance():
    # kT/C of 5 pF a side at 300 K, on the difference
    assert model.sampled_noise(10e-15, 26.85) == pytest.approx(40.7e-6, rel=0.01)


def test_unrounded_value():
    parameters = model.ideal()
    values = model.unrounded(parameters, np.array([0.3, -511.7, 600.0]) * model.LSB_V)
    assert values[0] == pytest.approx(512.3)
    assert values[1] == pytest.approx(0.3)
    assert values[2] == pytest.approx(1112.0)


def test_distance_from_code():
    values = np.array([5.739, 259.084, 1018.916, -3.0, 1030.0, 512.0])
    codes = np.array([5, 258, 1019, 0, 1023, 512])
    assert model.distance_from_code(values, codes) == pytest.approx([0, 0.084, 0.084, 0, 0, 0])
    # the worst is found in either order
    assert np.max(model.distance_from_code(values[::-1], codes[::-1])) == pytest.approx(0.084)


def test_parameters_refused():
    ideal = model.ideal()
    with pytest.raises(model.ParameterError):
        replace(ideal, step_down_v=ideal.step_down_v[:-1])
    with pytest.raises(model.ParameterError):
        replace(ideal, step_up_v=(float("nan"),) + ideal.step_up_v[1:])
    with pytest.raises(model.ParameterError):
        replace(ideal, step_up_v=(-1.0,) + ideal.step_up_v[1:])
    with pytest.raises(model.ParameterError):
        replace(ideal, input_gain=0.0)
    with pytest.raises(model.ParameterError):
        replace(ideal, comparator_noise_v=-1e-6)
    with pytest.raises(model.ParameterError):
        model.coherent_sine(1.0, 1024, 4096)


def test_unrounded_value_lies_in_its_code():
    # a tenth short on weight 8 leaves 26 codes missing above mid-scale
    ideal = model.ideal(gain=0.97)
    down = list(ideal.step_down_v)
    down[0] *= 0.9
    for parameters in (model.with_mismatch(replace(ideal, unit_sigma=0.05), 3),
                       replace(ideal, step_down_v=tuple(down))):
        inputs = np.linspace(-1.3, 1.3, 5001)
        codes = model.convert(parameters, inputs)
        values = model.unrounded(parameters, inputs)
        inside = (codes > 0) & (codes < model.CODES - 1)
        assert np.all(np.floor(values[inside]) == codes[inside])
