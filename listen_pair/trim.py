import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

CODES = 16
TIE_DB = 1e-9


class TrimError(ValueError):
    pass


@dataclass(frozen=True)
class TrimResult:
    code: int
    imbalance_db: float
    imbalances_db: list


def _reading(text, where):
    value = text
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        try:
            value = float(value)
        except (TypeError, ValueError):
            raise TrimError(f"{where}: garbled reading {text!r}, not a number") from None
    if not math.isfinite(value):
        raise TrimError(f"{where}: garbled reading {text!r}, not finite")
    if value <= 0:
        raise TrimError(f"{where}: garbled reading {text!r}, an amplitude must be positive")
    return float(value)


def pick_code(pairs, tone_amplitude, expected_gain_db, margin_db=20.0):
    """Pick the trim code with the least imbalance between the outp and outn amplitudes."""
    pairs = list(pairs)
    if len(pairs) != CODES:
        kind = "truncated" if len(pairs) < CODES else "long"
        raise TrimError(f"{kind} sweep: {len(pairs)} codes, expected exactly {CODES}")
    tone = _reading(tone_amplitude, "tone amplitude")
    for name, value in (("expected gain", expected_gain_db), ("margin", margin_db)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TrimError(f"{name} must be a finite number of dB, got {value!r}")

    # READINGS
    readings = []
    for code, pair in enumerate(pairs):
        try:
            outp, outn = pair
        except (TypeError, ValueError):
            raise TrimError(f"code {code}: garbled reading {pair!r}, expected (outp, outn)") from None
        readings.append((_reading(outp, f"code {code} outp"), _reading(outn, f"code {code} outn")))

    # AMPLIFIER ON
    expected = tone * 10.0 ** (expected_gain_db / 20.0)
    floor = expected * 10.0 ** (-margin_db / 20.0)
    for code, (outp, outn) in enumerate(readings):
        for name, value in (("outp", outp), ("outn", outn)):
            if value < floor:
                shortfall = 20.0 * math.log10(expected / value)
                raise TrimError(
                    f"amplifier off: code {code} {name} reads {value:.4g} V, {shortfall:.1f} dB "
                    f"below the expected {expected:.4g} V (margin {margin_db:g} dB)")

    # LEAST IMBALANCE
    imbalances = [abs(20.0 * math.log10(outp / outn)) for outp, outn in readings]
    least = min(imbalances)

    # Ties go to the lower code, which draws less current. Imbalances within TIE_DB count as
    # tied because a mirrored pair such as (a, b) and (b, a) can differ in the last bit.
    code = next(code for code, value in enumerate(imbalances) if value <= least + TIE_DB)
    return TrimResult(code=code, imbalance_db=imbalances[code], imbalances_db=imbalances)


def read_sweep(path):
    """Read `code a_outp a_outn` lines, codes 0..15 each once in any order, into code order."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TrimError(f"{path}: cannot read sweep ({error.strerror})") from None

    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        where = f"{path}:{number}"
        if len(words) != 3:
            raise TrimError(f"{where}: garbled line {line.strip()!r}, expected 'code a_outp a_outn'")
        try:
            code = int(words[0])
        except ValueError:
            raise TrimError(f"{where}: garbled code {words[0]!r}, not an integer") from None
        if not 0 <= code < CODES:
            raise TrimError(f"{where}: code {code} outside 0..{CODES - 1}")
        if code in found:
            raise TrimError(f"{where}: repeated code {code}, first on line {found[code][0]}")
        outp = _reading(words[1], f"{where}: code {code} outp")
        outn = _reading(words[2], f"{where}: code {code} outn")
        found[code] = (number, outp, outn)

    missing = [code for code in range(CODES) if code not in found]
    if missing:
        listed = " ".join(str(code) for code in missing)
        raise TrimError(f"{path}: truncated sweep, missing code {listed}")
    return [found[code][1:] for code in range(CODES)]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m listen_pair.trim",
        description="Pick the listen-pair trim code from a 16-code balance sweep.")
    parser.add_argument("sweep", help="sweep file, one 'code a_outp a_outn' line per code")
    parser.add_argument("--tone", type=float, required=True,
                        help="tone amplitude at the input pin, V peak")
    parser.add_argument("--expected-gain-db", type=float, required=True,
                        help="expected single-ended gain from the input pin to each output, dB")
    parser.add_argument("--margin-db", type=float, default=20.0,
                        help="how far below the expected amplitude an output may read (default 20)")
    arguments = parser.parse_args(argv)

    try:
        pairs = read_sweep(arguments.sweep)
        result = pick_code(pairs, arguments.tone, arguments.expected_gain_db, arguments.margin_db)
    except TrimError as error:
        print(f"trim refused: {error}", file=sys.stderr)
        return 1
    print(f"code = {result.code}")
    print(f"imbalance_db = {result.imbalance_db:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
