"""Clocked comparator noise, decisions under channel noise against a hand estimate."""

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from ortdroopsizer import spec as specification
from ortdroopsizer.blocks import strongarm
from ortdroopsizer.blocks import strongarm_noise as noise
from ortdroopsizer.blocks.strongarm_noise import NoiseError
from ortdroopsizer.kits import get_kit
from ortdroopsizer.netlist import design_path, render

ROOT = Path(__file__).resolve().parents[1]

# Decisions on each side of the trip point in the simulation test
# At about a sixth of the decisions going the other way, 100 a side give the sigma a standard
# error near 11 %, so the band below is more than three standard errors wide on both sides.
DECISIONS = 100

# Allowed ratio of the simulated sigma to the hand sigma
# The hand sigma counts the input pair alone, so the simulation gives noise to that pair alone.
# A factor of 2 in either direction falls outside.
RATIO_BAND = (0.6, 1.6)


def design_netlist():
    sizes = strongarm.read_design(design_path(ROOT, "sky130", "strongarm"))
    return render("sky130", "strongarm", sizes)


# Noise netlist


def test_noisy_netlist_senses_every_side():
    print("strongarm_noise: sense and noise sources of the design")
    text = noise.noisy_netlist(design_netlist())
    lines = text.splitlines()
    senses = [line for line in lines if line.startswith("Vsense_")]
    sources = [line for line in lines if line.startswith("Bnoise_")]
    assert len(senses) == 2 * len(noise.NOISY_PAIRS)
    assert len(sources) == 2 * len(noise.NOISY_PAIRS)

    # Every input finger of the p side leaves through its own sense source
    fingers = [line.split() for line in lines if line.startswith("Xinput_p_")]
    assert len(fingers) == 24
    assert all(words[3] == "input_p_source" for words in fingers)
    assert "Vsense_input_p input_p_source tail 0" in lines
    assert any(line.startswith("Bnoise_input_p drain_p tail I = ") for line in lines)

    # The reset and output devices keep their nets
    assert all(line.split()[3] == "VDD" for line in lines if line.startswith("Xreset_"))


def test_quiet_netlist_has_no_noise():
    print("strongarm_noise: sense sources only")
    text = noise.noisy_netlist(design_netlist(), noisy=())
    assert "Vsense_release_n" in text
    assert "trnoise" not in text
    assert "Bnoise_" not in text


def test_noise_on_one_pair():
    print("strongarm_noise: noise on the input pair alone")
    lines = noise.noisy_netlist(design_netlist(), noisy=("input",)).splitlines()
    assert [line.split()[0] for line in lines if line.startswith("Bnoise_")] == ["Bnoise_input_p", "Bnoise_input_n"]
    assert len([line for line in lines if line.startswith("Vsense_")]) == 2 * len(noise.NOISY_PAIRS)


def test_noise_on_an_unknown_pair_fails():
    print("strongarm_noise: noise on a pair that does not decide")
    with pytest.raises(NoiseError, match="no pair 'reset'"):
        noise.noisy_netlist(design_netlist(), noisy=("input", "reset"))


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(".ends strongarm", ""), "no .ends"),
    (lambda text: text + ".ends strongarm\n", "more than one subcircuit"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("Xinput_n_3 ")), "pair input"),
    (lambda text: text.replace("Xrelease_p_0 out_p drain_p VSS", "Xrelease_p_0 out_n drain_p VSS"), "not from out_p"),
    (lambda text: "", "no .ends"),
])
def test_noisy_netlist_refuses_bad_netlists(change, message):
    print(f"strongarm_noise: netlist refused with {message}")
    with pytest.raises(NoiseError, match=message):
        noise.noisy_netlist(change(design_netlist()))


# Log reader


def test_counts_are_read():
    print("strongarm_noise: counts of a decisions log")
    assert noise.read_counts("up = 84\ndown = 16\n", 100) == (84, 16)


@pytest.mark.parametrize("log, message", [
    ("up = 84\ndown = 15\n", "where 100 were run"),
    ("up = 84\n", "0 lines print down"),
    ("up = 84\ndown = 1x6\n", "not a number"),
    ("up = 84\ndown = inf\n", "not finite"),
    ("up = 84\nup = 84\ndown = 16\n", "2 lines print up"),
    ("up = 84\ndown = 16\ndoAnalyses: TRAN:  Timestep too small; time = 1e-08\n", "log line 3"),
    ("", "0 lines print up"),
])
def test_bad_counts_fail(log, message):
    print(f"strongarm_noise: decisions log refused with {message}")
    with pytest.raises(NoiseError, match=message):
        noise.read_counts(log, 100)


# Sigma from counts


def test_sigma_from_counts_by_hand():
    print("strongarm_noise: sigma of 84 and 16 decisions up out of 100, 50 uV either side")

    # Hand figure: the 0.84 quantile is 0.99446, so sigma = 2 x 50 uV / (2 x 0.99446)
    sigma, error = noise.sigma_from_counts(84, 16, 100, 0.050)
    assert sigma == pytest.approx(100 / (2 * 0.994458), rel=1e-4)

    # Hand figure: sqrt(0.84 x 0.16 / 100) / 0.24324 per point, two points, over a spread of 1.98892
    point = math.sqrt(0.84 * 0.16 / 100) / 0.243238
    assert error == pytest.approx(sigma * math.sqrt(2) * point / 1.988916, rel=1e-3)


