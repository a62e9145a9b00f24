"""Sizing flow of every block."""

from pathlib import Path

from . import devices, engine, runs, spec as specification
from .kits import get_kit
from .netlist import design_path


class Block:
    """One block that the sizing flow can size, subclassed once per block."""

    # Name in design/KIT/NAME.toml and --block
    name = ""

    # Searched parameter name -> (low, high), values snapped to the 5 nm grid
    search = {}

    # Figures that the batch prints for each candidate, in order
    figures = []

    # Optuna candidates in one deck per corner
    batch = 16

    # Corners that the block is judged at beside the specification's, as spec.Corner
    extra_corners = ()

    def targets(self, spec, kit, arguments):
        """Targets of the block, a dataclass whose vars() go to results.json."""
        raise NotImplementedError

    def equations(self, kit, table, targets):
        """Start of the search, as (start, fixed, notes, lines).

        start holds a value for every key of search, fixed a JSON-able dict of what is not searched
        (fingers, buffers), notes the equations' figures as floats, and lines the progress lines to print.
        """
        raise NotImplementedError

    def make_batch(self, kit, table, targets, fixed, candidates):
        """An engine.Batch of these candidates."""
        raise NotImplementedError

    def score(self, kit, table, targets, candidate, fixed, figures_by_corner):
        """(cost, judged) of one candidate, with a bool judged["feasible"]."""
        raise NotImplementedError

    def incumbent(self, path):
        """(candidate, fixed) of the design file, None without one, DesignError when garbled."""
        raise NotImplementedError

    def write_design(self, path, kit, fixed, candidate, run):
        """Design file of a candidate."""
        raise NotImplementedError

    def report(self, targets, notes, fixed, chosen):
        """Markdown lines of the targets, the equations and the chosen sizes."""
        raise NotImplementedError


def judge(kit, table, targets, corners, block, fixed, candidates, run, workers):
    """Records of candidates that share what is not searched, each scored at its worst corners."""
    results = engine.evaluate(kit, corners, block.make_batch(kit, table, targets, fixed, candidates), run,
                              workers=workers)
    records = []
    for index, candidate in enumerate(candidates):
        by_corner = {corner.name: results[corner.name][index] for corner in corners}
        cost, judged = block.score(kit, table, targets, candidate, fixed, by_corner)
        records.append({"candidate": candidate, "cost": cost, "judged": judged, "figures": by_corner})
    return records


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


def takeover(chosen, incumbent, replace, every_corner):
    """Whether the chosen candidate may replace the design file, with the reason.

    chosen and incumbent are judged records with a cost and a feasible flag; incumbent is None
    when there is no design file. A lower cost is better, and the cost is taken at each figure's
    worst corner.
    """
    if not every_corner:
        return False, "the run did not judge every corner of the specification and of the block"
    if not chosen["judged"]["feasible"]:
        return False, "the candidate misses a target"
    if incumbent is None:
        return True, "there is no design file yet"
    if chosen["cost"] >= incumbent["cost"]:
        return False, (f"the candidate costs {chosen['cost']:.4f} at its worst corners, "
                       f"not less than the design file's {incumbent['cost']:.4f}")
    if incumbent["judged"]["feasible"] and not replace:
        return False, "the design file meets every target, and only --replace lets a better candidate replace it"
    return True, (f"the candidate costs {chosen['cost']:.4f} at its worst corners "
                  f"against the design file's {incumbent['cost']:.4f}")


def sizing_corners(spec, block, names=None):
    """The corners to judge, every corner of the specification and the block unless names (comma-separated)
    picks some, and all of those corners."""
    every = (*spec.corners, *block.extra_corners)
    if not names:
        return every, every
    by_name = {corner.name: corner for corner in every}
    picked = []
    for name in names.split(","):
        if name not in by_name:
            raise specification.SpecError(f"no corner {name!r}; valid corners: {', '.join(by_name)}")
        picked.append(by_name[name])
    return tuple(picked), every


