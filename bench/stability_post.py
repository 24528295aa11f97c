import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from listen_pair import measure  # noqa: E402

CASES = 17        # codes 0 to 15 in high gain, then en low
LOW_GAIN = range(17, 33)


def least_mu(folder, cases):
    """The least mu over the cases, with its frequency and case."""
    worst = (np.inf, 0.0, -1)
    for case in cases:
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
    return worst


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    mu_min, hz, case = least_mu(folder, range(CASES))
    print(f"mu_min = {mu_min:.4f}")
    print(f"mu_ghz = {hz / 1e9:.4f}")
    print(f"mu_code = {case}")
    print(f"mu_en_low = {int(case == CASES - 1)}")
    mu_lg, hz_lg, case_lg = least_mu(folder, LOW_GAIN)
    print(f"mu_lg_min = {mu_lg:.4f}")
    print(f"mu_lg_ghz = {hz_lg / 1e9:.4f}")
    print(f"mu_lg_code = {case_lg - LOW_GAIN[0]}")


if __name__ == "__main__":
    main()
