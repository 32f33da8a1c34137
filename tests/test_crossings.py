"""Crossing table: every run that fails shows as a failure."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import crossings  # noqa: E402

CLOSING = "Not a sign-off. Schematic of saddle_rauch; runs in build/crossings/x/ac/spec"
AC_FIGURES = "z_kohm = 8.2\nf3db_mhz = 13.4\npeaking_db = 0\n"
F3DB_MET = "row f3db, met on the schematic: 9.5 MHz (at least 7, at most 13) at x"
F3DB_MISSED = "row f3db, missed on the schematic: 13.4 MHz (at least 7, at most 13) at x"


def write_run(root, bench, lines, status, run_log=None, post_log=None):
    base = root / crossings.RUNS / "x"
    folder = base / bench / "spec" / bench / "x"
    folder.mkdir(parents=True)
    (base / f"{bench}.log").write_text("\n".join(lines + [CLOSING]) + "\n")
    if status is not None:
        (base / f"{bench}.status").write_text(f"{status}\n")
    if run_log is not None:
        (folder / "run.log").write_text(run_log)
    if post_log is not None:
        (folder / "post.log").write_text(post_log)


@pytest.fixture
def root(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    return tmp_path


def test_complete_run_is_read(root):
    write_run(root, "ac", [F3DB_MET], 0, run_log="Doing analysis at TEMP = 27\n" + AC_FIGURES)
    run = crossings.read_run("x", "ac")
    print(f"problems: {run.problems}")
    assert not run.failed
    assert run.figures["f3db_mhz"] == ["13.4"]
    assert run.netlist == "Schematic of saddle_rauch"


def test_missed_row_is_a_miss_and_not_a_failure(root):
    write_run(root, "ac", [F3DB_MISSED], 1, run_log=AC_FIGURES)
    run = crossings.read_run("x", "ac")
    assert not run.failed
    assert crossings.verdict_text(run, {"f3db": {}}) == "f3db missed"


def test_every_case_is_kept_in_order(root):
    post = "".join(f"crossover_mhz = {low}\nlg10m_db = 1\npm_deg = 2\ngm_dip_db = 3\ngm_hi_db = 4\n"
                   for low in ("89.2", "132.8"))
    write_run(root, "loop", [F3DB_MET], 0, run_log="", post_log=post)
    run = crossings.read_run("x", "loop")
    assert not run.failed
    assert crossings.figure_cell(run, "crossover_mhz") == "89.2 / 132.8"


@pytest.mark.parametrize("case", [
    "no post log",
    "no run log",
    "no status",
    "not measured",
    "exit 1 with no miss",
    "exit 0 with a miss",
    "exit 2",
    "no rows",
    "figure not a number",
    "figure without a column",
])
def test_broken_run_fails(root, case):
    lines, status = [F3DB_MET], 0
    run_log, post_log = "", "crossover_mhz = 1\nlg10m_db = 1\npm_deg = 1\ngm_dip_db = 1\ngm_hi_db = 1\n" * 2
    if case == "no post log":
        post_log = None
    elif case == "no run log":
        run_log = None
    elif case == "no status":
        status = None
    elif case == "not measured":
        lines = ["row phase_margin, not measured: 1 of 1 runs gave no value: at x"]
        status = 1
    elif case == "exit 1 with no miss":
        status = 1
    elif case == "exit 0 with a miss":
        lines = [F3DB_MISSED]
    elif case == "exit 2":
        status = 2
    elif case == "no rows":
        lines = []
    elif case == "figure not a number":
        post_log = post_log.replace("pm_deg = 1", "pm_deg = nan", 1)
    elif case == "figure without a column":
        post_log += "extra_db = 1\n"
    write_run(root, "loop", lines, status, run_log=run_log, post_log=post_log)
    run = crossings.read_run("x", "loop")
    print(f"{case}: {run.problems}")
    assert run.failed
    assert crossings.verdict_text(run, {}) == "run failed"


def test_run_never_started_fails(root):
    run = crossings.read_run("x", "thd")
    assert run.failed
    assert "not run" in run.problems[0]
