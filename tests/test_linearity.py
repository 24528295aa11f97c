import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bench import iip3_post, linearity_post
from listen_pair.measure import available_power_dbm

ROOT = Path(__file__).resolve().parents[1]
A1 = 10.0


def peak(dbm):
    return math.sqrt(0.4 * 10 ** (dbm / 10))


def cubic(a3):
    return lambda source: A1 * source + a3 * source**3


def cubic_for(p1db_dbm):
    """Third-order coefficient that puts a single tone's 1 dB compression at p1db_dbm."""
    return -(1 - 10 ** (-1 / 20)) * 4 / 3 * A1 / peak(p1db_dbm) ** 2


def single_tone_gain_db(a3, dbm):
    return 20 * math.log10(A1 + 3 / 4 * a3 * peak(dbm) ** 2)


def compression_dbm(a3, reference_dbm):
    """Level where a cubic's single-tone gain lies 1 dB under its gain at the reference level."""
    c = 3 / 4 * a3 / A1
    square = (10 ** (-1 / 20) * (1 + c * peak(reference_dbm) ** 2) - 1) / c
    return available_power_dbm(math.sqrt(square))


def two_tone_iip3(a3, dbm):
    """IIP3 that a cubic reads at one level per tone, from its fundamental and product there."""
    amplitude = peak(dbm)
    fundamental = A1 * amplitude + 9 / 4 * a3 * amplitude**3
    product = 3 / 4 * abs(a3) * amplitude**3
    return dbm + 10 * math.log10(fundamental / product)


# LINEARITY DECK

def linearity_record(amplifier, lower=-30.0, upper=-25.0, reference=-28.0, first=-18.0, step=1.0, levels=5, end=None):
    """A record laid out as bench/linearity.inc writes it, through a memoryless amplifier."""
    stop = 1582e-9 + 6e-9 * levels if end is None else end
    t = np.arange(1470e-9, stop + 2.5e-12, 5e-12)
    two = np.select([(t >= 1480e-9) & (t < 1530e-9), (t >= 1530e-9) & (t < 1570e-9)], [peak(lower), peak(upper)], 0.0)
    one = np.where((t >= 1570e-9) & (t < 1582e-9), peak(reference), 0.0)
    for k in range(levels):
        one = np.where((t >= 1582e-9 + 6e-9 * k) & (t < 1588e-9 + 6e-9 * k), peak(first + k * step), one)
    source = (two * (np.sin(2 * np.pi * 1.50e9 * t) + np.sin(2 * np.pi * 1.55e9 * t))
              + one * np.sin(2 * np.pi * 1.5e9 * t))
    return {"time": t, "vd": amplifier(source), "v(src)": source}


def test_linearity_of_a_cubic():
    a3 = cubic_for(-16.0)
    values = linearity_post.figures(linearity_record(cubic(a3)))
    assert values["p_lower_dbm"] == pytest.approx(-30.0, abs=0.01)
    assert values["p_upper_dbm"] == pytest.approx(-25.0, abs=0.01)
    assert values["iip3_lower_level_dbm"] == pytest.approx(two_tone_iip3(a3, -30.0), abs=0.02)
    assert values["iip3_dbm"] == pytest.approx(two_tone_iip3(a3, -25.0), abs=0.02)
    assert values["iip3_dbm"] == pytest.approx(-6.55, abs=0.1)
    assert values["im3_slope"] == pytest.approx(3.0, abs=0.01)
    assert values["fund_slope"] < 0.99
    assert values["sweep_start_dbm"] == pytest.approx(-28.0, abs=0.01)
    assert values["gain_small_db"] == pytest.approx(single_tone_gain_db(a3, -28.0), abs=0.005)
    assert values["p1db_dbm"] == pytest.approx(compression_dbm(a3, -28.0), abs=0.05)
    assert values["p1db_dbm"] == pytest.approx(-15.8, abs=0.1)


def test_linearity_twice_the_cubic_compresses_3_db_sooner():
    values = linearity_post.figures(linearity_record(cubic(2 * cubic_for(-16.0)), first=-21.0, reference=-31.0))
    assert values["p1db_dbm"] == pytest.approx(compression_dbm(2 * cubic_for(-16.0), -31.0), abs=0.05)
    assert values["p1db_dbm"] == pytest.approx(-18.8, abs=0.1)
    assert values["iip3_dbm"] == pytest.approx(two_tone_iip3(2 * cubic_for(-16.0), -25.0), abs=0.02)


@pytest.mark.parametrize("case, fault", [
    ("expanding", "no compression point"),
    ("late levels", "levels must start lower"),
    ("close reference", "less than 10 dB"),
    ("cut short", "not after 1 to 12 levels"),
    ("late start", "after the two tones"),
])
def test_linearity_refuses(case, fault):
    a3 = cubic_for(-16.0)
    if case == "expanding":
        record = linearity_record(cubic(-a3))
    elif case == "late levels":
        record = linearity_record(cubic(a3), first=-15.0)
    elif case == "close reference":
        record = linearity_record(cubic(a3), reference=-22.0)
    elif case == "cut short":
        record = linearity_record(cubic(a3), end=1603e-9)
    else:
        record = {name: values[5000:] for name, values in linearity_record(cubic(a3)).items()}
    with pytest.raises(ValueError, match=fault):
        linearity_post.figures(record)


def test_linearity_post_fails_on_a_missing_file(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "linearity_post.py")], cwd=ROOT,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert done.returncode != 0
    assert "linearity:" in done.stderr


# IIP3 DECK

def iip3_record(amplifier, end=200e-9):
    """A record laid out as bench/iip3.sp writes it: -30 dBm a tone, then -25 dBm from 100 ns."""
    t = np.arange(0, end + 5e-12, 10e-12)
    envelope = np.where(t < 100e-9, peak(-30.0), peak(-25.0))
    source = envelope * (np.sin(2 * np.pi * 1.50e9 * t) + np.sin(2 * np.pi * 1.52e9 * t))
    return {"time": t, "vd": amplifier(source), "v(src)": source}


def test_iip3_of_a_cubic():
    a3 = cubic_for(-16.0)
    values = iip3_post.figures(iip3_record(cubic(a3)))
    assert values["p_lower_dbm"] == pytest.approx(-30.0, abs=0.01)
    assert values["p_in_dbm"] == pytest.approx(-25.0, abs=0.01)
    for name in ("iip3_low_dbm", "iip3_high_dbm", "iip3_dbm"):
        assert values[name] == pytest.approx(two_tone_iip3(a3, -25.0), abs=0.02)
    assert values["iip3_lower_level_dbm"] == pytest.approx(two_tone_iip3(a3, -30.0), abs=0.02)
    assert values["im3_slope"] == pytest.approx(3.0, abs=0.01)
    assert available_power_dbm(peak(-25.0)) == pytest.approx(-25.0)


def test_iip3_refuses_a_short_record():
    with pytest.raises(ValueError, match="before the upper level"):
        iip3_post.figures(iip3_record(cubic(cubic_for(-16.0)), end=180e-9))
