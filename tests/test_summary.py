import shutil

import pytest

from listen_pair.summary import LABEL, RunError, main, read_figures, summarise
from simulated import CASES

RUN = CASES / "run_tt"


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(RUN, folder)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def drop_lines(path, start):
    lines = path.read_text().splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith(start)]
    assert len(kept) == len(lines) - 1
    path.write_text("".join(kept))


def table_lines(lines):
    return {line[:LABEL].strip(): line[LABEL:].split() for line in lines[3:20]}


# TABLE

def test_complete_run(capsys):
    assert main([str(RUN)]) == 0
    out = capsys.readouterr().out.splitlines()
    rows = table_lines(out)
    assert rows["picked code"] == ["7", "-", "-"]
    assert rows["gain"] == ["19.51", "dB", "at", "least", "14", "yes"]
    assert rows["NF"] == ["2.83", "dB", "at", "least", "0,", "at", "most", "5", "yes"]
    assert rows["return loss"] == ["10.25", "dB", "at", "least", "8", "yes"]
    assert rows["power"] == ["20.01", "mW", "at", "most", "24", "yes"]
    assert rows["tone gain"] == ["23.45", "dB", "at", "least", "14", "yes"]
    assert rows["model error"] == ["0.06", "dB", "at", "least", "0,", "at", "most", "0.5", "yes"]
    assert rows["LG step, least"] == ["9.44", "dB", "at", "least", "8", "yes"]
    assert rows["BP NF"] == ["8.25", "dB", "at", "most", "10", "yes"]
    assert out[-1] == "Netlists: lna_core extracted from the layout; lna_bias, lna_dac, sg13g2_buf_1 on the schematic"


def test_own_rows_after_the_locked_ones_are_read(run, capsys):
    # the run's table holds the locked rows, then the project's own: model_nf_band and the modes
    text = (run / "spec" / "table.md").read_text()
    assert text.index("noise figure at 1.5 GHz") < text.index("at 0.7, 1.5 and 2.5 GHz") < text.index("LG noise figure")
    assert main([str(run)]) == 0
    rows = table_lines(capsys.readouterr().out.splitlines())
    assert rows["model error"][0] == "0.06"
    assert rows["BP power"] == ["0.06", "mW", "at", "most", "0.2", "yes"]


def test_run_without_model_fails_and_shows_the_rest(run, capsys):
    # as signoff sim leaves a run of trim, op and tone alone
    drop_lines(run / "spec" / "table.md", "| model against transistors, noise figure at 1.5 GHz")
    drop_lines(run / "spec" / "table.md", "| model against transistors, noise figure at 0.7")
    drop_lines(run / "spec" / "values.csv", "model_nf,")
    drop_lines(run / "spec" / "values.csv", "model_nf_band,")
    assert main([str(run)]) == 1
    captured = capsys.readouterr()
    rows = table_lines(captured.out.splitlines())
    assert rows["model error"] == ["-", "at", "least", "0,", "at", "most", "0.5", "not", "run"]
    assert rows["gain"][0] == "19.51" and rows["power"][0] == "20.01"
    assert "missing model error (row model_nf, model.nf_error_db): not run" in captured.err


def test_row_not_measured_is_missing(run, capsys):
    edit(run / "spec" / "table.md", "| 20.009 | mW | tt | 20.009 | 20.009 | met on the schematic |",
         "|  | mW |  |  |  | not measured |")
    drop_lines(run / "spec" / "values.csv", "power,")
    assert main([str(run)]) == 1
    assert "missing power (row power, op.power_mw): not measured" in capsys.readouterr().err


def test_missed_row_reads_no(run, capsys):
    edit(run / "spec" / "values.csv", "power,tt,20.00892", "power,tt,25.5")
    edit(run / "spec" / "table.md", "| 20.009 | mW | tt | 20.009 | 20.009 | met on the schematic |",
         "| 25.5 | mW | tt | 25.5 | 25.5 | missed on the schematic |")
    assert main([str(run)]) == 0
    assert table_lines(capsys.readouterr().out.splitlines())["power"] == ["25.50", "mW", "at", "most", "24", "no"]


def test_core_on_the_schematic(run):
    (run / "netlists" / "lna_core.spice").rename(run / "netlists" / "lna_core.schematic.spice")
    lines, missing = summarise(run)
    assert lines[-1] == "Netlists: lna_bias, lna_core, lna_dac, sg13g2_buf_1 on the schematic"
    assert not missing


def test_missing_code_is_missing(run, capsys):
    drop_lines(run / "spec" / "trim" / "tt" / "command.log", "code = ")
    assert main([str(run)]) == 1
    assert "missing picked code (trim.code in" in capsys.readouterr().err


@pytest.mark.parametrize("case, fault", [
    ("no command log", "command.log: cannot read"),
    ("garbled code", r"command.log:1: code is not a number \('eight'\)"),
    ("garbled value", r"values.csv:2: gain is not a number \('19.5x'\)"),
    ("short line", "values.csv:2: garbled line"),
    ("unknown row", "table.md:3: 'differential gain' is no row"),
    ("no table", "table.md: cannot read"),
    ("no netlists", "netlists: no netlists"),
    ("other corner", "row gain has its worst at 'ss_hot'"),
])
def test_refuses(run, capsys, case, fault):
    spec = run / "spec"
    if case == "no command log":
        (spec / "trim" / "tt" / "command.log").unlink()
    elif case == "garbled code":
        edit(spec / "trim" / "tt" / "command.log", "code = 7\n", "code = eight\n")
    elif case == "garbled value":
        edit(spec / "values.csv", "gain,tt,19.5061", "gain,tt,19.5x")
    elif case == "short line":
        edit(spec / "values.csv", "gain,tt,19.5061,dB,schematic", "gain,tt")
    elif case == "unknown row":
        edit(spec / "table.md", "| differential voltage gain, least from 0.7 to 2.5 GHz, at the picked code |",
             "| differential gain |")
    elif case == "no table":
        (spec / "table.md").unlink()
    elif case == "no netlists":
        shutil.rmtree(run / "netlists")
    else:
        edit(spec / "table.md", "| 19.506 | dB | tt |", "| 19.506 | dB | ss_hot |")
    with pytest.raises(RunError, match=fault):
        summarise(run)
    assert main([str(run)]) == 1
    assert "summary: " in capsys.readouterr().err


# FIGURES OF A BENCH LOG

def test_read_figures(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("code = 8\ngain_db = -2.5e+01\nidd = -1.6e-02 from= 2e-07 to= 3e-07\nnote: code = 9 later\n"
                   "code = 9\n")
    assert read_figures(log) == {"code": 9.0, "gain_db": -25.0}
    log.write_text("nf_db = nan\n")
    with pytest.raises(RunError, match="nf_db is nan"):
        read_figures(log)
    with pytest.raises(RunError, match="cannot read"):
        read_figures(tmp_path / "absent.log")
