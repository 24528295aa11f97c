import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from listen_pair.trim import TrimError, main, pick_code, read_sweep

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
TONE = 1e-3
GAIN_DB = 14.0
STEP_DB = 20 * math.log10(1.03)


def model(cross, codes=16):
    """A1 drives outp at a fixed gain, A2 drives outn and rises 3% a code."""
    base = 5e-3
    return [(base * 1.03**cross, base * 1.03**code) for code in range(codes)]


def pick_file(name):
    return pick_code(read_sweep(CASES / name), TONE, GAIN_DB)


# BEST CODE

def test_model_crossing():
    result = pick_code(model(10.2), TONE, GAIN_DB)
    assert result.code == 10
    assert result.imbalance_db == pytest.approx(0.2 * STEP_DB, abs=1e-9)
    assert len(result.imbalances_db) == 16
    assert result.imbalances_db[0] == pytest.approx(10.2 * STEP_DB)


def test_shuffled_file_matches_model():
    pairs = read_sweep(CASES / "sweep_mid.txt")
    assert np.array(pairs) == pytest.approx(np.array(model(10.2)), rel=1e-6)
    assert pick_file("sweep_mid.txt").code == 10


def test_best_near_start_outp_larger():
    result = pick_file("sweep_start.txt")
    outp, outn = read_sweep(CASES / "sweep_start.txt")[1]
    assert result.code == 1 and outp > outn
    assert result.imbalance_db == pytest.approx(0.3 * STEP_DB, rel=1e-4)


def test_best_near_end_outp_smaller():
    result = pick_file("sweep_end.txt")
    outp, outn = read_sweep(CASES / "sweep_end.txt")[14]
    assert result.code == 14 and outp < outn
    assert result.imbalance_db == pytest.approx(0.3 * STEP_DB, rel=1e-4)


def test_tie_goes_to_lower_code():
    result = pick_file("sweep_tie.txt")
    assert result.code == 6
    assert result.imbalances_db[6] == pytest.approx(result.imbalances_db[7], abs=1e-12)


# REFUSALS

@pytest.mark.parametrize("name, fault", [
    ("sweep_short.txt", "truncated sweep, missing code 15"),
    ("sweep_repeat.txt", "repeated code 4"),
    ("sweep_nan.txt", "code 5 outn"),
    ("sweep_word.txt", "code 9 outp"),
    ("no_such_sweep.txt", "cannot read"),
])
def test_bad_file(name, fault):
    with pytest.raises(TrimError, match=fault) as caught:
        read_sweep(CASES / name)
    assert name in str(caught.value)


def test_garbled_reading_names_fault():
    with pytest.raises(TrimError, match="garbled reading 'nan'"):
        read_sweep(CASES / "sweep_nan.txt")
    with pytest.raises(TrimError, match="garbled reading 'overload'"):
        read_sweep(CASES / "sweep_word.txt")


@pytest.mark.parametrize("count, kind", [(15, "truncated"), (17, "long")])
def test_sweep_length(count, kind):
    with pytest.raises(TrimError, match=f"{kind} sweep: {count} codes"):
        pick_code(model(10.2, count), TONE, GAIN_DB)


@pytest.mark.parametrize("value", [math.nan, math.inf, 0.0, -1e-3, "high", None])
def test_garbled_pair(value):
    pairs = model(10.2)
    pairs[3] = (pairs[3][0], value)
    with pytest.raises(TrimError, match="code 3 outn: garbled reading"):
        pick_code(pairs, TONE, GAIN_DB)


def test_amplifier_off():
    with pytest.raises(TrimError, match="amplifier off: code 0 outp"):
        pick_file("sweep_off.txt")


def test_amplifier_off_one_output():
    pairs = model(10.2)
    pairs[12] = (pairs[12][0], pairs[12][1] * 0.05)
    with pytest.raises(TrimError, match="amplifier off: code 12 outn"):
        pick_code(pairs, TONE, GAIN_DB)

    # Same readings pass with a margin wide enough to cover them
    assert pick_code(pairs, TONE, GAIN_DB, margin_db=30.0).code == 10


# COMMAND LINE

def test_command_line(capsys):
    status = main([str(CASES / "sweep_end.txt"), "--tone", "1e-3", "--expected-gain-db", "14"])
    lines = capsys.readouterr().out.splitlines()
    assert status == 0
    assert lines[0] == "code = 14"
    assert lines[1].startswith("imbalance_db = ")
    assert float(lines[1].split("=")[1]) == pytest.approx(0.3 * STEP_DB, abs=1e-4)


def test_command_line_refusal():
    run = subprocess.run(
        [sys.executable, "-m", "listen_pair.trim", str(CASES / "sweep_off.txt"),
         "--tone", "1e-3", "--expected-gain-db", "14"],
        cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
    assert "amplifier off" in run.stderr
    assert run.stdout == ""
