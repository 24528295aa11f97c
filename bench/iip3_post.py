import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from listen_pair import measure  # noqa: E402

F_LOW, F_HIGH = 1.50e9, 1.52e9

# Windows of bench/iip3.sp, two for each level
LOWER = ((25e-9, 75e-9), (50e-9, 100e-9))
UPPER = ((125e-9, 175e-9), (150e-9, 200e-9))


def window(data, start, stop):
    """The samples from the last one at or before start to the first one at or after stop."""
    first = max(int(np.searchsorted(data["time"], start, side="right")) - 1, 0)
    last = int(np.searchsorted(data["time"], stop, side="left")) + 1
    return {name: values[first:last] for name, values in data.items()}


def level(data, windows):
    """Available power per tone (dBm) and the amplifier's two-tone products at one level."""
    sources, outputs = [], []
    for start, stop in windows:
        part = window(data, start, stop)
        sources.append(measure.two_tone(part["time"], part["v(src)"], F_LOW, F_HIGH))
        outputs.append(measure.two_tone(part["time"], part["vd"], F_LOW, F_HIGH))
    source = measure.mean_two_tone(sources)
    if abs(source.fund_low / source.fund_high - 1) > 1e-3:
        raise ValueError(f"the two source tones differ ({source.fund_low:g}, {source.fund_high:g} V)")
    return measure.available_power_dbm(source.fund_low), measure.mean_two_tone(outputs)


def figures(data):
    """Figures of the iip3 record (time, vd, v(src)) as name: value."""
    if data["time"][-1] < UPPER[-1][-1] * (1 - 1e-9):
        raise ValueError(f"the record ends at {data['time'][-1] * 1e9:.1f} ns, before the upper level's windows")
    p_lower, lower = level(data, LOWER)
    p_upper, upper = level(data, UPPER)
    intercept = measure.two_level_intercept(p_lower, lower, p_upper, upper)

    # iip3_dbm stays the row's figure, the worse product at the upper level
    return {
        "p_lower_dbm": p_lower,
        "p_in_dbm": p_upper,
        "iip3_low_dbm": measure.iip3_dbm(p_upper, upper.fund_low, upper.im3_low),
        "iip3_high_dbm": measure.iip3_dbm(p_upper, upper.fund_high, upper.im3_high),
        "iip3_lower_level_dbm": intercept.iip3_lower_dbm,
        "iip3_dbm": intercept.iip3_upper_dbm,
        "im3_slope": intercept.im3_slope,
        "fund_slope": intercept.fund_slope,
    }


def main():
    try:
        data = measure.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "iip3.txt", ["vd", "v(src)"])
        values = figures(data)
    except ValueError as error:
        sys.exit(f"iip3: {error}")
    for name, value in values.items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    main()
