"""Crossing table: every run that fails shows as a failure."""

import shutil
import sys
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import crossings  # noqa: E402

# blocks as the crossings' own configuration gives them
BLOCKS = crossings.load_config(crossings.CONFIG)[2]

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
    run = crossings.read_run("x", "ac", blocks=BLOCKS)
    print(f"problems: {run.problems}")
    assert not run.failed
    assert run.figures["f3db_mhz"] == ["13.4"]
    assert run.netlist == "Schematic of saddle_rauch"
    assert run.schematic == {"saddle_rauch"}


def test_missed_row_is_a_miss_and_not_a_failure(root):
    write_run(root, "ac", [F3DB_MISSED], 1, run_log=AC_FIGURES)
    run = crossings.read_run("x", "ac", blocks=BLOCKS)
    assert not run.failed
    assert crossings.verdict_text(run, {"f3db": {}}) == "f3db missed"


def test_every_case_is_kept_in_order(root):
    post = "".join(f"crossover_mhz = {low}\nlg10m_db = 1\npm_deg = 2\ngm_dip_db = 3\ngm_hi_db = 4\n"
                   for low in ("89.2", "132.8"))
    write_run(root, "loop", [F3DB_MET], 0, run_log="", post_log=post)
    run = crossings.read_run("x", "loop", blocks=BLOCKS)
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
    run = crossings.read_run("x", "loop", blocks=BLOCKS)
    print(f"{case}: {run.problems}")
    assert run.failed
    assert crossings.verdict_text(run, {}) == "run failed"


def test_run_never_started_fails(root):
    run = crossings.read_run("x", "thd", blocks=BLOCKS)
    assert run.failed
    assert "not run" in run.problems[0]


NARROW_F3DB_MISSED = ("row narrow_f3db, missed on the schematic: 3.31 MHz "
                      "(at least 1.75, at most 3.25) at x bw=1")
NARROW_PM_MET = ("row narrow_phase_margin, met on the schematic: 47.1 deg (at least 45) "
                 "at x bw=1; 2 values from 47.1 to 60.2")
LOOP_FIGURES = "crossover_mhz = 1\nlg10m_db = 1\npm_deg = 1\ngm_dip_db = 1\ngm_hi_db = 1\n"


def write_narrow(root, bench, run_log="", post_log=None):
    folder = root / crossings.RUNS / "x" / bench / "spec" / bench / "x_bw_1"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(run_log)
    if post_log is not None:
        (folder / "post.log").write_text(post_log)


def bench_figures(bench):
    cases, names = crossings.BENCHES[bench]
    return "".join(f"{name} = 1\n" for name in names) * max(len(cases), 1)


def test_narrow_mode_is_read_from_its_own_folder_and_rows(root):
    write_run(root, "ac", [F3DB_MET, NARROW_F3DB_MISSED], 1, run_log=AC_FIGURES)
    write_narrow(root, "ac", run_log=AC_FIGURES.replace("13.4", "3.31"))
    wide = crossings.read_run("x", "ac", blocks=BLOCKS)
    narrow = crossings.read_run("x", "ac", "narrow", blocks=BLOCKS)
    print(f"wide: {wide.problems}, narrow: {narrow.problems}")
    assert not wide.failed and not narrow.failed
    assert wide.figures["f3db_mhz"] == ["13.4"]
    assert narrow.figures["f3db_mhz"] == ["3.31"]
    assert [row[0] for row in wide.rows] == ["f3db"]
    assert [row[0] for row in narrow.rows] == ["narrow_f3db"]
    assert crossings.verdict_text(wide, {}) == "all met"
    assert crossings.verdict_text(narrow, {}) == "narrow_f3db missed"
    assert crossings.DETAIL.match(narrow.rows[0][2]).groups() == ("3.31 MHz", "at least 1.75, at most 3.25")


