"""One sizing flow for every block."""

import json
import sys
import types
from argparse import Namespace

import pytest

from ortdroopsizer import cli, devices, engine, spec
from ortdroopsizer.blocks.strongarm_sizing import BLOCK
from ortdroopsizer.kits import get_kit
from ortdroopsizer.sizing import run_size

# Share the project folder and the run of the take-over tests
from test_sizing_takeover import DESIGN, ROOT, project, size  # noqa: F401

RECORD = ROOT / "tests" / "cases" / "sizing" / "strongarm_run11.json"


def recorded():
    """The rerun of run 11 as dicts: incumbent, chosen and trials, each a (candidate, figures) pair."""
    data = json.loads(RECORD.read_text())

    # Name every value of a row
    def named(row):
        values, table = row
        candidate = dict(zip(data["parameters"], values, strict=True))
        figures = {corner: dict(zip(data["figures"], column, strict=True))
                   for corner, column in zip(data["corners"], table, strict=True)}
        return candidate, figures

    return {
        "corners": data["corners"],
        "incumbent": named(data["incumbent"]),
        "incumbent_cost": data["incumbent_cost"],
        "chosen": dict(zip(data["parameters"], data["chosen"], strict=True)),
        "chosen_cost": data["chosen_cost"],
        "trials": [named(row) for row in data["trials"]],
    }


def replay(record, asked):
    """An engine.evaluate that returns the recorded figures of each candidate and notes what it was asked."""
    figures_of = {}
    for candidate, figures in [record["incumbent"], *record["trials"]]:
        key = tuple(sorted(candidate.items()))
        assert figures_of.setdefault(key, figures) == figures, f"{candidate} has two different records"

    def evaluate(kit, corners, batch, run, workers=2, seed=None):
        engine.check(batch)
        assert [corner.name for corner in corners] == record["corners"]
        results = {corner.name: [] for corner in corners}
        for candidate in batch.candidates:
            asked.append(candidate)
            key = tuple(sorted(candidate.items()))
            if key not in figures_of:
                pytest.fail(f"candidate {candidate} is not in the record of run 11")
            for corner in corners:
                results[corner.name].append(dict(figures_of[key][corner.name]))
        return results
    return evaluate


# Replay of run 11


def test_replay_of_run_11_chooses_the_design_file(project, monkeypatch):
    print("flow: run 11 replayed from its recorded figures")
    record = recorded()
    before = (project / DESIGN).read_text()
    asked = []
    monkeypatch.setattr(engine, "evaluate", replay(record, asked))
    assert size(project, trials=64) == 0

    # Check the design file first, then the same 64 candidates in the same order
    assert asked[0] == record["incumbent"][0]
    assert asked[1:] == [candidate for candidate, _ in record["trials"]]

    # Check the choice and the costs
    results = json.loads((project / "run" / "1" / "results.json").read_text())["results"]
    assert results["chosen"]["candidate"] == record["chosen"]
    assert results["chosen"]["cost"] == record["chosen_cost"]
    assert results["design_file"]["cost"] == record["incumbent_cost"]
    assert results["replaced"] is False and len(results["trials"]) == 64

    # Compare the proposal with the design file, but for the run number
    proposal = (project / "run" / "1" / "strongarm.toml").read_text().splitlines()
    committed = (ROOT / DESIGN).read_text().splitlines()
    assert proposal[1] == committed[1].replace("in run 11.", "in run 1.")
    assert proposal[:1] + proposal[2:] == committed[:1] + committed[2:]
    assert (project / DESIGN).read_text() == before


def test_bench_gives_the_recorded_figures(tmp_path):
    print("flow: design file at tt on ngspice against the record of run 11")
    record = recorded()
    kit = get_kit("sky130")
    specification = spec.load(ROOT / "spec" / "wur_supply.toml", "sky130", ROOT)
    table = devices.read("sky130", ROOT)
    targets = BLOCK.targets(specification, kit, None)
    candidate, fixed = BLOCK.incumbent(ROOT / DESIGN)
    assert candidate == record["incumbent"][0]

    # Run one deck of the design file
    batch = BLOCK.make_batch(kit, table, targets, fixed, [candidate])
    figures = engine.evaluate(kit, [specification.corner("tt")], batch, tmp_path, workers=1)["tt"][0]
    print(f"flow: {figures}")
    expected = record["incumbent"][1]["tt"]
    assert list(figures) == list(expected)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-3), name


# Guards of the flow


def test_negative_trials_fail_before_any_run(project):
    print("flow: negative trials")
    arguments = Namespace(kit="sky130", block="strongarm", spec=str(project / "spec" / "wur_supply.toml"),
                          root=str(project), trials=-1, seed=1, workers=1, corners=None, replace=False)
    with pytest.raises(ValueError, match="trials must not be negative"):
        run_size(arguments, BLOCK)
    assert not (project / "run").exists()


def test_unknown_block_lists_the_valid_names(capsys):
    print("flow: unknown block")
    assert cli.main(["size", "--kit", "sky130", "--block", "nonesuch"]) == 2
    message = capsys.readouterr().err
    assert "nonesuch" in message and "valid blocks: strongarm" in message


def test_missing_sizing_module_fails(monkeypatch, capsys):
    print("flow: block listed without a sizing module")
    monkeypatch.setattr(cli, "SIZERS", ("strongarm", "absent"))
    assert cli.main(["size", "--kit", "sky130", "--block", "absent"]) == 2
    assert "no sizing module ortdroopsizer.blocks.absent_sizing" in capsys.readouterr().err


def test_sizing_module_without_block_fails(monkeypatch, capsys):
    print("flow: sizing module without BLOCK")
    monkeypatch.setattr(cli, "SIZERS", ("strongarm", "empty"))
    monkeypatch.setitem(sys.modules, "ortdroopsizer.blocks.empty_sizing", types.ModuleType("empty_sizing"))
    assert cli.main(["size", "--kit", "sky130", "--block", "empty"]) == 2
    assert "ortdroopsizer.blocks.empty_sizing has no BLOCK" in capsys.readouterr().err


def test_unknown_corner_stops_the_command(capsys):
    print("sizing flow: an unknown corner name ends the command with status 2")
    status = cli.main(["--root", str(ROOT), "size", "--kit", "sky130", "--block", "ctcomp", "--corners", "nokit"])
    assert status == 2
    assert "no corner 'nokit'" in capsys.readouterr().err
