"""Coarse chain benches on stand-ins of known timing and against second measurements."""

import functools
import math
from pathlib import Path

import pytest

from ortdroopsizer import devices, engine, spec
from ortdroopsizer.blocks import chain, chain_benches
from ortdroopsizer.kits import get_kit

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "chain"
COMMAND = "python -m ortdroopsizer.blocks.chain_benches --kit sky130"

# Delay of the stand-ins' latch output, 5 kohm into 100 fF to half the supply
STAND_IN_NS = 5e3 * 100e-15 * math.log(2) * 1e9

# Largest time step of the chain bench, the resolution of its time vectors
STEP_NS = chain_benches.CHAIN_STEP_PS / 1000


@functools.cache
def setting():
    kit = get_kit("sky130")
    specification = spec.load(ROOT / "spec" / "wur_supply.toml", "sky130", ROOT)
    targets = chain.targets_from(specification, CASES / "targets.toml")
    latch, selector = chain_benches.read_both(ROOT, "sky130")
    return kit, specification, targets, latch, selector


def stand_in_run(case, deck, folder, corner="tt"):
    """Figures of one signoff deck with the stand-in cells of a case file."""
    kit, specification, targets, latch, selector = setting()
    batch = chain_benches.bench_batch(kit, targets, latch, selector, deck)
    batch.subcircuits = (CASES / f"{case}.sp").read_text()
    return engine.evaluate(kit, [specification.corner(corner)], batch, folder, workers=1)[corner][0]


# Decks


@pytest.mark.parametrize("name", list(chain_benches.DECKS))
def test_committed_decks_are_the_generator_output(name):
    kit, _, _, _, _ = setting()
    targets = chain.targets_from(setting()[1], ROOT / "design" / "sky130" / "targets.toml")
    committed = (ROOT / "benches" / "sky130" / f"{name}.sp").read_text()
    assert committed == chain_benches.deck_text(kit, targets, name)
    assert COMMAND in committed.splitlines()[1]


def test_generator_stops_on_an_unknown_kit(capsys):
    assert chain_benches.main(["--kit", "nokit", "--root", str(ROOT)]) == 2
    assert "nokit" in capsys.readouterr().err


def test_generator_stops_on_a_missing_targets_file(tmp_path, capsys):
    assert chain_benches.main(["--kit", "sky130", "--root", str(ROOT), "--targets", str(tmp_path / "none.toml")]) == 2
    assert "no targets file" in capsys.readouterr().err


# Stand-ins of known timing


def test_chain_bench_times_a_known_chain(tmp_path):
    print(f"chain benches: stand-in latches of {STAND_IN_NS:.4f} ns each at tt")
    figures = stand_in_run("standin", "tspc_chain", tmp_path)
    print(f"chain benches: {figures}")

    # Allow one time step at each end of each measured interval
    assert figures["handoff_ns"] == pytest.approx(STAND_IN_NS, abs=2 * STEP_NS)
    assert figures["bit_ns"] == pytest.approx(STAND_IN_NS, abs=2 * STEP_NS / chain_benches.TIMED_BITS + 1e-6)
    assert (figures["rtz_ok"], figures["keep_ok"]) == (1.0, 1.0)
    assert figures["dff_on_ns"] == pytest.approx(0.0, abs=2 * STEP_NS)
    assert figures["dff_off_ns"] == pytest.approx(STAND_IN_NS, abs=2 * STEP_NS)
    assert chain_benches.FIRST_BIT < figures["code_frozen"] <= chain.BITS


def test_chain_bench_catches_latches_that_keep_old_ones(tmp_path):
    figures = stand_in_run("standin_sticky", "tspc_chain", tmp_path)
    print(f"chain benches: sticky latches give {figures}")
    assert figures["rtz_ok"] == 0.0
    assert figures["handoff_ns"] < 0


def test_chain_bench_catches_a_flag_that_sets_on_the_recovery(tmp_path):
    figures = stand_in_run("standin_flag_follows", "tspc_chain", tmp_path)
    print(f"chain benches: a flag set by EN_T gives {figures}")
    assert figures["keep_ok"] == 0.0
    assert figures["rtz_ok"] == 1.0


