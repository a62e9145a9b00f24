"""Batch engine, run folders and worst-corner selection."""

import json
import math
import os
import time
from pathlib import Path

import pytest

from ortdroopsizer import engine, runs
from ortdroopsizer.blocks.strongarm import read_design
from ortdroopsizer.engine import Batch, EngineError, evaluate, margin, parse_log, worst
from ortdroopsizer.kits import get_kit
from ortdroopsizer.netlist import render
from ortdroopsizer.spec import Corner

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "engine"
FIGURES = ["delay", "supply_current"]
TT = Corner("tt", "tt", 1.00, 27)
SLOW_COLD = Corner("slow_cold", "ss", 0.95, 0)


def good_log():
    return (CASES / "strongarm_tt.log").read_text()


def replace_line(text, line_number, new_line):
    lines = text.splitlines()
    lines[line_number - 1] = new_line
    return "\n".join(lines) + "\n"


def nmos_batch(kit, widths, analysis=None):
    """One NMOS at VGS = VDS = VDD, its width a parameter."""
    device = kit.instance("device", "drain", "gate", "source", "source", "n", "width")
    return Batch(
        subcircuits=f".subckt probe drain gate source\n{device}\n.ends probe\n",
        body="Xprobe drain gate 0 probe\nVdrain drain 0 {vdd}\nVgate gate 0 {vdd}\n",
        analysis=analysis or ["op", "let drain_current = -i(vdrain)"],
        figures=["drain_current"],
        candidates=[{"width": width} for width in widths],
    )


# Parser


def test_parser_reads_good_log():
    print("engine: parser on a good two-candidate log")
    results = parse_log(good_log(), "tt", FIGURES, 2)
    assert results == [
        {"delay": 9.657175e-10, "supply_current": 5.806955e-06},
        {"delay": 9.474075e-10, "supply_current": 6.372932e-06},
    ]


def test_parser_stops_on_missing_figure_line():
    print("engine: parser on a log without a figure line")
    lines = good_log().splitlines()
    del lines[78]
    with pytest.raises(EngineError, match=r"deck tt: log line 79: expected 'supply_current = value'"):
        parse_log("\n".join(lines), "tt", FIGURES, 2)


@pytest.mark.parametrize("value", ["9.47e-1O", "nan", "-inf", "", "9.47e-10,"])
def test_parser_stops_on_garbled_value(value):
    print(f"engine: parser on a garbled value {value!r}")
    text = replace_line(good_log(), 78, f"delay = {value}")
    with pytest.raises(EngineError, match=r"deck tt: log line 78"):
        parse_log(text, "tt", FIGURES, 2)


def test_parser_stops_on_candidate_count_mismatch():
    print("engine: parser asked for three candidates of two")
    with pytest.raises(EngineError, match=r"deck tt: log line 81 \(the last\): 2 of 3 candidates"):
        parse_log(good_log(), "tt", FIGURES, 3)


def test_parser_stops_on_candidate_out_of_order():
    print("engine: parser on a log that skips a candidate")
    text = replace_line(good_log(), 77, "candidate = 2")
    with pytest.raises(EngineError, match=r"deck tt: log line 77: candidate 2 where 1 was due"):
        parse_log(text, "tt", FIGURES, 2)


def test_parser_stops_on_ngspice_error_line():
    print("engine: parser on a failed measure")
    text = replace_line(good_log(), 75, "Error: measure  delay  (WHEN) : out of interval")
    with pytest.raises(EngineError, match=r"deck tt: log line 75: Error: measure"):
        parse_log(text, "tt", FIGURES, 2)


def test_batch_with_unequal_parameters_is_refused():
    print("engine: candidates with different parameter names")
    batch = nmos_batch(get_kit("sky130"), [1.0, 2.0])
    batch.candidates[1] = {"length": 2.0}
    with pytest.raises(EngineError, match="candidate 1 sets"):
        engine.check(batch)


