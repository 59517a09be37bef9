import glob
import math
import os
import re
import sys

import numpy as np

from adc_dc import SUPPLIES, MeasurementError, conversions, mean_current, read_wrdata

CODES = 1024
LSB_V = 2.4 / CODES
HARMONICS = range(2, 8)

# Input-referred noise that a transient leaves out, in uV: the comparator's from .noise on its
# extraction (comparator_noise) and the sampled kT/C noise on the top-plate difference, as the
# datasheet's electrical characteristics and the model's parameters give them.
NOISE_UV = {
    "tt": {"comparator": 305, "sampled": 41},
    "ss_cold": {"comparator": 245, "sampled": 33},
    "ff_hot": {"comparator": 358, "sampled": 49},
}

CONVERTER_FIGURES = ["sndr_db", "sfdr_db", "enob"] + [f"h{order}_dbc" for order in HARMONICS]
OTHER_FIGURES = ["amplitude_dbfs", "added_noise_uv", "sndr_with_noise_db", "enob_with_noise", "vdd_current_ua",
                 "vrefp_current_ua", "vrefn_current_ua", "analog_power_uw", "analog_walden_fj"]
RUN_FIGURES = ["conversions", "signal_bin", "transient_cpu_minutes", "cpu_minutes_per_us"]


def printed(path, name):
    """The last value that a log printed as 'name = number'."""
    values = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", open(path).read()) if os.path.isfile(path) else []
    try:
        return float(values[-1]) if values else None
    except ValueError:
        return None


def folded_bin(order, signal_bin, length):
    position = order * signal_bin % length
    return min(position, length - position)


def one_sided_power(codes):
    """Mean-square power of each bin from DC to Nyquist, in LSB squared."""
    length = len(codes)
    power = np.abs(np.fft.fft(codes)) ** 2 / length ** 2
    folded = power[:length // 2 + 1].copy()
    folded[1:(length + 1) // 2] += power[length - 1:length // 2:-1]
    return folded


def spectrum_figures(codes, signal_bin):
    power = one_sided_power(np.asarray(codes, dtype=float))
    signal = power[signal_bin]
    others = np.delete(power[1:], signal_bin - 1)
    distortion = float(np.sum(others))
    sndr = 10 * math.log10(signal / distortion)
    figures = {
        "sndr_db": sndr,
        "sfdr_db": 10 * math.log10(signal / np.max(others)),
        "enob": (sndr - 1.76) / 6.02,
    }
    for order in HARMONICS:
        place = folded_bin(order, signal_bin, len(codes))
        # A harmonic that folds onto DC or onto the signal cannot be told apart from it. An empty
        # bin, as an ideal quantizer can leave at even orders, reads -200 dBc.
        if place not in (0, signal_bin):
            figures[f"h{order}_dbc"] = 10 * math.log10(max(power[place] / signal, 1e-20))
        else:
            print(f"adc_sine: harmonic {order} folds onto bin {place}, so it is not measured", file=sys.stderr)
    return figures, signal, distortion


def fitted_sine(codes, signal_bin):
    """Least-squares sine at the signal bin, with its amplitude, phase and offset free."""
    phase = 2 * math.pi * signal_bin * np.arange(len(codes)) / len(codes)
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones(len(codes))])
    weights = np.linalg.lstsq(basis, np.asarray(codes, dtype=float), rcond=None)[0]
    return basis @ weights, math.hypot(weights[0], weights[1])


