import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "listen_pair.limits.toml"
CONFIG = LIMITS.with_name("listen_pair.toml")     # the project's own rows follow the locked ones in the table

# label, row of the limits file
LINES = (("gain", "gain"), ("NF", "nf"), ("return loss", "return_loss"), ("power", "power"),
         ("tone gain", "function_tt"), ("model error", "model_nf"),
         ("LG step, least", "lg_step_min"), ("LG step, most", "lg_step_max"), ("LG NF", "lg_nf"),
         ("LG return loss", "lg_return_loss"), ("LG trim", "lg_trim_penalty"), ("LG power", "lg_power"),
         ("BP gain", "bp_gain"), ("BP NF", "bp_nf"), ("BP return loss", "bp_return_loss"), ("BP power", "bp_power"))
LABEL = max(len(label) for label, _ in LINES) + 1

FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")


class RunError(Exception):
    """A run's file is missing or garbled."""


# READERS

def read_figures(path):
    """Figures a bench printed as `name = number`, by name. A figure printed twice keeps its last value."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise RunError(f"{path}: cannot read file ({error.strerror})") from None
    figures = {}
    for number, line in enumerate(lines, 1):
        found = FIGURE.match(line)
        if not found:
            continue
        try:
            value = float(found.group(2))
        except ValueError:
            raise RunError(f"{path}:{number}: {found.group(1)} is not a number ({found.group(2)!r})") from None
        if not math.isfinite(value):
            raise RunError(f"{path}:{number}: {found.group(1)} is {found.group(2)}")
        figures[found.group(1)] = value
    return figures


def picked_code(folder):
    """The code that the trim bench picked, from its command.log in the folder."""
    path = Path(folder) / "command.log"
    return checked_code(read_figures(path), path)


def checked_code(figures, path):
    if "code" not in figures:
        raise RunError(f"{path}: no picked code (code = N)")
    code = figures["code"]
    if code != int(code) or not 0 <= code <= 15:
        raise RunError(f"{path}: code = {code:g} is not a code of 0 to 15")
    return int(code)


def read_rows(path, required=True):
    """Name, label, figure and limit text of every [[spec]] row, in the file's order."""
    try:
        spec = tomllib.loads(Path(path).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RunError(f"{path}: cannot read the limits ({error})") from None
    if not spec and required:
        raise RunError(f"{path}: no [[spec]] rows")
    rows = []
    for row in spec:
        bounds = [f"at {word} {row[key]:.7g}" for word, key in (("least", "min"), ("most", "max")) if key in row]
        rows.append((row["name"], row.get("about") or row["name"], row.get("figure", ""), ", ".join(bounds) or "-"))
    return rows


def read_table(path, rows):
    """Worst corner and status of each row in signoff's table.md, by row name."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise RunError(f"{path}: cannot read file ({error.strerror})") from None
    if len(lines) < 2 or not lines[0].startswith("| Row | Limit |"):
        raise RunError(f"{path}: not a table of rows")

    # The table names a row by its about text, which two rows can share. Its lines keep the order
    # of the limits file and leave out the rows of benches that were not run, so they are matched in order.
    table, position = {}, 0
    for number, line in enumerate(lines[2:], 3):
        cells = [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
        if len(cells) != 8:
            raise RunError(f"{path}:{number}: {len(cells)} columns, expected 8")
        labels = [row[1] for row in rows[position:]]
        if cells[0] not in labels:
            raise RunError(f"{path}:{number}: {cells[0]!r} is no row of the limits file, or out of order")
        position += labels.index(cells[0])
        table[rows[position][0]] = {"where": cells[4], "status": cells[7]}
        position += 1
    return table


def read_values(path, corner):
    """Value and unit of each row at the corner, from signoff's values.csv."""
    path = Path(path)
    try:
        with open(path, newline="") as stream:
            records = list(csv.DictReader(stream))
    except OSError as error:
        raise RunError(f"{path}: cannot read file ({error.strerror})") from None
    values = {}
    for number, record in enumerate(records, 2):
        if None in record or None in record.values() or not {"row", "where", "value", "unit"} <= record.keys():
            raise RunError(f"{path}:{number}: garbled line")
        if record["where"] != corner:
            continue
        try:
            value = float(record["value"])
        except ValueError:
            raise RunError(f"{path}:{number}: {record['row']} is not a number ({record['value']!r})") from None
        values[record["row"]] = (value, record["unit"])
    return values


def netlist_line(folder):
    """Which cells the run simulated extracted and which on the schematic."""
    netlists = sorted(Path(folder).glob("*.spice"))
    if not netlists:
        raise RunError(f"{folder}: no netlists")
    extracted, schematic = [], []
    for path in netlists:
        if path.name.endswith(".schematic.spice"):
            schematic.append(path.name.removesuffix(".schematic.spice"))
            continue
        with open(path) as stream:
            first = stream.readline()
        if "extracted" not in first:
            raise RunError(f"{path}: neither a schematic nor an extracted netlist ({first.strip()!r})")
        extracted.append(path.stem)
    words = []
    if extracted:
        words.append(f"{', '.join(extracted)} extracted from the layout")
    if schematic:
        words.append(f"{', '.join(schematic)} on the schematic")
    return "Netlists: " + "; ".join(words)


# TABLE

def summarise(run, corner="tt", limits=LIMITS, config=CONFIG):
    """Lines of the table and the list of figures that are missing."""
    run = Path(run)
    rows = read_rows(limits) + read_rows(config, required=False)
    by_name = {row[0]: row for row in rows}
    for _, name in LINES:
        if name not in by_name:
            raise RunError(f"{limits} and {config}: no row {name}")
    table = read_table(run / "spec" / "table.md", rows)
    values = read_values(run / "spec" / "values.csv", corner)
    trim_log = run / "spec" / "trim" / corner / "command.log"
    trim = read_figures(trim_log)

    missing = []
    lines = [f"listen-pair at {corner}, from {run}", "",
             f"{'Figure':<{LABEL}} {'Value':>12}  {'Limit':<24} Met"]
    try:
        code = checked_code(trim, trim_log)
    except RunError:
        missing.append(f"picked code (trim.code in {trim_log})")
        lines.append(f"{'picked code':<{LABEL}} {'-':>12}  {'-':<24} -")
    else:
        lines.append(f"{'picked code':<{LABEL}} {code:>12}  {'-':<24} -")

    for label, name in LINES:
        _, _, figure, limit = by_name[name]
        entry = table.get(name, {"where": "", "status": "not run"})
        status = entry["status"].removesuffix(" (stretch)")
        if name not in values or status == "not measured" or status == "not run":
            missing.append(f"{label} (row {name}, {figure}): {status}")
            lines.append(f"{label:<{LABEL}} {'-':>12}  {limit:<24} {status}")
            continue
        if entry["where"] != corner:
            raise RunError(f"row {name} has its worst at {entry['where']!r}: summarise a run at {corner} alone")
        met = {"met": "yes", "missed": "no"}.get(status.split(" ")[0])
        if met is None:
            raise RunError(f"row {name}: unknown status {entry['status']!r}")
        value, unit = values[name]
        lines.append(f"{label:<{LABEL}} {f'{value:.2f} {unit}':>12}  {limit:<24} {met}")

    lines += ["", netlist_line(run / "netlists")]
    return lines, missing


def main(argv=None):
    parser = argparse.ArgumentParser(description="Table of a make run: the picked code and the rows at one corner")
    parser.add_argument("run", type=Path, help="the --out folder of signoff sim")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--limits", type=Path, default=LIMITS)
    args = parser.parse_args(argv)
    try:
        lines, missing = summarise(args.run, args.corner, args.limits)
    except RunError as error:
        print(f"summary: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    for item in missing:
        print(f"summary: missing {item}", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