def test_narrow_row_over_two_cases_is_read(root):
    write_run(root, "loop", [F3DB_MET, NARROW_PM_MET], 0, run_log="", post_log=LOOP_FIGURES * 2)
    write_narrow(root, "loop", post_log=LOOP_FIGURES * 2)
    narrow = crossings.read_run("x", "loop", "narrow", blocks=BLOCKS)
    print(f"narrow: {narrow.problems}")
    assert not narrow.failed
    assert narrow.rows == [("narrow_phase_margin", "met", NARROW_PM_MET.split(": ", 1)[1])]
    assert crossings.DETAIL.match(narrow.rows[0][2]).groups() == ("47.1 deg", "at least 45")


@pytest.mark.parametrize("case", ["printed short", "no folder", "no rows"])
def test_broken_narrow_mode_fails_alone(root, case):
    lines = [F3DB_MET] if case == "no rows" else [F3DB_MET, NARROW_PM_MET]
    write_run(root, "loop", lines, 0, run_log="", post_log=LOOP_FIGURES * 2)
    if case == "printed short":
        write_narrow(root, "loop", post_log=LOOP_FIGURES)
    elif case == "no rows":
        write_narrow(root, "loop", post_log=LOOP_FIGURES * 2)
    wide = crossings.read_run("x", "loop", blocks=BLOCKS)
    narrow = crossings.read_run("x", "loop", "narrow", blocks=BLOCKS)
    print(f"{case}: {narrow.problems}")
    assert not wide.failed
    assert narrow.failed
    assert crossings.verdict_text(narrow, {}) == "run failed"


def test_narrow_miss_explains_the_exit_status_of_the_wide_mode(root):
    write_run(root, "ac", [F3DB_MET, NARROW_F3DB_MISSED], 1, run_log=AC_FIGURES)
    wide = crossings.read_run("x", "ac", blocks=BLOCKS)
    print(f"wide: {wide.problems}")
    assert not wide.failed


@pytest.fixture
def page(root, monkeypatch):
    corner = {"name": "x", "process": "tt", "vdd": 1.8, "temp": 27}
    monkeypatch.setattr(crossings, "load_config", lambda path: ([corner], {}, BLOCKS))
    path = root / crossings.OUTPUT
    path.parent.mkdir(parents=True)
    path.write_text("committed page\n")
    return path


@pytest.mark.parametrize("done", [(), ("ac",), ("thd", "startup", "recovery", "loop")],
                         ids=["none", "ac alone", "all but ac"])
def test_missing_run_leaves_the_page_untouched(page, root, done):
    for bench in done:
        write_run(root, bench, [F3DB_MET], 0, run_log=bench_figures(bench))
    status = crossings.main([])
    print(f"runs {done}: exit {status}, page {page.read_text()!r}")
    assert status != 0
    assert page.read_text() == "committed page\n"


def test_failed_narrow_mode_is_written_and_fails(page, root):
    for bench in crossings.BENCHES:
        write_run(root, bench, [F3DB_MET, NARROW_PM_MET], 0, run_log=bench_figures(bench))
        write_narrow(root, bench, run_log=bench_figures(bench))
    (root / crossings.RUNS / "x" / "ac" / "spec" / "ac" / "x_bw_1" / "run.log").write_text("")
    status = crossings.main([])
    text = page.read_text()
    print(f"exit {status}")
    assert status == 1
    assert "Generated by doc/crossings.py" in text
    assert "z_kohm printed 0 times, not 1" in text
    assert "Narrow mode, bw high" in text


def test_complete_runs_write_the_page(page, root):
    for bench in crossings.BENCHES:
        write_run(root, bench, [F3DB_MET, NARROW_PM_MET], 0, run_log=bench_figures(bench))
        write_narrow(root, bench, run_log=bench_figures(bench))
    status = crossings.main([])
    text = page.read_text()
    print(f"exit {status}")
    assert status == 0
    assert "None. Every run printed each of its figures in both modes" in text
    every = f"all {len(crossings.BENCHES)} runs"
    assert f"* ``Not a sign-off. Schematic of saddle_rauch``, {every}" in text
    assert page_row(text, "saddle_rauch") == ["``saddle_rauch``", "schematic, ``spice/saddle_rauch.spice``",
                                              every]
    assert page_row(text, "saddle_ota") == ["``saddle_ota``",
                                            "layout ``build/layout/saddle_ota.gds``, extracted by Magic",
                                            every]


