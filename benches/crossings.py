import concurrent.futures
import dataclasses
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SIGNOFF_CONFIG = ROOT / "signoff" / "albite.toml"
FOLDER = ROOT / "build" / "crossings"
CONFIG = FOLDER / "albite_crossings.toml"
RUNS = FOLDER / "runs"
DOCUMENT = ROOT / "doc" / "crossings.rst"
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

BLOCKS = {
    "comparator_delay": "comparator",
    "dac_dnl": "DAC, drivers, sub-array switch and sampling switches",
    "adc_dc": "whole converter",
    "comparator_offset": "comparator",
}
CROSSING_BENCHES = ["comparator_delay", "dac_dnl", "adc_dc"]
MISMATCH_BENCHES = ["comparator_offset", "dac_dnl"]

PROCESS_WORDS = {"tt": "typical", "ss": "slow", "ff": "fast", "sf": "slow n, fast p", "fs": "fast n, slow p"}


@dataclasses.dataclass
class Job:
    bench: str
    corner: str
    mismatch: bool

    @property
    def name(self):
        return f"{self.bench}.{self.corner}" + ".mismatch" * self.mismatch

    @property
    def out(self):
        return RUNS / self.name

    @property
    def log(self):
        return RUNS / f"{self.name}.log"

    def command(self):
        words = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), self.bench, "--corner", self.corner,
                 "-j", "1", "--out", str(self.out.relative_to(ROOT))]
        return words if self.mismatch else words + ["--samples", "0"]


@dataclasses.dataclass
class Outcome:
    job: Job
    status: int | None = None
    seconds: float = 0.0
    output: str = ""
    groups: dict = dataclasses.field(default_factory=dict)
    failures: dict = dataclasses.field(default_factory=dict)
    rows: dict = dataclasses.field(default_factory=dict)
    problem: str = ""


def read_toml(path):
    with open(path, "rb") as stream:
        return tomllib.load(stream)


def locked_corners(signoff):
    included = read_toml(ROOT / signoff["include"])
    return {corner["name"]: corner for corner in included.get("corner", [])}


def corner_table(corner, params):
    lines = ["", "[[corner]]", f'name = "{corner.name}"', f'process = "{corner.process}"',
             f"vdd = {corner.vdd:g}", f"temp = {corner.temp:g}"]
    if corner.passives != "nominal":
        lines += [f'res = "{corner.passives}"', f'cap = "{corner.passives}"']
    values = ", ".join(f"{name} = {value}" for name, value in params.items())
    return lines + [f"params = {{{values}}}"]


def write_config(params):
    # The sign-off configuration is copied as it stands at each run, so cells, layouts and
    # benches follow it, and the crossings are appended as corners of its own.
    text = SIGNOFF_CONFIG.read_text()
    lines = [text.rstrip("\n"), "", "# crossings of the specification's ranges, run by benches/crossings.py"]
    for corner in CROSSINGS:
        lines += corner_table(corner, params)
    FOLDER.mkdir(parents=True, exist_ok=True)
    CONFIG.write_text("\n".join(lines) + "\n")


def validate():
    result = subprocess.run(["signoff", "validate", str(CONFIG.relative_to(ROOT))], cwd=ROOT,
                            capture_output=True, text=True)
    return result.returncode, (result.stdout + result.stderr).strip()


def parse(outcome):
    bench, corner = outcome.job.bench, outcome.job.corner
    summary = re.compile(rf"^{re.escape(bench)} {re.escape(corner)}(?P<more>[^:]*): (?P<rest>.*)$")
    figure = re.compile(r"^(\w+)=(\S+(?: ?\(sigma [^)]*\))?)$")
    for line in outcome.output.splitlines():
        if line.startswith("row "):
            name, _, rest = line[4:].partition(", ")
            status, _, text = rest.partition(": ")
            outcome.rows[name] = (status, text)
            continue
        found = summary.match(line)
        if not found:
            continue
        label = "mismatch" if "mismatch" in found["more"] else "nominal"
        words = re.sub(r" and \d+ more$", "", found["rest"]).split(", ")
        pairs = [figure.match(word) for word in words]
        if all(pairs):
            outcome.groups[label] = {pair[1]: pair[2] for pair in pairs}
        else:
            outcome.failures[label] = found["rest"]
    if "nominal" in outcome.groups:
        outcome.groups["nominal"] = every_value(outcome.job, outcome.groups["nominal"])
    if outcome.status != 0 and not outcome.groups and not outcome.failures:
        tail = [line for line in outcome.output.splitlines() if line.strip()][-3:]
        outcome.problem = " ".join(tail) or f"signoff sim exited with {outcome.status} and printed nothing"


