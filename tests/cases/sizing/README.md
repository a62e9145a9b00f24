# Sizing cases

`strongarm_run11.json` was written from the run folder of a rerun of
`ortdroopsizer size --kit sky130 --block strongarm` (64 trials, seed 1, every corner of
spec/wur_supply.toml), made with the sizing code from before `ortdroopsizer.sizing` existed.
That rerun chose exactly the sizes of design/sky130/strongarm.toml, written by run 11.

It holds only what the replay in tests/test_sizing_flow.py needs:

- `parameters`, `corners` and `figures`: the order of the values in every row below
- `incumbent`: the design file's candidate and its figures at each corner, from its own deck
- `incumbent_cost`, `chosen`, `chosen_cost`: the design file's cost, and the chosen candidate and its cost
- `trials`: the 64 candidates in the order Optuna asked for them, each with its figures at each corner

A row is `[[parameter values], [[figure values at the first corner], ...]]`.
