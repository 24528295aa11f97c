import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from listen_pair import measure  # noqa: E402

F_LOW, F_HIGH = 1.50e9, 1.52e9
# Windows of bench/linearity.inc
TWO_TONE = ((1500e-9, 1550e-9), (1600e-9, 1650e-9))
SWEEP_START, SLOT, READ = 1650e-9, 12e-9, 8e-9
SLOTS = 10
HEADROOM_DB = 10.0            # the sweep starts at least this far under the compression point


def window(data, start, stop):
    """The samples from the last one at or before start to the first one at or after stop."""
    first = max(int(np.searchsorted(data["time"], start, side="right")) - 1, 0)
    last = int(np.searchsorted(data["time"], stop, side="left")) + 1
    return {name: values[first:last] for name, values in data.items()}


def main():
    data = measure.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "linearity.txt", ["vd", "v(src)"])

    # TWO TONES
    levels = []
    for start, stop in TWO_TONE:
        part = window(data, start, stop)
        source = measure.two_tone(part["time"], part["v(src)"], F_LOW, F_HIGH)
        if abs(source.fund_low / source.fund_high - 1) > 1e-3:
            sys.exit(f"linearity: the source tones differ ({source.fund_low:g}, {source.fund_high:g} V)")
        levels.append((measure.available_power_dbm(source.fund_low), measure.two_tone(part["time"], part["vd"], F_LOW, F_HIGH)))
    (p_lower, lower), (p_upper, upper) = levels
    intercept = measure.two_level_intercept(p_lower, lower, p_upper, upper)

    # LEVEL SWEEP
    powers, gains = [], []
    for slot in range(SLOTS):
        stop = SWEEP_START + (slot + 1) * SLOT
        part = window(data, stop - READ, stop)
        source = measure.tone_amplitude(part["time"], part["v(src)"], F_LOW)
        powers.append(measure.available_power_dbm(source))
        gains.append(20 * np.log10(measure.tone_amplitude(part["time"], part["vd"], F_LOW) / source))
    try:
        p1db = measure.compression_point(powers, gains)
    except ValueError as error:
        sys.exit(f"linearity: no compression point in the sweep from {powers[0]:.1f} to {powers[-1]:.1f} dBm: {error}")
    if powers[0] > p1db - HEADROOM_DB:
        sys.exit(f"linearity: the sweep starts at {powers[0]:.1f} dBm, less than {HEADROOM_DB:g} dB under "
                 f"the compression point at {p1db:.1f} dBm")

    print(f"p_lower_dbm = {p_lower:.3f}")
    print(f"p_upper_dbm = {p_upper:.3f}")
    print(f"iip3_lower_level_dbm = {intercept.iip3_lower_dbm:.3f}")
    print(f"iip3_dbm = {intercept.iip3_upper_dbm:.3f}")
    print(f"im3_slope = {intercept.im3_slope:.3f}")
    print(f"fund_slope = {intercept.fund_slope:.3f}")
    print(f"sweep_start_dbm = {powers[0]:.3f}")
    print(f"gain_small_db = {gains[0]:.3f}")
    print(f"p1db_dbm = {p1db:.3f}")


if __name__ == "__main__":
    main()