# netlists of the blocks

def page_row(text, block):
    """Cells of the netlist table's row for a block."""
    lines = text.splitlines()
    start = lines.index(f"   * - ``{block}``")
    return [lines[start][len("   * - "):]] + [line[len("     - "):] for line in lines[start + 1:start + 3]]


def test_configuration_extracts_every_block():
    corners = [corner["name"] for corner in crossings.load_config(crossings.CONFIG)[0]]
    print(f"corners: {corners}")
    print(f"blocks: {BLOCKS}")
    assert "ss_hot" in corners
    assert not {"tt", "ss_cold", "ff_hot"} & set(corners)
    assert list(BLOCKS) == ["saddle_rauch", "saddle_ota", "saddle_cmfb", "saddle_bias"]
    for name, (configured, schematic, source) in BLOCKS.items():
        assert configured == f"layout ``build/layout/{name}.gds``, extracted by Magic"
        assert schematic == f"schematic, ``spice/{name}.spice``"
        assert source == Path("signoff") / "saddle_sense.toml"


def test_block_without_layout_runs_its_schematic():
    config = {"library": ({"cells": ["a", "b"], "schematic": "spice/{cell}.spice"}, Path("x.toml")),
              "cells": {"a": ({"name": "a", "layout": "a.gds"}, Path("y.toml"))}}
    blocks = crossings.block_netlists(config)
    assert blocks["a"] == ("layout ``a.gds``, extracted by Magic", "schematic, ``spice/a.spice``",
                           Path("y.toml"))
    assert blocks["b"] == ("schematic, ``spice/b.spice``", "schematic, ``spice/b.spice``", Path("x.toml"))


@pytest.mark.parametrize("config", [
    {"library": None, "cells": {}},
    {"library": ({"cells": []}, Path("x.toml")), "cells": {}},
    {"library": ({"cells": ["a"]}, Path("x.toml")), "cells": {}},
    {"library": ({"cells": ["a"], "schematic": "a.spice"}, Path("x.toml")),
     "cells": {"a": ({"name": "a", "parasitics": "c"}, Path("x.toml"))}},
], ids=["no library", "no cells", "no schematic", "unknown netlist key"])
def test_configuration_that_names_no_netlist_fails(config):
    with pytest.raises(ValueError) as error:
        crossings.block_netlists(config)
    print(f"error: {error.value}")


def copy_case(root, case):
    """A saved signoff log of the ac bench at tt, with the run's figures."""
    base = root / crossings.RUNS / "tt"
    base.mkdir(parents=True)
    shutil.copy(CASES / case, base / "ac.log")
    (base / "ac.status").write_text("0\n")
    for folder in ("tt", "tt_bw_1"):
        path = base / "ac" / "spec" / "ac" / folder
        path.mkdir(parents=True)
        (path / "run.log").write_text(AC_FIGURES)


@pytest.mark.parametrize("case, schematic", [
    ("crossings_ac_extracted.log", set()),
    ("crossings_ac_bias_schematic.log", {"saddle_bias"}),
])
@pytest.mark.parametrize("mode", ["wide", "narrow"])
def test_saved_log_names_its_netlists(root, case, schematic, mode):
    copy_case(root, case)
    run = crossings.read_run("tt", "ac", mode, blocks=BLOCKS)
    print(f"{case} {mode}: {run.netlist}, problems {run.problems}")
    assert not run.failed
    assert run.schematic == schematic
    assert len(run.rows) == 4


@pytest.mark.parametrize("case", ["crossings_ac_truncated.log", "crossings_ac_unknown_netlist.log"])
def test_garbled_netlist_line_fails(root, case):
    copy_case(root, case)
    run = crossings.read_run("tt", "ac", blocks=BLOCKS)
    print(f"{case}: {run.problems}")
    assert run.failed
    assert crossings.verdict_text(run, {}) == "run failed"


