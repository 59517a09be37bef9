import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches"), str(ROOT / "spice")]

import adc_dc  # noqa: E402
import albite_cdac  # noqa: E402
import albite_model as model  # noqa: E402
import comparator_noise  # noqa: E402

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n"
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
MIM_COEFFICIENT = re.compile(r"\bsw_mm_cmim\s*=\s*([-+0-9.eE]+)")

# threshold staircase, as in benches/adc_model_threshold.sp
PERIOD_S = 31.25e-9
FRAME_CYCLES = 12
TRACKING_CYCLES = 2
COMPARISONS = 10
STEPS = 81
FIRST_STEP_V = -5e-3
STEP_V = 0.1e-3
READ_BEFORE_EDGE_S = 0.2e-9

# sine record
POINTS = 4096
CYCLES = 1193
AMPLITUDE_DBFS = -0.5
MISMATCH_SEED = 1
NOISE_SEED = 2


class BenchError(Exception):
    pass


def assemble(deck, header, netlist):
    """The deck with the corner's header and cells in front and its own includes made absolute."""
    lines = deck.read_text().splitlines()
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match and not os.path.isabs(match[1]):
            line = f".include {ROOT / match[1]}"
        out.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(out) + "\n"


def read_figures(text, source):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise BenchError(f"{source}: {line.strip()!r} is not a number") from None
    return figures


def simulate(name, deck, folder, header, netlist):
    """Run one deck in a folder of its own, and return its printed figures and the CPU seconds."""
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    (run / "run.sp").write_text(assemble(deck, header, netlist))
    (run / ".spiceinit").write_text(SPICEINIT)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(run / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)

    text = (run / "run.log").read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {run / 'run.log'}")
    # A measure that fails keeps its last value, so a failure anywhere voids the run.
    errors = [line for line in text.splitlines()
              if re.match(r"\s*error\b", line, re.IGNORECASE) or line.rstrip().endswith("failed!")]
    if errors:
        raise BenchError(f"{name}: {errors[0].strip()}")
    return read_figures(text, name), cpu, run


def need(figures, name, source):
    if name not in figures:
        raise BenchError(f"{source} printed no {name}")
    return figures[name]


def unit_sigma(header):
    """Relative sigma of one DAC unit from the kit's MIM mismatch coefficient, over the root of its area."""
    for line in Path(header).read_text().splitlines():
        match = INCLUDE.match(line)
        if match and Path(match[1]).name == "models_global.spice":
            found = MIM_COEFFICIENT.search(Path(match[1]).read_text())
            if not found:
                raise BenchError(f"{match[1]} has no sw_mm_cmim")
            size = dict(re.findall(r"\b([WL])=([0-9.]+)", albite_cdac.UNIT))
            if set(size) != {"W", "L"}:
                raise BenchError("the DAC generator's unit has no W and L")
            return float(found[1]) / np.sqrt(float(size["W"]) * float(size["L"]))
    raise BenchError(f"{header} includes no models_global.spice")


def comparator_thresholds(time, q, half):
    """Input at which each comparison of a frame first decides 1, from the staircase's q.

    Comparison k of a conversion decides 2**k of the 1023 code transitions, the last one half
    of them, so the model's threshold weights each comparison's by that count.
    """
    frame = FRAME_CYCLES * PERIOD_S
    if time[-1] < STEPS * frame - READ_BEFORE_EDGE_S:
        raise BenchError(f"adc_model_threshold: the record ends at {time[-1]:g} s, before the last step's decisions")
    thresholds = []
    for comparison in range(COMPARISONS):
        read = (np.arange(STEPS) * frame + (TRACKING_CYCLES + comparison + 1) * PERIOD_S - READ_BEFORE_EDGE_S)
        high = np.interp(read, time, q) > half
        flips = np.flatnonzero(np.diff(high.astype(int)))
        if high[0] or not high[-1] or len(flips) != 1:
            raise BenchError(f"adc_model_threshold: comparison {comparison} does not go from 0 to 1 once "
                             f"over the staircase")
        thresholds.append(FIRST_STEP_V + STEP_V * (flips[0] + 0.5))
    weights = 2.0 ** np.arange(COMPARISONS)
    return thresholds, float(np.sum(weights * thresholds) / np.sum(weights))


