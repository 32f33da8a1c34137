"""Every device of the channel in a valid model bin, at each corner and crossing."""

import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
LEVEL = {"low": "low", "high": "high", None: "nom"}
RESCAP = {"low": "low", "high": "high", None: "typical"}


def corners():
    limits = tomllib.loads((ROOT / "signoff" / "saddle_sense.limits.toml").read_text())
    crossings = tomllib.loads((ROOT / "crossings" / "saddle_sense.toml").read_text())
    return limits["corner"] + crossings["corner"]


def header(corner):
    process = corner["process"]
    res, cap = corner.get("res"), corner.get("cap")
    lines = [
        f"* {corner['name']}",
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {KIT}/continuous/parameters_fet_{process}.spice",
        f".include {KIT}/continuous/parameters_res_{LEVEL[res]}.spice",
        f".include {KIT}/continuous/parameters_cap_{LEVEL[cap]}.spice",
    ]
    for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {KIT}/continuous/models_{name}.spice")
    lines += [
        f".include {KIT}/corners/{process}.spice",
        f".include {KIT}/corners/{process}/specialized_cells.spice",
        f".include {KIT}/rescap/res_{RESCAP[res]}__cap_{RESCAP[cap]}.spice",
        f".include {KIT}/rescap/res_{RESCAP[res]}__cap_{RESCAP[cap]}__lin.spice",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    return lines


def bench_params(corner):
    return {"icm": 0, "vocm_ref": 0.9, **corner.get("params", {})}


def deck(corner):
    params = bench_params(corner)
    cells = [f".include {ROOT}/spice/{name}.spice" for name in
             ("saddle_rauch", "saddle_ota", "saddle_cmfb", "saddle_bias", "saddle_sense")]
    body = [
        f".include {ROOT}/bench/mirror.spice",
        f".param icm={params['icm']}",
        "vdrive drive 0 dc 0",
        "xmirror drive inp inn 0 saddle_mirror",
        "xdut inp inn outp outn vocm bw vdd 0 saddle_sense",
        "vbw bw 0 0",
        "cloadp outp 0 2p",
        "cloadn outn 0 2p",
        f"vocmref vocmref 0 {params['vocm_ref']}",
        "rvocm vocmref vocm 1k",
        "vdd vdd 0 {vdd}",
        ".control",
        "op",
        "print v(outp) v(outn)",
        ".endc",
        ".end",
    ]
    return "\n".join(header(corner) + cells + body) + "\n"


@pytest.mark.parametrize("corner", corners(), ids=lambda corner: corner["name"])
def test_channel_settles_with_model_checks_on(corner, tmp_path):
    # run without signoff's start-up file, so ngspice checks every model bin
    (tmp_path / "deck.sp").write_text(deck(corner))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path), HOME=str(tmp_path))
    print(f"model bins: operating point at {corner['name']}")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, env=environment,
                            capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    assert "Fatal" not in log, log[-2000:]

    # both outputs at vocm
    values = dict(re.findall(r"^v\((outp|outn)\)\s*=\s*(\S+)", log, re.MULTILINE))
    assert set(values) == {"outp", "outn"}, log[-2000:]
    for name, value in values.items():
        print(f"model bins: {corner['name']} v({name}) = {float(value):.4f} V")
        assert abs(float(value) - bench_params(corner)["vocm_ref"]) < 0.02
