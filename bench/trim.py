import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bench.deck import circuit, lg_code, lg_offset, set_code, set_mode, simulate  # noqa: E402
from listen_pair import measure, trim  # noqa: E402

CODES = range(16)
TONE_HZ = 1e9
EXPECTED_GAIN_DB = 8.0        # single-ended, well under the least corner's
BAND = (0.7e9, 2.5e9)
POINTS = 19

# The tester trims each part once, at its own condition, and the part keeps that code.
TESTER = {"temp": 27.0, "vdd": 1.2, "iref": 50e-6}


# Five periods of the tone after 2 ns, on steps of 20 ps. Against ten periods on 5 ps steps, 10 ps
# steps moved the imbalance of every code by 0.002 dB or less, and 20 ps steps the picked code's by
# 0.006 dB or less against 10 ps, with the same pick at the four corners and the ten mismatch
# samples, every block extracted, in half the time.
def tone_control():
    lines = [".control", "set wr_singlescale", "set wr_vecnames"]
    for code in CODES:
        lines += [set_code(code), "tran 20p 7n 2n", f"wrdata tone_{code}.txt v(outp) v(outn) v(rfin)"]
    return "\n".join(lines + [".endc", ".end", ""])


# LG's offsets whose step and penalty the bench prints beside the register's own
OFFSETS = range(8)

# Runs of the corner sweep: high gain and low gain at every code, bypass once (the DAC is off)
RUNS = [("hg", code, str(code)) for code in CODES] + [("lg", code, f"lg_{code}") for code in CODES] + [("bp", 8, "bp")]


def corner_control():
    lines = [".control", "set wr_singlescale", "set wr_vecnames"]
    sweep = f"lin {POINTS} {BAND[0]:g} {BAND[1]:g}"
    for index, (mode, code, name) in enumerate(RUNS):
        lines += [set_mode(mode) + set_code(code), f"ac {sweep}",
                  f"wrdata ac_{name}.txt v(src) v(ext) v(rfin) v(outp) v(outn) i(vin)",
                  f"noise v(outp,outn) vs {sweep}", f"setplot noise{2 * index + 1}",
                  f"wrdata noise_{name}.txt inoise_spectrum"]
    return "\n".join(lines + [".endc", ".end", ""])


def code_curves(folder, name):
    """Frequencies, and NF, gain, return loss and input R and C of one run (a code, lg_<code> or bp),
    from its AC and noise files. Return loss is at the 50 ohm port, the package pin ext, and so is the
    noise figure; gain is from v(rfin), the macro's pin; R and C are the amplifier's alone at rfin."""
    ac = measure.read_wrdata(folder / f"ac_{name}.txt", ["v(src)", "v(ext)", "v(rfin)", "v(outp)", "v(outn)", "i(vin)"])
    noise = measure.read_wrdata(folder / f"noise_{name}.txt", ["inoise_spectrum"])
    freqs = ac["frequency"]
    if not np.allclose(noise["frequency"], freqs, rtol=1e-9):
        raise ValueError(f"{folder}: ac_{name}.txt and noise_{name}.txt differ in frequency")
    zin = ac["v(ext)"] / ((ac["v(src)"] - ac["v(ext)"]) / 50.0)
    return freqs, {
        "nf": measure.noise_figure_db(noise["inoise_spectrum"]),
        "gain": measure.gain_db(ac["v(outp)"], ac["v(outn)"], ac["v(rfin)"]),
        "return_loss": measure.return_loss_db(measure.s11_from_zin(zin)),
        "input_rc": measure.input_rc(freqs, ac["v(rfin)"], ac["i(vin)"]),
    }


def at_tester(header):
    """The corner's models and mismatch sample, at the tester's temperature, supply and bias."""
    text = header
    for card, value in ((".temp ", TESTER["temp"]), (".param vdd=", TESTER["vdd"]), (".param iref=", TESTER["iref"])):
        text, found = re.subn(rf"(?m)^{re.escape(card)}.*$", f"{card}{value:g}", text)
        if found != 1:
            sys.exit(f"trim: the header has {found} lines starting {card!r}, expected one")
    return text


