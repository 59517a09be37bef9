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
    axes.set_title("Five DC conversions, extracted comparator, adc_dc")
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


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", default=str(ROOT / "build" / "signoff"))
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    transfer(args.runs, out / "transfer.png")
    conversion(args.runs, out / "conversion_tt.png")
    comparator(args.runs, out / "comparator_tt.png")
