"""One sizing flow for every block."""

import importlib.util
import json
import shutil
import sys
import types
from argparse import Namespace
from types import SimpleNamespace

import pytest

from ortdroopsizer import cli, devices, engine, spec
from ortdroopsizer.blocks.strongarm_sizing import BLOCK, FIGURES, parts_of
from ortdroopsizer.kits import get_kit
from ortdroopsizer.sizing import run_size

# Share the project folder and the stand-in figures of the take-over tests
from test_sizing_takeover import DESIGN, GOOD, ROOT, project  # noqa: F401

CASES = ROOT / "tests" / "cases" / "sizing"
RECORD = CASES / "strongarm_run.json"

# Load the record generator
_spec = importlib.util.spec_from_file_location("record", CASES / "record.py")
record_module = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(record_module)

# Expect the replay to fail until the record of a real run is committed
NOT_GENERATED = pytest.mark.xfail(not RECORD.is_file(), reason="the record of the new cell is not generated yet",
                                  strict=False)


def recorded(path=RECORD):
    """A replay record as dicts: incumbent, chosen and trials, each a (candidate, figures) pair."""
    assert path.is_file(), f"{path} is missing; write it with tests/cases/sizing/record.py"
    data = json.loads(path.read_text())

    # Name every value of a row
    def named(row):
        values, table = row
        candidate = dict(zip(data["parameters"], values, strict=True))
        figures = {corner: dict(zip(data["figures"], column, strict=True))
                   for corner, column in zip(data["corners"], table, strict=True)}
        return candidate, figures

    return {
        **data,
        "incumbent": None if data["incumbent"] is None else named(data["incumbent"]),
        "chosen": dict(zip(data["parameters"], data["chosen"], strict=True)),
        "trials": [named(row) for row in data["trials"]],
    }


def replay(record, asked):
    """An engine.evaluate that returns the recorded figures of each candidate and notes what it was asked."""
    figures_of = {}
    rows = ([record["incumbent"]] if record["incumbent"] else []) + record["trials"]
    for candidate, figures in rows:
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
                pytest.fail(f"candidate {candidate} is not in the record")
            for corner in corners:
                results[corner.name].append(dict(figures_of[key][corner.name]))
        return results
    return evaluate


def rerun(project, record):
    """The sizing run of the record, on the project folder, with its seed, trials and corners."""
    arguments = Namespace(kit="sky130", block="strongarm", spec=str(project / "spec" / "wur_supply.toml"),
                          root=str(project), trials=len(record["trials"]), seed=record["seed"], workers=1,
                          corners=",".join(record["corners"]), replace=False)
    return run_size(arguments, BLOCK)


def check_replay(project, record, monkeypatch):
    """Replay a record on a project folder whose design file is the record's, and compare the outcome."""
    kit = get_kit("sky130")
    table = devices.read("sky130", project)
    specification = spec.load(project / "spec" / "wur_supply.toml", "sky130", project)

    # Put the recorded design file in place
    if record["incumbent"] is None:
        (project / DESIGN).unlink(missing_ok=True)
    else:
        BLOCK.write_design(project / DESIGN, kit, record["design"], record["incumbent"][0], SimpleNamespace(number=0))
        assert BLOCK.incumbent(project / DESIGN) == (record["incumbent"][0], record["design"])
    before = (project / DESIGN).read_text() if record["incumbent"] else None

    # Stop when the targets or the equations have moved since the run
    targets = BLOCK.targets(specification, kit, SimpleNamespace(root=project, targets=None))
    assert {key: value for key, value in vars(targets).items() if key != "targets_file"} == {
        key: value for key, value in record["targets"].items() if key != "targets_file"}, "the targets have changed"
    assert BLOCK.equations(kit, table, targets)[1] == record["fixed"], "the equations give other fixed parts"

    # Replay the run
    asked = []
    monkeypatch.setattr(engine, "evaluate", replay(record, asked))
    feasible = any(BLOCK.score(kit, table, targets, candidate, record["fixed"], figures)[1]["feasible"]
                   for candidate, figures in record["trials"])
    assert rerun(project, record) == (0 if feasible else 1)

    # Check the design file first, then the same candidates in the same order
    held = [record["incumbent"][0]] if record["incumbent"] else []
    assert asked == held + [candidate for candidate, _ in record["trials"]]

    # Check the choice and the costs
    results = json.loads((project / "run" / "1" / "results.json").read_text())["results"]
    assert results["chosen"]["candidate"] == record["chosen"]
    assert results["chosen"]["cost"] == record["chosen_cost"]
    assert (results["design_file"] or {}).get("cost") == record["incumbent_cost"]
    assert len(results["trials"]) == len(record["trials"])

    # Compare the proposal with the chosen sizes
    proposal = BLOCK.incumbent(project / "run" / "1" / "strongarm.toml")
    assert parts_of(proposal[1], proposal[0]) == parts_of(record["fixed"], record["chosen"])
    return results, before


