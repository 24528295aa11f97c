import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from listen_pair import measure  # noqa: E402

F_LOW, F_HIGH = 1.50e9, 1.55e9
F_SWEEP = 1.5e9

# Windows of bench/linearity.inc
TWO_TONE = (((1490e-9, 1510e-9), (1500e-9, 1520e-9)), ((1540e-9, 1560e-9), (1550e-9, 1570e-9)))
REFERENCE = (1574e-9, 1582e-9)
NEAR_START, SLOT, READ = 1582e-9, 6e-9, 4e-9
MOST_LEVELS = 12
HEADROOM_DB = 10.0            # the sweep starts at least this far under the compression point


def window(data, start, stop):
    """The samples from the last one at or before start to the first one at or after stop."""
    first = max(int(np.searchsorted(data["time"], start, side="right")) - 1, 0)
    last = int(np.searchsorted(data["time"], stop, side="left")) + 1
    return {name: values[first:last] for name, values in data.items()}


def sweep_windows(end):
    """Read windows of the reference level and of each level near compression, from the record's end."""
    slots = (end - NEAR_START) / SLOT
    count = round(slots)
    if abs(slots - count) > 1e-3 or not 1 <= count <= MOST_LEVELS:
        raise ValueError(f"the record ends at {end * 1e9:.3f} ns, not after 1 to {MOST_LEVELS} levels "
                         f"of {SLOT * 1e9:g} ns from {NEAR_START * 1e9:g} ns")
    stops = [NEAR_START + (slot + 1) * SLOT for slot in range(count)]
    return [REFERENCE] + [(stop - READ, stop) for stop in stops]


def figures(data):
    """Figures of one linearity record (time, vd, v(src)) as name: value."""
    if data["time"][0] > TWO_TONE[0][0][0]:
        raise ValueError(f"the record starts at {data['time'][0] * 1e9:.1f} ns, after the two tones")

    # TWO TONES
    levels = []
    for pair in TWO_TONE:
        sources, outputs = [], []
        for start, stop in pair:
            part = window(data, start, stop)
            sources.append(measure.two_tone(part["time"], part["v(src)"], F_LOW, F_HIGH))
            outputs.append(measure.two_tone(part["time"], part["vd"], F_LOW, F_HIGH))
        source = measure.mean_two_tone(sources)
        if abs(source.fund_low / source.fund_high - 1) > 1e-3:
            raise ValueError(f"the source tones differ ({source.fund_low:g}, {source.fund_high:g} V)")
        levels.append((measure.available_power_dbm(source.fund_low), measure.mean_two_tone(outputs)))
    (p_lower, lower), (p_upper, upper) = levels
    intercept = measure.two_level_intercept(p_lower, lower, p_upper, upper)

    # LEVEL SWEEP
    powers, gains = [], []
    for start, stop in sweep_windows(float(data["time"][-1])):
        part = window(data, start, stop)
        source = measure.tone_amplitude(part["time"], part["v(src)"], F_SWEEP)
        powers.append(measure.available_power_dbm(source))
        gains.append(20 * np.log10(measure.tone_amplitude(part["time"], part["vd"], F_SWEEP) / source))
    try:
        p1db = measure.compression_point(powers, gains)
    except ValueError as error:
        raise ValueError(f"no compression point in the sweep from {powers[0]:.1f} to {powers[-1]:.1f} dBm: {error}") from None

    # The reference stands apart from the levels near compression, so the point must lie among those
    if gains[0] - gains[1] >= 1.0:
        raise ValueError(f"the gain has fallen {gains[0] - gains[1]:.2f} dB at the first level near compression "
                         f"({powers[1]:.1f} dBm): the levels must start lower")
    if powers[0] > p1db - HEADROOM_DB:
        raise ValueError(f"the sweep starts at {powers[0]:.1f} dBm, less than {HEADROOM_DB:g} dB under "
                         f"the compression point at {p1db:.1f} dBm")

    return {
        "p_lower_dbm": p_lower,
        "p_upper_dbm": p_upper,
        "iip3_lower_level_dbm": intercept.iip3_lower_dbm,
        "iip3_dbm": intercept.iip3_upper_dbm,
        "im3_slope": intercept.im3_slope,
        "fund_slope": intercept.fund_slope,
        "sweep_start_dbm": powers[0],
        "gain_small_db": gains[0],
        "p1db_dbm": p1db,
    }


def main():
    try:
        data = measure.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "linearity.txt", ["vd", "v(src)"])
        values = figures(data)
    except ValueError as error:
        sys.exit(f"linearity: {error}")
    for name, value in values.items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    main()
