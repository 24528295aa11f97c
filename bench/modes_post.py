import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from listen_pair import measure  # noqa: E402

# Timing of bench/modes.inc
TONE_HZ = 0.7e9
FIRST, SPACING, END = 130e-9, 1.0e-6, 3130e-9


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("lg", "bp"):
        sys.exit("usage: modes_post.py lg|bp")
    other = sys.argv[1]
    data = measure.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "modes.txt", ["vd"])

    # The writes after the first, each with the mode it leaves and the one it enters
    for index, change in enumerate((f"hg_{other}", f"{other}_hg"), start=1):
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
