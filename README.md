# ortdroopsizer

ortdroopsizer is a coarse-fine, react-then-write digital low-dropout regulator that feeds the always-on wake-up receiver from a 1.0 V rail, and the Python tool that sizes, characterises and signs it off. The regulator is laid out on SKY130 first and on SG13G2 in the next release.

This release holds the clocked comparator (the cell `strongarm`, now a double-tail latch), carried through the whole chain: equation-first sizing refined by Optuna on batch ngspice against the offset budget, an offset model that measures each pair's share by a gate shift, a Jinja2 schematic template for both kits, a common-centroid Magic layout with dummies and a substrate guard ring, offset, kickback and noise benches, and sign-off of its DRC, LVS, extraction and offset rows at every corner. It also holds a closed-loop behavioural model of the regulator on SKY130, which settles the control rules and writes the targets of the next blocks, and the droop comparator, sized on one sizing flow with the strong-arm, laid out and signed off for DRC, LVS, extraction and its current, with its delay and offset rows printed while they are missed. Both comparators are drawn on one library of Magic procedures in `layout/sky130/lib/`. The release also holds the coarse chain's two cells, the TSPC latch and the tri-state selector with its copy of the EN_TRI flag, sized together in a chain bench of 16 bits, laid out on the same library, and signed off for DRC, LVS, extraction, their hold row and their own timing rows. The rest of the tile is listed as open in `signoff/pending`.

## What you need

You need the tools of the machine on your PATH: ngspice, Magic, Netgen, KLayout, GNU Make, Python 3.11 and the `signoff` command. `signoff` is a tool that the project needs and does not ship. It judges what the project builds, and only a run whose last line is `SIGNOFF PASS` is signed off. The kits must lie under `$PDK_ROOT` (sky130A and ihp-sg13g2).

## Building and testing

On a fresh clone you build every netlist and layout of SKY130, and then run the unit tests, with these two commands:

```
make tile KIT=sky130
make test
```

Each of them makes the Python environment in `.venv` first when it is missing or older than `pyproject.toml`, and installs the package there with its test extra. `make setup` does that step alone. `make tile` renders the schematic netlists into `build/netlist/` and draws the layouts into `build/gds/`.

## Signing off

You run the whole sign-off with `signoff run signoff/dldo_sky130.toml`. Its report is written to `build/signoff/dldo_sky130/`. Rows that are not met yet are listed in `signoff/pending` with their reasons, and the run then ends in `SIGNOFF OPEN`. Only `SIGNOFF PASS` is signed off. `.ci/run` runs every step above in a fresh environment and prints the time of each step.

## The sizing tool

The commands below are installed in `.venv/bin`. You put them on your PATH from the top folder of the clone with

```
export PATH="$PWD/.venv/bin:$PATH"
```

and then run each command from that folder as it is written here. `python` is then the environment's own Python.