def dac_parameters(figures):
    """Sampling gain and offset and every step, from the two samples of the DAC deck."""
    source = "adc_model_dac"
    inputs = [need(figures, f"input_{which}_v", source) for which in ("first", "second")]
    holds = [need(figures, f"hold_{which}_v", source) for which in ("first", "second")]
    after_one = [need(figures, f"after_one_{step}", source) for step in range(model.STEPS)]
    after_zero = [need(figures, f"after_zero_{step}", source) for step in range(model.STEPS)]
    if inputs[0] == inputs[1]:
        raise BenchError(f"{source}: the two sampled inputs are equal")

    gain = (holds[0] - holds[1]) / (inputs[0] - inputs[1])
    offset = (holds[0] + holds[1]) / 2 - gain * (inputs[0] + inputs[1]) / 2
    down = -np.diff([holds[0]] + after_one)
    up = np.diff([holds[1]] + after_zero)
    return gain, offset, tuple(down), tuple(up)


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    temperature = float(os.environ["SIGNOFF_TEMP"])

    # comparator threshold on floating top plates, and noise
    _, _, run = simulate("threshold", ROOT / "benches/adc_model_threshold.sp", folder, header, netlist)
    try:
        waves = adc_dc.read_wrdata(run / "threshold.txt")
    except (OSError, adc_dc.MeasurementError) as error:
        raise BenchError(f"adc_model_threshold: {error}") from None
    if "q" not in waves:
        raise BenchError("adc_model_threshold: threshold.txt has no column q")
    thresholds, offset_v = comparator_thresholds(waves["time"], waves["q"], float(os.environ["SIGNOFF_VDD"]) / 2)
    for comparison, threshold in enumerate(thresholds):
        print(f"comparison_{comparison}_threshold_mv = {threshold * 1e3:.2f}")
    _, _, run = simulate("noise", ROOT / "benches/comparator_noise.sp", folder, header, netlist)
    try:
        noise_v = comparator_noise.input_referred_noise(
            comparator_noise.read_columns(run / "noise_output.txt"),
            comparator_noise.read_columns(run / "noise_gain.txt"),
            comparator_noise.read_integration_time(run / "noise_integration.txt"))
    except (OSError, ValueError) as error:
        raise BenchError(f"comparator_noise: {error}") from None

    # dac steps and sampling gain
    figures, _, _ = simulate("dac", ROOT / "benches/adc_model_dac.sp", folder, header, netlist)
    gain, sampling_offset, down, up = dac_parameters(figures)
    unit_f = need(figures, "unit_f", "adc_model_dac")

    nominal = model.Parameters(
        input_gain=gain, sampling_offset_v=sampling_offset, step_down_v=down, step_up_v=up,
        comparator_offset_v=offset_v, comparator_noise_v=noise_v,
        sampled_noise_v=model.sampled_noise(unit_f, temperature), unit_sigma=unit_sigma(header))

    print(f"input_gain = {nominal.input_gain:.6f}")
    print(f"sampling_offset_mv = {nominal.sampling_offset_v * 1e3:.4f}")
    for down_v, up_v in zip(nominal.step_down_v, nominal.step_up_v):
        print(f"step_down_mv = {down_v * 1e3:.4f}")
        print(f"step_up_mv = {up_v * 1e3:.4f}")
    print(f"comparator_offset_mv = {nominal.comparator_offset_v * 1e3:.3f}")
    print(f"comparator_noise_uv = {nominal.comparator_noise_v * 1e6:.2f}")
    print(f"sampled_noise_uv = {nominal.sampled_noise_v * 1e6:.2f}")
    print(f"unit_sigma_pct = {nominal.unit_sigma * 100:.4f}")

    # whole converter on transistors
    _, cpu, run = simulate("converter", ROOT / "benches/adc_dc.sp", folder, header, netlist)
    try:
        results = adc_dc.conversions(adc_dc.read_wrdata(run / "adc_dc.txt"))
    except adc_dc.MeasurementError as error:
        raise BenchError(f"adc_dc: {error}") from None
    if len(results) != 5:
        raise BenchError(f"adc_dc: {len(results)} conversions in the record, expected 5")
    print(f"converter_cpu_s = {cpu:.1f}")

    # agreement, noise off, on the inputs as sampled
    inputs = np.array([result["input_v"] for result in results])
    transistor = np.array([result["code"] for result in results])
    codes = model.convert(nominal, inputs)
    values = model.unrounded(nominal, inputs)
    for vin, code, mine, value in zip(inputs, transistor, codes, values):
        print(f"input_mv = {vin * 1e3:.3f}")
        print(f"transistor_code = {code}")
        print(f"model_code = {mine}")
        print(f"model_unrounded = {value:.3f}")
    print(f"model_distance_lsb = {np.max(model.distance_from_code(values, transistor)):.3f}")

    # sine with noise and mismatch, and the linearity of the same draw
    drawn = model.with_mismatch(nominal, MISMATCH_SEED)
    amplitude = model.FULL_SCALE_V * 10 ** (AMPLITUDE_DBFS / 20)
    record = model.convert(drawn, model.coherent_sine(amplitude, CYCLES, POINTS),
                           rng=np.random.default_rng(NOISE_SEED))
    sndr = model.sndr(record, CYCLES)
    dnl, inl = model.linearity(drawn)
    np.savetxt(folder / "model_record.txt", record, fmt="%d")
    np.savetxt(folder / "model_linearity.txt", np.column_stack((np.arange(1, model.CODES - 1), dnl, inl[:-1])),
               fmt=("%d", "%.5f", "%.5f"), header="code dnl_lsb inl_lsb")
    print(f"enob_bits = {model.enob(sndr):.3f}")
    print(f"inl_lsb = {np.max(np.abs(inl)):.4f}")
    print(f"dnl_lsb = {np.max(np.abs(dnl)):.4f}")
    print(f"sndr_db = {sndr:.3f}")
    print(f"code_difference_lsb = {int(np.max(np.abs(codes - transistor)))}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, model.ParameterError) as error:
        print(f"adc_model: {error}", file=sys.stderr)
        sys.exit(1)