@pytest.mark.parametrize("line", [
    "Not a sign-off. Schematic of saddle_dac; runs in build/crossings/tt/ac/spec",
    "Not a sign-off. Schematic of saddle_bias saddle_ota; runs in build/crossings/tt/ac/spec",
    "Not a sign-off. Schematic of ; runs in build/crossings/tt/ac/spec",
], ids=["unknown block", "no comma", "no block"])
def test_schematic_of_what_is_not_configured_fails(root, line):
    copy_case(root, "crossings_ac_bias_schematic.log")
    log = root / crossings.RUNS / "tt" / "ac.log"
    log.write_text(log.read_text().replace(
        "Not a sign-off. Schematic of saddle_bias; runs in build/crossings/tt/ac/spec", line))
    run = crossings.read_run("tt", "ac", blocks=BLOCKS)
    print(f"{line}: {run.problems}")
    assert run.failed


def test_extracted_netlists_need_a_layout_for_every_block(root):
    copy_case(root, "crossings_ac_extracted.log")
    log = root / crossings.RUNS / "tt" / "ac.log"
    log.write_text(log.read_text().replace("Configured netlists", "Extracted netlists"))
    run = crossings.read_run("tt", "ac", blocks=BLOCKS)
    print(f"every block drawn: {run.problems}")
    assert not run.failed
    assert run.schematic == set()

    one_undrawn = dict(BLOCKS, saddle_bias=(BLOCKS["saddle_bias"][1],) * 2 + (BLOCKS["saddle_bias"][2],))
    run = crossings.read_run("tt", "ac", blocks=one_undrawn)
    print(f"saddle_bias undrawn: {run.problems}")
    assert run.failed


def test_run_closed_twice_fails(root):
    copy_case(root, "crossings_ac_extracted.log")
    log = root / crossings.RUNS / "tt" / "ac.log"
    log.write_text(log.read_text() * 2)
    run = crossings.read_run("tt", "ac", blocks=BLOCKS)
    print(f"problems: {run.problems}")
    assert run.failed


def test_page_tells_each_netlist_apart(root):
    copy_case(root, "crossings_ac_extracted.log")
    extracted = {mode: crossings.read_run("tt", "ac", mode, blocks=BLOCKS) for mode in crossings.MODES}
    shutil.rmtree(root / crossings.RUNS)
    copy_case(root, "crossings_ac_bias_schematic.log")
    schematic = {mode: crossings.read_run("tt", "ac", mode, blocks=BLOCKS) for mode in crossings.MODES}
    for run in schematic.values():
        run.corner = "ss_hot"
    runs = {}
    for group in (extracted, schematic):
        for mode, run in group.items():
            runs[run.corner, "ac", mode] = run
    text = "\n".join(crossings.netlist_section(BLOCKS, runs))
    print(text)
    assert page_row(text, "saddle_ota")[2] == "all 2 runs"
    rows = [line for line in text.splitlines() if line.startswith("     - ")]
    assert "     - layout ``build/layout/saddle_bias.gds``, extracted by Magic" in rows
    assert "     - 1 of 2 runs (tt/ac)" in rows
    assert "     - schematic, ``spice/saddle_bias.spice``" in rows
    assert "     - 1 of 2 runs (ss_hot/ac)" in rows
    assert "* ``Not a sign-off. Configured netlists``, 1 of 2 runs (tt/ac)" in text
    assert "* ``Not a sign-off. Schematic of saddle_bias``, 1 of 2 runs (ss_hot/ac)" in text


def test_page_shows_a_run_that_named_no_netlist(root):
    copy_case(root, "crossings_ac_truncated.log")
    runs = {("tt", "ac", mode): crossings.read_run("tt", "ac", mode, blocks=BLOCKS)
            for mode in crossings.MODES}
    text = "\n".join(crossings.netlist_section(BLOCKS, runs))
    print(text)
    assert "* no closing line, the one run" in text
    assert "No run named the netlists of its blocks." in text
    assert "extracted by Magic" not in text
