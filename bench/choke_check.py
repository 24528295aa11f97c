import re
import sys
from pathlib import Path

# Q = 10 at both band edges, and the coil's DC resistance that M1's replica copies
EDGES = ("q_700mhz", "q_2500mhz")
Q_TARGET, Q_TOLERANCE = 10.0, 0.5


def main(log):
    text = Path(log).read_text()
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(q_\w+|r_dc_ohm) = (\S+)$", text)}
    missing = [name for name in (*EDGES, "q_1500mhz", "r_dc_ohm") if name not in figures]
    if missing:
        sys.exit(f"choke: {log} lacks {', '.join(missing)}")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    off = [name for name in EDGES if abs(figures[name] - Q_TARGET) > Q_TOLERANCE]
    if off:
        sys.exit(f"choke: Q is not {Q_TARGET:g} at {', '.join(off)}")


if __name__ == "__main__":
    main(sys.argv[1])
