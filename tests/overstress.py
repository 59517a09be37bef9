import itertools
import re
from dataclasses import dataclass

TERMINALS = ("d", "g", "s", "b")
JUNCTIONS = ("d", "s")

# Largest forward bias allowed on a source or drain junction. Above it the junction injects
# carriers into the substrate beside the DAC.
FORWARD_LIMIT = 0.3

# largest voltage allowed between any two terminals, taken as the gate-oxide rating
RATINGS = [
    (re.compile(r"^sky130_fd_pr__[np]fet_01v8\w*$", re.IGNORECASE), 1.98),
    (re.compile(r"^sky130_fd_pr__[np]fet_g5v0d10v5\w*$", re.IGNORECASE), 5.5),
]


def rating(model):
    for pattern, volts in RATINGS:
        if pattern.match(model):
            return volts
    return None


def polarity(model):
    kind = re.match(r"^sky130_fd_pr__([np])fet_", model, re.IGNORECASE)
    if kind is None:
        raise ValueError(f"{model} is neither an nMOS nor a pMOS transistor")
    return kind.group(1).lower()


@dataclass
class Device:
    name: str
    terminals: dict
    model: str
    limit: float

    @property
    def polarity(self):
        return polarity(self.model)


@dataclass
class Stress:
    device: str
    pair: tuple
    volts: float
    time: float
    limit: float

    @property
    def margin(self):
        return self.limit - self.volts


@dataclass
class ForwardBias:
    device: str
    terminal: str
    volts: float
    time: float
    limit: float = FORWARD_LIMIT

    @property
    def margin(self):
        return self.limit - self.volts


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [re.sub(r"'[^']*'|\{[^}]*\}", "''", line) for line in lines]


def subcircuit(text, name):
    ports, devices, inside = None, [], False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            ports = [w.lower() for w in words[2:] if "=" not in w]
            inside = True
        elif inside and keyword.startswith(".ends"):
            inside = False
        elif inside and keyword.startswith("x"):
            nets = [w for w in words[1:] if "=" not in w]
            if len(nets) == 5 and nets[4].lower().startswith("sky130_fd_pr__") and "fet_" in nets[4].lower():
                limit = rating(nets[4])
                if limit is None:
                    raise ValueError(f"{words[0]}: no voltage rating for {nets[4]}")
                terminals = dict(zip(TERMINALS, (n.lower() for n in nets[:4])))
                devices.append(Device(words[0].lower(), terminals, nets[4].lower(), limit))
    if ports is None:
        raise ValueError(f"no .subckt {name} in the netlist")
    return ports, devices


def transistors(text, name):
    """distinct transistors of a subcircuit, the fingers that an extraction splits merged into one"""
    _, devices = subcircuit(text, name)
    return {(d.model, d.terminals["g"], d.terminals["b"], frozenset((d.terminals["d"], d.terminals["s"])))
            for d in devices}


def instance_nets(deck, name):
    for line in logical_lines(deck):
        words = line.split()
        if words[0].lower().startswith("x") and words[-1].lower() == name.lower():
            return words[0].lower(), [w.lower() for w in words[1:-1]]
    raise ValueError(f"no instance of {name} in the deck")


def read_raw(text):
    lines = text.splitlines()
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as error:
        raise ValueError("not an ASCII ngspice raw file") from error

    names = []
    for line in lines[start:start + count]:
        words = line.split()
        if len(words) < 3:
            raise ValueError(f"garbled variable line: {line!r}")
        name = words[1].lower()
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        names.append(name)

    numbers = " ".join(lines[values_at:]).split()
    if len(numbers) != points * (count + 1):
        raise ValueError(f"expected {points} points of {count} values, found {len(numbers)} numbers")
    try:
        table = [float(n) for i, n in enumerate(numbers) if i % (count + 1) != 0]
    except ValueError as error:
        raise ValueError("garbled value in the raw file") from error
    for i in range(points):
        if int(numbers[i * (count + 1)]) != i:
            raise ValueError(f"point {i} is out of sequence")
    return {name: table[k::count] for k, name in enumerate(names)}


def instance_traces(netlist, deck, cell, waveforms):
    ports, devices = subcircuit(netlist, cell)
    prefix, nets = instance_nets(deck, cell)
    if len(nets) != len(ports):
        raise ValueError(f"{prefix} has {len(nets)} nets for {len(ports)} ports")
    if not devices:
        raise ValueError(f"no transistors found in {cell}")
    outside = dict(zip(ports, nets))
    time = waveforms["time"]

    def trace(net):
        node = outside.get(net, f"{prefix}.{net}")
        if node in ("0", "gnd"):
            return [0.0] * len(time)
        if node not in waveforms:
            raise KeyError(f"no waveform for {node}")
        return waveforms[node]

    return prefix, devices, time, trace


def worst_stress(netlist, deck, cell, waveforms):
    prefix, devices, time, trace = instance_traces(netlist, deck, cell, waveforms)
    found = []
    for device in devices:
        worst = None
        for a, b in itertools.combinations(TERMINALS, 2):
            for t, va, vb in zip(time, trace(device.terminals[a]), trace(device.terminals[b])):
                volts = abs(va - vb)
                if worst is None or volts > worst.volts:
                    worst = Stress(f"{prefix}.{device.name}", (a, b), volts, t, device.limit)
        found.append(worst)
    return sorted(found, key=lambda s: s.margin)


def worst_forward_bias(netlist, deck, cell, waveforms, start=0.0):
    """largest forward bias of each transistor's source and drain junctions from start on, worst first"""
    prefix, devices, time, trace = instance_traces(netlist, deck, cell, waveforms)
    if not time or time[-1] < start:
        raise ValueError(f"the waveforms end before {start:g} s")
    found = []
    for device in devices:
        # an nMOS junction conducts when its terminal falls below the body, a pMOS one when it rises above the well
        sign = 1 if device.polarity == "p" else -1
        body = trace(device.terminals["b"])
        worst = None
        for terminal in JUNCTIONS:
            for t, vt, vb in zip(time, trace(device.terminals[terminal]), body):
                if t < start:
                    continue
                volts = sign * (vt - vb)
                if worst is None or volts > worst.volts:
                    worst = ForwardBias(f"{prefix}.{device.name}", terminal, volts, t)
        found.append(worst)
    return sorted(found, key=lambda f: f.margin)