def test_sigma_from_counts_unequal_points():
    print("strongarm_noise: unequal fractions either side")
    sigma, _ = noise.sigma_from_counts(90, 30, 100, 0.050)
    assert sigma == pytest.approx(100 / (1.281552 + 0.524401), rel=1e-4)


def test_sigma_from_counts_just_inside_the_ends():
    print("strongarm_noise: one decision away from each end")
    sigma, _ = noise.sigma_from_counts(99, 1, 100, 0.050)
    assert sigma == pytest.approx(100 / (2 * 2.326348), rel=1e-4)


@pytest.mark.parametrize("above, below", [(100, 16), (84, 0), (0, 16), (84, 100)])
def test_sigma_from_counts_at_an_end_fails(above, below):
    print(f"strongarm_noise: {above} and {below} of 100 up bound no sigma")
    with pytest.raises(NoiseError, match="bounds no sigma"):
        noise.sigma_from_counts(above, below, 100, 0.050)


def test_sigma_from_counts_swapped_points_fail():
    print("strongarm_noise: more decisions up below the trip point than above it")
    with pytest.raises(NoiseError, match="does not rise"):
        noise.sigma_from_counts(16, 84, 100, 0.050)
    sigma, _ = noise.sigma_from_counts(84, 16, 100, 0.050)
    assert sigma > 0


def test_sigma_from_counts_needs_a_positive_difference():
    print("strongarm_noise: a difference of zero")
    with pytest.raises(NoiseError, match="positive"):
        noise.sigma_from_counts(84, 16, 100, 0.0)


# Hand sigma


def test_hand_sigma_by_hand():
    print("strongarm_noise: hand sigma of 175 fC and 2.46 fC/mV")

    # Hand figure: sqrt(2 x 1.6022e-19 C x 175 fC) = 2.3681e-16 C, over 2.46e-12 C/V
    assert noise.hand_sigma_uv(175.0, 2.46) == pytest.approx(96.26, rel=1e-3)


def test_weak_inversion_sigma_by_hand():
    print("strongarm_noise: weak-inversion sigma of 175 fC at 27 C")

    # Hand figure: 1.4 x 25.865 mV x sqrt(2 x 1.6022e-19 C / 175 fC)
    assert noise.weak_inversion_sigma_uv(175.0, 27.0) == pytest.approx(
        1.4 * 25.865e3 * math.sqrt(2 * 1.6022e-19 / 175e-15), rel=1e-3)


@pytest.mark.parametrize("charge, gain", [(0.0, 2.46), (175.0, 0.0), (175.0, -2.46)])
def test_hand_sigma_needs_a_charge_and_a_gain(charge, gain):
    print(f"strongarm_noise: hand sigma of {charge} fC and {gain} fC/mV")
    with pytest.raises(NoiseError, match="positive"):
        noise.hand_sigma_uv(charge, gain)


# Simulation against the hand sigma


def test_decisions_against_hand_sigma(tmp_path):
    print(f"strongarm_noise: {DECISIONS} decisions on each side of the trip point at tt with a noisy input pair, "
          "about two minutes")
    kit = get_kit("sky130")
    conditions = specification.load(ROOT / "spec" / "wur_supply.toml", "sky130", ROOT)
    corner = conditions.corner("tt")
    sizes = strongarm.read_design(design_path(ROOT, "sky130", "strongarm"))
    common_mode = conditions.conditions["reference"]["vref"]

    # Find the trip point and the charge of one side
    log = noise.simulate(kit, tmp_path, "charge", noise.charge_deck_text(kit, corner, sizes, common_mode))
    charge = noise.read_figures(log, noise.CHARGE_FIGURES)
    hand = noise.hand_sigma_uv(charge["charge_fc"], charge["charge_gain_fc_mv"])
    print(f"strongarm_noise: trip {charge['trip_mv']:.4f} mV, charge {charge['charge_fc']:.1f} fC, "
          f"gain {charge['charge_gain_fc_mv']:.3f} fC/mV, hand {hand:.1f} uV")

    # Count decisions on both sides at once
    difference = hand / 1000

    def count(sign, seed):
        text = noise.decisions_deck_text(kit, corner, sizes, common_mode, charge["trip_mv"] + sign * difference,
                                         DECISIONS, seed, noisy=("input",))
        return noise.read_counts(noise.simulate(kit, tmp_path, f"decisions_{seed}", text), DECISIONS)

    with ThreadPoolExecutor(max_workers=2) as pool:
        above, below = pool.map(count, (1, -1), (1, 2))
    sigma, error = noise.sigma_from_counts(above[0], below[0], DECISIONS, difference)
    print(f"strongarm_noise: {above[0]} and {below[0]} up, sigma {sigma:.1f} uV +- {error:.1f} uV, "
          f"ratio {sigma / hand:.2f}")
    assert RATIO_BAND[0] < sigma / hand < RATIO_BAND[1]
