"""Crossing table from the runs of `make crossings`."""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = Path("crossings") / "saddle_sense.toml"
RUNS = Path("build") / "crossings"
OUTPUT = Path("doc") / "crossings.rst"
COMMAND = ("signoff sim crossings/saddle_sense.toml BENCH --corner CORNER --samples 0 -j 2 "
           "--out build/crossings/CORNER/BENCH")

# Each bench prints its figures once for every case, in this order. The
# longest benches come first, so that three runs at a time end together.
BENCHES = {
    "thd": ((), ("lfb_steer_pct", "thd_floor_dbc", "vod_pp_v", "thd_dbc")),
    "startup": (("10 us ramp", "10 ms ramp"), ("settle_us",)),
    "cmrail": (("outputs at vdd", "outputs at vss"), ("settle_ns", "ring_mv")),
    "recovery": (("250 uA step", "one output clipped", "5 us release ramp"),
                 ("lfb_steer_pct", "settle_ns", "ring_mv", "cm_jump_mv", "cm_settle_ns")),
    "loop": (("2 pF ADC load", "no ADC load"),
             ("crossover_mhz", "lg10m_db", "pm_deg", "gm_dip_db", "gm_hi_db")),
    "cmloop": (("2 pF ADC load", "no ADC load"),
               ("crossover_mhz", "pm_deg", "gm_dip_db", "gm_hi_db")),
    "ac": ((), ("z_kohm", "f3db_mhz", "peaking_db")),
}
TABLE_ORDER = ("ac", "loop", "cmloop", "cmrail", "recovery", "startup", "thd")

# signoff runs a bench with narrow rows twice, once as in the specification
# and once with bw high, and gives the second run its own folder.
MODES = {"wide": "", "narrow": "_bw_1"}

FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")
ROW = re.compile(r"^row (\w+), (.+?): (.*)$")
DETAIL = re.compile(r"^(\S+ \S+) \((.*?)\) at \S+?(?: bw=1)?(?:;|$)")
NARROW = re.compile(r" at \S+ bw=1(?:;|$)")
NETLIST = re.compile(r"^Not a sign-off\. (.*?); runs in ")

# signoff closes a run with "Configured netlists" where every block ran the
# netlist that its [[cell]] entry gives it, with "Extracted netlists" where
# the [library] gives every block its layout, and otherwise names the blocks
# that fell back to their schematics.
CONFIGURED = "Configured netlists"
EXTRACTED = "Extracted netlists"
SCHEMATIC = re.compile(r"^Schematic of (\w+(?:, \w+)*)$")


class Run:
    """One mode of a signoff sim run of one bench at one crossing."""

    def __init__(self, corner, bench, mode="wide"):
        self.corner = corner
        self.bench = bench
        self.mode = mode
        self.status = None
        self.rows = []
        self.netlist = None
        self.schematic = set()
        self.figures = {}
        self.problems = []

    @property
    def failed(self):
        return bool(self.problems)


def read_config(path):
    """Corners of a configuration, and the rows, library and cells that it includes."""
    data = tomllib.loads((ROOT / path).read_text())
    config = {"corners": [], "rows": {}, "library": None, "cells": {}}
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        part = read_config(Path(name))
        config["rows"].update(part["rows"])
        config["cells"].update(part["cells"])
        config["library"] = config["library"] or part["library"]
    config["corners"] = data.get("corner", [])
    for spec in data.get("spec", []):
        config["rows"][spec["name"]] = spec
    for cell in data.get("cell", []):
        config["cells"][cell["name"]] = (cell, path)
    if "library" in data:
        config["library"] = (data["library"], path)
    return config


def schematic_text(library, cell):
    schematic = cell.get("schematic", library.get("schematic"))
    if schematic is None:
        raise ValueError(f"no schematic is configured for {cell['name']}")
    paths = [schematic] if isinstance(schematic, str) else schematic
    return "schematic, " + ", ".join(f"``{path.format(cell=cell['name'])}``" for path in paths)