def test_deck_loops_over_every_candidate():
    print("engine: deck text of three candidates")
    text = engine.deck_text(get_kit("sky130"), TT, nmos_batch(get_kit("sky130"), [1.0, 2.0, 4.0]))
    assert ".param width=1" in text
    assert ".temp 27" in text and ".param vdd=1" in text and ".option seed=1" in text
    assert text.count("alterparam width=") == 3 and text.count("\nreset\n") == 3
    assert 'echo "candidate = 2"\nprint drain_current' in text


# Worst corner and margin


@pytest.mark.parametrize(
    "values",
    [{"tt": 1.0, "slow_cold": 3.0, "fast_hot": 2.0}, {"fast_hot": 2.0, "slow_cold": 3.0, "tt": 1.0}],
)
def test_worst_picks_largest_for_maximum_and_least_for_minimum(values):
    print(f"engine: worst corner of {list(values)}")
    assert worst(values, "max") == ("slow_cold", 3.0)
    assert worst(values, "min") == ("tt", 1.0)


@pytest.mark.parametrize("values", [{}, {"tt": "1.0"}, {"tt": 1.0, "slow_cold": None}, {"tt": math.nan}, {"tt": True}])
def test_worst_refuses_empty_or_non_numeric_input(values):
    print(f"engine: worst corner of a bad input {values}")
    with pytest.raises(ValueError):
        worst(values, "max")


def test_worst_refuses_unknown_sense():
    print("engine: worst corner with an unknown sense")
    with pytest.raises(ValueError, match="sense"):
        worst({"tt": 1.0}, "mean")


def test_margin_just_past_each_limit():
    print("engine: margins just inside and just past each limit")
    assert margin(149.999, maximum=150) == pytest.approx(0.001)
    assert margin(150.001, maximum=150) == pytest.approx(-0.001)
    assert margin(97.001, minimum=97) == pytest.approx(0.001)
    assert margin(96.999, minimum=97) == pytest.approx(-0.001)
    assert margin(25.001, minimum=-25, maximum=25) == pytest.approx(-0.001)
    assert margin(-25.001, minimum=-25, maximum=25) == pytest.approx(-0.001)
    assert margin(20.0, minimum=-25, maximum=25) == pytest.approx(5.0)


@pytest.mark.parametrize("value", [math.nan, math.inf, "3", None])
def test_margin_refuses_non_numeric_value(value):
    print(f"engine: margin of a bad value {value!r}")
    with pytest.raises(ValueError):
        margin(value, maximum=1.0)


def test_margin_needs_a_limit():
    print("engine: margin without a limit")
    with pytest.raises(ValueError, match="minimum, a maximum"):
        margin(1.0)


# Run folders


def test_run_folders_count_up_and_latest_follows(tmp_path):
    print("runs: two run folders and the latest link")
    first = runs.new_run(tmp_path, "ortdroopsizer size --kit sky130 --block strongarm")
    second = runs.new_run(tmp_path, "ortdroopsizer size --kit sky130 --block strongarm")
    assert (first.number, second.number) == (1, 2)
    assert os.readlink(tmp_path / "run" / "latest") == "2"
    assert (tmp_path / "run" / "latest").resolve() == second.folder.resolve()

    # Write results and report
    runs.finish(second, {"tt": [{"delay": 1e-9}]}, ["Strong-arm delay at tt."])
    data = json.loads((second.folder / "results.json").read_text())
    assert data["results"] == {"tt": [{"delay": 1e-9}]}
    assert data["generated_by"] == "ortdroopsizer.runs"
    report = (second.folder / "report.md").read_text()
    assert report.startswith("# Run 2") and "Strong-arm delay at tt." in report


def test_finish_refuses_non_finite_results(tmp_path):
    print("runs: results with NaN")
    run = runs.new_run(tmp_path, "test")
    with pytest.raises(ValueError):
        runs.finish(run, {"tt": [{"delay": math.nan}]}, [])


# Real ngspice runs


@pytest.mark.parametrize("kit_name", ["sky130", "ihp-sg13g2"])
def test_alterparam_and_reset_change_the_width(kit_name, tmp_path):
    print(f"engine: {kit_name}, NMOS at 1 um and 4 um in one deck at tt")
    kit = get_kit(kit_name)
    results = evaluate(kit, [TT], nmos_batch(kit, [1.0, 4.0]), tmp_path)
    narrow, wide = (candidate["drain_current"] for candidate in results["tt"])
    print(f"engine: {kit_name} drain currents {narrow:.4g} A and {wide:.4g} A")
    assert narrow > 0 and 3.0 < wide / narrow < 5.0


