import math
import os
import sys

# The balance is taken only if fn and fp were less than 5 mV apart when it was read, and the common
# mode has moved less than 5 mV from it by the time it is checked. A decided pair is hundreds of
# millivolts apart.
SETTLED_V = 5e-3


def read_columns(path):
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            fields = line.split()
            if len(fields) != 2:
                raise ValueError(f"{path}:{number}: expected frequency and value")
            frequency, value = (float(field) for field in fields)
            if not (math.isfinite(frequency) and math.isfinite(value)):
                raise ValueError(f"{path}:{number}: value is not finite")
            rows.append((frequency, value))
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two points")
    return rows


def read_values(path):
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            name, equals, value = line.partition("=")
            name = name.strip()
            if not equals or not name:
                raise ValueError(f"{path}:{number}: expected name = value")
            if name in values:
                raise ValueError(f"{path}:{number}: {name} given twice")
            try:
                values[name] = float(value)
            except ValueError:
                raise ValueError(f"{path}:{number}: {value.strip()!r} is not a number") from None
            if not math.isfinite(values[name]):
                raise ValueError(f"{path}:{number}: {name} is not finite")
    return values


def read_integration_time(path):
    """integration time in seconds, once the balance that it was taken from has held"""
    values = read_values(path)
    missing = [name for name in ("t_int", "stall_v", "stall_later_v", "apart_v") if name not in values]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    seconds = values["t_int"]
    if not seconds > 0:
        raise ValueError(f"{path}: integration time must be positive")
    drift = abs(values["stall_later_v"] - values["stall_v"])
    if drift > SETTLED_V:
        raise ValueError(f"{path}: the common mode moved {drift * 1e3:.1f} mV after the balance, so it had not stalled")
    if abs(values["apart_v"]) > SETTLED_V:
        raise ValueError(f"{path}: fn and fp were {values['apart_v'] * 1e3:.1f} mV apart, so the pair had decided")
    return seconds


def input_referred_noise(output, gain, integration_time):
    """rms input noise in volts: output density over gain, integrated from 0 to 1/(2 t_int)"""
    if len(output) != len(gain):
        raise ValueError("noise and gain sweeps differ in length")
    density = []
    for (frequency, noise), (gain_frequency, magnitude) in zip(output, gain):
        if abs(frequency - gain_frequency) > 1e-6 * frequency:
            raise ValueError(f"noise and gain sweeps differ at {frequency:g} Hz")
        if magnitude <= 0 or noise < 0:
            raise ValueError(f"gain or noise out of range at {frequency:g} Hz")
        density.append((frequency, (noise / magnitude) ** 2))

    bandwidth = 1 / (2 * integration_time)
    if not density[0][0] < bandwidth <= density[-1][0]:
        raise ValueError(f"bandwidth {bandwidth:g} Hz lies outside the sweep")

    # the density below the first point is taken as flat down to 0 Hz
    power = density[0][0] * density[0][1]
    for (f0, p0), (f1, p1) in zip(density, density[1:]):
        if f1 <= f0:
            raise ValueError(f"frequencies not increasing at {f1:g} Hz")
        if f1 >= bandwidth:
            p_edge = p0 + (p1 - p0) * (bandwidth - f0) / (f1 - f0)
            power += (bandwidth - f0) * (p0 + p_edge) / 2
            break
        power += (f1 - f0) * (p0 + p1) / 2
    return math.sqrt(power)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    output = read_columns(os.path.join(folder, "noise_output.txt"))
    gain = read_columns(os.path.join(folder, "noise_gain.txt"))
    integration_time = read_integration_time(os.path.join(folder, "noise_integration.txt"))
    noise = input_referred_noise(output, gain, integration_time)
    print(f"noise_uv = {noise * 1e6:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        print(f"comparator_noise: {error}", file=sys.stderr)
        sys.exit(1)