def block_netlists(config):
    """Netlist that the configuration gives each block, and its schematic."""
    if config["library"] is None:
        raise ValueError("no [library] is configured")
    library, source = config["library"]
    blocks = {}
    for name in library.get("cells", []):
        cell, cell_source = config["cells"].get(name, ({}, source))
        cell = dict(cell, name=name)
        unknown = set(cell) - {"name", "layout", "schematic"}
        if unknown:
            raise ValueError(f"{name}: no wording for its key {', '.join(sorted(unknown))}")
        layout = cell.get("layout", library.get("layout"))
        schematic = schematic_text(library, cell)
        if layout is None:
            blocks[name] = (schematic, schematic, cell_source)
        else:
            extracted = f"layout ``{layout.format(cell=name)}``, extracted by Magic"
            blocks[name] = (extracted, schematic, cell_source)
    if not blocks:
        raise ValueError("the library lists no cell")
    return blocks


def bench_list():
    """The benches of TABLE_ORDER as a sentence, ``ac``, ... and ``thd``."""
    names = [f"``{bench}``" for bench in TABLE_ORDER]
    return ", ".join(names[:-1]) + " and " + names[-1]


def load_config(path):
    """Crossings of a configuration, every row that it includes and its blocks."""
    config = read_config(path)
    return config["corners"], config["rows"], block_netlists(config)


def read_figures(run, folder):
    if not (folder / "run.log").exists():
        run.problems.append(f"{(folder / 'run.log').relative_to(ROOT)} is missing")

    # A missing post.log shows as figures printed short.
    for log in ("run.log", "post.log"):
        path = folder / log
        if not path.exists():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                run.figures.setdefault(match.group(1), []).append(match.group(2))


def check_figures(run):
    cases, names = BENCHES[run.bench]
    count = max(len(cases), 1)
    for name in names:
        values = run.figures.get(name, [])
        if len(values) != count:
            run.problems.append(f"{name} printed {len(values)} times, not {count}")
        for value in values:
            try:
                finite = math.isfinite(float(value))
            except ValueError:
                finite = False
            if not finite:
                run.problems.append(f"{name} = {value} is not a number")
    for name in run.figures:
        if name not in names:
            run.problems.append(f"{name} is printed but has no column here")


def check_rows(run, verdicts):
    if not run.rows:
        run.problems.append(f"signoff printed no row verdict for the {run.mode} mode")
    for name, verdict, detail in run.rows:
        if verdict not in ("met", "missed"):
            run.problems.append(f"row {name}: {verdict}: {detail}")
    if run.status is None:
        run.problems.append("no exit status (the run did not finish)")
    elif run.status not in (0, 1):
        run.problems.append(f"signoff exited with {run.status}")
    elif run.status == 1 and set(verdicts) <= {"met"} and not run.problems:
        run.problems.append("signoff exited with 1 and missed no row")
    elif run.status == 0 and "missed" in verdicts:
        run.problems.append("signoff exited with 0 and missed a row")


def check_netlist(run, blocks):
    if run.netlist is None:
        run.problems.append("signoff named no netlist")
        return
    if run.netlist == CONFIGURED:
        return
    if run.netlist == EXTRACTED:
        undrawn = [name for name, (configured, schematic, _) in blocks.items() if configured == schematic]
        if undrawn:
            run.problems.append(f"signoff said {EXTRACTED}, but {', '.join(undrawn)} has no layout")
        return
    match = SCHEMATIC.match(run.netlist)
    if not match:
        run.problems.append(f"signoff's netlist line is not understood: {run.netlist}")
        return
    run.schematic = set(match.group(1).split(", "))
    strangers = sorted(run.schematic - set(blocks))
    if strangers:
        run.problems.append(f"signoff ran the schematic of {', '.join(strangers)}, "
                            "which the configuration does not list")


