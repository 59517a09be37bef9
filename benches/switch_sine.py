import math
import os
import sys

import numpy as np

RECORD = 128
SIGNAL_BIN = 63
HARMONICS = range(2, 10)
COLUMNS = ["index", "held_v", "gate_fall_p_ns", "gate_fall_n_ns", "boost_v"]
GATE_FALL_LIMIT_NS = 20


class MeasurementError(Exception):
    pass


def read_frames(path):
    """columns of the frames that the deck printed, one "name = value" line each"""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    values = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            name, equals, value = line.partition("=")
            try:
                values.append((name.strip().lower(), float(value)))
            except ValueError:
                raise MeasurementError(f"{path}:{number}: expected name = number") from None
    if len(values) != RECORD * len(COLUMNS):
        raise MeasurementError(f"{path}: {len(values)} values, expected {RECORD} frames of {len(COLUMNS)}")
    names = [name for name, _ in values]
    if names != COLUMNS * RECORD:
        raise MeasurementError(f"{path}: expected the values {' '.join(COLUMNS)} in each frame")
    table = np.array([value for _, value in values]).reshape(RECORD, len(COLUMNS))
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: value that is not finite")
    if not np.array_equal(table[:, 0], np.arange(RECORD)):
        raise MeasurementError(f"{path}: frames out of order")
    falls = table[:, [COLUMNS.index("gate_fall_p_ns"), COLUMNS.index("gate_fall_n_ns")]]
    if np.any(falls <= 0) or np.any(falls > GATE_FALL_LIMIT_NS):
        raise MeasurementError(f"{path}: a gate fall outside 0 to {GATE_FALL_LIMIT_NS} ns, so an edge was not found")
    return {name: table[:, column] for column, name in enumerate(COLUMNS)}


def folded(k, n=RECORD):
    k %= n
    return min(k, n - k)


def spectrum(samples):
    """power of each bin from DC to n/2 of a coherent record, rectangular window"""
    power = np.abs(np.fft.rfft(samples)) ** 2
    if np.argmax(power[1:]) + 1 != SIGNAL_BIN:
        raise MeasurementError(f"the largest bin is {np.argmax(power[1:]) + 1}, not the signal's {SIGNAL_BIN}")
    return power


def figures(frames):
    power = spectrum(frames["held_v"] - np.mean(frames["held_v"]))
    signal = power[SIGNAL_BIN]
    spurs = np.delete(power, [0, SIGNAL_BIN])
    harmonic = {order: power[folded(order * SIGNAL_BIN)] for order in HARMONICS}
    worst = max(harmonic, key=harmonic.get)
    falls = np.concatenate([frames["gate_fall_p_ns"], frames["gate_fall_n_ns"]])
    return {
        "held_amplitude_v": 2 * math.sqrt(signal) / RECORD,
        "sfdr_dbc": 10 * math.log10(signal / max(spurs.max(), 1e-300)),
        "largest_harmonic_dbc": 10 * math.log10(max(harmonic[worst], 1e-300) / signal),
        "largest_harmonic_order": worst,
        "gate_fall_ns": float(falls.max()),
        "gate_fall_shortest_ns": float(falls.min()),
        "boost_v": float(frames["boost_v"].min()),
    }


def main():
    try:
        results = figures(read_frames(os.path.join(os.environ["SIGNOFF_DIR"], "switch_sine.txt")))
    except MeasurementError as error:
        print(f"switch_sine: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
