"""Droop comparator benches against second measurements."""

from pathlib import Path

import pytest

from ortdroopsizer import engine, spec as specification
from ortdroopsizer.blocks import ctcomp, ctcomp_benches
from ortdroopsizer.kits import get_kit

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "sky130" / "ctcomp.toml"


@pytest.fixture(scope="module")
def setting():
    kit = get_kit("sky130")
    spec = specification.load(ROOT / "spec" / "wur_supply.toml", "sky130", ROOT)
    return kit, spec, spec.corner("tt"), ctcomp.read_design(DESIGN)


def run_one(kit, corner, batch, folder):
    """Figures of a one-candidate batch at one corner."""
    return engine.evaluate(kit, [corner], batch, folder, workers=1)[corner.name][0]


def test_delays_match_ngspice_measure(setting, tmp_path):
    print("ctcomp benches: delay each way against ngspice's own trig and targ measure at tt")
    kit, spec, corner, sizes = setting
    conditions = spec.conditions
    vrefl = conditions["reference"]["vref"] - conditions["reference"]["vrefl_below"]

    # Measure the same transient both ways in one run
    batch = ctcomp_benches.bench_batch(kit, conditions, sizes, "delay")
    batch.analysis = batch.analysis + [
        f"meas tran fall_measured trig v(inp) val={vrefl} fall=1 targ v(out) val=0.5 fall=1",
        f"meas tran rise_measured trig v(inp) val={vrefl} rise=1 targ v(out) val=0.5 rise=1",
        "let fall_check_ns = fall_measured * 1e9",
        "let rise_check_ns = rise_measured * 1e9",
    ]
    batch.figures = ["fall_ns", "rise_ns", "fall_check_ns", "rise_check_ns"]
    figures = run_one(kit, corner, batch, tmp_path)
    print(f"ctcomp benches: fall {figures['fall_ns']:.3f} ns against {figures['fall_check_ns']:.3f} ns, "
          f"rise {figures['rise_ns']:.3f} ns against {figures['rise_check_ns']:.3f} ns")

    # Allow one largest time step between the two
    for edge in ("fall", "rise"):
        assert figures[f"{edge}_ns"] == pytest.approx(figures[f"{edge}_check_ns"], abs=0.03)


def test_current_matches_tails(setting, tmp_path):
    print("ctcomp benches: supply current against the sum of the tails and the sink at tt")
    kit, spec, corner, sizes = setting

    # Sum the drain currents of the first device of every finger of each tail and the sink
    batch = ctcomp_benches.bench_batch(kit, spec.conditions, sizes, "current")
    terms = []
    for part in ("tail_1", "tail_2", "tail_3", "sink"):
        size = sizes[part]
        first = "_0" if size.series > 1 else ""
        for finger in range(size.fingers):
            terms.append(f"@m.xdut.x{part}_{finger}{first}.msky130_fd_pr__nfet_01v8_lvt[id]")
    batch.analysis = batch.analysis + [f"let tails_ua = ({' + '.join(terms)}) * 1e6"]
    batch.figures = ["current_ua", "tails_ua"]
    figures = run_one(kit, corner, batch, tmp_path)
    print(f"ctcomp benches: supply {figures['current_ua']:.3f} uA, tails and sink {figures['tails_ua']:.3f} uA")

    # Leave room for leakage of the off devices only
    assert figures["current_ua"] > 0
    assert figures["current_ua"] == pytest.approx(figures["tails_ua"], rel=0.02)


def test_offset_search_follows_a_known_shift(setting, tmp_path):
    print("ctcomp benches: offset search with 2 mV added in series with VOUT, at tt")
    kit, spec, corner, sizes = setting
    conditions = spec.conditions

    # Search once as drawn and once with the comparator's input 2 mV below VOUT
    plain = run_one(kit, corner, ctcomp_benches.bench_batch(kit, conditions, sizes, "offset"), tmp_path)
    shifted_batch = ctcomp_benches.bench_batch(kit, conditions, sizes, "offset")
    shifted_batch.body = shifted_batch.body.replace("Xdut INP INN OUT", "Vshift INP shifted 0.002\nXdut shifted INN OUT")
    assert "Vshift INP shifted" in shifted_batch.body
    shifted = run_one(kit, corner, shifted_batch, tmp_path)
    print(f"ctcomp benches: offset {plain['offset_mv']:.4f} mV as drawn, {shifted['offset_mv']:.4f} mV shifted")

    # Expect the trip to move up by the shift
    assert shifted["offset_mv"] - plain["offset_mv"] == pytest.approx(2.0, abs=0.01)
