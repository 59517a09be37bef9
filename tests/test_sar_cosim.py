import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "sar_cosim_smoke.sp"
LIBRARY = ROOT / "build" / "cosim" / "albite_sar_cosim.so"

CODES = [718, 305, 1023]
LOGIC_DELAY_FS = 3_000_000
TOLERANCE_FS = 1_000
SAMPLING_LEVELS = 0x15555
FRAME = 16

# falling edges counted from the first one after reset release
SAMPLE_RISE = 2
SAMPLE_FALL = 8
FIRST_COMPARISON = 9
LAST_COMPARISON = FIRST_COMPARISON + 9

# 3 ns in the logic, 10 ps in the input bridge, half the 200 ps output ramp,
# and up to one 50 ps time step before the input bridge sees the crossing
ENABLE_DELAY_NS = (3.11, 3.17)


def parse_vcd(text):
    if "vcd begin" not in text or "vcd end" not in text:
        raise ValueError("no VCD between 'vcd begin' and 'vcd end'")
    body = text.split("vcd begin", 1)[1].split("vcd end", 1)[0]

    names, changes, time = {}, {}, None
    for line in body.splitlines():
        words = line.split()
        if not words or words[0] in ("$date", "$version", "$timescale", "$enddefinitions", "$end"):
            continue
        if words[0] == "$dumpvars":
            time = 0
        elif words[0] == "$var":
            names[words[3]] = words[4]
            changes[words[4]] = []
        elif words[0].startswith("#"):
            time = int(words[0][1:])
        elif len(words) == 1 and words[0][0] in "01" and words[0][1:] in names and time is not None:
            changes[names[words[0][1:]]].append((time, int(words[0][0])))
        else:
            raise ValueError(f"unparsed VCD line: {line!r}")

    if not names or time is None:
        raise ValueError("VCD has no signals or no time stamps")
    return changes


def value_at(changes, name, time):
    value = None
    for when, state in changes[name]:
        if when > time:
            break
        value = state
    if value is None:
        raise ValueError(f"{name} has no value at {time} fs")
    return value


def word_at(changes, name, width, time):
    return sum(value_at(changes, f"{name}{bit}", time) << bit for bit in range(width))


def edges(changes, name, state):
    return [when for when, value in changes[name][1:] if value == state]


def expected_levels(bits):
    level_p = level_n = SAMPLING_LEVELS
    for comparison, decision in enumerate(bits[:9]):
        if comparison < 8:
            weight = 8 - comparison
            upper, lower = 1 << (2 * weight), 1 << (2 * weight - 1)
            if decision:
                level_p &= ~upper
                level_n |= lower
            else:
                level_p |= lower
                level_n &= ~upper
        elif decision:
            level_p &= ~1
        else:
            level_n &= ~1
    return level_p, level_n


def code_bits(code):
    return [(code >> (9 - comparison)) & 1 for comparison in range(10)]


