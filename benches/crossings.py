import argparse
import concurrent.futures
import dataclasses
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "crossings"
RUNS = FOLDER / "runs"
DOCUMENT = ROOT / "doc" / "crossings.rst"
PART_DOCUMENT = FOLDER / "crossings.rst"
WORKERS = 3


@dataclasses.dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str = "nominal"


CROSSINGS = [
    Corner("ss_cold_rc_low", "ss", 1.62, -40, "low"),
    Corner("ff_hot_low_supply", "ff", 1.62, 85),
    Corner("ff_hot_rc_high", "ff", 1.98, 85, "high"),
    Corner("sf_cold", "sf", 1.62, -40),
    Corner("fs_cold", "fs", 1.62, -40),
    Corner("ss_hot", "ss", 1.62, 85),
]
MISMATCH_CORNERS = ["ss_cold", "ff_hot"]
PROCESS_WORDS = {"tt": "typical", "ss": "slow", "ff": "fast", "sf": "slow n, fast p", "fs": "fast n, slow p"}


@dataclasses.dataclass(frozen=True)
class Configuration:
    source: str
    scratch: str


CONVERTER = Configuration("signoff/albite.toml", "build/crossings/albite_crossings.toml")
SWITCH = Configuration("signoff/albite_bootstrap_switch.toml", "build/crossings/albite_bootstrap_switch_crossings.toml")
DRIVER = Configuration("signoff/albite_driver.toml", "build/crossings/albite_driver_crossings.toml")
SUBARRAY = Configuration("signoff/albite_subarray_switch.toml", "build/crossings/albite_subarray_switch_crossings.toml")
CONFIGURATIONS = [CONVERTER, SWITCH, DRIVER, SUBARRAY]


@dataclasses.dataclass(frozen=True)
class Bench:
    name: str
    block: str
    configuration: Configuration
    mismatch: bool = False


# longest first, so that the three workers finish together
BENCHES = [
    Bench("dac_dnl", "DAC, drivers, sub-array switch and sampling switches", CONVERTER, mismatch=True),
    Bench("adc_dc", "whole converter", CONVERTER),
    Bench("switch_sine", "sampling switches alone, into the sampling capacitance", SWITCH),
    Bench("subarray_switch", "sub-array switch alone, into the plates", SUBARRAY),
    Bench("driver_settle", "one driver into one octet", DRIVER),
    Bench("comparator_offset", "comparator", CONVERTER, mismatch=True),
    Bench("dac_dnl", "DAC, drivers, sub-array switch and sampling switches", CONVERTER),
    Bench("comparator_delay", "comparator", CONVERTER),
]


@dataclasses.dataclass
class Run:
    bench: Bench
    corner: str
    status: int | None = None
    output: str = ""
    minutes: float = 0.0

    @property
    def name(self):
        return f"{self.bench.name}.{self.corner}" + ".mismatch" * self.bench.mismatch

    def command(self):
        words = ["signoff", "sim", self.bench.configuration.scratch, self.bench.name, "--corner", self.corner,
                 "-j", "1", "--out", f"build/crossings/runs/{self.name}"]
        return words if self.bench.mismatch else words + ["--samples", "0"]


def read_toml(path):
    with open(ROOT / path, "rb") as stream:
        return tomllib.load(stream)


def included_corners(path):
    """The corners of a configuration and of the files that it includes, by name."""
    settings = read_toml(path)
    corners = {}
    included = settings.get("include", [])
    for other in [included] if isinstance(included, str) else included:
        corners |= included_corners(other)
    return corners | {corner["name"]: corner for corner in settings.get("corner", [])}


def write_configuration(configuration, params):
    # a crossing that the configuration already holds as a corner of its own is run from there
    present = included_corners(configuration.source)
    lines = [f'include = "{configuration.source}"', ""]
    for corner in CROSSINGS:
        if corner.name in present:
            continue
        lines += ["[[corner]]", f'name = "{corner.name}"', f'process = "{corner.process}"',
                  f"vdd = {corner.vdd:g}", f"temp = {corner.temp:g}"]
        if corner.passives != "nominal":
            lines += [f'res = "{corner.passives}"', f'cap = "{corner.passives}"']
        values = ", ".join(f"{name} = {value:g}" for name, value in params.items())
        lines += [f"params = {{{values}}}", ""]
    (ROOT / configuration.scratch).write_text("\n".join(lines))