def every_value(job, summary):
    # signoff sim sums up a figure printed more than once as its least and greatest value, so
    # read each such figure's values back from the run's own logs, in the order printed.
    folder = job.out / "spec" / job.bench / job.corner
    printed = {}
    for log in ("run.log", "post.log"):
        path = folder / log
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                found = re.match(r"^\s*(\w+)\s*=\s*(\S+)", line)
                if found and found[1] in summary:
                    printed.setdefault(found[1], []).append(found[2])
    values = dict(summary)
    for name, text in summary.items():
        numbers = printed.get(name, [])
        if ".." in text and len(numbers) > 1:
            try:
                values[name] = ", ".join(f"{float(number):.5g}" for number in numbers)
            except ValueError:
                continue
    return values


def run(job):
    outcome = Outcome(job)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    start = time.monotonic()
    try:
        result = subprocess.run(job.command(), cwd=ROOT, env=environment, capture_output=True, text=True)
        outcome.status = result.returncode
        outcome.output = result.stdout + result.stderr
    except OSError as error:
        outcome.status = -1
        outcome.output = f"signoff sim could not start: {error}"
    outcome.seconds = time.monotonic() - start
    job.log.write_text(" ".join(job.command()) + "\n\n" + outcome.output)
    try:
        parse(outcome)
    except (OSError, ValueError) as error:
        outcome.problem = f"its output could not be read: {error}"
    print(f"{job.name}: exit {outcome.status} after {outcome.seconds / 60:.1f} min", flush=True)
    return outcome


def plan():
    # longest first, so that three workers finish together
    jobs = [Job("dac_dnl", corner, True) for corner in MISMATCH_CORNERS]
    jobs += [Job("adc_dc", corner.name, False) for corner in CROSSINGS]
    jobs += [Job("comparator_offset", corner, True) for corner in MISMATCH_CORNERS]
    jobs += [Job(bench, corner.name, False) for bench in ("dac_dnl", "comparator_delay") for corner in CROSSINGS]
    return jobs


def rows_of(config):
    rows = {}
    for source in (read_toml(ROOT / config["include"]), config):
        for row in source.get("spec", []):
            rows[row["name"]] = row
    return rows


