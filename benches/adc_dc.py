import os
import sys

import numpy as np

LSB_V = 2.4 / 1024
LOGIC_THRESHOLD = 0.5
DATA_BITS = [f"d{bit}" for bit in range(9, -1, -1)]
SUPPLIES = ["vdd", "vrefp", "vrefn"]


class MeasurementError(Exception):
    pass


def read_wrdata(path):
    """Read a file written by ngspice's wrdata with wr_singlescale and wr_vecnames set."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path}: fewer than two data rows")
    names = [name.lower() for name in lines[0]]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: value that is not finite")
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return {name: table[:, column] for column, name in enumerate(names)}


def edges(time, signal, threshold, rising=True):
    """Times where signal crosses threshold, interpolated, in the given direction."""
    above = signal > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def value_at(time, signal, at):
    if at < time[0] or at > time[-1]:
        raise MeasurementError(f"time {at:g} s lies outside the record")
    return float(np.interp(at, time, signal))


def conversions(waves, threshold=LOGIC_THRESHOLD):
    """Sampled differential input and output code of each conversion in the record.

    The input is read where sample falls, which is where the switches open, and the code
    in the middle of the valid pulse that follows.
    """
    time = waves["time"]
    valid_rise = edges(time, waves["valid"], threshold, rising=True)
    valid_fall = edges(time, waves["valid"], threshold, rising=False)
    sample_fall = edges(time, waves["sample"], threshold, rising=False)
    if len(valid_rise) == 0:
        raise MeasurementError("valid never rises")
    results = []
    for rise in valid_rise:
        later_falls = valid_fall[valid_fall > rise]
        if len(later_falls) == 0:
            raise MeasurementError(f"valid pulse at {rise:g} s never ends")
        earlier_samples = sample_fall[sample_fall < rise]
        if len(earlier_samples) == 0:
            raise MeasurementError(f"conversion ending at {rise:g} s has no sampling edge")
        middle = 0.5 * (rise + later_falls[0])
        code = 0
        for name in DATA_BITS:
            code = 2 * code + (value_at(time, waves[name], middle) > threshold)
        vin = value_at(time, waves["vinp"] - waves["vinn"], earlier_samples[-1])
        results.append({"sampled_at": float(earlier_samples[-1]), "valid_at": float(rise),
                        "input_v": vin, "code": code})
    return results


def endpoint_error_lsb(inputs, codes):
    """Largest distance of the codes from the line through the lowest and highest input's codes."""
    if len(inputs) != len(codes) or len(inputs) < 3:
        raise MeasurementError("need at least three inputs, each with a code")
    order = np.argsort(inputs)
    x = np.asarray(inputs, dtype=float)[order]
    y = np.asarray(codes, dtype=float)[order]
    if x[-1] == x[0]:
        raise MeasurementError("the end inputs are equal")
    line = y[0] + (y[-1] - y[0]) * (x - x[0]) / (x[-1] - x[0])
    return float(np.max(np.abs(y - line)))


def mean_current(time, current, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.concatenate(([np.interp(start, time, current)], current[inside],
                        [np.interp(stop, time, current)]))
    return float(np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t)) / (stop - start))


def supply_current(means):
    """Sum of the magnitudes of the mean source currents.

    vrefp delivers about the charge that vrefn takes back, so a signed sum would hide a
    static path between the references.
    """
    return float(sum(abs(value) for value in means.values()))


def main(folder):
    waves = read_wrdata(os.path.join(folder, "adc_dc.txt"))
    for name in ["time", "vinp", "vinn", "sample", "valid"] + DATA_BITS + [f"i{s}" for s in SUPPLIES]:
        if name not in waves:
            raise MeasurementError(f"adc_dc.txt has no column {name}")
    results = conversions(waves)
    if len(results) != 5:
        raise MeasurementError(f"{len(results)} conversions in the record, expected 5")
    for result in results:
        print(f"input_mv = {1e3 * result['input_v']:.3f}")
        print(f"code = {result['code']}")
    error = endpoint_error_lsb([r["input_v"] for r in results], [r["code"] for r in results])

    start, stop = results[0]["valid_at"], results[-1]["valid_at"]
    means = {s: mean_current(waves["time"], waves[f"i{s}"], start, stop) for s in SUPPLIES}
    for name, value in means.items():
        print(f"{name}_current_ua = {1e6 * value:.3f}")
    print(f"code_error_lsb = {error:.3f}")
    print(f"supply_current_ua = {1e6 * supply_current(means):.3f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasurementError as error:
        print(f"adc_dc: {error}", file=sys.stderr)
        sys.exit(1)
