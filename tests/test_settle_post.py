import math

import numpy as np
import pytest

from bench import settle_post

WRITES = [settle_post.FIRST + index * settle_post.SPACING for index in range(5)]
LEVELS = {"hg": 0.6, "lg": 0.9, "bp": 0.0}
MODES = ["hg", "lg", "hg", "bp", "hg"]

# The one slow node of each change, with its time constant
SLOW = {1: ("d2", 120e-9), 2: ("bpc", 150e-9), 3: ("g2", 60e-9), 4: ("bpcn", 200e-9)}


def record(stop=settle_post.END):
    """Every node steps to its mode's level after each write, with tau 20 ns but for SLOW."""
    time = np.arange(0, stop + 0.5e-9, 1e-9)
    columns = {}
    for name in settle_post.NODES:
        value = np.zeros_like(time)
        level = 0.0
        for index, (write, mode) in enumerate(zip(WRITES, MODES)):
            tau = SLOW[index][1] if index in SLOW and SLOW[index][0] == name else 20e-9
            after = time >= write
            target = LEVELS[mode]
            value[after] = target + (level - target) * np.exp(-(time[after] - write) / tau)
            level = target + (level - target) * math.exp(-settle_post.SPACING / tau)
        columns[settle_post.NODES[name]] = value
    return time, columns


def settling(start, target, tau):
    """Settling time of one step, against the record's last value before the next write."""
    span = settle_post.SPACING - settle_post.SETUP
    final = target + (start - target) * math.exp(-span / tau)
    band = settle_post.ZERO_BAND if abs(final) <= settle_post.ZERO_BAND else 0.01 * abs(final)
    return -tau * math.log(band / abs(start - target) + math.exp(-span / tau))


def write_record(folder, time, columns):
    header = " ".join(["time"] + list(columns))
    rows = np.column_stack([time] + list(columns.values()))
    np.savetxt(folder / "settle.txt", rows, header=header, comments="", fmt="%.9e")


def figures(text):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.splitlines() if "=" in line)}


def test_settle_post_slowest_of_each_change(tmp_path, monkeypatch, capsys):
    write_record(tmp_path, *record())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    settle_post.main()
    printed = figures(capsys.readouterr().out)

    # 1% of 0.9 and 0.6, and 12 mV about 0 after the write to BP
    expected = {"hg_lg": ("d2", settling(0.6, 0.9, 120e-9)), "lg_hg": ("bpc", settling(0.9, 0.6, 150e-9)),
                "hg_bp": ("g2", settling(0.6, 0.0, 60e-9)), "bp_hg": ("bpcn", settling(0.0, 0.6, 200e-9))}
    assert expected["hg_bp"][1] == pytest.approx(60e-9 * math.log(0.6 / 0.012), rel=1e-3)
    for change, (node, seconds) in expected.items():
        assert printed[f"settle_{change}_ns"] == pytest.approx(seconds * 1e9, abs=0.05)
        assert printed[f"settle_{change}_slowest_node"] == list(settle_post.NODES).index(node)
    assert printed["settle_hg_lg_d1_ns"] == pytest.approx(20 * math.log(0.3 / 0.009), abs=0.05)
    assert printed["settle_hg_bp_d1_ns"] == pytest.approx(20 * math.log(0.6 / 0.012), abs=0.05)


@pytest.mark.parametrize("case", ["short", "missing node", "absent"])
def test_settle_post_refuses(case, tmp_path, monkeypatch):
    time, columns = record(7000e-9 if case == "short" else settle_post.END)
    if case == "missing node":
        del columns[settle_post.NODES["vba2"]]
    if case != "absent":
        write_record(tmp_path, time, columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises((SystemExit, ValueError)):
        settle_post.main()