@pytest.mark.parametrize("kit_name", ["sky130", "ihp-sg13g2"])
def test_single_candidate_deck_runs_at_tt(kit_name, tmp_path):
    print(f"engine: {kit_name}, one candidate at tt")
    kit = get_kit(kit_name)
    results = evaluate(kit, [TT], nmos_batch(kit, [2.0]), tmp_path)
    assert len(results["tt"]) == 1 and results["tt"][0]["drain_current"] > 0
    assert (tmp_path / "batch_1" / "tt" / "tt.log").is_file()
    spiceinit = (tmp_path / "batch_1" / "tt" / ".spiceinit").read_text().splitlines()
    assert "set num_threads=1" in spiceinit and all(line in spiceinit for line in kit.spiceinit_lines())


def test_two_corners_run_in_parallel_batches(tmp_path):
    print("engine: ihp-sg13g2, two corners and two batches")
    kit = get_kit("ihp-sg13g2")
    results = evaluate(kit, [TT, SLOW_COLD], nmos_batch(kit, [1.0, 2.0]), tmp_path, workers=2)
    assert list(results) == ["tt", "slow_cold"]
    currents = {name: values[0]["drain_current"] for name, values in results.items()}
    assert worst(currents, "min")[0] == "slow_cold"

    # Take the next batch folder
    evaluate(kit, [TT], nmos_batch(kit, [1.0]), tmp_path)
    assert (tmp_path / "batch_2" / "tt" / "tt.log").is_file()


def test_failed_measure_stops_the_run(tmp_path):
    print("engine: ihp-sg13g2, a measure that cannot trigger")
    kit = get_kit("ihp-sg13g2")
    analysis = ["tran 1n 10n", "meas tran drain_current when v(drain)=5 rise=1"]
    with pytest.raises(EngineError, match=r"deck tt: log line \d+: Error: measure"):
        evaluate(kit, [TT], nmos_batch(kit, [1.0], analysis), tmp_path)


def test_netlist_error_stops_the_run(tmp_path):
    print("engine: ihp-sg13g2, a bench line that ngspice cannot read")
    kit = get_kit("ihp-sg13g2")
    batch = nmos_batch(kit, [1.0])
    batch.body += "Rbroken drain 0 {width}k\n"
    with pytest.raises(EngineError, match=r"deck tt: .*log line \d+"):
        evaluate(kit, [TT], batch, tmp_path)


def test_strongarm_two_candidates_on_sky130(tmp_path):
    print("engine: sky130 strong-arm, 2 candidates at tt")
    kit = get_kit("sky130")
    sizes = read_design(Path(__file__).parent / "cases" / "strongarm" / "design.toml")
    sizes["input_p"].w_finger = sizes["input_n"].w_finger = "w_input"
    body = (CASES / "strongarm_bench.sp").read_text()
    analysis = [
        "tran 10p 22n",
        "let clock_level = v(clk) / v(supply)",
        "let output_level = v(outp) / v(supply)",
        "meas tran delay trig clock_level val=0.5 rise=1 targ output_level val=0.5 rise=1",
        "meas tran supply_sum avg i(vsupply) from=2n to=22n",
        "let supply_current = -supply_sum",
    ]
    batch = Batch(render("sky130", "strongarm", sizes), body, analysis, FIGURES, [{"w_input": 2.0}, {"w_input": 6.0}])

    start = time.perf_counter()
    narrow, wide = evaluate(kit, [TT], batch, tmp_path)["tt"]
    elapsed = time.perf_counter() - start
    print(f"engine: delays {narrow['delay']:.4g} s and {wide['delay']:.4g} s, {elapsed:.1f} s wall")
    assert 0.1e-9 < narrow["delay"] < 5e-9 and 0.1e-9 < wide["delay"] < 5e-9
    assert wide["supply_current"] > narrow["supply_current"] > 0
    assert elapsed < 30