# Replay of the recorded run


@NOT_GENERATED
def test_replay_of_the_recorded_run(project, monkeypatch):
    print("flow: the recorded sizing run replayed from its figures")
    record = recorded()
    results, before = check_replay(project, record, monkeypatch)
    print(f"flow: chose {results['chosen']['candidate']} at cost {results['chosen']['cost']:.4f}")
    if before is not None and not results["replaced"]:
        assert (project / DESIGN).read_text() == before


@NOT_GENERATED
def test_bench_gives_the_recorded_figures(tmp_path):
    print("flow: chosen candidate at tt on ngspice against the record")
    record = recorded()
    kit = get_kit("sky130")
    specification = spec.load(ROOT / "spec" / "wur_supply.toml", "sky130", ROOT)
    table = devices.read("sky130", ROOT)
    targets = BLOCK.targets(specification, kit, SimpleNamespace(root=ROOT, targets=None))
    assert "tt" in record["corners"], "the record holds no tt figures"
    chosen = [figures for candidate, figures in record["trials"] if candidate == record["chosen"]][0]

    # Run one deck of the chosen candidate
    batch = BLOCK.make_batch(kit, table, targets, record["fixed"], [record["chosen"]])
    figures = engine.evaluate(kit, [specification.corner("tt")], batch, tmp_path, workers=1)["tt"][0]
    print(f"flow: {figures}")
    expected = chosen["tt"]
    assert list(figures) == list(expected)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-3, abs=2e-3), name


# Record generator


def stand_in(kit, corners, batch, run, workers=2, seed=None):
    """An engine.evaluate whose figures follow each candidate and corner, without ngspice."""
    engine.check(batch)
    results = {}
    for index, corner in enumerate(corners):
        results[corner.name] = [
            {**GOOD, "delay_up_ns": 2.0 + candidate["w_input"] + index, "delay_down_ns": 2.0 + candidate["w_input"],
             "current_ua": 1.0 + candidate["w_tail"], "wrong_v": 0.01 * (index + 1)}
            for candidate in batch.candidates
        ]
    return results


@pytest.fixture
def small_run(project, monkeypatch, capsys):
    """Run folder of `ortdroopsizer size --kit sky130 --block strongarm --trials 2 --corners tt` with the stand-in."""
    monkeypatch.chdir(project)
    monkeypatch.setattr(engine, "evaluate", stand_in)
    status = cli.main(["--root", str(project), "size", "--kit", "sky130", "--block", "strongarm", "--trials", "2",
                       "--corners", "tt"])
    capsys.readouterr()
    assert status == 0
    folder = project / "run" / "1"
    assert (folder / "results.json").is_file()
    return folder