def read_run(corner, bench, mode="wide", *, blocks):
    run = Run(corner, bench, mode)
    base = ROOT / RUNS / corner
    log = base / f"{bench}.log"
    status = base / f"{bench}.status"
    if not log.exists():
        run.problems.append(f"{log.relative_to(ROOT)} is missing (not run)")
        return run

    # verdicts and netlists as signoff printed them
    verdicts = []
    for line in log.read_text(errors="replace").splitlines():
        match = ROW.match(line)
        if match:
            name, verdict, detail = match.groups()
            verdicts.append(verdict.split(" on the ")[0])
            if ("narrow" if NARROW.search(detail) else "wide") == mode:
                run.rows.append((name, verdicts[-1], detail))
        match = NETLIST.match(line)
        if match:
            if run.netlist is not None:
                run.problems.append("signoff closed the run twice")
            run.netlist = match.group(1)
    if status.exists() and status.read_text().strip().lstrip("-").isdigit():
        run.status = int(status.read_text())

    # figures as the deck and its post script printed them
    read_figures(run, base / bench / "spec" / bench / (corner + MODES[mode]))
    check_figures(run)
    check_rows(run, verdicts)
    check_netlist(run, blocks)
    return run


def corner_text(corner):
    params = corner.get("params", {})
    passives = corner.get("res", "typical")
    if corner.get("cap", "typical") != passives:
        passives = f"res {passives}, cap {corner.get('cap', 'typical')}"
    icm = params.get("icm", 0)
    return [
        corner["name"],
        corner["process"],
        f"{corner['vdd']:g} V",
        f"{corner['temp']:g} C",
        passives,
        f"{icm * 1e6:+g} uA" if icm else "0",
        f"{params.get('vocm_ref', 0.9):g} V",
    ]


def list_table(header, lines, widths=None, title=""):
    text = [f".. list-table:: {title}".rstrip(), "   :header-rows: 1"]
    if widths:
        text.append("   :widths: " + " ".join(str(width) for width in widths))
    text.append("")
    for line in [header] + lines:
        for index, cell in enumerate(line):
            text.append(("   * - " if index == 0 else "     - ") + (str(cell) or "\\"))
    return text + [""]


def row_scope(spec):
    """Why a missed row gates nothing at a crossing, or nothing if it does."""
    if spec is None:
        return ""
    if spec.get("stretch"):
        return "stretch"
    if "corners" in spec:
        return "held at " + ", ".join(spec["corners"]) + " alone"
    return ""


def verdict_text(run, rows):
    if run.failed:
        return "run failed"
    words = []
    for name, verdict, _ in run.rows:
        scope = row_scope(rows.get(name))
        if verdict == "missed":
            words.append(f"{name} missed ({scope})" if scope else f"{name} missed")
    return "; ".join(words) or "all met"


def figure_cell(run, name):
    values = run.figures.get(name, [])
    return " / ".join(values) if values else "none"


def run_names(runs, total):
    if len(runs) == total:
        return f"all {total} runs" if total > 1 else "the one run"
    return f"{len(runs)} of {total} runs ({', '.join(f'{run.corner}/{run.bench}' for run in runs)})"