@pytest.fixture(scope="module")
def run():
    if not LIBRARY.is_file():
        pytest.fail(f"{LIBRARY.relative_to(ROOT)} is missing, build it with 'make cosim'")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")

    result = subprocess.run(["ngspice", "-b", str(DECK)], cwd=ROOT, capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output[-3000:]
    for message in ("cannot open", "failed to load", "no entry function", "error", "warning"):
        assert message not in output.lower(), f"ngspice reported '{message}':\n{output[-3000:]}"

    changes = parse_vcd(result.stdout)
    measures = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", result.stdout, re.MULTILINE))
    return changes, measures


@pytest.fixture(scope="module")
def falling(run):
    changes, _ = run
    release = edges(changes, "d_rst_n", 1)
    assert len(release) == 1, "the deck must release reset exactly once"
    falls = edges(changes, "d_clk", 0)
    first = next(index for index, when in enumerate(falls) if when > release[0])
    return falls, first


def test_codes_match_decision_pattern(run, falling):
    changes, measures = run
    falls, first = falling

    for conversion, code in enumerate(CODES):
        for comparison, bit in enumerate(code_bits(code)):
            when = falls[first + FIRST_COMPARISON + FRAME * conversion + comparison]
            assert value_at(changes, "d_q", when) == bit, f"stimulus of code {code} is off at comparison {comparison}"

    valid = edges(changes, "d_valid", 1)
    codes = [word_at(changes, "d_data", 10, when) for when in valid]
    assert codes == CODES

    printed = [round(float(measures[f"code_{index}"])) for index in range(1, 4)]
    assert printed == CODES


def test_outputs_change_only_after_falling_edges(run, falling):
    changes, _ = run
    falls, _ = falling
    outputs = [name for name in changes if name not in ("d_clk", "d_rst_n", "d_q")]
    assert len(outputs) == 47

    for name in outputs:
        for when, _ in changes[name][1:]:
            offset = min(abs(when - fall - LOGIC_DELAY_FS) for fall in falls)
            assert offset <= TOLERANCE_FS, f"{name} changes at {when} fs, not {LOGIC_DELAY_FS} fs after a falling edge"


def test_frame_timing(run, falling):
    changes, _ = run
    falls, first = falling
    conversions = len(CODES)

    def expected(edge, count):
        return [falls[first + edge + FRAME * frame] + LOGIC_DELAY_FS for frame in range(count)]

    def close(actual, wanted):
        return len(actual) == len(wanted) and all(abs(a - w) <= TOLERANCE_FS for a, w in zip(actual, wanted))

    frames = sum(1 for index in range(conversions + 1) if first + SAMPLE_FALL + FRAME * index < len(falls))
    assert close(edges(changes, "d_sample", 1), expected(SAMPLE_RISE, conversions + 1))
    assert close(edges(changes, "d_sample", 0), expected(SAMPLE_FALL, frames))
    assert close(edges(changes, "d_enable", 1), expected(SAMPLE_FALL, frames))
    assert close(edges(changes, "d_enable", 0), expected(LAST_COMPARISON, conversions))
    assert close(edges(changes, "d_valid", 1), expected(LAST_COMPARISON, conversions))
    assert close(edges(changes, "d_valid", 0), expected(LAST_COMPARISON + 1, conversions))


def test_levels_follow_switching_convention(run, falling):
    changes, _ = run
    falls, first = falling

    for index, fall in enumerate(falls):
        when = fall + LOGIC_DELAY_FS + TOLERANCE_FS
        cycle = index - first - FIRST_COMPARISON
        conversion, comparison = divmod(cycle, FRAME)
        if cycle >= 0 and conversion < len(CODES) and comparison < 9:
            wanted = expected_levels(code_bits(CODES[conversion])[: comparison + 1])
        else:
            wanted = (SAMPLING_LEVELS, SAMPLING_LEVELS)
        actual = (word_at(changes, "d_level_p", 17, when), word_at(changes, "d_level_n", 17, when))
        assert actual == wanted, f"falling edge {index}: levels {actual[0]:05x} {actual[1]:05x}, expected {wanted[0]:05x} {wanted[1]:05x}"


def test_reset_state(run, falling):
    changes, _ = run
    falls, first = falling

    for index in range(first + SAMPLE_RISE):
        when = falls[index] + LOGIC_DELAY_FS + TOLERANCE_FS
        assert value_at(changes, "d_sample", when) == 0
        assert value_at(changes, "d_enable", when) == 0
        assert value_at(changes, "d_valid", when) == 0
        assert word_at(changes, "d_data", 10, when) == 0


def test_enable_delay_printed(run):
    _, measures = run
    delay = float(measures["enable_delay"]) * 1e9
    assert ENABLE_DELAY_NS[0] <= delay <= ENABLE_DELAY_NS[1]


def test_parser_rejects_garbled_vcd():
    with pytest.raises(ValueError):
        parse_vcd("no waveform here")
    with pytest.raises(ValueError):
        parse_vcd("vcd begin\n$var wire 1 ! d_clk $end\n#10\n1!\nsomething else\nvcd end\n")
