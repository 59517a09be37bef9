import math
import os
import sys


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


def read_integration_time(path):
    with open(path) as handle:
        fields = handle.read().split()
    if len(fields) != 1:
        raise ValueError(f"{path}: expected one integration time")
    seconds = float(fields[0])
    if not (math.isfinite(seconds) and seconds > 0):
        raise ValueError(f"{path}: integration time must be positive")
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
