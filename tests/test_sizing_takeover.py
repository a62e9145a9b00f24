"""Sizing and the design file it may replace."""

import json
import shutil
from argparse import Namespace
from pathlib import Path

import pytest

from ortdroopsizer import devices, engine, spec
from ortdroopsizer.kits import get_kit
from ortdroopsizer.blocks.strongarm_sizing import BLOCK, FIGURES
from ortdroopsizer.netlist import DesignError
from ortdroopsizer.sizing import run_size, takeover

ROOT = Path(__file__).resolve().parents[1]
DESIGN = Path("design", "sky130", "strongarm.toml")
TEST_DESIGN = Path(__file__).parent / "cases" / "strongarm" / "design.toml"

# Figures that meet every target of the comparator at every corner
# The shares are small enough that the narrowest widths of the search still meet the sigma target.
GOOD = {"delay_up_ns": 3.0, "delay_down_ns": 3.0, "wrong_v": 0.1, "current_ua": 4.0, "decided": 1.0, "trip_mv": 0.0,
        "share_input": -0.2, "share_reset": 0.0, "share_latch_p": 0.02, "share_latch_n": 0.0, "share_release": 0.02}

# Figures that miss one target each, at every width of the search
MISSES = {"sigma": {"share_input": -2.0}, "delay": {"delay_down_ns": 30.0}}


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
    """A project folder holding the files that the sizing reads, with the test design as its design file."""
    for name in ("spec/wur_supply.toml", "signoff/dldo_sky130.limits.toml", "design/sky130/devices.toml",
                 "design/sky130/targets.toml"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    shutil.copy(TEST_DESIGN, tmp_path / DESIGN)
    return tmp_path


def test_good_figures_are_the_batch_figures(project):
    print("takeover: stand-in figures name every figure of the batch")
    assert list(GOOD) == FIGURES
    for figures in MISSES.values():
        assert set(figures) <= set(FIGURES)

    # Judge the narrowest and the widest candidate of the search on the equations' parts
    kit = get_kit("sky130")
    table = devices.read("sky130", project)
    targets = BLOCK.targets(spec.load(project / "spec" / "wur_supply.toml", "sky130", project), kit,
                            Namespace(root=project, targets=None))
    fixed = BLOCK.equations(kit, table, targets)[1]
    narrowest = {name: low for name, (low, _) in BLOCK.search.items()}
    widest = {name: high for name, (_, high) in BLOCK.search.items()}
    by_corner = lambda figures: {"tt": figures, "slow_cold": figures}
    assert BLOCK.score(kit, table, targets, narrowest, fixed, by_corner(GOOD))[1]["feasible"]
    for name, change in MISSES.items():
        assert not BLOCK.score(kit, table, targets, widest, fixed, by_corner({**GOOD, **change}))[1]["feasible"], name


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
    """Figures in which the design file draws 9 uA and every other candidate 1 uA, all within target.

    The current allowance is no target, so the design file still meets every target.
    """
    held = BLOCK.incumbent(root / DESIGN)[0]
    return lambda candidate: {**GOOD, "current_ua": 9.0} if candidate == held else {**GOOD, "current_ua": 1.0}


@pytest.mark.parametrize("miss", list(MISSES))
def test_infeasible_run_leaves_design_file_untouched(project, monkeypatch, capsys, miss):
    print(f"takeover: sizing run where every candidate misses the {miss} target")
    before = (project / DESIGN).read_bytes()
    monkeypatch.setattr(engine, "evaluate", stand_in(lambda candidate: {**GOOD, **MISSES[miss]}))

    assert size(project, replace=True) == 1
    output = capsys.readouterr().out
    assert (project / DESIGN).read_bytes() == before
    proposal = project / "run" / "1" / "strongarm.toml"
    assert proposal.is_file()
    assert f"cp {proposal}" in output and "misses a target" in output
    assert "no candidate met every target" in output


def test_current_above_the_allowance_is_no_miss(project, monkeypatch, capsys):
    print("takeover: sizing run where every candidate draws twice the current allowance")
    (project / DESIGN).unlink()
    monkeypatch.setattr(engine, "evaluate", stand_in(lambda candidate: {**GOOD, "current_ua": 9.0}))
    assert size(project) == 0
    assert "Feasible: True" in capsys.readouterr().out
    results = json.loads((project / "run" / "1" / "results.json").read_text())["results"]
    assert results["chosen"]["judged"]["current_within_allowance"] is False
    assert (project / DESIGN).read_text() == (project / "run" / "1" / "strongarm.toml").read_text()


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
    ("[device.tail]\nw_finger = 1.0\nfingers = 1\n", r"no \[device.clock_n\]"),
    (TEST_DESIGN.read_text().replace("[device.release]", "[device.releases]"), r"no \[device.release\]"),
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
    text = (project / DESIGN).read_text().replace("[device.input_n]\nw_finger = 8.0",
                                                  "[device.input_n]\nw_finger = 6.4")
    assert "w_finger = 6.4" in text
    (project / DESIGN).write_text(text)
    monkeypatch.setattr(engine, "evaluate", stand_in(lambda candidate: GOOD))
    with pytest.raises(DesignError, match="input_p and input_n differ"):
        size(project)
    assert (project / DESIGN).read_text() == text
