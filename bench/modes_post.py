import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from listen_pair import measure  # noqa: E402

TONE_HZ = 1e9
FIRST, SPACING, END = 130e-9, 1.5e-6, 7630e-9
# The writes after the first, each with the mode it leaves and the one it enters
CHANGES = ("hg_lg", "lg_hg", "hg_bp", "bp_hg")


def main():
    data = measure.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "modes.txt", ["vd"])
    for index, change in enumerate(CHANGES, start=1):
        start = FIRST + index * SPACING
        stop = min(start + SPACING, END)
        times, amplitudes = measure.tone_envelope(data["time"], data["vd"], TONE_HZ, start, stop)
        # Each amplitude stands at the end of its period, so the first lies one period after the write
        try:
            settle = measure.settle_time(times, amplitudes, times[0]) + times[0] - start
        except ValueError as error:
            sys.exit(f"modes: {change} does not settle: {error}")
        print(f"settle_{change}_ns = {settle * 1e9:.2f}")
        print(f"amplitude_after_{change}_mv = {amplitudes[-1] * 1e3:.4f}")


if __name__ == "__main__":
    main()
