"""Replay record of a comparator sizing run."""

import argparse
import json
import math
import sys
from pathlib import Path

COMMAND = "ortdroopsizer size --kit sky130 --block strongarm"


class RecordError(ValueError):
    """A results.json that is missing, garbled or not from a comparator sizing run."""


def refuse_constant(name):
    raise RecordError(f"results.json holds {name}, which is no figure")


def read_results(folder):
    """Results of one run folder, checked to come from a sizing run of the comparator."""
    path = Path(folder, "results.json")
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    try:
        data = json.loads(path.read_text(), parse_constant=refuse_constant)
    except json.JSONDecodeError as error:
        raise RecordError(f"{path}: not readable as JSON: {error}") from error
    if not isinstance(data, dict) or data.get("generated_by") != "ortdroopsizer.runs":
        raise RecordError(f"{path}: not written by ortdroopsizer.runs")
    if data.get("command") != COMMAND:
        raise RecordError(f"{path}: the run is {data.get('command')!r}, not {COMMAND!r}")
    results = data.get("results")
    if not isinstance(results, dict):
        raise RecordError(f"{path}: no results")
    return path, data["command"], results


def number(where, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RecordError(f"{where}: {value!r} is not a finite number")
    return value


def row(where, entry, parameters, corners, figures):
    """One candidate as [[parameter values], [[figure values at each corner]]]."""
    if not isinstance(entry, dict):
        raise RecordError(f"{where}: not a judged candidate")
    candidate, by_corner = entry.get("candidate"), entry.get("figures")
    if not isinstance(candidate, dict) or list(candidate) != parameters:
        raise RecordError(f"{where}: candidate {candidate!r} does not set {parameters}")
    if not isinstance(by_corner, dict) or list(by_corner) != corners:
        raise RecordError(f"{where}: figures are not given at {corners}")
    table = []
    for corner in corners:
        values = by_corner[corner]
        if not isinstance(values, dict) or list(values) != figures:
            raise RecordError(f"{where}: figures at {corner} are not {figures}")
        table.append([number(f"{where}, {corner} {name}", values[name]) for name in figures])
    return [[number(f"{where}, {name}", candidate[name]) for name in parameters], table]


def record_of(folder, seed):
    """The replay record of one run folder as a dict, in the order it is written."""
    path, command, results = read_results(folder)

    # Take the names and their order from the first trial
    trials = results.get("trials")
    if not isinstance(trials, list) or not trials:
        raise RecordError(f"{path}: no trials")
    first = trials[0]
    try:
        parameters = list(first["candidate"])
        corners = list(first["figures"])
        figures = list(first["figures"][corners[0]])
    except (TypeError, KeyError, IndexError) as error:
        raise RecordError(f"{path}: trial 0 has no candidate or figures") from error

    # Read the rows
    rows = [row(f"{path}: trial {index}", entry, parameters, corners, figures) for index, entry in enumerate(trials)]
    chosen = results.get("chosen")
    chosen_row = row(f"{path}: chosen", chosen, parameters, corners, figures)
    held = results.get("design_file", "absent")
    if held == "absent":
        raise RecordError(f"{path}: no design_file entry")
    held_row = None if held is None else row(f"{path}: design_file", held, parameters, corners, figures)
    for name, value in (("fixed", results.get("fixed")), ("targets", results.get("targets"))):
        if not isinstance(value, dict):
            raise RecordError(f"{path}: no {name}")
    if held is not None and not isinstance(held.get("fixed"), dict):
        raise RecordError(f"{path}: design_file has no fixed parts")

    return {
        "generated_by": f"python tests/cases/sizing/record.py {folder} --seed {seed}",
        "command": command,
        "seed": seed,
        "parameters": parameters,
        "corners": corners,
        "figures": figures,
        "targets": results["targets"],
        "fixed": results["fixed"],
        "design": None if held is None else held["fixed"],
        "incumbent": held_row,
        "incumbent_cost": None if held is None else number(f"{path}: design_file cost", held.get("cost")),
        "chosen": chosen_row[0],
        "chosen_cost": number(f"{path}: chosen cost", chosen.get("cost")),
        "trials": rows,
    }


def record_text(record):
    """JSON text of a record, one trial a line."""
    head = {key: value for key, value in record.items() if key != "trials"}
    lines = ["{", *(f"{json.dumps(key)}: {json.dumps(value, allow_nan=False)}," for key, value in head.items())]
    lines.append('"trials": [')
    lines.append(",\n".join(json.dumps(entry, allow_nan=False) for entry in record["trials"]))
    lines += ["]", "}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help=f"run folder of `{COMMAND}`")
    parser.add_argument("--seed", type=int, default=1, help="--seed of the run, which results.json does not hold")
    parser.add_argument("-o", "--output", default=str(Path(__file__).with_name("strongarm_run.json")))
    arguments = parser.parse_args(argv)
    try:
        text = record_text(record_of(arguments.folder, arguments.seed))
    except RecordError as error:
        print(f"record: {error}", file=sys.stderr)
        return 1

    # Write the record only once it is whole
    Path(arguments.output).write_text(text)
    print(f"record: wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
