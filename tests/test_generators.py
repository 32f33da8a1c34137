"""Document generators leave the committed record alone when a run is missing."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import adc_budget  # noqa: E402
import plots  # noqa: E402


@pytest.fixture
def record(tmp_path):
    """A copy of the datasheet and plots, and a build folder with no runs."""
    (tmp_path / "doc").mkdir()
    for name in ("datasheet.md", "adc_budget.png", "channel_response.png", "noise_density.png"):
        (tmp_path / "doc" / name).write_bytes((ROOT / "doc" / name).read_bytes())
    (tmp_path / "build" / "signoff").mkdir(parents=True)
    return tmp_path


def snapshot(folder):
    return {path.name: path.read_bytes() for path in (folder / "doc").iterdir()}


def test_budget_with_no_model_run_stops_and_writes_nothing(record, monkeypatch):
    print("generators: adc_budget.py with no runs")
    monkeypatch.setattr(adc_budget, "ROOT", record)
    monkeypatch.setattr(adc_budget, "RUNS", record / "build" / "signoff")
    monkeypatch.setattr(adc_budget, "DATASHEET", record / "doc" / "datasheet.md")
    before = snapshot(record)
    with pytest.raises(Exception, match="missing"):
        adc_budget.main()
    assert snapshot(record) == before


def test_plots_with_no_runs_stop_and_write_nothing(record, monkeypatch):
    print("generators: plots.py with no runs")
    monkeypatch.setattr(plots, "ROOT", record)
    monkeypatch.setattr(plots, "RUNS", record / "build" / "signoff")
    before = snapshot(record)
    with pytest.raises(SystemExit, match="missing"):
        plots.main()
    assert snapshot(record) == before


def test_plots_with_one_run_missing_write_nothing(record, monkeypatch, tmp_path):
    print("generators: plots.py with every run but the recovery")
    monkeypatch.setattr(plots, "ROOT", record)
    monkeypatch.setattr(plots, "RUNS", record / "build" / "signoff")
    readers = ("read_responses", "read_loop", "read_noise", "read_offsets")
    for name in readers:
        monkeypatch.setattr(plots, name, lambda: None)
    before = snapshot(record)
    with pytest.raises(SystemExit, match="recovery"):
        plots.main()
    assert snapshot(record) == before
