# Analog cell library, SKY130

These Magic Tcl procedures draw the project's analog cells. A cell script sources `lib.tcl`, reads its sizes, describes its rows, verticals, lane plans and ports, and leaves every shape to the library. The strong-arm comparator (`strongarm.tcl`) and the droop comparator (`ctcomp.tcl`) are written this way, and a new cell should be too.

## How a cell is built

A cell is a stack of device rows centred on x = 0 inside a closed p+ guard ring, with the PMOS row on top under its n tap. Every device is an nfet_01v8_lvt or a pfet_01v8_lvt of L = 0.35 µm.

1. `read_sizes PARTS` reads the file named by `SIZES`, which `layout/toml_to_tcl.py` writes from `design/KIT/CELL.toml`. It sets `width_nm`, `fingers` and `series` of each part.
2. `device_row` (or `chain`, `mirror_half` and `pair_row` with `place` and `fill_row`) turns a list of devices `{part gate source drain}` into a row. Neighbouring fingers share a source or drain, and a part with `series` above 1 draws each finger as that many gates on uncontacted diffusion. Each region net is given a side: `up` or `down` to a lane, `ring` for a strap to the ring below the row, or `rail` for a strap to the tap above it.
3. `place_verticals` or `spread_verticals` sets the x of each metal2 vertical that joins a net across rows. Lanes then reach out to their verticals.
4. `size_ring` clears every row with its tap arms or well margin.
5. `lane_plan` lays each side's nets onto metal1 lanes. The modes are below.
6. `assemble_cell` stacks the rows, draws rows, lanes, plates, verticals, the well and its tap, the ring and the tap arms of every NMOS row, and returns the centres, lane heights, rails and height.
7. `label_port`, `lane_port` and `vertical_port` label the ports on metal in the order of `port_order`, and `write_cell` writes the GDS named by `GDS`.

`run_cell NAME BODY` runs the script and ends Magic with status 1 on any error, so that make stops.

## Lane modes

| Spec | Lanes | Use |
|---|---|---|
| `{lane A B}` | one | nets whose spans do not overlap |
| `{lane}` | one, empty | a spacer between nets that swing against each other |
| `{split A}` | one | a net cut at the centre when its halves need not meet |
| `{ring A}` | one | a net that runs out to the ring on both sides, such as VSS |
| `{pack A B C}` | as few as the spans need | local nets where the order of lanes does not matter |
| `{twist A B BRIDGE}` | two | a differential pair that swaps lanes at x = 0, so that both nets see the same wiring |

Verticals keep out of the centre where a twist bridges on metal2. `spread_verticals` takes that keep-out distance.

## Sizes and checks

Every coordinate and size is a whole number of nm on the 5 nm grid. `nm`, `positive_nm` and `whole_count` stop the script on a size in µm, a word or a value off the grid, and `rect` refuses a layer that the technology does not know, because Magic would only print a warning. `read_sizes` accepts widths of 420 nm to 8,000 nm, 1 to 40 fingers and 1 to 16 devices in series.

| File | Procedures |
|---|---|
| `rules.tcl` | the drawn rules in `rule`, `nm`, `positive_nm`, `whole_count`, `um`, `rect`, `square`, `half_down` |
| `sizes.tcl` | `read_sizes` |
| `rows.tcl` | `chain`, `mirror_half`, `place`, `fill_row`, `device_row`, `pins`, `draw_row` |
| `pairs.tcl` | `pair_units`, `pair_elements`, `pair_gate`, `pair_row` |
| `lanes.tcl` | `lane_plan` and its helpers, `lane_heights`, `draw_lanes`, `draw_verticals`, `place_verticals`, `pin_centre`, `spread_verticals` |
| `stack.tcl` | `lane_fit`, `stack_rows`, `join_plate`, `draw_plate` |
| `taps.tcl` | `size_ring`, `draw_tap`, `draw_well_tap`, `draw_ring`, `draw_ring_arms` |
| `ports.tcl` | `label_port` |
| `cell.tcl` | `start_cell`, `write_cell`, `run_cell` |
| `assembly.tcl` | `assemble_cell`, `lane_port`, `vertical_port` |

## Tests

`tests/test_layout_library.py` runs every procedure in one Magic session. Each has a case that draws a shape and reads its size back, or checks a returned value worked by hand, a case with a missing argument and a case with a garbled size or input, which must fail. A procedure without all three fails the test.