| Command | What it does |
|---|---|
| `ortdroopsizer size --kit K --block B [--spec F] [--trials N] [--seed S] [--corners C] [--targets F] [--replace]` | Sizes block B (`strongarm`, `ctcomp`, `tspc_latch` or `tri_selector`) from equations, refines it with N Optuna trials over every corner, and writes the chosen candidate into a run folder and, where the rules below allow, over `design/K/B.toml`. Every block reads its targets from `design/K/targets.toml` unless you give `--targets`. The two chain cells are judged at the skewed corners sf_cold and fs_hot too, each beside the other cell's design file |
| `ortdroopsizer netlist --kit K --block B [-o FILE]` | Renders the block's netlist from its design file |
| `python -m ortdroopsizer.blocks.ctcomp_benches --kit sky130` | Writes the droop comparator's signoff decks into `benches/sky130/` |
| `python -m ortdroopsizer.blocks.ctcomp_benches --kit sky130 --run [--design F] [--samples N]` | Runs those decks on the schematic at every corner, with N mismatch samples of the offset (default 40), into a run folder |
| `ortdroopsizer loop --kit sky130 [--corner C] [--seed S] [--design FILE] [--workers N] [--write-targets]` | Runs the closed-loop behavioural model of the regulator through every case at every corner, and judges the loop design (`design/sky130/loop.toml` unless you give `--design`) |
| `python -m ortdroopsizer.blocks.chain_benches --kit sky130` | Writes the coarse chain's signoff decks `benches/sky130/tspc_chain.sp` and `tspc_hold.sp` |
| `python -m ortdroopsizer.blocks.chain_benches --kit sky130 --run [--level-corners C] [--crossings]` | Runs both chain decks on the schematic at every corner and the skewed corners, or at the 20 crossings of process, temperature end and supply end, with the hold and timing checks against hand calculations, into a run folder. `--level-corners` also runs the chain with the gate-low level of the loop model's targets at those corners |
| `python -m ortdroopsizer.blocks.strongarm_benches --kit sky130` | Writes the clocked comparator's offset deck `benches/sky130/offset.sp`, whose bisection the sizing and the offset model share |
| `python -m ortdroopsizer.blocks.strongarm_offset --kit sky130 [--design F] [--netlist N] [--common-mode V]` | Measures each pair's share of the clocked comparator's offset by a gate shift at every corner, on its template or on a drawn or extracted netlist N, and estimates the offset sigma, into a run folder |
| `python -m ortdroopsizer.blocks.strongarm_kickback --kit sky130 [--design F]` | Simulates one decision of both clocked comparators on the VOUT line at every corner, with VREF behind a range of source impedances, and reports the charge into each pin, the dip of each line and the trip shift, into a run folder |
| `python -m ortdroopsizer.blocks.strongarm_noise --kit sky130 [--design F] [--decisions N] [--noisy PAIRS]` | Counts decisions under channel noise on each side of the clocked comparator's trip point at every corner, and reports its input-referred noise sigma beside a hand estimate, into a run folder |
| `python -m ortdroopsizer.devices --kit K` | Extracts the device data that the equations use into `design/K/devices.toml` |
| `python -m ortdroopsizer.switches --kit sky130` | Tabulates with ngspice the current of the power-switch unit against gate drive and drain drop at each corner into `design/sky130/switches.toml`, which the loop model reads |
| `python scripts/benchmark_engine.py` | Times 20 strong-arm candidates through one batch deck against 20 fresh ngspice runs |

The design file is what the netlists, the layouts and the sign-off read, so the sizing replaces it only with a candidate that was judged at every corner of the specification, meets every target, and costs less at its worst corners than the design file judged in the same run. A design file that already meets every target is replaced only when you also give `--replace`. In every other case the file is left as it was, and the sizing prints the `cp` command that takes the candidate over from the run folder.

`loop` runs on `sky130` only, which is the one kit with switch tables. It writes a run folder with `report.md`, `results.json`, `targets.toml` and PNG plots of the cases in `plots/`. A design is accepted only when every corner was run and passed. `loop` writes `design/sky130/targets.toml` only when you give `--write-targets` and the design is accepted at every corner, and it exits with 1 when a case of the design fails.

Kits are `sky130` and `ihp-sg13g2`. Any other name stops the command with an error that lists the valid names. Every run writes `run/N/` with `results.json` and `report.md`, and `run/latest` points at the newest one.

## Layout of the repository

| Folder | Contents |
|---|---|
| `src/ortdroopsizer/` | The package: kit table, specification, device data, engine, templates and block equations |
| `spec/` | Operating conditions, which read their rows from the locked limits |
| `design/KIT/` | Chosen sizes and device data, read by netlists, layouts and benches, and on SKY130 the switch tables and the loop design that the loop model reads and the block targets that it writes |
| `layout/` | Magic Tcl layouts, and in `layout/sky130/lib/` the procedures that every cell is drawn with |
| `benches/KIT/` | Sign-off benches |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `study/` | Loop designs of the rejected attempts and of the sensitivity runs, which you run with `ortdroopsizer loop --design`, and the reports behind the droop comparator's figures |
| `tests/` | Unit tests, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | The datasheets of the clocked comparator, the droop comparator and the coarse chain's cells, the control rules of the regulator (`control.rst`) and the design review table |
