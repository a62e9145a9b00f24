"""Batch engine benchmark."""

import argparse
import subprocess
import sys
import time
from pathlib import Path

import numpy

from ortdroopsizer import engine, runs
from ortdroopsizer.blocks.strongarm import read_design
from ortdroopsizer.kits import get_kit
from ortdroopsizer.netlist import render
from ortdroopsizer.spec import Corner

ROOT = Path(__file__).resolve().parents[1]
TT = Corner("tt", "tt", 1.00, 27)
TOLERANCE = 0.01

# Bench of one decision with INP 1 mV above INN, near VREF
BENCH = """\
Xcomparator clk inp inn outp outn supply 0 strongarm
Vsupply supply 0 {vdd}
Vclock clk 0 pulse(0 {vdd} 2n 50p 50p 9.95n 20n)
Vinp inp 0 0.9005
Vinn inn 0 0.8995
Cload_p outp 0 5f
Cload_n outn 0 5f
"""

# Measure against half the supply, whatever the corner's VDD
ANALYSIS = [
    "tran 10p 22n",
    "let clock_level = v(clk) / v(supply)",
    "let output_level = v(outp) / v(supply)",
    "meas tran delay trig clock_level val=0.5 rise=1 targ output_level val=0.5 rise=1",
    "meas tran supply_sum avg i(vsupply) from=2n to=22n",
    "let supply_current = -supply_sum",
]
FIGURES = ["delay", "supply_current"]


def strongarm_batch(kit, count, seed):
    """Candidates with input-pair and latch widths spread around the design file."""
    sizes = read_design(ROOT / "design" / kit.name / "strongarm.toml")
    centre = {
        "w_input": sizes["input_p"].w_finger,
        "w_latch_n": sizes["latch_n"].w_finger,
        "w_latch_p": sizes["latch_p"].w_finger,
    }

    # Name the varied widths as parameters
    sizes["input_p"].w_finger = sizes["input_n"].w_finger = "w_input"
    sizes["latch_n"].w_finger = "w_latch_n"
    sizes["latch_p"].w_finger = "w_latch_p"

    # Spread each width over 0.6 to 1.4 times its design value
    generator = numpy.random.default_rng(seed)
    candidates = []
    for _ in range(count):
        factors = generator.uniform(0.6, 1.4, size=len(centre))
        candidates.append({name: round(width * factor, 2) for (name, width), factor in zip(centre.items(), factors)})
    return engine.Batch(render(kit.name, "strongarm", sizes), BENCH, ANALYSIS, FIGURES, candidates)


def fresh_processes(kit, corner, batch, folder):
    """Each candidate in its own ngspice process, as an optimiser that reloads the models."""
    results = []
    for index, candidate in enumerate(batch.candidates):
        single = engine.Batch(batch.subcircuits, batch.body, batch.analysis, batch.figures, [candidate])
        deck_folder = folder / f"candidate_{index}"
        deck_folder.mkdir(parents=True)
        Path(deck_folder, ".spiceinit").write_text(engine.spiceinit_text(kit))
        Path(deck_folder, "deck.sp").write_text(engine.deck_text(kit, corner, single))

        # Run one process and read it with the engine's parser
        completed = subprocess.run(["ngspice", "-b", "-o", "deck.log", "deck.sp"], cwd=deck_folder,
                                   stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
        if completed.returncode != 0:
            raise engine.EngineError(f"candidate {index}: ngspice exit code {completed.returncode} in {deck_folder}")
        log = Path(deck_folder, "deck.log").read_text(errors="replace")
        results += engine.parse_log(log, f"candidate_{index}", batch.figures, 1)
        print(f"fresh: candidate {index + 1} of {len(batch.candidates)} done", flush=True)
    return results


def largest_difference(first, second):
    """Largest relative difference over every candidate and figure."""
    largest = 0.0
    for one, other in zip(first, second, strict=True):
        for figure in one:
            largest = max(largest, abs(one[figure] - other[figure]) / abs(other[figure]))
    return largest


def main(argv=None):
    options = argparse.ArgumentParser(description=__doc__)
    options.add_argument("--kit", default="sky130")
    options.add_argument("--candidates", type=int, default=20)
    options.add_argument("--seed", type=int, default=1, help="seed of the width spread")
    arguments = options.parse_args(argv)

    kit = get_kit(arguments.kit)
    batch = strongarm_batch(kit, arguments.candidates, arguments.seed)
    run = runs.new_run(ROOT, " ".join(["scripts/benchmark_engine.py"] + sys.argv[1:]))

    # Time one deck for the whole batch
    print(f"engine: {len(batch.candidates)} candidates at {TT.name} in one deck", flush=True)
    start = time.perf_counter()
    batched = engine.evaluate(kit, [TT], batch, run, workers=1)[TT.name]
    batched_s = time.perf_counter() - start

    # Time a fresh process for each candidate
    print(f"fresh: {len(batch.candidates)} candidates at {TT.name}, one process each", flush=True)
    start = time.perf_counter()
    fresh = fresh_processes(kit, TT, batch, run.folder / "fresh")
    fresh_s = time.perf_counter() - start

    # Compare figures and times
    difference = largest_difference(batched, fresh)
    agree = difference <= TOLERANCE
    lines = [
        f"Strong-arm comparator on {kit.name}, corner {TT.name}, {len(batch.candidates)} candidates.",
        "",
        "| Way | Wall time (s) |",
        "|---|---|",
        f"| One deck with alterparam and reset | {batched_s:.1f} |",
        f"| A fresh ngspice process for each candidate | {fresh_s:.1f} |",
        "",
        f"The fresh processes took {fresh_s / batched_s:.1f} times as long as the one deck.",
        f"The largest relative difference between the two ways is {difference:.2e} "
        f"({'within' if agree else 'outside'} {TOLERANCE:.0%}).",
    ]
    for line in lines:
        print(line)
    runs.finish(run, {"kit": kit.name, "corner": TT.name, "candidates": batch.candidates,
                      "batched": batched, "fresh": fresh, "batched_s": batched_s, "fresh_s": fresh_s,
                      "largest_difference": difference}, lines)
    return 0 if agree else 1


if __name__ == "__main__":
    sys.exit(main())
