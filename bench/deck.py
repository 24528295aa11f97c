import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCE_PEAK = 6.325e-3        # -40 dBm available from 50 ohm
REGISTER = ROOT / "rtl" / "lna_ctrl.sv"
TOP_CODE = 15


def lg_offset(path=REGISTER):
    """LG's code offset, the one constant LG_OFFSET of the register's decode."""
    found = re.findall(r"(?m)^\s*localparam\s+logic\s*\[3:0\]\s*LG_OFFSET\s*=\s*4'd(\d+)\s*;", path.read_text())
    if len(found) != 1:
        raise ValueError(f"{path.name}: {len(found)} definitions of LG_OFFSET as 4'dN, expected one")
    return int(found[0])


def lg_code(code, offset):
    """The DAC's code in LG for a written code: the offset added, saturating at the top code."""
    return min(code + offset, TOP_CODE)


def circuit(header, netlist, tone_hz, bondwire=None):
    """The amplifier on its bench: 50 ohm port with a noiseless source resistor at the package pin ext,
    bond wire, pad and ESD pair to rfin, choke, mixer load. VIN senses the current into the amplifier
    alone, net of the pad and the choke. bondwire (H) replaces the pad's own estimate."""
    pad = "" if bondwire is None else f" lbw={bondwire:g}"
    return f"""* listen-pair command bench
.include {header}
.include {netlist}
.include {ROOT}/netlist/lna.spice
.include {ROOT}/bench/lna_choke.spice
.include {ROOT}/bench/lna_pad.spice
.include {ROOT}/bench/mixer_load.spice
.param c0=0 c1=0 c2=0 c3=0 amp_en=1 lg_n=1 bp=0

VDD vdd 0 {{vdd}}
IREF vdd ibias {{iref}}
VEN en 0 {{amp_en*vdd}}
VLG lg_n 0 {{lg_n*vdd}}
VBP bp 0 {{bp*vdd}}
VLGH lg 0 {{(1-lg_n)*vdd}}
VC0 code0 0 {{c0*vdd}}
VC1 code1 0 {{c1*vdd}}
VC2 code2 0 {{c2*vdd}}
VC3 code3 0 {{c3*vdd}}

VS src 0 dc 0 ac 1 sin(0 {SOURCE_PEAK} {tone_hz})
RS src ext 50 noisy=0
XPAD ext rfin vdd 0 lna_pad{pad}
XCHOKE rfin 0 lna_choke
VIN rfin pin 0
XDUT pin outp outn ibias en code0 code1 code2 code3 lg_n lg bp vdd 0 lna
XMIX outp outn 0 mixer_load
"""


# The register's decode of each mode with en high: amp_en, lg_n, bp
MODES = {"hg": (1, 1, 0), "lg": (1, 0, 0), "bp": (0, 1, 1)}


def set_mode(mode):
    amp_en, lg_n, bp = MODES[mode]
    return f"alterparam amp_en={amp_en}\nalterparam lg_n={lg_n}\nalterparam bp={bp}\n"


def set_code(code):
    # alterparam takes one parameter a line
    return "".join(f"alterparam c{bit}={(code >> bit) & 1}\n" for bit in range(4)) + "reset\n"


def simulate(folder, name, deck):
    """Run one deck in the folder; stop the bench on any ngspice error."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines() if re.search(r"(?i)^\s*error|timestep too small|simulation\(s\) aborted", line)]
    if done.returncode or bad:
        sys.exit(f"ngspice failed in {name} ({done.returncode}): {bad[:2]}; see {log}")