def validate(configuration):
    try:
        result = subprocess.run(["signoff", "validate", configuration.scratch], cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        return -1, f"signoff validate could not start: {error}"
    return result.returncode, (result.stdout + result.stderr).rstrip()


def start(run):
    began = time.monotonic()
    try:
        result = subprocess.run(run.command(), cwd=ROOT, capture_output=True, text=True)
        run.status, run.output = result.returncode, (result.stdout + result.stderr).rstrip()
    except OSError as error:
        run.status, run.output = -1, f"signoff sim could not start: {error}"
    run.minutes = (time.monotonic() - began) / 60
    (RUNS / f"{run.name}.log").write_text(" ".join(run.command()) + "\n\n" + run.output + "\n")
    print(f"{run.name}: signoff sim exited with {run.status} after {run.minutes:.1f} min", flush=True)
    return run


def table(header, lines):
    cells = [[str(cell) for cell in line] for line in [header, *lines]]
    widths = [max(len(line[column]) for line in cells) for column in range(len(header))]
    rule = " ".join("=" * width for width in widths)

    def format(line):
        return " ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip()

    return [rule, format(cells[0]), rule, *(format(line) for line in cells[1:]), rule, ""]


def literal(text):
    return ["::", "", *("    " + line if line else "" for line in text.split("\n")), ""]


def revision():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
        changes = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True)
    except OSError:
        return "an unknown revision"
    if commit.returncode:
        return "an unknown revision"
    return f"revision {commit.stdout.strip()}" + " with uncommitted changes" * bool(changes.stdout.strip())


def unused_benches(configuration):
    try:
        settings = read_toml(configuration.source)
    except (OSError, tomllib.TOMLDecodeError):
        return []
    chosen = {bench.name for bench in BENCHES if bench.configuration is configuration}
    return [entry["name"] for entry in settings.get("bench", []) if entry.get("name") not in chosen]


