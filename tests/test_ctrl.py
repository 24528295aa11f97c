import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from bench.ctrl import LogError, read_result

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def result(name, figure="failures", total="checks"):
    return read_result((CASES / name).read_text(), figure, total)


# LOGS

def test_passing_log():
    assert result("ctrl_pass.log") == (0, 293)


def test_log_with_failures():
    assert result("ctrl_failures.log") == (11, 293)


def test_reset_log_with_unknowns():
    assert result("ctrl_reset_unknown.log", "unknown_outputs", "samples") == (23, 34)


@pytest.mark.parametrize("name", ["ctrl_garbled.log", "ctrl_watchdog.log"])
def test_garbled_or_missing_line_fails(name):
    with pytest.raises(LogError):
        result(name)


def test_bench_that_checked_nothing_fails():
    with pytest.raises(LogError):
        result("ctrl_no_checks.log", "unknown_outputs", "samples")


def test_repeated_or_excess_count_fails():
    with pytest.raises(LogError):
        read_result("checks = 5\nfailures = 0\nfailures = 0\n", "failures", "checks")
    with pytest.raises(LogError):
        read_result("checks = 5\nfailures = 6\n", "failures", "checks")


# WHOLE BENCH

def bench(root, folder):
    folder.mkdir()
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "bench/ctrl.py"], cwd=root, env=environment,
                          capture_output=True, text=True)


def copy_project(tmp_path):
    root = tmp_path / "project"
    for part in ("rtl", "tb", "bench"):
        shutil.copytree(ROOT / part, root / part)
    return root


def test_bench_passes_the_register(tmp_path):
    run = bench(ROOT, tmp_path / "run")
    assert run.returncode == 0, run.stderr
    assert "failures = 0\n" in run.stdout and "unknown_outputs = 0\n" in run.stdout


def test_bench_catches_a_wrong_reset_code(tmp_path):
    root = copy_project(tmp_path)
    rtl = root / "rtl" / "lna_ctrl.sv"
    text = rtl.read_text()
    assert "7'b00_0_1000" in text
    rtl.write_text(text.replace("7'b00_0_1000", "7'b00_0_1001"))
    run = bench(root, tmp_path / "run")
    assert run.returncode == 0, run.stderr
    failures = int(run.stdout.split("failures = ")[1].split()[0])
    assert failures > 0


def test_bench_fails_on_a_compile_error(tmp_path):
    root = copy_project(tmp_path)
    (root / "rtl" / "lna_ctrl.sv").write_text("module lna_ctrl (\n")
    run = bench(root, tmp_path / "run")
    assert run.returncode != 0
    assert "failures" not in run.stdout