def limit_of(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    words = []
    if "min" in row and "max" in row:
        words.append(f"from {row['min']:g} to {row['max']:g}{unit}")
    elif "min" in row:
        words.append(f"at least {row['min']:g}{unit}")
    elif "max" in row:
        words.append(f"at most {row['max']:g}{unit}")
    text = " ".join(words) or "none"
    if row.get("statistic", "worst") != "worst":
        text = f"{row['statistic']} {text}"
    return text


def held_at(row, corner):
    return not row.get("corners") or corner in row["corners"]


def table(header, lines):
    cells = [[str(cell) for cell in line] for line in [header, *lines]]
    widths = [max(len(line[column]) for line in cells) for column in range(len(header))]
    rule = " ".join("=" * width for width in widths)

    def format(line):
        return " ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip()

    return [rule, format(cells[0]), rule, *(format(line) for line in cells[1:]), rule, ""]


def judged(outcomes, rows):
    found = []
    for outcome in outcomes:
        job = outcome.job
        mine = [name for name, row in rows.items() if row.get("figure", "").startswith(job.bench + ".")
                and (job.mismatch or not row.get("samples"))]
        for name in mine:
            row = rows[name]
            status, text = outcome.rows.get(name, ("not measured", outcome.problem or "signoff sim printed no line for this row"))
            worst = text.split(" (")[0] if status.startswith(("met", "missed", "measured")) else text
            if status.startswith("not measured"):
                verdict = "failed"
            elif not held_at(row, job.corner):
                verdict = f"not held here ({', '.join(row['corners'])} only)"
            else:
                verdict = "pass" if status.startswith("met") else "miss"
            found.append((job, name, limit_of(row), worst, verdict))
    return found


def figure_limits(rows, bench):
    limits = {}
    for row in rows.values():
        source, _, figure = row.get("figure", "").partition(".")
        if source == bench:
            limits.setdefault(figure, []).append(limit_of(row) + f" ({row['name']})")
    return limits


def sources_of(config):
    drawn = [cell["name"] for cell in (config or {}).get("cell", []) if cell.get("layout")]
    if not drawn:
        return "Every block is simulated from its schematic, as in the sign-off run."
    verb, layouts, pronoun = ("is", "its extracted layout", "it") if len(drawn) == 1 else (
        "are", "their extracted layouts", "them")
    return (f"As in the sign-off run, {' and '.join(drawn)} {verb} simulated from {layouts} wherever a bench "
            f"holds {pronoun}, and the other blocks from their schematics.")


def document(outcomes, config, params, validation):
    rows = rows_of(config) if config else {}
    lines = [".. generated by benches/crossings.py; do not edit", "", "Corner crossings", "================", ""]
    lines += [
        "The locked corners pair the slow transistors with the low supply and the cold, and the fast ones with "
        "the high supply and the heat. Before the corners count as closed, the specification asks for each "
        "block's shortest bench to be run once, outside CI, at the crossings that its ranges allow: slow and cold, "
        "fast and hot at the low supply, and the passives against the transistors. A block that stops working "
        "or misses a row there is mended and the case kept as a row, or it is listed here.",
        "",
        "This page is written by ``make crossings``, which runs every bench below and records every figure that "
        "it printed, misses and failed runs included. " + sources_of(config),
        "",
        "Corners",
        "-------",
        "",
    ]
    references = ", ".join(f"{name} {value:g} V" for name, value in params.items())
    corner_lines = [(corner.name, PROCESS_WORDS[corner.process], f"{corner.vdd:g} V", f"{corner.temp:g} C",
                     corner.passives) for corner in CROSSINGS]
    locked = locked_corners(config) if config else {}
    for name in MISMATCH_CORNERS:
        corner = locked.get(name, {})
        corner_lines.append((name, PROCESS_WORDS.get(corner.get("process"), "unknown"), f"{corner.get('vdd', 0):g} V",
                             f"{corner.get('temp', 0):g} C", corner.get("res", "nominal")))
    lines += table(("corner", "transistors", "vdd", "temperature", "resistors and MIM"), corner_lines)
    lines += [
        f"Every corner holds the references and common mode of the locked corners ({references}). The first six "
        f"are the crossings. {' and '.join(MISMATCH_CORNERS)} are the locked extremes, where the two mismatch "
        "benches run their samples. The sign-off run covers the locked corners with every bench, so the "
        "crossings' benches are not repeated there.",
        "",
        "Benches",
        "-------",
        "",
    ]
    bench_lines = [(bench, BLOCKS[bench], "the six crossings", "none") for bench in CROSSING_BENCHES]
    for bench in MISMATCH_BENCHES:
        counts = sorted({row["samples"] for row in rows.values()
                         if row.get("samples") and row.get("figure", "").startswith(bench + ".")})
        bench_lines.append((bench, BLOCKS[bench], " and ".join(MISMATCH_CORNERS),
                            ", ".join(map(str, counts)) or "none"))
    lines += table(("bench", "block", "corners", "mismatch samples"), bench_lines)
    benches = [entry["name"] for entry in config.get("bench", [])] if config else []
    skipped = [name for name in benches if name not in BLOCKS]
    missing = sorted({row["figure"].partition(".")[0] for row in rows.values()
                      if row.get("figure", "").partition(".")[0] not in benches})
    if skipped:
        lines += [f"The other benches of the sign-off configuration are not run here: {', '.join(skipped)}. "
                  "The crossings take only the shortest bench of each block, and the mismatch benches.", ""]
    if missing:
        lines += [f"Rows whose bench does not exist yet are not run: {', '.join(missing)}.", ""]
    lines += [
        "Each run is one ``signoff sim`` of a configuration that is the sign-off configuration as it stands, with "
        "the crossings added as corners. It is written into the build folder at the start of every run and is "
        "never run by CI. Each run has its own output folder, so no two runs share one. At most three run at "
        "once, each on one core.",
        "",
        "::",
        "",
        "    signoff sim build/crossings/albite_crossings.toml BENCH --corner CORNER -j 1 \\",
        "        --out build/crossings/runs/BENCH.CORNER --samples 0",
        "",
        "The mismatch runs leave out ``--samples 0`` and write to ``BENCH.CORNER.mismatch``.",
        "",
    ]

    lines += ["Runs", "----", ""]
    if validation[0] != 0:
        lines += ["The generated configuration did not validate, so no bench was run. signoff printed:", "", "::", ""]
        lines += ["    " + line for line in validation[1].splitlines()] + [""]
    run_lines = []
    for outcome in outcomes:
        job = outcome.job
        if outcome.status is None:
            result = "not run"
        elif outcome.problem:
            result = f"failed: {outcome.problem}"
        elif outcome.failures:
            result = "failed: " + "; ".join(f"{label} {text}" for label, text in outcome.failures.items())
        elif not outcome.groups:
            result = "failed: no figure was printed"
        else:
            result = "figures printed" + (", a row missed" if outcome.status else "")
        run_lines.append((job.bench, job.corner, "yes" if job.mismatch else "no", result))
    lines += table(("bench", "corner", "mismatch", "outcome"), run_lines)

    lines += ["Rows", "----", ""]
    found = judged(outcomes, rows)
    lines += [
        "Each row of the specification that a bench above measures is judged by ``signoff sim`` against its "
        "limit. A row that the specification sets at the typical corner only is shown with its figure and "
        "not held. The worst value is the one nearest its limit, and a row with a statistic shows that "
        "statistic over the samples.",
        "",
    ]
    lines += table(("bench", "corner", "row", "limit", "worst", "verdict"),
                   [(job.bench, job.corner + " mismatch" * job.mismatch, name, limit, worst, verdict)
                    for job, name, limit, worst, verdict in found])
    misses = [f"{name} at {job.corner}" for job, name, _, _, verdict in found if verdict == "miss"]
    failures = [f"{name} at {job.corner}" for job, name, _, _, verdict in found if verdict == "failed"]
    if misses:
        lines += [f"Missed: {', '.join(misses)}.", ""]
    if failures:
        lines += [f"Not measured: {', '.join(failures)}.", ""]
    if not misses and not failures and found:
        lines += ["Every row held at these corners was met.", ""]

    lines += [
        "Printed figures",
        "---------------",
        "",
        "These are all the figures that each bench printed, in its own units. A figure printed more than once "
        "in a run lists its values in the order printed. Over mismatch samples a figure shows its least and "
        "greatest value and the sigma of the samples. The limit column names the row that holds the figure, "
        "if any.",
        "",
    ]
    for bench in dict.fromkeys(outcome.job.bench for outcome in outcomes):
        limits = figure_limits(rows, bench)
        for mismatch in (False, True):
            mine = [outcome for outcome in outcomes if outcome.job.bench == bench and outcome.job.mismatch == mismatch]
            columns = [(outcome, label) for outcome in mine for label in ("nominal", "mismatch")
                       if label in outcome.groups or label in outcome.failures
                       or (label == "nominal" and not outcome.groups and not outcome.failures)]
            if not columns:
                continue
            title = f"{bench} with mismatch samples" if mismatch else f"{bench} at the crossings"
            lines += [title, "~" * len(title), ""]
            names = list(dict.fromkeys(name for outcome, label in columns for name in outcome.groups.get(label, {})))
            header = ["figure", "limit"] + [outcome.job.corner + " samples" * (label == "mismatch") for outcome, label in columns]
            body = []
            for name in names:
                body.append([name, "; ".join(limits.get(name, ["none"]))]
                            + [outcome.groups.get(label, {}).get(name, "failed" if label not in outcome.groups else "not printed")
                               for outcome, label in columns])
            if not names:
                body.append(["none", "", *["failed" for _ in columns]])
            lines += table(header, body)
    DOCUMENT.write_text("\n".join(lines).rstrip("\n") + "\n")
    return misses, failures


def main():
    start = time.monotonic()
    config, params = None, {}
    try:
        signoff = read_toml(SIGNOFF_CONFIG)
        params = locked_corners(signoff)["tt"]["params"]
        write_config(params)
        config = read_toml(CONFIG)
        validation = validate()
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        validation = (1, f"{type(error).__name__}: {error}")
    outcomes = [Outcome(job) for job in plan()]
    if validation[0] == 0:
        RUNS.mkdir(parents=True, exist_ok=True)
        with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
            outcomes = list(pool.map(run, plan()))
    else:
        print(validation[1], file=sys.stderr)
    order = {(bench, mismatch): index for index, (bench, mismatch) in enumerate(
        [(bench, False) for bench in CROSSING_BENCHES] + [(bench, True) for bench in MISMATCH_BENCHES])}
    outcomes.sort(key=lambda outcome: order[(outcome.job.bench, outcome.job.mismatch)])
    misses, failures = document(outcomes, config, params, validation)
    broken = [outcome.job.name for outcome in outcomes if outcome.status is None or outcome.problem
              or outcome.failures or not outcome.groups]
    print(f"wrote {DOCUMENT.relative_to(ROOT)} after {(time.monotonic() - start) / 60:.1f} min")
    for words, names in (("runs failed", broken), ("rows missed", misses), ("rows not measured", failures)):
        if names:
            print(f"{len(names)} {words}: {', '.join(names)}")
    # A miss is the page's to list, but a run that gave no figure judged nothing, so it fails the target.
    return 1 if validation[0] or broken or failures else 0


if __name__ == "__main__":
    sys.exit(main())
