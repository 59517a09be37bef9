import os
import sys

import numpy as np

from adc_dc import LSB_V, MeasurementError, conversions, read_wrdata

END_CODES = (0, 1023)


def nominal_code(input_v):
    """code of an ideal converter of the same full scale, which truncates"""
    return int(min(max(np.floor(input_v / LSB_V) + 512, 0), 1023))


def judge(results):
    """conversions that miss their end code, and the distance of the next code from its nominal code"""
    if len(results) != 3:
        raise MeasurementError(f"{len(results)} conversions in the record, expected 3")
    misses = sum(result["code"] != end for result, end in zip(results, END_CODES))
    following = results[2]
    if abs(following["input_v"]) >= 1.2:
        raise MeasurementError(f"the last input, {following['input_v']:.4f} V, is not inside full scale")
    return misses, abs(following["code"] - nominal_code(following["input_v"]))


def main(folder):
    waves = read_wrdata(os.path.join(folder, "adc_overrange.txt"))
    for name in ["time", "vinp", "vinn", "sample", "valid", "top_p", "top_n", "gate_p", "gate_n"]:
        if name not in waves:
            raise MeasurementError(f"adc_overrange.txt has no column {name}")
    results = conversions(waves)
    misses, error = judge(results)
    for result in results:
        print(f"input_mv = {1e3 * result['input_v']:.3f}")
        print(f"code = {result['code']}")

    # top plates and boosted gates from the first sampling edge on
    after = waves["time"] >= results[0]["sampled_at"]
    tops = np.concatenate((waves["top_p"][after], waves["top_n"][after]))
    gates = np.concatenate((waves["gate_p"][after], waves["gate_n"][after]))
    print(f"top_min_v = {tops.min():.4f}")
    print(f"top_max_v = {tops.max():.4f}")
    print(f"gate_max_v = {gates.max():.4f}")
    print(f"end_code_misses = {misses}")
    print(f"next_code_error_lsb = {error}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasurementError as error:
        print(f"adc_overrange: {error}", file=sys.stderr)
        sys.exit(1)
