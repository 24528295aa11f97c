import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bench.deck import circuit, set_code, simulate  # noqa: E402
from listen_pair import measure  # noqa: E402

CODE = 8
FREQS = (0.7e9, 1.5e9, 2.5e9)
SWEEP = "lin 10 0.7g 2.5g"      # 0.2 GHz steps, so every frequency of FREQS is a point
FOUR_KT0_RS = 4 * measure.BOLTZMANN * measure.T_REFERENCE * 50.0

# Budget groups by instance, first match wins
GROUPS = [
    ("m2", ("xcore.xm2.",)),
    ("m1", ("xcore.xm1.",)),
    ("r1", ("xcore.xr1.",)),
    ("rf_r2_rbg", ("xcore.xrf.", "xcore.xr2.", "xcore.xrbg.")),
    ("a1_a2", ("xcore.xm3.", "xcore.xm4.", "xcore.xr3.", "xcore.xr4.")),
    ("mixer", ("xmix.",)),
    ("choke", ("xchoke.",)),
    ("pad", ("xpad.",)),
    ("vbcg_feed", ("xbias.xmlegcg.", "xbias.xmrepcg.", "xbias.xrrepcg.", "xbias.xmoffcg.")),
    ("bias", ("xcore.xrb1.", "xcore.xrb2.", "xbias.", "xdac.")),
]


def device_totals(vectors):
    """Each device's own total: onoise_<device>, not its parts (_flicker, _idid, nr1_body and so on)."""
    names = [name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    devices = [name for name in names if not any(other != name and name.startswith(other + "_") for other in names)]
    return {name: vectors[name] for name in devices}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    control = [".control", set_code(CODE), f"noise v(outp,outn) vs {SWEEP} 1",
               "setplot noise1", "set filetype=ascii", "write contributors.raw", ".endc", ".end", ""]
    simulate(folder, "noise", circuit(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], 1e9) + "\n".join(control))
    vectors = measure.read_raw(folder / "contributors.raw")

    # F - 1 of each source: its output noise over the source's, through the same gain
    gain_squared = vectors["onoise_spectrum"] ** 2 / vectors["inoise_spectrum"] ** 2
    shares = {group: 0.0 for group, _ in GROUPS}
    shares["other"] = 0.0
    totals = device_totals(vectors)
    for name, density in totals.items():
        group = next((group for group, marks in GROUPS if any(mark in name for mark in marks)), "other")
        shares[group] = shares[group] + density ** 2 / gain_squared / FOUR_KT0_RS
    whole = vectors["inoise_spectrum"] ** 2 / FOUR_KT0_RS
    points = vectors["frequency"].real
    for hz in FREQS:
        index = int(np.argmin(abs(points - hz)))
        if abs(points[index] - hz) > 1.0:
            sys.exit(f"noise: no point at {hz:g} Hz")
        label = f"{hz / 1e6:.0f}mhz"
        for group, share in shares.items():
            print(f"fm1_{group}_{label} = {share[index]:.4f}")
        print(f"fm1_sum_{label} = {sum(share[index] for share in shares.values()):.4f}")
        print(f"fm1_total_{label} = {whole[index]:.4f}")
        print(f"nf_{label}_db = {measure.noise_figure_db(vectors['inoise_spectrum'][index]):.4f}")


if __name__ == "__main__":
    main()
