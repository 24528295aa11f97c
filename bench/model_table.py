import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from listen_pair.summary import RunError, read_figures  # noqa: E402

CODES = range(16)
COLUMNS = {"imbalance": "imbalance_code{}_db", "model": "nf_model_code{}_db", "transistors": "nf_transistors_code{}_db",
           "model_700mhz": "nf_model_code{}_700mhz_db", "transistors_700mhz": "nf_transistors_code{}_700mhz_db",
           "model_2500mhz": "nf_model_code{}_2500mhz_db", "transistors_2500mhz": "nf_transistors_code{}_2500mhz_db"}
ERRORS = {"0.7": "nf_error_700mhz_db", "1.5": "nf_error_1500mhz_db", "2.5": "nf_error_2500mhz_db"}


def by_code(figures):
    """Imbalance at 1.5 GHz, and model and transistor NF at 0.7, 1.5 and 2.5 GHz, for each code."""
    rows = []
    for code in CODES:
        names = {column: pattern.format(code) for column, pattern in COLUMNS.items()}
        missing = [name for name in names.values() if name not in figures]
        if missing:
            raise RunError(f"the model bench printed no {', '.join(missing)}")
        rows.append({"code": code, **{column: figures[name] for column, name in names.items()}})
    return rows


def main(path):
    figures = read_figures(path)
    rows = by_code(figures)
    print("NF in dB, model / transistors")
    print("| Code | Imbalance at 1.5 GHz (dB) | 0.7 GHz | 1.5 GHz | 2.5 GHz |")
    print("|---|---|---|---|---|")
    for row in rows:
        pairs = [f"{row['model' + mark]:.3f} / {row['transistors' + mark]:.3f}" for mark in ("_700mhz", "", "_2500mhz")]
        print(f"| {row['code']} | {row['imbalance']:.2f} | {' | '.join(pairs)} |")
    for name in ("best_code", "best_imbalance_db", *ERRORS.values()):
        if name not in figures:
            raise RunError(f"the model bench printed no {name}")
    largest = ", ".join(f"{figures[name]:.3f} dB at {ghz} GHz" for ghz, name in ERRORS.items())
    print(f"\nLargest difference over the codes: {largest}. The model's least-noise code at 1.5 GHz is "
          f"{figures['best_code']:.0f}, with an imbalance of {figures['best_imbalance_db']:.2f} dB.")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: model_table.py COMMAND_LOG")
    try:
        main(sys.argv[1])
    except RunError as error:
        sys.exit(f"model_table: {error}")
