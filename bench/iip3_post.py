import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from listen_pair import measure  # noqa: E402

F_LOW, F_HIGH = 1.50e9, 1.52e9
SOURCE_PEAK = 35.56e-3


def main():
    data = measure.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "iip3.txt", ["vd"])
    tones = measure.two_tone(data["time"], data["vd"], F_LOW, F_HIGH)
    p_in = measure.available_power_dbm(SOURCE_PEAK)
    low = measure.iip3_dbm(p_in, tones.fund_low, tones.im3_low)
    high = measure.iip3_dbm(p_in, tones.fund_high, tones.im3_high)
    print(f"p_in_dbm = {p_in:.3f}")
    print(f"iip3_low_dbm = {low:.3f}")
    print(f"iip3_high_dbm = {high:.3f}")
    print(f"iip3_dbm = {min(low, high):.3f}")


if __name__ == "__main__":
    main()
