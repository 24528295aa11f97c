import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from listen_pair import measure  # noqa: E402

# Timing of bench/settle.sp and the tester's setup ahead of each write's clock edge
FIRST, SPACING, END, SETUP = 130e-9, 1.5e-6, 7630e-9, 30e-9
CHANGES = ["hg_lg", "lg_hg", "hg_bp", "bp_hg"]
ZERO_BAND = 0.012

NODES = {"d1": "v(xdut.xlna.xcore.d1)", "d2": "v(xdut.xlna.xcore.d2)", "g2": "v(xdut.xlna.xcore.g2)",
         "g3": "v(xdut.xlna.xcore.g3)", "g4": "v(xdut.xlna.xcore.g4)", "outp": "v(outp)", "outn": "v(outn)",
         "bpc": "v(xdut.xlna.xcore.bpc)", "bpcn": "v(xdut.xlna.xcore.bpcn)", "vbcg": "v(xdut.xlna.vbcg)",
         "vbcs": "v(xdut.xlna.vbcs)", "vba1": "v(xdut.xlna.vba1)", "vba2": "v(xdut.xlna.vba2)"}


def main():
    data = measure.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "settle.txt", list(NODES.values()))
    time = data["time"]
    if time[-1] < END * (1 - 1e-6):
        sys.exit(f"settle: the record ends at {time[-1] * 1e9:.1f} ns, short of {END * 1e9:.0f} ns")

    # Each change runs from its write's clock edge to the next write's setup, or to the end
    for index, change in enumerate(CHANGES, start=1):
        start = FIRST + index * SPACING
        stop = min(start + SPACING - SETUP, END)
        inside = (time >= time[time <= start][-1]) & (time <= stop)
        nodes = {name: data[vector][inside] for name, vector in NODES.items()}
        try:
            slowest, seconds, times = measure.slowest_settling(time[inside], nodes, start, zero_band=ZERO_BAND)
        except ValueError as error:
            sys.exit(f"settle: {change} does not settle: {error}")
        for name, node_seconds in times.items():
            print(f"settle_{change}_{name}_ns = {node_seconds * 1e9:.2f}")
        print(f"settle_{change}_ns = {seconds * 1e9:.2f}")
        print(f"settle_{change}_slowest_node = {list(NODES).index(slowest)}")
        print(f"{change}: slowest node {slowest}, {seconds * 1e9:.1f} ns, final {nodes[slowest][-1]:.4f} V")


if __name__ == "__main__":
    main()