def test_chain_bench_stops_on_a_chain_that_does_not_move(tmp_path):
    with pytest.raises(engine.EngineError, match="exit code 1"):
        stand_in_run("standin_stuck", "tspc_chain", tmp_path)
    logs = list(tmp_path.glob("batch_*/tt/tt.fail")) + list(tmp_path.glob("batch_*/tt/tt.log"))
    assert any("did not move the gates" in path.read_text() for path in logs)


def test_hold_bench_times_a_known_leak(tmp_path):
    print("chain benches: 100 nA into 100 fF against a 0.2 V band at tt")
    figures = stand_in_run("standin_leaky", "tspc_hold", tmp_path)

    # Count from the end of the droop to the band's edge, reached 200 ns after the pattern
    expected = chain_benches.HOLD_PATTERN_NS + 100e-15 * 0.2 / 100e-9 * 1e9 - (
        chain_benches.HOLD_DROOP_NS[1] + chain_benches.EDGE_NS)
    print(f"chain benches: hold {figures['hold_ns']:.2f} ns against {expected:.2f} ns")
    assert figures["hold_ns"] == pytest.approx(expected, abs=0.5)


def test_hold_bench_gives_the_window_to_a_level_that_stays(tmp_path):
    figures = stand_in_run("standin", "tspc_hold", tmp_path)
    window = chain_benches.HOLD_STOP_NS - chain_benches.HOLD_DROOP_NS[1] - chain_benches.EDGE_NS
    assert figures["hold_ns"] == pytest.approx(window, abs=1e-6)
    assert figures["sag_mv"] < 1.0


# Bench output


@pytest.fixture(scope="module")
def chain_log(tmp_path_factory):
    """The log of one stand-in run of the chain bench."""
    folder = tmp_path_factory.mktemp("chain_log")
    stand_in_run("standin", "tspc_chain", folder)
    return next(folder.glob("batch_*/tt/tt.log")).read_text()


def test_log_reads_every_figure(chain_log):
    figures = engine.parse_log(chain_log, "tt", chain_benches.CHAIN_FIGURES, 1)[0]
    assert set(figures) == set(chain_benches.CHAIN_FIGURES)


@pytest.mark.parametrize("figure", ["keep_ok", "handoff_ns"])
def test_log_with_a_missing_figure_fails(chain_log, figure):
    lines = [line for line in chain_log.splitlines() if not line.startswith(f"{figure} =")]
    with pytest.raises(engine.EngineError, match=figure):
        engine.parse_log("\n".join(lines), "tt", chain_benches.CHAIN_FIGURES, 1)


@pytest.mark.parametrize("word", ["nan", "fast", "inf"])
def test_log_with_a_garbled_figure_fails(chain_log, word):
    lines = [f"bit_ns = {word}" if line.startswith("bit_ns =") else line for line in chain_log.splitlines()]
    with pytest.raises(engine.EngineError, match="bit_ns"):
        engine.parse_log("\n".join(lines), "tt", chain_benches.CHAIN_FIGURES, 1)


# The drawn cells against second measurements and hand calculations


def test_bit_time_and_hand_off_against_second_measurements(tmp_path):
    print("chain benches: bit time from the gates against the latch outputs, and the hand-off against "
          "ngspice's measure, at slow_cold")
    kit, specification, targets, latch, selector = setting()
    figures = chain_benches.second_measurements(kit, targets, latch, selector, specification.corner("slow_cold"),
                                                tmp_path)
    print(f"chain benches: {figures}")
    assert figures["bit_ns"] == pytest.approx(figures["bit_q_ns"], rel=0.05)
    assert figures["handoff_ns"] == pytest.approx(figures["handoff_meas_ns"], abs=STEP_NS)


def test_hold_against_hand_calculations(tmp_path):
    print("chain benches: bare-node rise and keeper sag against hand calculations at fast_hot")
    kit, specification, targets, latch, selector = setting()
    table = devices.read("sky130", ROOT)
    hand, simulated = chain_benches.hold_checks(kit, table, targets, latch, selector,
                                                specification.corner("fast_hot"), tmp_path)
    print(f"chain benches: hand {hand}, simulated {simulated}")
    assert simulated["bare_rise_ns"] == pytest.approx(hand["bare_rise_ns"], rel=0.2)
    assert simulated["keeper_sag_mv"] == pytest.approx(hand["keeper_sag_mv"], rel=0.3)