def main():
    parser = argparse.ArgumentParser(description="trim and every code at one corner or sample")
    parser.add_argument("--bondwire", type=float, help="bond wire in H, in place of the pad's estimate")
    bondwire = parser.parse_args().bondwire
    folder = Path(os.environ["SIGNOFF_DIR"])
    header_path = Path(os.environ["SIGNOFF_HEADER"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    header = header_path.read_text()

    # TONE SWEEP AT THE TESTER
    tester_header = folder / "header_tester.spice"
    tester_header.write_text(at_tester(header))
    simulate(folder, "tone", circuit(tester_header, netlist, TONE_HZ, bondwire) + tone_control())
    pairs, tones = [], []
    for code in CODES:
        data = measure.read_wrdata(folder / f"tone_{code}.txt", ["v(outp)", "v(outn)", "v(rfin)"])
        pairs.append([measure.tone_amplitude(data["time"], data[node], TONE_HZ) for node in ("v(outp)", "v(outn)")])
        tones.append(measure.tone_amplitude(data["time"], data["v(rfin)"], TONE_HZ))
    try:
        picked = trim.pick_code(pairs, float(np.median(tones)), EXPECTED_GAIN_DB)
    except trim.TrimError as error:
        sys.exit(f"trim refused the sweep: {error}")

    # EVERY CODE AT THE CORNER, IN EACH MODE
    simulate(folder, "corner", circuit(header_path, netlist, TONE_HZ, bondwire) + corner_control())
    curves = {name: code_curves(folder, name) for _, _, name in RUNS}

    def band_worst(name, figure, lowest):
        freqs, values = curves[name]
        return measure.worst(freqs, values[figure], lowest=lowest, band=BAND)[0]

    worst_nf = [band_worst(str(code), "nf", False) for code in CODES]
    worst_nf_lg = [band_worst(f"lg_{code}", "nf", False) for code in CODES]

    # FIGURES
    freqs, values = curves[str(picked.code)]
    nf, gain, rl, (rin, cin) = (values[name] for name in ("nf", "gain", "return_loss", "input_rc"))
    best = int(np.argmin(worst_nf))
    gain_db, gain_hz = measure.worst(freqs, gain, band=BAND)
    nf_db, nf_hz = measure.worst(freqs, nf, lowest=False, band=BAND)
    rl_db, rl_hz = measure.worst(freqs, rl, band=BAND)
    print(f"code = {picked.code}")
    print(f"imbalance_db = {picked.imbalance_db:.4f}")
    print(f"gain_db = {gain_db:.4f}")
    print(f"gain_ghz = {gain_hz / 1e9:.3f}")
    print(f"nf_db = {nf_db:.4f}")
    print(f"nf_ghz = {nf_hz / 1e9:.3f}")
    print(f"rl_db = {rl_db:.4f}")
    print(f"rl_ghz = {rl_hz / 1e9:.3f}")
    for edge in BAND:
        index = int(np.argmin(abs(freqs - edge)))
        print(f"gain_{edge / 1e6:.0f}mhz_db = {gain[index]:.4f}")
        print(f"rl_{edge / 1e6:.0f}mhz_db = {rl[index]:.4f}")
        print(f"rin_{edge / 1e6:.0f}mhz_ohm = {rin[index]:.2f}")
        print(f"cin_{edge / 1e6:.0f}mhz_pf = {cin[index] * 1e12:.4f}")
    print(f"best_code = {best}")
    print(f"penalty_db = {worst_nf[picked.code] - worst_nf[best]:.4f}")
    middle = int(np.argmin(abs(freqs - 1.5e9)))
    print(f"nf_1500mhz_db = {nf[middle]:.4f}")
    for code in CODES:
        print(f"nf_code{code}_db = {worst_nf[code]:.4f}")

    # LOW GAIN AT ITS OWN CODE, STEP AGAINST HIGH GAIN AT THE PICKED CODE AT EACH FREQUENCY
    def low_gain(offset):
        code = lg_code(picked.code, offset)
        freqs_lg, low = curves[f"lg_{code}"]
        if not np.allclose(freqs_lg, freqs, rtol=1e-9):
            sys.exit("trim: the low-gain sweep differs in frequency from the high-gain one")
        return code, low, gain - low["gain"], worst_nf_lg[code] - min(worst_nf_lg)

    offset = lg_offset()
    code_lg, low, step, penalty_lg = low_gain(offset)
    print(f"lg_offset = {offset}")
    print(f"lg_code = {code_lg}")
    print(f"lg_gain_db = {measure.worst(freqs, low['gain'], band=BAND)[0]:.4f}")
    print(f"lg_step_min_db = {measure.worst(freqs, step, band=BAND)[0]:.4f}")
    print(f"lg_step_max_db = {measure.worst(freqs, step, lowest=False, band=BAND)[0]:.4f}")
    print(f"lg_nf_db = {measure.worst(freqs, low['nf'], lowest=False, band=BAND)[0]:.4f}")
    print(f"lg_rl_db = {measure.worst(freqs, low['return_loss'], band=BAND)[0]:.4f}")
    print(f"lg_best_code = {int(np.argmin(worst_nf_lg))}")
    print(f"lg_penalty_db = {penalty_lg:.4f}")

    # The register's offset against the others: the step and the penalty that each would give
    for other in OFFSETS:
        _, _, step_other, penalty_other = low_gain(other)
        print(f"lg_step_min_offset{other}_db = {measure.worst(freqs, step_other, band=BAND)[0]:.4f}")
        print(f"lg_penalty_offset{other}_db = {penalty_other:.4f}")

    # Return loss at every code, for the bond wire's choice
    print(f"rl_all_codes_db = {min(band_worst(str(code), 'return_loss', True) for code in CODES):.4f}")
    print(f"lg_rl_all_codes_db = {min(band_worst(f'lg_{code}', 'return_loss', True) for code in CODES):.4f}")

    # BYPASS
    freqs_bp, bypass = curves["bp"]
    print(f"bp_gain_db = {measure.worst(freqs_bp, bypass['gain'], band=BAND)[0]:.4f}")
    print(f"bp_nf_db = {measure.worst(freqs_bp, bypass['nf'], lowest=False, band=BAND)[0]:.4f}")
    print(f"bp_rl_db = {measure.worst(freqs_bp, bypass['return_loss'], band=BAND)[0]:.4f}")


if __name__ == "__main__":
    main()