def run_size(arguments, block):
    """Equations, Optuna trials over every corner, a final check, and the design file."""
    import optuna

    if arguments.trials < 0:
        raise ValueError("trials must not be negative")
    kit = get_kit(arguments.kit)
    spec = specification.load(arguments.spec, kit.name, arguments.root)
    corners, every = sizing_corners(spec, block, arguments.corners)
    table = devices.read(kit.name, arguments.root)
    targets = block.targets(spec, kit, arguments)

    # Read the design file before anything runs, so that a garbled one stops the sizing at once
    path = design_path(arguments.root, kit.name, block.name)
    every_corner = {corner.name for corner in corners} == {corner.name for corner in every}
    incumbent = block.incumbent(path)
    run = runs.new_run(arguments.root, " ".join(["ortdroopsizer size", "--kit", kit.name, "--block", block.name]))

    # Size from equations
    start, fixed, notes, lines = block.equations(kit, table, targets)
    for line in lines:
        print(line, flush=True)

    # Judge the design file on the same corners as the candidates
    held = None
    if incumbent is not None:
        held_candidate, held_fixed = incumbent
        held = judge(kit, table, targets, corners, block, held_fixed, [held_candidate], run, arguments.workers)[0]
        held["fixed"] = held_fixed
        print(f"design file: {path} costs {held['cost']:.4f} at its worst corners, "
              f"{'meets every target' if held['judged']['feasible'] else 'misses a target'}", flush=True)
    else:
        print(f"design file: {path} does not exist yet", flush=True)

    # Refine with Optuna in batches
    sampler = optuna.samplers.TPESampler(seed=arguments.seed)
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    study = optuna.create_study(direction="minimize", sampler=sampler)
    study.enqueue_trial(start)
    records = []
    done = 0
    while done < max(1, arguments.trials):
        count = min(block.batch, max(1, arguments.trials) - done)
        trials = [study.ask() for _ in range(count)]
        candidates = []
        for trial in trials:
            candidate = {}
            for name, (low, high) in block.search.items():
                # Widen the range to hold the equations' start
                low, high = min(low, start[name]), max(high, start[name])
                candidate[name] = snap(trial.suggest_float(name, low, high))
            candidates.append(candidate)
        judged = judge(kit, table, targets, corners, block, fixed, candidates, run, arguments.workers)
        for trial, record in zip(trials, judged):
            study.tell(trial, record["cost"])
        records += judged
        done += count
        print(f"optuna: {done} of {max(1, arguments.trials)} trials, best cost {study.best_value:.3f}", flush=True)

    # Choose the cheapest feasible candidate, or the cheapest of all when none is
    feasible = [record for record in records if record["judged"]["feasible"]]
    chosen = min(feasible or records, key=lambda record: record["cost"])
    if not feasible:
        print("size: no candidate met every target; the cheapest is kept in the run folder and reported", flush=True)

    # Write the candidate into the run folder, and over the design file only where the rule allows
    proposal = Path(run.folder, f"{block.name}.toml")
    block.write_design(proposal, kit, fixed, chosen["candidate"], run)
    print(f"size: wrote the chosen candidate to {proposal}", flush=True)
    replaced, reason = takeover(chosen, held, arguments.replace, every_corner)
    if replaced:
        block.write_design(path, kit, fixed, chosen["candidate"], run)
        print(f"size: wrote {path}, because {reason}", flush=True)
    else:
        print(f"size: did not write {path}, because {reason}", flush=True)
        print(f"size: to take the candidate over, copy it: cp {proposal} {path}", flush=True)

    # Report the run
    corner_table = [
        "| Corner | " + " | ".join(block.figures) + " |", "|---" * (len(block.figures) + 1) + "|",
        *(f"| {corner} | " + " | ".join(f"{values[f]:.4g}" for f in block.figures) + " |"
          for corner, values in chosen["figures"].items()),
        "", f"Feasible: {chosen['judged']['feasible']}. Trials: {len(records)}, feasible {len(feasible)}.",
    ]
    report = block.report(targets, notes, fixed, chosen) + ["", "## Chosen candidate at each corner", ""]
    report += corner_table + [
        "", "## Design file", "",
        (f"The design file costs {held['cost']:.4f} at its worst corners and "
         f"{'meets every target' if held['judged']['feasible'] else 'misses a target'}. "
         if held else "There was no design file. ")
        + f"The chosen candidate costs {chosen['cost']:.4f}. "
        + (f"It was written to {path}, because {reason}." if replaced
           else f"{path} was not written, because {reason}. "
                f"The candidate is {block.name}.toml in this run folder."),
    ]
    runs.finish(run, {"targets": vars(targets), "equations": notes, "fixed": fixed, "chosen": chosen,
                      "design_file": held, "replaced": replaced, "reason": reason, "trials": records}, report)

    # Print the chosen candidate's corners
    for line in corner_table:
        print(line)
    return 0 if feasible else 1
