import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bench.model import instances  # noqa: E402

# Loads whose lone copies the op bench reads its branch currents through, by node name there
LOADS = {"XR2": "r2copy", "XR3": "r3copy", "XR4": "r4copy"}


def main():
    core = instances()
    print("* Lone copies of the core's loads for bench/op.sp, written by bench/load_copies.py from netlist/lna_core.spice")
    for name, node in LOADS.items():
        if name not in core or core[name][1] != "rppd":
            sys.exit(f"load_copies: {name} is not an rppd in the core's netlist")
        params = core[name][2]
        print(f"{name}COPY {node} 0 0 rppd w={params['w']} l={params['l']} b=0")


if __name__ == "__main__":
    main()
