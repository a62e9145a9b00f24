# Sizing cases

`strongarm_run.json` is the replay record of one run of
`ortdroopsizer size --kit sky130 --block strongarm`. You write it from the run folder with the
generator beside it, giving the `--seed` of the run, which results.json does not hold:

```
python tests/cases/sizing/record.py run/N --seed 1
```

The generator stops with exit code 1, and writes nothing, when results.json is missing, is not
JSON, comes from another command or lacks a field below. Commit the record together with the
generator. Until the record of the double-tail cell is committed, the two tests of
tests/test_sizing_flow.py that read it are listed as expected failures.

The record holds only what the replay needs:

| Field | Contents |
|---|---|
| `generated_by` | the generator's command line, with the run folder it read |
| `command`, `seed` | the command that results.json names, and the seed of the run |
| `parameters`, `corners`, `figures` | the order of the values in every row below |
| `targets`, `fixed` | the run's targets and the fixed parts of its trials, so that the replay can stop when the targets file or the equations have moved |
| `design` | the fixed parts of the design file that the run judged, or null when there was none |
| `incumbent`, `incumbent_cost` | the design file's row from its own deck and its cost, or null |
| `chosen`, `chosen_cost` | the chosen candidate's values and its cost |
| `trials` | the candidates in the order Optuna asked for them, one row a line |

A row is `[[parameter values], [[figure values at the first corner], ...]]`.

The replay writes the design file from `design` and the incumbent's values, runs the sizing
with the recorded seed, trial count and corners, and answers every deck with the recorded
figures. It must ask for the same candidates in the same order and choose the same one at the
same cost.
