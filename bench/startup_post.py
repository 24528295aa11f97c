import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from listen_pair import measure  # noqa: E402

EN_RISES = 2e-6
NODES = {"outp": "v(outp)", "outn": "v(outn)", "vbcg": "v(xdut.vbcg)", "vbcs": "v(xdut.vbcs)",
         "vba1": "v(xdut.vba1)", "vba2": "v(xdut.vba2)", "g2": "v(xdut.xcore.g2)",
         "g3": "v(xdut.xcore.g3)", "g4": "v(xdut.xcore.g4)"}


def main():
    data = measure.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "startup.txt", list(NODES.values()))
    times = {name: measure.settle_time(data["time"], data[vector], EN_RISES) for name, vector in NODES.items()}
    for name, seconds in times.items():
        print(f"settle_{name}_ns = {seconds * 1e9:.2f}")
    slowest = max(times, key=times.get)
    print(f"settle_ns = {times[slowest] * 1e9:.2f}")
    print(f"settle_slowest_node = {list(NODES).index(slowest)}")


if __name__ == "__main__":
    main()
