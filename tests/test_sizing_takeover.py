"""Sizing and the design file it may replace."""

import shutil
from argparse import Namespace
from pathlib import Path

import pytest

from ortdroopsizer import engine
from ortdroopsizer.blocks.strongarm_sizing import BLOCK
from ortdroopsizer.netlist import DesignError
from ortdroopsizer.sizing import run_size, takeover

ROOT = Path(__file__).resolve().parents[1]
DESIGN = Path("design", "sky130", "strongarm.toml")

# Figures that meet every target of the strong-arm at every corner
GOOD = {"delay_up_ns": 3.0, "delay_down_ns": 3.0, "wrong_v": 0.1, "current_ua": 4.0, "decided": 1.0,
        "sensitivity_n": 0.02, "sensitivity_p": 0.02}


def record(cost, feasible):
    return {"cost": cost, "judged": {"feasible": feasible}}


# Take-over rule


def test_infeasible_candidate_never_replaces():
    print("takeover: infeasible candidate, with and without a design file")
    assert takeover(record(0.1, False), None, True, True) == (False, "the candidate misses a target")
    assert takeover(record(0.1, False), record(5.0, False), True, True)[0] is False


def test_first_feasible_candidate_is_written():
    print("takeover: no design file yet")
    assert takeover(record(1.0, True), None, False, True) == (True, "there is no design file yet")


def test_subset_of_corners_never_replaces():
    print("takeover: run on a subset of corners")
    assert takeover(record(0.5, True), None, True, False)[0] is False
    assert takeover(record(0.5, True), record(2.0, False), True, False)[0] is False


def test_cost_just_past_the_design_file():
    print("takeover: costs either side of the design file's, in both orders")
    assert takeover(record(1.001, True), record(1.000, True), True, True)[0] is False
    assert takeover(record(1.000, True), record(1.001, True), True, True)[0] is True
    assert takeover(record(1.000, True), record(1.000, True), True, True)[0] is False


def test_feasible_design_file_needs_the_flag():
    print("takeover: better candidate over a design file that meets every target")
    allowed, reason = takeover(record(0.9, True), record(1.0, True), False, True)
    assert allowed is False and "--replace" in reason
    assert takeover(record(0.9, True), record(1.0, True), True, True)[0] is True


def test_infeasible_design_file_gives_way_without_the_flag():
    print("takeover: better candidate over a design file that misses a target")
    assert takeover(record(0.9, True), record(3.0, False), False, True)[0] is True


# Whole sizing run with a stand-in engine


@pytest.fixture
def project(tmp_path):
    """A project folder holding the files that the sizing reads."""
    for name in ("spec/wur_supply.toml", "signoff/dldo_sky130.limits.toml", "design/sky130/devices.toml",
                 str(DESIGN)):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    return tmp_path


def stand_in(figures_of):
    """An engine.evaluate that returns figures_of(candidate) at every corner, without ngspice."""
    def evaluate(kit, corners, batch, run, workers=2, seed=None):
        return {corner.name: [dict(figures_of(candidate)) for candidate in batch.candidates] for corner in corners}
    return evaluate


def size(root, *, trials=3, replace=False, corners=None):
    arguments = Namespace(kit="sky130", block="strongarm", spec=str(root / "spec" / "wur_supply.toml"),
                          root=str(root), trials=trials, seed=1, workers=1, corners=corners, replace=replace)
    return run_size(arguments, BLOCK)


def held_design_costs_more(root):
    """Figures in which the design file draws 4.4 uA and every other candidate 1 uA, all within target."""
    held = BLOCK.incumbent(root / DESIGN)[0]
    return lambda candidate: {**GOOD, "current_ua": 4.4} if candidate == held else {**GOOD, "current_ua": 1.0}