def document(runs, validations, params, locked, whole):
    lines = [".. generated by benches/crossings.py from the runs that it made; do not edit", "",
             "Corner crossings", "================", ""]
    lines += [
        "The locked corners pair the slow transistors with the low supply and the cold, and the fast ones with the "
        "high supply and the heat. Before the corners count as closed, each block's shortest bench is run once, "
        "outside CI, at the crossings that the specification's ranges allow. These are slow and cold with the "
        "passives low, fast and hot at the low supply, fast and hot with the passives high, the two skewed "
        "processes when cold, and slow and hot. A block that stops working or misses a row there is mended and the "
        "case kept as a row, or it is listed here.",
        "",
        f"This page is written by ``make crossings`` (``benches/crossings.py``) on {revision()}. The script "
        "chooses the benches and corners, starts the runs and copies what ``signoff sim`` printed. Every figure "
        "and verdict below is the command's own.",
        "",
        "Corners",
        "-------",
        "",
    ]
    corner_lines = [(corner.name, PROCESS_WORDS[corner.process], f"{corner.vdd:g} V", f"{corner.temp:g} C",
                     corner.passives) for corner in CROSSINGS]
    for name in MISMATCH_CORNERS:
        corner = locked.get(name, {})
        corner_lines.append((name, PROCESS_WORDS.get(corner.get("process"), "unknown"), f"{corner.get('vdd', 0):g} V",
                             f"{corner.get('temp', 0):g} C", corner.get("res", "nominal")))
    lines += table(("corner", "transistors", "vdd", "temperature", "resistors and MIM"), corner_lines)
    references = ", ".join(f"{name} {value:g} V" for name, value in params.items())
    lines += [
        f"Every crossing holds the references and common mode of the locked corners ({references}). "
        f"{' and '.join(MISMATCH_CORNERS)} are the locked extremes, where the two mismatch benches run their "
        "samples. The sign-off runs cover the locked corners with every bench, so the crossings' benches are not "
        "repeated there.",
        "",
        "Benches",
        "-------",
        "",
    ]
    bench_lines = [(bench.name, bench.block, bench.configuration.source,
                    " and ".join(MISMATCH_CORNERS) if bench.mismatch else "the six crossings",
                    "the rows' own" if bench.mismatch else "none")
                   for bench in sorted(BENCHES, key=lambda bench: (bench.mismatch, bench.name))]
    lines += table(("bench", "block", "configuration", "corners", "mismatch samples"), bench_lines)
    for configuration in CONFIGURATIONS:
        if skipped := unused_benches(configuration):
            lines += [f"The other benches of ``{configuration.source}`` are not run here: {', '.join(skipped)}. The "
                      "crossings take the shortest bench of each block and the two mismatch benches, and the others "
                      "run at the locked corners in the sign-off.", ""]
    lines += [
        "Each configuration is a scratch file in ``build/crossings`` that includes the sign-off configuration as it "
        "stands, with its locked limits, and adds as corners the crossings that it does not hold already. It is "
        "written at the start of every "
        "run and CI never reads it. switch_sine, subarray_switch and driver_settle belong to their blocks' own "
        "configurations, and so each has a scratch configuration of its own. switch_sine is run at the crossings "
        "because a slow device at 85 C may track more slowly than at -40 C. Each run has its own output folder, and "
        "at most three run at once, each on one core.",
        "",
        "::",
        "",
        "    signoff sim build/crossings/CONFIGURATION.toml BENCH --corner CORNER -j 1 \\",
        "        --out build/crossings/runs/BENCH.CORNER --samples 0",
        "",
        "The mismatch runs leave out ``--samples 0``, so that each row draws its own samples, and write to "
        "``BENCH.CORNER.mismatch``. signoff sim exits with 0 when every run gave its figures and every row was met, "
        "with 1 when a run failed or a row was missed, and with 2 when it could not read the configuration.",
        "",
    ]
    if not whole:
        lines += ["Only part of the benches and corners was run for this page.", ""]

    lines += ["Runs", "----", ""]
    for configuration, (status, output) in validations.items():
        if status:
            lines += [f"``signoff validate {configuration.scratch}`` exited with {status}, so its benches were not "
                      "run. It printed:", ""] + literal(output)
    lines += table(("bench", "corner", "samples", "signoff sim exit status"),
                   [(run.bench.name, run.corner, "the rows'" if run.bench.mismatch else "none",
                     "not run" if run.status is None else run.status) for run in runs])

    lines += ["Records", "-------", "", "Each block below is a command as it was run and all that it printed.", ""]
    for bench in BENCHES:
        mine = [run for run in runs if run.bench is bench and run.status is not None]
        if not mine:
            continue
        title = f"{bench.name} with mismatch samples" if bench.mismatch else f"{bench.name} at the crossings"
        lines += [title, "~" * len(title), ""]
        for run in mine:
            lines += literal("$ " + " ".join(run.command()) + "\n" + (run.output or "(nothing)")
                             + f"\n(exit status {run.status})")
    return "\n".join(lines).rstrip("\n") + "\n"


def main(arguments):
    parser = argparse.ArgumentParser(description="Run the corner crossings and record what signoff sim printed.")
    parser.add_argument("--bench", help="these benches only, with commas between them")
    parser.add_argument("--corner", help="these corners only, with commas between them")
    options = parser.parse_args(arguments)
    benches = options.bench.split(",") if options.bench else None
    corners = options.corner.split(",") if options.corner else None

    FOLDER.mkdir(parents=True, exist_ok=True)
    RUNS.mkdir(parents=True, exist_ok=True)
    locked = included_corners(CONVERTER.source)
    params = locked["tt"]["params"]
    plan = [Run(bench, corner) for bench in BENCHES
            for corner in (MISMATCH_CORNERS if bench.mismatch else [corner.name for corner in CROSSINGS])]
    chosen = [run for run in plan if (benches is None or run.bench.name in benches)
              and (corners is None or run.corner in corners)]
    if not chosen:
        print("no run matches the chosen benches and corners", file=sys.stderr)
        return 2

    validations = {}
    for configuration in CONFIGURATIONS:
        if any(run.bench.configuration is configuration for run in chosen):
            write_configuration(configuration, params)
            validations[configuration] = validate(configuration)
            if validations[configuration][0]:
                print(validations[configuration][1], file=sys.stderr)
    runnable = [run for run in chosen if validations[run.bench.configuration][0] == 0]
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        list(pool.map(start, runnable))

    whole = len(chosen) == len(plan)
    page = DOCUMENT if whole else PART_DOCUMENT
    page.write_text(document(chosen, validations, params, locked, whole))
    print(f"wrote {page.relative_to(ROOT)}")
    stopped = [run.name for run in chosen if run.status != 0]
    if stopped:
        print(f"not run or not exited with 0: {', '.join(stopped)}")
    return 1 if stopped else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