def test_record_of_a_small_run(small_run):
    print("record: two trials at tt")
    record = record_module.record_of(small_run, 1)
    results = json.loads((small_run / "results.json").read_text())["results"]
    assert list(record)[0] == "generated_by" and "record.py" in record["generated_by"]
    assert record["command"] == "ortdroopsizer size --kit sky130 --block strongarm"
    assert record["parameters"] == list(BLOCK.search)
    assert record["corners"] == ["tt"]
    assert record["figures"] == FIGURES
    assert record["fixed"] == results["fixed"] and record["targets"] == results["targets"]

    # Check the design file's row and both trials against the run
    candidate, fixed = BLOCK.incumbent(small_run.parents[1] / DESIGN)
    assert record["design"] == fixed
    held = results["design_file"]
    assert record["incumbent"] == [list(held["candidate"].values()), [list(held["figures"]["tt"].values())]]
    assert record["incumbent"][1][0][FIGURES.index("delay_up_ns")] == 2.0 + candidate["w_input"]
    assert record["incumbent_cost"] == held["cost"]
    assert len(record["trials"]) == 2
    for row, trial in zip(record["trials"], results["trials"], strict=True):
        assert row == [list(trial["candidate"].values()), [list(trial["figures"]["tt"].values())]]
    assert record["chosen"] == list(results["chosen"]["candidate"].values())
    assert record["chosen_cost"] == results["chosen"]["cost"]


def test_record_file_replays(small_run, tmp_path, monkeypatch):
    print("record: written, read back and replayed")
    output = tmp_path / "strongarm_run.json"
    assert record_module.main([str(small_run), "--seed", "1", "-o", str(output)]) == 0
    text = output.read_text()
    record = recorded(output)
    assert record["seed"] == 1 and len(record["trials"]) == 2

    # Keep the generator's note first and one trial a line
    lines = text.splitlines()
    assert lines[1].startswith('"generated_by": "python tests/cases/sizing/record.py ')
    assert lines[-5:] == ['"trials": [', lines[-4], lines[-3], "]", "}"]
    assert [json.loads(line.rstrip(",")) for line in lines[-4:-2]] == json.loads(text)["trials"]

    # Replay on a fresh copy of the project
    project = small_run.parents[1]
    shutil.rmtree(project / "run")
    check_replay(project, record, monkeypatch)


def write_results(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "results.json").write_text(text)
    return folder


def edited(small_run, change):
    """The small run's results.json after change(data)."""
    data = json.loads((small_run / "results.json").read_text())
    change(data)
    return json.dumps(data)


GARBLED = {
    "not JSON": lambda run: (run / "results.json").read_text()[:-40],
    "no results": lambda run: edited(run, lambda data: data.pop("results")),
    "other block": lambda run: edited(run, lambda data: data.update(
        command="ortdroopsizer size --kit sky130 --block ctcomp")),
    "other writer": lambda run: edited(run, lambda data: data.update(generated_by="hand")),
    "no trials": lambda run: edited(run, lambda data: data["results"].update(trials=[])),
    "no design_file": lambda run: edited(run, lambda data: data["results"].pop("design_file")),
    "no fixed": lambda run: edited(run, lambda data: data["results"].pop("fixed")),
    "missing figure": lambda run: edited(run, lambda data: data["results"]["trials"][1]["figures"]["tt"].pop(
        "share_release")),
    "missing parameter": lambda run: edited(run, lambda data: data["results"]["trials"][1]["candidate"].pop(
        "w_tail")),
    "text figure": lambda run: edited(run, lambda data: data["results"]["chosen"]["figures"]["tt"].update(
        wrong_v="0.1")),
    "NaN figure": lambda run: (run / "results.json").read_text().replace('"wrong_v": 0.01', '"wrong_v": NaN', 1),
    "no chosen cost": lambda run: edited(run, lambda data: data["results"]["chosen"].pop("cost")),
}


@pytest.mark.parametrize("name", list(GARBLED))
def test_garbled_results_fail(small_run, tmp_path, name, capsys):
    print(f"record: results.json with {name}")
    text = GARBLED[name](small_run)
    assert text != (small_run / "results.json").read_text()
    folder = write_results(tmp_path / "garbled", text)
    output = tmp_path / "record.json"
    with pytest.raises(record_module.RecordError):
        record_module.record_of(folder, 1)
    assert record_module.main([str(folder), "-o", str(output)]) == 1
    assert not output.exists()
    assert "record: " in capsys.readouterr().err


def test_missing_results_fail(tmp_path):
    print("record: run folder without results.json")
    with pytest.raises(record_module.RecordError, match="no such file"):
        record_module.record_of(tmp_path, 1)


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
