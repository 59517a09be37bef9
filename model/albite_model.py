from dataclasses import dataclass, replace

import numpy as np

BITS = 10
CODES = 2 ** BITS
FULL_SCALE_V = 1.2
LSB_V = 2 * FULL_SCALE_V / CODES
BOLTZMANN = 1.380649e-23

# units in each half of weights 8 down to 1, then the lsb unit, which moves on one side only
HALF_UNITS = (128, 64, 32, 16, 8, 4, 2, 1, 1)
STEPS = len(HALF_UNITS)
SAMPLING_UNITS = 500


class ParameterError(ValueError):
    pass


@dataclass(frozen=True)
class Parameters:
    """Converter parameters, all referred to the top-plate difference v(top_p) - v(top_n).

    step_down is the fall of the difference after a decision of 1 (P higher), step_up its rise
    after a decision of 0, for weights 8 down to 1 and then the lsb unit.
    """

    input_gain: float
    sampling_offset_v: float
    step_down_v: tuple
    step_up_v: tuple
    comparator_offset_v: float
    comparator_noise_v: float = 0.0
    sampled_noise_v: float = 0.0
    unit_sigma: float = 0.0

    def __post_init__(self):
        for name in ("step_down_v", "step_up_v"):
            steps = np.asarray(getattr(self, name), dtype=float)
            if steps.shape != (STEPS,):
                raise ParameterError(f"{name} needs {STEPS} steps, has {steps.size}")
            if not np.all(np.isfinite(steps)) or np.any(steps <= 0):
                raise ParameterError(f"{name} must be positive and finite")
        scalars = ("input_gain", "sampling_offset_v", "comparator_offset_v", "comparator_noise_v",
                   "sampled_noise_v", "unit_sigma")
        for name in scalars:
            if not np.isfinite(getattr(self, name)):
                raise ParameterError(f"{name} is not finite")
        if self.input_gain <= 0:
            raise ParameterError("input_gain must be positive")
        for name in scalars[3:]:
            if getattr(self, name) < 0:
                raise ParameterError(f"{name} must not be negative")


def ideal(gain=1.0, attenuation=1.0, comparator_offset_v=0.0):
    """Parameters of a converter with exact binary weights of 2.34 mV."""
    steps = tuple(attenuation * LSB_V * units * 2 for units in HALF_UNITS[:-1]) + (attenuation * LSB_V,)
    return Parameters(gain, 0.0, steps, steps, comparator_offset_v)


def sampled_noise(unit_capacitance_f, temperature_c):
    """kT/C of both sides on the difference, on the units that sample the input.

    The top-plate parasitics are left out of C, so the figure errs high.
    """
    capacitance = SAMPLING_UNITS * unit_capacitance_f
    return float(np.sqrt(2 * BOLTZMANN * (temperature_c + 273.15) / capacitance))


def with_mismatch(parameters, seed):
    """Each half's step scaled by the mean of its own units' drawn capacitances.

    A decision moves one half on each side (the lsb unit on one side only), so each step
    is the mean of the two halves that it moves.
    """
    rng = np.random.default_rng(seed)
    scale = {}
    for direction in ("down", "up"):
        factors = []
        for units in HALF_UNITS[:-1]:
            first = 1 + parameters.unit_sigma * rng.standard_normal(units)
            second = 1 + parameters.unit_sigma * rng.standard_normal(units)
            factors.append((first.mean() + second.mean()) / 2)
        factors.append(1 + parameters.unit_sigma * rng.standard_normal())
        scale[direction] = np.array(factors)
    return replace(parameters,
                   step_down_v=tuple(np.asarray(parameters.step_down_v) * scale["down"]),
                   step_up_v=tuple(np.asarray(parameters.step_up_v) * scale["up"]))