def measure(folder):
    waves = read_wrdata(os.path.join(folder, "adc_sine.txt"))
    log = os.path.join(folder, "run.log")
    length, signal_bin = printed(log, "conversions"), printed(log, "signal_bin")
    if length is None or signal_bin is None:
        raise MeasurementError("run.log does not give conversions and signal_bin")
    length, signal_bin = int(length), int(signal_bin)
    if math.gcd(length, signal_bin) != 1 or not 0 < signal_bin < length / 2:
        raise MeasurementError(f"bin {signal_bin} of {length} conversions is not a coherent record")

    results = conversions(waves)
    if len(results) != length:
        raise MeasurementError(f"{len(results)} conversions in the record, expected {length}")
    instants = np.array([result["sampled_at"] for result in results])
    spacing = np.diff(instants)
    if np.ptp(spacing) > 1e-9:
        raise MeasurementError(f"sampling edges are not evenly spaced ({spacing.min():g} to {spacing.max():g} s)")
    codes = [result["code"] for result in results]

    # The ideal converter quantizes the sine fitted to the converter's own codes, on the same
    # sampling instants, by rounding to the nearest code.
    fit, amplitude = fitted_sine(codes, signal_bin)
    ideal = np.clip(np.round(fit), 0, CODES - 1)

    converter, signal, distortion = spectrum_figures(codes, signal_bin)
    reference = spectrum_figures(ideal, signal_bin)[0]
    figures = dict(converter)
    figures |= {f"ideal_{name}": value for name, value in reference.items()}
    figures["amplitude_dbfs"] = 20 * math.log10(amplitude / (CODES / 2))

    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner in NOISE_UV:
        noise_v = 1e-6 * math.hypot(*NOISE_UV[corner].values())
        sndr = 10 * math.log10(signal / (distortion + (noise_v / LSB_V) ** 2))
        figures |= {"added_noise_uv": 1e6 * noise_v, "sndr_with_noise_db": sndr, "enob_with_noise": (sndr - 1.76) / 6.02}
    else:
        print(f"adc_sine: no noise estimate for corner {corner or 'unknown'}, so none is added", file=sys.stderr)

    start, stop = results[0]["valid_at"], results[-1]["valid_at"]
    means = {name: mean_current(waves["time"], waves[f"i{name}"], start, stop) for name in SUPPLIES}
    figures |= {f"{name}_current_ua": 1e6 * value for name, value in means.items()}
    if "SIGNOFF_VDD" not in os.environ or "SIGNOFF_VREFP" not in os.environ:
        raise MeasurementError("SIGNOFF_VDD and SIGNOFF_VREFP are not set")
    vdd, vrefp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VREFP"])
    # vrefn's returned charge is not credited, as in the datasheet's power table.
    power = vdd * abs(means["vdd"]) + vrefp * abs(means["vrefp"])
    figures["analog_power_uw"] = 1e6 * power
    if "enob_with_noise" in figures:
        rate = 1 / float(np.mean(spacing))
        figures["analog_walden_fj"] = 1e15 * power / (2 ** figures["enob_with_noise"] * rate)
    return figures


def table(folders):
    """The figures of runs side by side, converter against ideal quantizer. False if one is missing."""
    columns, complete = [], True
    for folder in folders:
        logs = sorted(glob.glob(os.path.join(folder, "spec", "adc_sine", "*", "post.log")))
        if len(logs) != 1:
            print(f"adc_sine: {folder} holds {len(logs)} runs of adc_sine, expected 1", file=sys.stderr)
            columns.append((os.path.basename(os.path.normpath(folder)), {}))
            complete = False
            continue
        values = {name: printed(logs[0], name) for name in CONVERTER_FIGURES + OTHER_FIGURES}
        values |= {f"ideal_{name}": printed(logs[0], f"ideal_{name}") for name in CONVERTER_FIGURES}
        run_log = os.path.join(os.path.dirname(logs[0]), "run.log")
        values["conversions"] = printed(run_log, "conversions")
        values["signal_bin"] = printed(run_log, "signal_bin")
        seconds, stop = printed(run_log, "Transient analysis time"), printed(run_log, "stop")
        values["transient_cpu_minutes"] = None if seconds is None else seconds / 60
        values["cpu_minutes_per_us"] = None if None in (seconds, stop) else seconds / 60 / (stop * 1e6)
        columns.append((os.path.basename(os.path.normpath(folder)), values))

    header = ["figure"] + [f"{name} {side}" for name, _ in columns for side in ("converter", "ideal")]
    rows = []
    for name in CONVERTER_FIGURES + OTHER_FIGURES + RUN_FIGURES:
        cells = [name]
        for _, values in columns:
            value = values.get(name)
            complete &= value is not None
            cells.append("missing" if value is None else f"{value:.4g}")
            if name in CONVERTER_FIGURES:
                other = values.get(f"ideal_{name}")
                complete &= other is not None
                cells.append("missing" if other is None else f"{other:.4g}")
            else:
                cells.append("")
        rows.append(cells)
    widths = [max(len(line[column]) for line in [header] + rows) for column in range(len(header))]
    for line in [header] + rows:
        print("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip())
    return complete


def main(arguments):
    if arguments[:1] == ["--table"]:
        return 0 if table(arguments[1:]) else 1
    for name, value in measure(os.environ.get("SIGNOFF_DIR", ".")).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except MeasurementError as error:
        print(f"adc_sine: {error}", file=sys.stderr)
        sys.exit(1)
