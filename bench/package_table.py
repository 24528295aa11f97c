import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from listen_pair.summary import RunError, read_figures  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
BENCHES = [("trim_short", "0.5 nH"), ("trim", "1 nH"), ("trim_long", "1.5 nH")]
COLUMNS = [("rl_db", "HG RL"), ("rl_all_codes_db", "HG RL, any code"), ("nf_db", "HG NF"),
           ("lg_rl_all_codes_db", "LG RL, any code"), ("bp_rl_db", "BP RL"), ("bp_nf_db", "BP NF")]


def main():
    spec = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/package/spec")
    print("| Bond wire | Corner | " + " | ".join(label for _, label in COLUMNS) + " |")
    print("|---" * (len(COLUMNS) + 2) + "|")
    for bench, wire in BENCHES:
        for corner in CORNERS:
            try:
                figures = read_figures(spec / bench / corner / "command.log")
            except RunError as error:
                sys.exit(f"package: {error}")
            missing = [name for name, _ in COLUMNS if name not in figures]
            if missing:
                sys.exit(f"package: {bench} at {corner} printed no {', '.join(missing)}")
            print(f"| {wire} | {corner} | " + " | ".join(f"{figures[name]:.2f}" for name, _ in COLUMNS) + " |")


if __name__ == "__main__":
    main()
