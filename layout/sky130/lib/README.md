# Analog cell library, SKY130

These Magic Tcl procedures draw the project's analog cells. A cell script sources `lib.tcl`, reads its sizes, describes its rows, verticals, lane plans and ports, and leaves every shape to the library. The strong-arm comparator (`strongarm.tcl`), the droop comparator (`ctcomp.tcl`), the TSPC latch (`tspc_latch.tcl`) and the tri-state selector (`tri_selector.tcl`) are written this way, and a new cell should be too.

## How a cell is built

A cell is a stack of device rows centred on x = 0 inside a closed p+ guard ring, with the PMOS row on top under its n tap. Every device is an nfet_01v8_lvt or a pfet_01v8_lvt of L = 0.35 µm.

The double-tail comparator (`strongarm.tcl`) has five rows: the tail with the clock inverter's n device, the input pair, the release pair, the NMOS latch with the output stages, and the PMOS row.

1. `read_sizes PARTS` reads the file named by `SIZES`, which `layout/toml_to_tcl.py` writes from `design/KIT/CELL.toml`. It sets `width_nm`, `fingers` and `series` of each part. A cell whose rows must keep a height may fold its wide parts: `fold_devices DEVICES WIDEST` turns a device list into one whose parts are no wider than `WIDEST`, or than the widest chain of devices in series in the list, which cannot fold. Such a cell reads its sizes with `read_sizes PARTS LIMIT` to accept parts wider than the usual limit.
2. `device_row` (or `chain`, `mirror_half` and `pair_row` with `place` and `fill_row`) turns a list of devices `{part gate source drain}` into a row. Neighbouring fingers share a source or drain, and a part with `series` above 1 draws each finger as that many gates on uncontacted diffusion. Each region net is given a side: `up` or `down` to a lane, `ring` for a strap to the ring below the row, or `rail` for a strap to the tap above it. A gate on a net with side `ring` or `rail` is tied to it by a poly contact just outside the diffusion, which is how a PMOS dummy is switched off.
3. `place_verticals` or `spread_verticals` sets the x of each metal2 vertical that joins a net across rows. Lanes then reach out to their verticals.
4. `size_ring` clears every row with its tap arms or well margin.
5. `lane_plan` lays each side's nets onto metal1 lanes. The modes are below.
6. `assemble_cell` stacks the rows, draws rows, lanes, plates, verticals, the well and its tap, the ring and the tap arms of every NMOS row, and returns the centres, lane heights, rails, height and the least height the rows need. Given a height, it pads the cell to it under the PMOS row, so that cells of one height share their rails, and stops if the rows need more.
7. `label_port`, `lane_port` and `vertical_port` label the ports on metal in the order of `port_order`, and `write_cell` writes the GDS named by `GDS`.

`run_cell NAME BODY` runs the script and ends Magic with status 1 on any error, so that make stops.

## Matched pairs

| Procedure | Order | Use |
|---|---|---|
| `pair_row` | p2 n2 p2 n2, mirrored about a centre break | an unequal pair, or one where the centroids may differ by a unit |
| `centroid_row` | n2 p2 p2 n2 repeated, or p1 ... n2 ... p1 | an equal pair whose two sides must share one centroid |
| `nest_pair` | half the fingers each side of other elements, mirrored | a pair that must stay centred around another pair, as the cross-coupled PMOS around the reset pair |

`centroid_row` draws an even count so that the order is its own mirror image, and marks the region on its centre, which `place` puts on x = 0. A count divisible by four has the common source on the centre, and any other even count the n drain, so the n nets are the ones to leave unbridged in a twist. An odd count cannot share one centroid and is drawn by `pair_row`, whose centroids then differ by 1/F of a gate pitch and a break. `gate_centroid` gives the mean x of one side's gates, which the cell script prints.

`flank` puts a half row on the left of some elements and its mirror on the right, with breaks where the end nets differ. `mirror_elements` is the mirror on its own. `dummy_ends` adds a dummy of a named part's width at each end of a row with gate and both regions on the rail net, sharing an end region already on that net. Netgen itself keeps such a device, but sign-off drops a device with all terminals on one net from both netlists before matching, so the dummies in the schematic only keep the device counts equal.

## Lane modes

| Spec | Lanes | Use |
|---|---|---|
| `{lane A B}` | one | nets whose spans do not overlap |
| `{lane}` | one, empty | a spacer between nets that swing against each other |
| `{split A}` | one | a net cut at the centre when its halves need not meet |
| `{ring A}` | one | a net that runs out to the ring on both sides, such as VSS |
| `{pack A B C}` | as few as the spans need | local nets where the order of lanes does not matter |
| `{twist A B BRIDGE}` | two | a differential pair that swaps lanes at x = 0, so that both nets see the same wiring. Only BRIDGE must keep its pins 0.445 µm off the centre. |

Verticals keep out of the centre where a twist bridges on metal2. `spread_verticals` takes that keep-out distance.

## Sizes and checks

Every coordinate and size is a whole number of nm on the 5 nm grid. `nm`, `positive_nm` and `whole_count` stop the script on a size in µm, a word or a value off the grid, and `rect` refuses a layer that the technology does not know, because Magic would only print a warning. `read_sizes` accepts widths of 420 nm to 8,000 nm, or to the limit that a folding cell gives it, 1 to 40 fingers and 1 to 16 devices in series. `fold_part` draws a finger wider than its widest as the fewest fingers of at most that width, whose widths add up to the design width and differ by one grid step at most; the wider ones form a part of their own, `PART_folded_wide`, beside `PART_folded`. Sign-off merges the parallel fingers back into the schematic's device. A finger of devices in series is refused, because each fold would have links of its own. `draw_ring_arms` stops on an NMOS row that reaches 15 µm or more from both its arms, unless the row's top lies within 15 µm of the contacts of the ring's bottom side, which `assemble_cell` passes as the floor. Magic's full DRC checks the same distance.

| File | Procedures |
|---|---|
| `rules.tcl` | the drawn rules in `rule`, `nm`, `positive_nm`, `whole_count`, `um`, `rect`, `square`, `half_down` |
| `sizes.tcl` | `read_sizes`, `fold_part`, `fold_devices` |
| `rows.tcl` | `chain`, `mirror_half`, `mirror_elements`, `place`, `fill_row`, `device_row`, `pins`, `draw_row` |
| `pairs.tcl` | `pair_units`, `pair_elements`, `pair_gate`, `pair_halves`, `pair_row`, `centroid_units`, `centroid_row`, `flank`, `nest_pair`, `dummy_ends`, `gate_centroid` |
| `lanes.tcl` | `lane_plan` and its helpers, `lane_heights`, `draw_lanes`, `draw_verticals`, `place_verticals`, `pin_centre`, `spread_verticals` |
| `stack.tcl` | `lane_fit`, `stack_rows`, `join_plate`, `draw_plate` |
| `taps.tcl` | `size_ring`, `draw_tap`, `draw_well_tap`, `draw_ring`, `draw_ring_arms` |
| `ports.tcl` | `label_port` |
| `cell.tcl` | `start_cell`, `write_cell`, `run_cell` |
| `assembly.tcl` | `assemble_cell`, `lane_port`, `vertical_port` |

## Tests

`tests/test_layout_library.py` runs every procedure in one Magic session. Each has a case that draws a shape and reads its size back, or checks a returned value worked by hand, a case with a missing argument and a case with a garbled size or input, which must fail. A procedure without all three fails the test.