def netlist_section(blocks, runs):
    """Netlist of each block in the runs, from the configuration and signoff's closing lines."""
    # Both modes of a run read one log, so the wide mode speaks for the run.
    closed = [run for run in runs.values() if run.mode == "wide"]
    understood = [run for run in closed
                  if run.netlist in (CONFIGURED, EXTRACTED) or (run.netlist and SCHEMATIC.match(run.netlist))]
    sources = sorted({str(source) for _, _, source in blocks.values()})

    page = [
        "Netlists",
        "--------",
        "",
        "Each block ran the netlist below in the runs named beside it. Its netlist is",
        "set by its ``[[cell]]`` entry and the ``[library]`` of "
        + " and ".join(f"``{source}``" for source in sources) + ".",
        "signoff ends every run with a line that names each block that ran its",
        f"schematic instead, or says ``{CONFIGURED}`` (or ``{EXTRACTED}``) where",
        "every block ran the netlist that its configuration gives it.",
        "",
    ]
    lines = []
    for name, (configured, schematic, _) in blocks.items():
        ran = {}
        for run in understood:
            ran.setdefault(schematic if name in run.schematic else configured, []).append(run)
        for netlist in (configured, schematic):
            if netlist in ran:
                lines.append([f"``{name}``", netlist, run_names(ran.pop(netlist), len(closed))])
    if lines:
        page += list_table(["Block", "Netlist", "Runs"], lines, widths=[20, 55, 25])
    else:
        page += ["No run named the netlists of its blocks.", ""]

    # closing lines as signoff printed them
    page += ["signoff ended the runs with these lines:", ""]
    ends = {}
    for run in closed:
        ends.setdefault(run.netlist, []).append(run)
    for netlist, ended in sorted(ends.items(), key=lambda item: (item[0] is None, item[0] or "")):
        text = f"``Not a sign-off. {netlist}``" if netlist else "no closing line"
        if netlist and ended[0] not in understood:
            text += ", which is not understood"
        page.append(f"* {text}, {run_names(ended, len(closed))}")
    return page + [""]