def convert(parameters, inputs, rng=None):
    """Codes of the sampled differential inputs, with noise drawn from rng when one is given."""
    inputs = np.atleast_1d(np.asarray(inputs, dtype=float))
    down = np.asarray(parameters.step_down_v)
    up = np.asarray(parameters.step_up_v)

    # sample
    difference = parameters.input_gain * inputs + parameters.sampling_offset_v
    if rng is not None and parameters.sampled_noise_v > 0:
        difference = difference + parameters.sampled_noise_v * rng.standard_normal(inputs.shape)

    # compare and step
    code = np.zeros(inputs.shape, dtype=int)
    for comparison in range(BITS):
        seen = difference - parameters.comparator_offset_v
        if rng is not None and parameters.comparator_noise_v > 0:
            seen = seen + parameters.comparator_noise_v * rng.standard_normal(inputs.shape)
        decision = seen > 0
        code = 2 * code + decision
        if comparison < STEPS:
            difference = np.where(decision, difference - down[comparison], difference + up[comparison])
    return code


def transitions(parameters):
    """Input at which each code c from 1 to 1023 takes over from c - 1, without noise.

    The two codes first differ at the comparison of the highest bit that they do not share, and
    the decisions before it are the upper bits of c.
    """
    down = np.asarray(parameters.step_down_v)
    up = np.asarray(parameters.step_up_v)
    levels = np.empty(CODES - 1)
    for code in range(1, CODES):
        bit = (code ^ (code - 1)).bit_length() - 1
        comparison = BITS - 1 - bit
        moved = 0.0
        for earlier in range(comparison):
            if (code >> (BITS - 1 - earlier)) & 1:
                moved += down[earlier]
            else:
                moved -= up[earlier]
        levels[code - 1] = (parameters.comparator_offset_v - parameters.sampling_offset_v + moved) / parameters.input_gain
    return levels


def unrounded(parameters, inputs):
    """The model's code before truncation: the code plus the input's place between its transitions.

    Below the first and above the last transition the mean code width carries on. A code that
    the successive approximation gives always lies between its own transitions, even where a
    short weight leaves other codes missing.
    """
    levels = transitions(parameters)
    width = (levels[-1] - levels[0]) / (CODES - 2)
    edges = np.concatenate(([levels[0] - width], levels, [levels[-1] + width]))
    inputs = np.atleast_1d(np.asarray(inputs, dtype=float))
    code = convert(parameters, inputs)
    return code + (inputs - edges[code]) / (edges[code + 1] - edges[code])


def distance_from_code(value, code):
    """How far an unrounded value lies outside the interval of a code, in LSB.

    Code c covers c to c + 1, and the end codes reach on without limit, so the distance is zero
    wherever the two agree.
    """
    value = np.asarray(value, dtype=float)
    code = np.asarray(code)
    below = np.where(code > 0, code - value, 0.0)
    above = np.where(code < CODES - 1, value - (code + 1), 0.0)
    return np.maximum(0.0, np.maximum(below, above))


def linearity(parameters):
    """DNL and INL of every code in LSB, against the line through the first and last transition."""
    levels = transitions(parameters)
    width = (levels[-1] - levels[0]) / (CODES - 2)
    dnl = np.diff(levels) / width - 1
    inl = (levels - (levels[0] + width * np.arange(CODES - 1))) / width
    return dnl, inl


def coherent_sine(amplitude_v, cycles, points):
    if np.gcd(cycles, points) != 1:
        raise ParameterError(f"{cycles} cycles in {points} points is not coherent sampling")
    return amplitude_v * np.sin(2 * np.pi * cycles * np.arange(points) / points)


def sndr(codes, cycles):
    """Signal to noise and distortion in dB of a coherently sampled sine, without a window."""
    codes = np.asarray(codes, dtype=float)
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    points = codes.size
    spectrum[1:(points + 1) // 2] *= 2
    signal = spectrum[cycles]
    rest = spectrum[1:].sum() - signal
    if rest <= 0:
        raise ParameterError("no noise or distortion in the record")
    return float(10 * np.log10(signal / rest))


def enob(sndr_db):
    return (sndr_db - 1.76) / 6.02
