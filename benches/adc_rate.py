import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import adc_dc  # noqa: E402
from adc_dc import MeasurementError  # noqa: E402

PERIOD_S = 31.25e-9
FRAME_CYCLES = 16
SLOW_CYCLES = 128
GATE_SETTLING_S = 20e-9
GATE_BEFORE_EDGE_S = 1e-9
IDLE_FRAMES_READ = (2, 6)
COLUMNS = (["time", "vinp", "vinn", "sample", "valid"] + adc_dc.DATA_BITS + ["gate"]
           + [f"i{supply}" for supply in adc_dc.SUPPLIES])


def code_spread(codes):
    if len(codes) < 2:
        raise MeasurementError("need at least two codes")
    return int(max(codes) - min(codes))


def check_sequence(results):
    """Three conversions whose sampling edges lie one slow conversion and then one frame apart."""
    if len(results) != 3:
        raise MeasurementError(f"{len(results)} conversions in the record, expected 3")
    for number, cycles in ((1, SLOW_CYCLES), (2, FRAME_CYCLES)):
        apart = (results[number]["sampled_at"] - results[number - 1]["sampled_at"]) / PERIOD_S
        if abs(apart - cycles) > 0.5:
            raise MeasurementError(f"conversions {number} and {number + 1} sample {apart:.2f} cycles apart, "
                                   f"expected {cycles}")


def long_tracking(waves, results, threshold=adc_dc.LOGIC_THRESHOLD):
    """Rising and falling sampling edges around the tracking phase before the slow conversion."""
    start, stop = results[0]["sampled_at"], results[1]["sampled_at"]
    rises = adc_dc.edges(waves["time"], waves["sample"], threshold, rising=True)
    inside = rises[(rises > start) & (rises < stop)]
    if len(inside) != 1:
        raise MeasurementError(f"sample rises {len(inside)} times between the first two sampling edges, "
                               "expected once")
    return float(inside[0]), stop


def droop(time, signal, start, stop):
    """Fall of signal from start to stop, positive when it falls."""
    if not start < stop:
        raise MeasurementError(f"droop window {start:g} to {stop:g} s is empty")
    return adc_dc.value_at(time, signal, start) - adc_dc.value_at(time, signal, stop)


def measure(waves):
    for name in COLUMNS:
        if name not in waves:
            raise MeasurementError(f"adc_rate.txt has no column {name}")
    results = adc_dc.conversions(waves)
    check_sequence(results)
    codes = [result["code"] for result in results]

    # The gate is read 1 ns before sample crosses the threshold, since it starts to fall within
    # the sampling edge itself.
    rise, sampling = long_tracking(waves, results)
    gate_droop = droop(waves["time"], waves["gate"], rise + GATE_SETTLING_S, sampling - GATE_BEFORE_EDGE_S)

    # from the first idle frame to the end of the slow conversion's frame
    start = results[0]["sampled_at"] + FRAME_CYCLES * PERIOD_S
    stop = start + SLOW_CYCLES * PERIOD_S
    means = {supply: adc_dc.mean_current(waves["time"], waves[f"i{supply}"], start, stop)
             for supply in adc_dc.SUPPLIES}

    # second to sixth idle frame, clear of the edges that end the conversion and start the next
    first, last = IDLE_FRAMES_READ
    idle_start = results[0]["sampled_at"] + first * FRAME_CYCLES * PERIOD_S
    idle_stop = results[0]["sampled_at"] + (last + 1) * FRAME_CYCLES * PERIOD_S
    idle_means = {supply: adc_dc.mean_current(waves["time"], waves[f"i{supply}"], idle_start, idle_stop)
                  for supply in adc_dc.SUPPLIES}
    return {"results": results, "codes": codes, "spread": code_spread(codes), "droop": gate_droop,
            "means": means, "current": adc_dc.supply_current(means),
            "idle_means": idle_means, "idle_current": adc_dc.supply_current(idle_means)}


def main(folder):
    figures = measure(adc_dc.read_wrdata(os.path.join(folder, "adc_rate.txt")))
    for result in figures["results"]:
        print(f"input_mv = {1e3 * result['input_v']:.3f}")
        print(f"code = {result['code']}")
    for name, value in figures["means"].items():
        print(f"{name}_slow_current_ua = {1e6 * value:.3f}")
    print(f"gate_droop_mv = {1e3 * figures['droop']:.3f}")
    print(f"rate_code_spread_lsb = {figures['spread']}")
    print(f"slow_supply_current_ua = {1e6 * figures['current']:.3f}")
    for name, value in figures["idle_means"].items():
        print(f"{name}_idle_current_ua = {1e6 * value:.4f}")
    print(f"idle_current_ua = {1e6 * figures['idle_current']:.4f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasurementError as error:
        print(f"adc_rate: {error}", file=sys.stderr)
        sys.exit(1)