def write_page(corners, rows, blocks, runs):
    failures = [run for run in runs.values() if run.failed]
    misses = [(run, row) for run in runs.values() if not run.failed
              for row in run.rows if row[1] == "missed"]

    page = [
        ".. Generated by doc/crossings.py from the runs of `make crossings`. Do not edit.",
        "",
        "Crossing runs",
        "=============",
        "",
        "The crossings are the corners where the specification's ranges meet outside the",
        "three corners of CI: the passive extremes against the transistor corners, the",
        "skewed processes at low supply, and ss_cold with common-mode input current and",
        "vocm moved. They are defined in ``crossings/saddle_sense.toml``, which takes the",
        "channel's cells, benches and rows whole. You run them with ``make crossings``,",
        f"which runs the {bench_list()} benches",
        "once at each crossing, three at a time, as",
        "",
        "::",
        "",
        f"   {COMMAND}",
        "",
        "and then writes this page with ``doc/crossings.py``.",
        "",
        "Each run simulates both modes of the channel, one on each of its two workers.",
        "The wide mode (``bw`` low) is held to the rows of the specification. The narrow",
        "mode (``bw`` high) is held to the project's own rows, named ``narrow_*`` in",
        "``signoff/saddle_sense.toml`` with ``at = {bw = 1}``, and its figures come from",
        "the run's ``CORNER_bw_1`` folder.",
        "",
    ]
    page += [
        "Each verdict below is the one that signoff printed for the run. A run that",
        "failed in either mode, or printed a figure short, is listed as a failure of",
        "that mode and makes ``make crossings`` fail.",
        "",
        "Crossings",
        "---------",
        "",
        "A positive common-mode input current flows into each input pin.",
        "",
    ]
    page += list_table(
        ["Crossing", "Process", "Supply", "Temperature", "res and cap",
         "Common-mode input current", "vocm"],
        [corner_text(corner) for corner in corners])
    page += netlist_section(blocks, runs)

    # misses
    page += ["Misses", "------", ""]
    binding = [(run, row) for run, row in misses if not row_scope(rows.get(row[0]))]
    other = [(run, row) for run, row in misses if row_scope(rows.get(row[0]))]
    if binding:
        lines = []
        for run, (name, _, detail) in binding:
            match = DETAIL.match(detail)
            value, limit = match.groups() if match else (detail, "")
            lines.append([run.corner, run.mode, run.bench, name, value, limit])
        page += list_table(["Crossing", "Mode", "Bench", "Row", "Worst figure", "Limit"], lines)
        if any(row[0] in ("f3db", "narrow_f3db") for _, row in binding):
            page += [
                "The -3 dB frequency cannot hold both passive extremes, whatever the",
                "network is centred on. The design notes give the calculation from the",
                "kit's spread, and ``doc/passive_spread.py`` prints it for both modes.",
                "",
            ]
    else:
        page += ["No row that applies at every corner was missed in either mode.", ""]
    if other:
        page += [
            "These rows were missed too, but gate nothing at the crossings, because they",
            "are stretch rows or held at the typical corner alone:",
            "",
        ]
        lines = []
        for run, (name, _, detail) in other:
            match = DETAIL.match(detail)
            value, limit = match.groups() if match else (detail, "")
            lines.append([run.corner, run.mode, name, row_scope(rows.get(name)), value, limit])
        page += list_table(["Crossing", "Mode", "Row", "Scope", "Worst figure", "Limit"], lines)

    # failures
    page += ["Failed runs", "-----------", ""]
    if failures:
        lines = [[run.corner, run.bench, run.mode, "; ".join(run.problems)] for run in failures]
        page += list_table(["Crossing", "Bench", "Mode", "Failure"], lines,
                           widths=[20, 10, 10, 60])
    else:
        page += ["None. Every run printed each of its figures in both modes, and a verdict",
                 "for each row.", ""]

    # figures by bench and mode
    page += ["Figures", "-------", ""]
    for bench in TABLE_ORDER:
        cases, names = BENCHES[bench]
        page += [f"``{bench}``", "~" * (len(bench) + 4), ""]
        if cases:
            page += ["Each cell gives the figure for " + ", ".join(cases[:-1])
                     + f" and {cases[-1]}, in that order.", ""]
        for mode, title in (("wide", "Wide mode, bw low"), ("narrow", "Narrow mode, bw high")):
            lines = []
            for corner in corners:
                run = runs[corner["name"], bench, mode]
                lines.append([corner["name"]] + [figure_cell(run, name) for name in names]
                             + [verdict_text(run, rows)])
            page += list_table(["Crossing"] + [f"``{name}``" for name in names] + ["Rows"],
                               lines, title=title)

    (ROOT / OUTPUT).write_text("\n".join(page).rstrip() + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", action="store_true",
                        help="print CORNER/BENCH for every run, longest benches first")
    arguments = parser.parse_args(argv)
    try:
        corners, rows, blocks = load_config(CONFIG)
    except ValueError as error:
        print(f"crossings: {CONFIG}: {error}", file=sys.stderr)
        return 1
    if not corners:
        print(f"crossings: {CONFIG} defines no crossing", file=sys.stderr)
        return 1

    # list the runs for make
    if arguments.runs:
        print(" ".join(f"{corner['name']}/{bench}" for bench in BENCHES for corner in corners))
        return 0

    # Stop before reading where a run never started, as a page of such runs
    # would replace the committed one with nothing but failures.
    missing = [f"{corner['name']}/{bench}" for corner in corners for bench in BENCHES
               if not (ROOT / RUNS / corner["name"] / f"{bench}.log").exists()]
    if missing:
        print(f"crossings: {len(missing)} of {len(corners) * len(BENCHES)} runs are missing "
              f"under {RUNS} (first {missing[0]}); run make crossings. {OUTPUT} is unchanged.",
              file=sys.stderr)
        return 1

    # read both modes of every run
    runs = {}
    for corner in corners:
        for bench in BENCHES:
            for mode in MODES:
                run = read_run(corner["name"], bench, mode, blocks=blocks)
                runs[corner["name"], bench, mode] = run
                state = "failed: " + "; ".join(run.problems) if run.failed else "read"
                print(f"crossings: {corner['name']} {bench} {mode} {state}")

    # write the page
    write_page(corners, rows, blocks, runs)
    failed = sum(run.failed for run in runs.values())
    print(f"crossings: wrote {OUTPUT}, {len(runs) // len(MODES)} runs in {len(MODES)} modes, "
          f"{failed} modes failed")
    for mode in MODES:
        missed = [row[0] for run in runs.values() if run.mode == mode and not run.failed
                  for row in run.rows if row[1] == "missed"]
        binding = sum(not row_scope(rows.get(name)) for name in missed)
        print(f"crossings: {mode} mode, {binding} misses, "
              f"{len(missed) - binding} of stretch or tt rows")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
