import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from listen_pair import measure  # noqa: E402

CASES = 17        # codes 0 to 15 in high gain, then en low
LOW_GAIN = range(17, 33)
BAND = (0.7e9, 2.5e9)
BALANCE_CODE = 8


def s_parameters(folder, case):
    """Frequencies, S-parameters on 50 ohm at both ports, and the port-1 record with outp and outn."""
    first = measure.read_wrdata(folder / f"stab_{case}_1.txt", ["v(ext)", "vd", "v(outp)", "v(outn)"])
    second = measure.read_wrdata(folder / f"stab_{case}_2.txt", ["v(ext)", "vd"])
    freqs = first["frequency"]
    if not np.allclose(freqs, second["frequency"]):
        sys.exit(f"stability: the two sweeps of case {case} differ in frequency")
    return freqs, measure.s_from_z(first["v(ext)"], second["v(ext)"], first["vd"], second["vd"]), first


def least_mu(folder, cases):
    """The least mu over the cases, with its frequency and case."""
    worst = (np.inf, 0.0, -1)
    for case in cases:
        freqs, s, _ = s_parameters(folder, case)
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

    # REVERSE ISOLATION AND OUTPUT BALANCE AT CODE 8, IN BAND
    freqs, (_, s12, _, _), first = s_parameters(folder, BALANCE_CODE)
    band = (freqs >= BAND[0] * (1 - 1e-9)) & (freqs <= BAND[1] * (1 + 1e-9))
    if not band.any():
        sys.exit("stability: no point of the sweep lies in the band")
    isolation = -20 * np.log10(np.abs(s12[band]))
    ratio = first["v(outp)"][band] / first["v(outn)"][band]
    amplitude = 20 * np.log10(np.abs(ratio))
    phase = np.degrees(np.angle(-ratio))
    least = int(np.argmin(isolation))
    print(f"isolation_db = {isolation[least]:.2f}")
    print(f"isolation_ghz = {freqs[band][least] / 1e9:.4f}")
    for name, values in (("balance_amplitude_db", amplitude), ("balance_phase_deg", phase)):
        print(f"{name}_min = {values.min():.3f}")
        print(f"{name}_max = {values.max():.3f}")


if __name__ == "__main__":
    main()
