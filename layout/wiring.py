import re
import sys
from pathlib import Path

# Each net between blocks, and the blocks it joins
NETS = {
    "vbcg": ("lna_core", "lna_bias"),
    "vbcs": ("lna_core", "lna_bias"),
    "vba1": ("lna_core", "lna_bias"),
    "vba2": ("lna_core", "lna_dac"),
    "vbdac": ("lna_bias", "lna_dac"),
    "en": ("lna_bias", "lna_dac"),
}
SCALE = {"f": 1e-15, "a": 1e-18, "p": 1e-12}


def value(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([fap]?)", text)
    if not match:
        raise ValueError(f"unreadable capacitance {text!r}")
    number, unit = match.groups()
    return float(number) * SCALE.get(unit, 1.0)


# Total capacitance on each net of a Magic extraction, coupling to other nets included
def capacitance(path):
    totals = {}
    lines = path.read_text().splitlines()
    for line in lines:
        words = line.split()
        if not words or not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise ValueError(f"{path}: unreadable line {line!r}")
        farads = value(words[3])
        for net in words[1:3]:
            totals[net] = totals.get(net, 0.0) + farads
    if not totals:
        raise ValueError(f"{path}: no capacitor")
    return totals


# The estimates written in lna.spice, by net
def estimates(path):
    found = {}
    for line in path.read_text().splitlines():
        match = re.match(r"XCW\w+\s+(\w+)\s+\w+\s+cparasitic\s+c=(\S+)", line, re.IGNORECASE)
        if match:
            found[match.group(1)] = value(match.group(2))
    return found


def main(folder, netlist):
    folder = Path(folder)
    cells = {name: capacitance(folder / f"{name}.spice") for name in ("lna", "lna_core", "lna_bias", "lna_dac")}
    written = estimates(Path(netlist))
    print("| Net | Blocks | Macro (fF) | In the blocks (fF) | Wiring (fF) | Estimate in lna.spice (fF) |")
    print("|---|---|---|---|---|---|")
    for net, blocks in NETS.items():
        if net not in cells["lna"]:
            raise SystemExit(f"wiring: net {net} missing from the macro's extraction")
        inside = sum(cells[block].get(net, 0.0) for block in blocks)
        wiring = cells["lna"][net] - inside
        estimate = f"{written[net] * 1e15:.1f}" if net in written else "none"
        print(f"| {net} | {' '.join(blocks)} | {cells['lna'][net] * 1e15:.1f} | {inside * 1e15:.1f} "
              f"| {wiring * 1e15:.1f} | {estimate} |")


if __name__ == "__main__":
    main(*sys.argv[1:3])
