import argparse
import importlib.util
import pathlib

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("adc_dc", ROOT / "benches" / "adc_dc.py")
adc_dc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(adc_dc)

CORNERS = ["tt", "ss_cold", "ff_hot"]


def run_folder(base, bench, corner):
    folder = pathlib.Path(base) / f"albite.sim.{bench}" / "spec" / bench / corner
    if not folder.is_dir():
        raise SystemExit(f"{folder}: no run folder, run signoff sim for {bench} at {corner} first")
    return folder


def transfer(base, output):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        waves = adc_dc.read_wrdata(run_folder(base, "adc_dc", corner) / "adc_dc.txt")
        results = adc_dc.conversions(waves)
        inputs = [r["input_v"] for r in results]
        codes = [r["code"] for r in results]
        line = codes[0] + (codes[-1] - codes[0]) * (np.array(inputs) - inputs[0]) / (inputs[-1] - inputs[0])
        ideal = 512 + np.array(inputs) * 1024 / 2.4
        axes.plot(inputs, np.array(codes) - line, "o-", label=f"{corner}, against the endpoint line")
        axes.plot(inputs, np.array(codes) - ideal, "x:", color=axes.lines[-1].get_color(),
                  label=f"{corner}, against the ideal code")
    axes.set_xlabel("differential input (V)")
    axes.set_ylabel("code error (LSB)")
    axes.set_title("Five DC conversions, extracted comparator and array, adc_dc")
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def conversion(base, output):
    waves = adc_dc.read_wrdata(run_folder(base, "adc_dc", "tt") / "adc_dc.txt")
    results = adc_dc.conversions(waves)
    start = results[3]["sampled_at"] - 20e-9
    stop = results[3]["valid_at"] + 20e-9
    keep = (waves["time"] > start) & (waves["time"] < stop)
    time_ns = 1e9 * waves["time"][keep]
    figure, axes = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True, height_ratios=[3, 1])
    axes[0].plot(time_ns, 1e3 * waves["top_difference"][keep])
    axes[0].set_ylabel("top_p - top_n (mV)")
    axes[0].set_title(f"Conversion of {1e3 * results[3]['input_v']:.1f} mV to code {results[3]['code']}, tt")
    axes[0].grid(alpha=0.3)
    axes[1].plot(time_ns, waves["sample"][keep], label="sample")
    axes[1].plot(time_ns, waves["valid"][keep], label="valid")
    axes[1].set_xlabel("time (ns)")
    axes[1].set_ylabel("V")
    axes[1].legend(fontsize=8, loc="center left")
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def comparator(base, output):
    waves = adc_dc.read_wrdata(run_folder(base, "comparator_delay", "tt") / "comparator_delay.txt")
    keep = (waves["time"] > 46e-9) & (waves["time"] < 66e-9)
    time_ns = 1e9 * waves["time"][keep]
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for name in ["clock", "fn", "fp", "decision"]:
        axes.plot(time_ns, waves[name][keep], label=name)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("V")
    axes.set_title("Comparator at +1 mV, tt: fp falls and recovers, q rises")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def model_figures(folder):
    figures = {}
    for line in (folder / "command.log").read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name.strip()] = float(value)
    return figures


def model_spectrum(base, output):
    folder = run_folder(base, "adc_model", "tt")
    codes = np.loadtxt(folder / "model_record.txt")
    figures = model_figures(folder)
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    spectrum[1:-1] *= 2
    full_scale = (1024 / 2) ** 2 * codes.size ** 2 / 2
    frequency_khz = np.arange(spectrum.size) * 2000 / codes.size
    figure, axes = plt.subplots(figsize=(6, 3.6))
    axes.plot(frequency_khz[1:], 10 * np.log10(spectrum[1:] / full_scale + 1e-20), linewidth=0.6)
    axes.set_ylim(-130, 5)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("dBFS")
    axes.set_title(f"Model, tt, -0.5 dBFS sine, 4096 points: SNDR {figures['sndr_db']:.1f} dB, "
                   f"ENOB {figures['enob_bits']:.2f}", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def model_linearity(base, output):
    table = np.loadtxt(run_folder(base, "adc_model", "tt") / "model_linearity.txt")
    figure, axes = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    axes[0].plot(table[:, 0], table[:, 1], linewidth=0.6)
    axes[0].set_ylabel("DNL (LSB)")
    axes[0].set_title("Model, tt, one fixed-seed draw of unit mismatch", fontsize=9)
    axes[1].plot(table[:, 0], table[:, 2], linewidth=0.6)
    axes[1].set_ylabel("INL (LSB)")
    axes[1].set_xlabel("code")
    for row in axes:
        row.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", default=str(ROOT / "build" / "signoff"))
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    transfer(args.runs, out / "transfer.png")
    conversion(args.runs, out / "conversion_tt.png")
    comparator(args.runs, out / "comparator_tt.png")
    model_spectrum(args.runs, out / "model_spectrum_tt.png")
    model_linearity(args.runs, out / "model_linearity_tt.png")
