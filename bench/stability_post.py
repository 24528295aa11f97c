import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from listen_pair import measure  # noqa: E402

CASES = 17  # codes 0 to 15, then en low


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    worst = (np.inf, 0.0, -1)
    for case in range(CASES):
        first = measure.read_wrdata(folder / f"stab_{case}_1.txt", ["v(rfin)", "vd"])
        second = measure.read_wrdata(folder / f"stab_{case}_2.txt", ["v(rfin)", "vd"])
        freqs = first["frequency"]
        if not np.allclose(freqs, second["frequency"]):
            sys.exit(f"stability: the two sweeps of case {case} differ in frequency")
        s = measure.s_from_z(first["v(rfin)"], second["v(rfin)"], first["vd"], second["vd"])
        mu = measure.mu(*s)
        low = int(np.argmin(mu))
        if mu[low] < worst[0]:
            worst = (float(mu[low]), float(freqs[low]), case)
    mu_min, hz, case = worst
    print(f"mu_min = {mu_min:.4f}")
    print(f"mu_ghz = {hz / 1e9:.4f}")
    print(f"mu_code = {case}")
    print(f"mu_en_low = {int(case == CASES - 1)}")


if __name__ == "__main__":
    main()