def test_infeasible_run_leaves_design_file_untouched(project, monkeypatch, capsys):
    print("takeover: sizing run where every candidate draws too much current")
    before = (project / DESIGN).read_bytes()
    monkeypatch.setattr(engine, "evaluate", stand_in(lambda candidate: {**GOOD, "current_ua": 10.0}))

    assert size(project, replace=True) == 1
    output = capsys.readouterr().out
    assert (project / DESIGN).read_bytes() == before
    proposal = project / "run" / "1" / "strongarm.toml"
    assert proposal.is_file()
    assert f"cp {proposal}" in output and "misses a target" in output


def test_better_feasible_run_needs_the_flag(project, monkeypatch, capsys):
    print("takeover: better feasible candidate, first without and then with --replace")
    before = (project / DESIGN).read_bytes()
    monkeypatch.setattr(engine, "evaluate", stand_in(held_design_costs_more(project)))

    # Keep the design file without the flag
    assert size(project) == 0
    output = capsys.readouterr().out
    assert "Feasible: True" in output and "meets every target" in output
    assert (project / DESIGN).read_bytes() == before
    assert "only --replace" in output

    # Replace it with the flag, by the candidate that the run folder holds
    assert size(project, replace=True) == 0
    after = (project / DESIGN).read_text()
    assert after != before.decode()
    assert after == (project / "run" / "2" / "strongarm.toml").read_text()
    assert "in run 2." in after


def test_worse_feasible_run_keeps_design_file_even_with_the_flag(project, monkeypatch, capsys):
    print("takeover: feasible candidate that costs more than the design file")
    before = (project / DESIGN).read_bytes()
    held = BLOCK.incumbent(project / DESIGN)[0]

    # Give the design file a tenth of everyone else's current
    figures = lambda candidate: {**GOOD, "current_ua": 0.4} if candidate == held else GOOD
    monkeypatch.setattr(engine, "evaluate", stand_in(figures))
    assert size(project, replace=True) == 0
    output = capsys.readouterr().out
    assert "Feasible: True" in output
    assert "not less than the design file's" in output
    assert (project / DESIGN).read_bytes() == before


def test_subset_run_keeps_design_file(project, monkeypatch, capsys):
    print("takeover: feasible run on tt only")
    before = (project / DESIGN).read_bytes()
    monkeypatch.setattr(engine, "evaluate", stand_in(held_design_costs_more(project)))
    assert size(project, replace=True, corners="tt") == 0
    assert "did not judge every corner" in capsys.readouterr().out
    assert (project / DESIGN).read_bytes() == before


def test_missing_design_file_takes_a_feasible_candidate(project, monkeypatch):
    print("takeover: feasible run with no design file")
    (project / DESIGN).unlink()
    monkeypatch.setattr(engine, "evaluate", stand_in(lambda candidate: GOOD))
    assert size(project) == 0
    assert (project / DESIGN).read_text() == (project / "run" / "1" / "strongarm.toml").read_text()


@pytest.mark.parametrize("text, message", [
    ("[device.tail\nw_finger = 1.0\n", "Expected ']'"),
    ("[device.tail]\nw_finger = 1.0\nfingers = 1\n", r"no \[device.input_p\]"),
])
def test_garbled_design_file_stops_before_any_trial(project, monkeypatch, text, message):
    print("takeover: garbled design file")
    (project / DESIGN).write_text(text)
    calls = []
    monkeypatch.setattr(engine, "evaluate", lambda *arguments, **options: calls.append(1))
    with pytest.raises(DesignError, match=message):
        size(project)
    assert calls == []
    assert not (project / "run").exists()
    assert (project / DESIGN).read_text() == text


def test_unequal_input_sides_stop_the_run(project, monkeypatch):
    print("takeover: design file with a narrow input device")
    text = (project / DESIGN).read_text().replace("[device.input_n]\nw_finger = 5.055",
                                                  "[device.input_n]\nw_finger = 4.044")
    assert "4.044" in text
    (project / DESIGN).write_text(text)
    monkeypatch.setattr(engine, "evaluate", stand_in(lambda candidate: GOOD))
    with pytest.raises(DesignError, match="input_p and input_n differ"):
        size(project)
    assert (project / DESIGN).read_text() == text
