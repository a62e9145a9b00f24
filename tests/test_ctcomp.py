"""Droop comparator checks."""

import functools
import math
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from ortdroopsizer import devices, engine, spec
from ortdroopsizer.blocks import ctcomp, ctcomp_benches, ctcomp_sizing
from ortdroopsizer.blocks.ctcomp_sizing import BLOCK, sigma_of
from ortdroopsizer.blocks.strongarm import pair_sigma_mv, pair_width_for_sigma
from ortdroopsizer.kits import KitError, get_kit
from ortdroopsizer.netlist import DesignError, render

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "ctcomp"
COMMAND = "python -m ortdroopsizer.blocks.ctcomp_benches --kit sky130"

# Template devices and the part that sizes each
DEVICES = {
    "tail_1": "tail_1", "input_p": "input_p", "input_n": "input_n", "load_1_p": "load_1", "load_1_n": "load_1",
    "tail_2": "tail_2", "input_2_p": "input_2", "input_2_n": "input_2", "load_2_p": "load_2", "load_2_n": "load_2",
    "tail_3": "tail_3", "input_3_d": "input_3", "input_3_o": "input_3", "mirror_d": "mirror", "mirror_o": "mirror",
    "sink": "sink", "source": "source", "inverter_n_1": "inverter_n_1", "inverter_p_1": "inverter_p_1",
    "inverter_n_2": "inverter_n_2", "inverter_p_2": "inverter_p_2",
}

# Nets that a chain may end on
NETS = {"INP", "INN", "OUT", "VDD", "VSS", "cs_1", "out_1p", "out_1n", "cs_2", "out_2p", "out_2n", "cs_3", "mirror",
        "out_3", "out_4", "out_5"}

# Shifted device of each pair, with its gate without the probes
SHIFTED = {"load_1": ("load_1_p", "VSS"), "input_2": ("input_2_p", "out_1p"), "load_2": ("load_2_p", "VSS"),
           "input_3": ("input_3_d", "out_2n"), "mirror": ("mirror_o", "mirror"), "source": ("source", "out_3")}

# SG13G2 sizes at its 0.15 um minimum, with fingers of several devices in series
SG13G2_PARTS = {
    "tail_1": (2, 0.22, 3), "input_p": (10, 7.755, 1), "input_n": (10, 7.755, 1), "load_1": (1, 0.49, 2),
    "tail_2": (1, 0.165, 6), "input_2": (1, 6.315, 1), "load_2": (1, 0.15, 1), "tail_3": (1, 0.165, 9),
    "input_3": (1, 0.175, 1), "mirror": (1, 1.07, 2), "sink": (1, 0.165, 9), "source": (2, 1.07, 2),
    "inverter_n_1": (1, 0.28, 1), "inverter_p_1": (1, 0.55, 1), "inverter_n_2": (1, 1.1, 1),
    "inverter_p_2": (1, 2.2, 1),
}

# Figures that meet every target at every corner
GOOD = {"fall_ns": 2.0, "rise_ns": 2.0, "current_ua": 10.0, "trip_mv": 0.1, "decided": 1.0,
        **{f"share_{shift}": 0.0 for shift in ctcomp_benches.SHIFTS}}


@functools.cache
def sky130():
    """Kit, table, targets and equation sizes of sky130."""
    kit = get_kit("sky130")
    table = devices.read("sky130", ROOT)
    specification = spec.load(ROOT / "spec" / "wur_supply.toml", "sky130", ROOT)
    targets = ctcomp.targets_from(specification, ROOT / "design" / "sky130" / "targets.toml")
    start, fixed, notes, _ = BLOCK.equations(kit, table, targets)
    return SimpleNamespace(kit=kit, table=table, targets=targets, start=start, fixed=fixed, notes=notes,
                           conditions=specification.conditions)


def sizes_of(parts):
    return {name: SimpleNamespace(w_finger=width, fingers=fingers, series=series)
            for name, (fingers, width, series) in parts.items()}


def score(**worse):
    """Judged figures of the equation start, with tt good and slow_cold changed by worse."""
    context = sky130()
    figures = {"tt": dict(GOOD), "slow_cold": {**GOOD, **worse}}
    return BLOCK.score(context.kit, context.table, context.targets, context.start, context.fixed, figures)[1]


# Equations against hand calculations


def test_targets_from_the_loop_model():
    print("ctcomp equations: targets of run 7")
    targets = sky130().targets
    assert (targets.fall_ns, targets.rise_ns, targets.sigma_mv, targets.loop_run) == (4.0, 4.0, 1.4, 7)
    assert (targets.current_ua, targets.systematic_mv) == (25.0, 0.5)
    assert targets.vrefl_v == pytest.approx(0.890, abs=1e-9)
    assert targets.vdd_min_v == pytest.approx(0.95, abs=1e-9)


def test_saturation_width_at_fast_hot():
    print("ctcomp equations: 10 uA in saturation at fast_hot")
    context = sky130()
    fast = context.table.nmos.corner("fast_hot")
    assert (fast.beta_ua_per_v2_um, fast.vt_sat_v) == (547.1, 0.4404)

    # 0.890 - 0.4404 = 0.4496 V, 0.4496^2 = 0.20214, 547.1 x 0.20214 = 110.59 uA per um, 2 x 10 / 110.59 = 0.18085 um
    width = ctcomp.saturation_width(10.0, 547.1, 0.890 - 0.4404)
    assert width == pytest.approx(0.18085, rel=0.001)
    assert ctcomp.saturation_current(width, 547.1, 0.4496) == pytest.approx(10.0, rel=1e-9)

    # Stack it below 0.42 um: ceil(0.42 / 0.18085) = 3, 3 x 0.18085 = 0.5426, up to 0.545 on the grid
    assert ctcomp.stack(width, 0.42) == (3, 0.545)
    assert context.fixed["parts"]["tail_1"] == [1, 0.545, 3]
    with pytest.raises(ValueError):
        ctcomp.saturation_width(10.0, 547.1, -0.01)


def test_triode_width_at_slow_cold():
    print("ctcomp equations: 3.8 uA in triode at slow_cold")
    slow = sky130().table.pmos.corner("slow_cold")
    assert (slow.beta_ua_per_v2_um, slow.vt_sat_v) == (181.6, 0.4607)

    # 0.95 - 0.4607 = 0.4893 V, 0.4893 x 0.2 - 0.2^2 / 2 = 0.07786, 181.6 x 0.07786 = 14.139, 3.8 / 14.139 = 0.26876 um
    assert ctcomp.triode_width(3.8, 181.6, 0.4893, 0.2) == pytest.approx(0.26876, rel=0.001)

    # Swap overdrive and drop
    with pytest.raises(ValueError):
        ctcomp.triode_width(3.8, 181.6, 0.2, 0.4893)


def test_stage_gain_at_zero_celsius():
    print("ctcomp equations: stage gain at 0 C")
    # 8.617e-5 x 273.15 = 23.537 mV, 1.4 x 23.537 = 32.952 mV, 0.2 / 0.032952 = 6.0694
    assert ctcomp.thermal_voltage(0.0) == pytest.approx(0.023537, rel=0.001)
    assert ctcomp.stage_gain(0.2, 0.0) == pytest.approx(6.0694, rel=0.001)
    assert sky130().notes["stage_gain_slow"] == pytest.approx(6.0694, rel=0.001)


def test_enable_load_and_last_inverter():
    print("ctcomp equations: EN_T load and the last inverter")
    context = sky130()
    assert (context.table.nmos.cgg_on_ff_per_um2, context.table.pmos.cgg_on_ff_per_um2) == (8.338, 8.03)

    # 16 x 1 um x 0.35 um x (8.338 + 8.03) = 5.6 x 16.368 = 91.66 fF, and 30 fF of wire
    load = ctcomp.enable_load_ff(8.338, 8.03, 0.35)
    assert load == pytest.approx(121.66, rel=0.001)
    assert context.notes["enable_load_ff"] == pytest.approx(121.66, rel=0.001)

    # 121.66 x 0.95 / 2 = 57.789 fC in 0.5 ns = 115.58 uA, 2 x 115.58 / (720.6 x 0.4009^2) = 231.16 / 115.82 = 1.9959 um
    assert ctcomp.inverter_width(load, 0.95, 720.6, 0.95 - 0.5491, 0.5) == pytest.approx(1.9959, rel=0.001)
    assert context.fixed["parts"]["inverter_n_2"] == [1, 2.0, 1]


def test_input_pair_for_its_sigma_share():
    print("ctcomp equations: input pair by Pelgrom")
    context = sky130()
    assert context.table.nmos.avt_mv_um == 5.384

    # sqrt(0.6) x 1.4 = 1.0844 mV, 2 x 5.384^2 / (1.0844^2 x 0.35) = 57.974 / 0.41160 = 140.85 um
    assert context.notes["input_sigma_mv"] == pytest.approx(1.0844, rel=0.001)
    assert pair_width_for_sigma(5.384, 1.0844, 0.35) == pytest.approx(140.85, rel=0.001)
    assert context.notes["input_width_um"] == pytest.approx(140.85, rel=0.001)

    # Split it into 18 fingers of 7.83 um, no narrower than the share
    fingers, width, series = context.fixed["parts"]["input_p"]
    assert (fingers, width, series) == (18, 7.83, 1)
    assert context.fixed["parts"]["input_n"] == context.fixed["parts"]["input_p"]
    assert pair_sigma_mv(5.384, fingers * width * series, 0.35) <= context.notes["input_sigma_mv"]


def crossings(points, level):
    """Times at which a PWL crosses a level, each with its direction."""
    found = []
    for (start, low), (end, high) in zip(points, points[1:]):
        if (low - level) * (high - level) < 0:
            found.append((start + (end - start) * (level - low) / (high - low), "up" if high > low else "down"))
    return found


def test_waveform_crosses_vrefl_where_the_bench_expects():
    print("ctcomp benches: VOUT crossings of VREFL")
    conditions = sky130().conditions
    points, fall_cross, rise_cross = ctcomp_benches.waveform(conditions)

    # Fall at 1.8 mA / 10 ns / 100 pF / 2 = 0.9 mV/ns^2, so 10 mV after sqrt(10 / 0.9) = 3.333 ns
    assert ctcomp_benches.curvature(conditions) == pytest.approx(0.9e-3, rel=1e-9)
    assert fall_cross == pytest.approx(20.0 + 3.3333, abs=1e-3)

    # Rise 66 mV in round(66 / 4.6 / 0.2) x 0.2 = 14.4 ns, through VREFL after 14.4 x 56 / 66 = 12.218 ns
    assert rise_cross == pytest.approx(70.0 + 12.218, abs=1e-3)

    # Read both crossings
    assert [direction for _, direction in crossings(points, 0.890)] == ["down", "up"]
    (down, _), (up, _) = crossings(points, 0.890)
    assert down == pytest.approx(fall_cross, abs=0.005)
    assert up == pytest.approx(rise_cross, abs=1e-6)

    # Check the points' times
    times = [time for time, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert all(abs(time / 0.02 - round(time / 0.02)) < 1e-6 for time in times)
    assert min(volts for _, volts in points) == pytest.approx(0.900 - 0.066, abs=1e-9)


# Template on both kits


def instances(text):
    """Transistor lines of a netlist by name, each with its nets, model, width and length."""
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            words = line.split()
            options = dict(word.split("=", 1) for word in words[6:])
            found[words[0][1:]] = SimpleNamespace(drain=words[1], gate=words[2], source=words[3], bulk=words[4],
                                                  model=words[5], width=options["w"], length=options["l"])
    return found


def check_chains(text, parts, unit):
    """Check every device as fingers of chains of its part's series count, returning the inner nodes."""
    found = instances(text)
    left = dict(found)
    inner = []
    for device, name in DEVICES.items():
        part = parts[name]
        ends = set()
        for finger in range(part.fingers):
            if part.series == 1:
                links = [left.pop(f"{device}_{finger}")]
            else:
                links = [left.pop(f"{device}_{finger}_{link}") for link in range(part.series)]

            # Link the chain
            for upper, lower in zip(links, links[1:]):
                assert upper.source == lower.drain, f"{device} finger {finger} is not a chain"
                inner.append(upper.source)
            assert len({link.gate for link in links}) == 1
            widths = [float(link.width.removesuffix(unit)) for link in links]
            assert widths == pytest.approx([part.w_finger] * len(links), rel=1e-3)
            ends.add((links[0].drain, links[-1].source))

        # Join fingers in parallel
        assert len(ends) == 1 and set(ends.pop()) <= NETS, f"{device} ends on an inner node"
    assert left == {}, f"devices that no part sizes: {sorted(left)}"

    # Check inner nodes
    assert len(set(inner)) == len(inner)
    assert not set(inner) & NETS
    terminals = [net for device in found.values() for net in (device.drain, device.gate, device.source, device.bulk)]
    for node in inner:
        assert terminals.count(node) == 2, f"{node} is not an inner node of one chain"
    return found, inner


def test_sky130_template_with_equation_sizes():
    print("ctcomp netlist: sky130 with equation sizes")
    context = sky130()
    parts = sizes_of(context.fixed["parts"])
    text = render("sky130", "ctcomp", parts)
    assert ".subckt ctcomp INP INN OUT VDD VSS" in text and ".ends ctcomp" in text
    assert not re.search(r"\bm\s*=", text, re.I)

    # Check chains, models and lengths
    found, inner = check_chains(text, parts, "")
    assert len(inner) == sum(parts[name].fingers * (parts[name].series - 1) for name in DEVICES.values())
    assert any(part.series > 1 for part in parts.values())
    for name, device in found.items():
        model = "sky130_fd_pr__nfet_01v8_lvt" if device.bulk == "VSS" else "sky130_fd_pr__pfet_01v8_lvt"
        assert device.model == model, name
        assert device.length == "0.35", name


def test_sg13g2_template_at_its_minimum_width():
    print("ctcomp netlist: ihp-sg13g2 with fingers in series")
    kit = get_kit("ihp-sg13g2")
    assert kit.min_width_um == 0.15
    parts = sizes_of(SG13G2_PARTS)
    text = render("ihp-sg13g2", "ctcomp", parts)
    assert ".subckt ctcomp INP INN OUT VDD VSS" in text
    assert not re.search(r"\bm\s*=", text, re.I)

    # Check chains, models and units
    found, inner = check_chains(text, parts, "u")
    assert "tail_1_0_1" in inner and "tail_1_1_1" in inner
    for name, device in found.items():
        assert device.model == ("sg13_lv_nmos" if device.bulk == "VSS" else "sg13_lv_pmos"), name
        assert device.length == "0.35u", name
        assert device.width.endswith("u") and float(device.width[:-1]) >= 0.15, name


@pytest.mark.parametrize("kit_name", ["sky130", "ihp-sg13g2"])
def test_probes_only_when_asked(kit_name):
    print(f"ctcomp netlist: gate shifts on {kit_name}")
    parts = sizes_of(sky130().fixed["parts"] if kit_name == "sky130" else SG13G2_PARTS)
    plain = render(kit_name, "ctcomp", parts, probe=False)
    probed = render(kit_name, "ctcomp", parts, probe=True)

    # Count the shift sources
    assert "vshift" not in plain.lower()
    assert re.findall(r"^Vshift_(\w+) ", probed, re.M) == list(ctcomp_benches.SHIFTS)
    assert set(ctcomp_sizing.PAIRS) == set(ctcomp_benches.SHIFTS) == set(SHIFTED)

    # Shift one gate per pair
    plain_devices, probed_devices = instances(plain), instances(probed)
    analysis = "\n".join(ctcomp_benches.analysis_lines(sky130().conditions))
    for shift, (device, net) in SHIFTED.items():
        first = next(name for name in probed_devices if name.startswith(f"{device}_0"))
        assert plain_devices[first].gate == net
        assert probed_devices[first].gate == f"shift_{shift}"
        assert re.search(rf"^Vshift_{shift} shift_{shift} {net} 0$", probed, re.M)
        assert f"alter v.xdut.vshift_{shift} dc=" in analysis


def test_bench_instance_matches_the_ports():
    print("ctcomp netlist: bench instance and unknown kit")
    context = sky130()
    assert "Xdut INP INN OUT VDD VSS ctcomp" in ctcomp_benches.body(context.kit, context.conditions)
    with pytest.raises(KitError):
        render("nokit", "ctcomp", sizes_of(context.fixed["parts"]))


# Worst corners and limits


@pytest.mark.parametrize("order", [1, -1])
def test_score_takes_each_worst_corner_in_both_orders(order):
    print(f"ctcomp score: worst corners, order {order}")
    context = sky130()
    first, second = ["tt", "slow_cold"][::order]

    # Make fall, current and sigma worse at the first corner, rise and trip at the second
    figures = {
        first: {**GOOD, "fall_ns": 3.0, "rise_ns": 1.0, "current_ua": 20.0, "trip_mv": 0.1, "share_load_1": 0.2},
        second: {**GOOD, "fall_ns": 2.0, "rise_ns": 3.5, "current_ua": 12.0, "trip_mv": 0.3, "decided": 0.0,
                 "share_load_1": 0.1},
    }
    _, judged = BLOCK.score(context.kit, context.table, context.targets, context.start, context.fixed, figures)
    assert (judged["worst_fall_ns"], judged["worst_fall_corner"]) == (3.0, first)
    assert (judged["worst_rise_ns"], judged["worst_rise_corner"]) == (3.5, second)
    assert (judged["worst_current_ua"], judged["worst_current_corner"]) == (20.0, first)
    assert (judged["worst_trip_mv"], judged["worst_trip_corner"]) == (0.3, second)
    assert judged["worst_sigma_corner"] == first
    sigma = sigma_of(context.kit, context.table, context.start, context.fixed, figures[first])
    assert judged["worst_sigma_mv"] == pytest.approx(sigma, rel=1e-12)
    assert judged["decided"] == 0.0


@pytest.mark.parametrize("trips", [(0.3, -0.4), (-0.4, 0.3)])
def test_score_takes_trip_by_magnitude(trips):
    print(f"ctcomp score: trip points {trips}")
    context = sky130()
    figures = {corner: {**GOOD, "trip_mv": trip} for corner, trip in zip(("tt", "slow_cold"), trips)}
    _, judged = BLOCK.score(context.kit, context.table, context.targets, context.start, context.fixed, figures)
    assert judged["worst_trip_corner"] == ("slow_cold" if trips[1] == -0.4 else "tt")
    assert abs(judged["worst_trip_mv"]) == 0.4


@pytest.mark.parametrize("figure, inside, past, margin", [
    ("fall_ns", 3.999, 4.001, "fall"),
    ("rise_ns", 3.999, 4.001, "rise"),
    ("current_ua", 24.999, 25.001, "current"),
    ("trip_mv", 0.499, 0.501, "systematic"),
    ("trip_mv", -0.499, -0.501, "systematic"),
    ("decided", 1.0, 0.0, "decided"),
])
def test_score_marks_each_limit(figure, inside, past, margin):
    print(f"ctcomp score: {figure} at {inside} and {past}")
    assert score(**{figure: inside})["feasible"]
    judged = score(**{figure: past})
    assert not judged["feasible"]
    assert [name for name, value in judged["margins"].items() if value < 0] == [margin]


def test_score_marks_the_sigma_limit():
    print("ctcomp score: sigma either side of 1.4 mV")
    context = sky130()

    # Find the load_1 share that puts sigma on the target
    shares = dict(GOOD)
    base = sigma_of(context.kit, context.table, context.start, context.fixed, shares)
    whole = sigma_of(context.kit, context.table, context.start, context.fixed, {**shares, "share_load_1": 1.0})
    share = math.sqrt(1.4**2 - base**2) / math.sqrt(whole**2 - base**2)

    # Step just either side of it
    inside = score(share_load_1=share * 0.999)
    assert inside["feasible"] and inside["worst_sigma_mv"] < 1.4
    past = score(share_load_1=share * 1.001)
    assert not past["feasible"] and past["worst_sigma_mv"] > 1.4
    assert [name for name, value in past["margins"].items() if value < 0] == ["sigma"]


# Missing and garbled inputs


def test_good_log_reads_every_figure():
    print("ctcomp engine: log with every figure")
    results = engine.parse_log((CASES / "good.txt").read_text(), "tt", ctcomp_benches.FIGURES, 2)
    assert [result["fall_ns"] for result in results] == [2.415, 3.004]
    assert results[0]["trip_mv"] == -0.125
    assert all(list(result) == ctcomp_benches.FIGURES for result in results)


@pytest.mark.parametrize("case, message", [
    ("missing_figure.txt", r"expected 'rise_ns = value'"),
    ("nan_figure.txt", r"fall_ns of candidate 1 is not a finite number"),
    ("text_figure.txt", r"rise_ns of candidate 0 is not a finite number"),
    ("missing_marker.txt", r"1 of 2 candidates found"),
])
def test_garbled_log_fails(case, message):
    print(f"ctcomp engine: {case}")
    with pytest.raises(engine.EngineError, match=message):
        engine.parse_log((CASES / case).read_text(), "tt", ctcomp_benches.FIGURES, 2)


def test_score_refuses_a_figure_that_is_not_a_number():
    print("ctcomp score: nan figure")
    with pytest.raises(ValueError):
        score(fall_ns=math.nan)


@pytest.mark.parametrize("case, message", [
    ("absent.toml", "no targets file"),
    ("targets_no_ctcomp.toml", r"no \[ctcomp\]"),
    ("targets_negative.toml", "positive number fall_delay_ns"),
    ("targets_text.toml", "positive number offset_sigma_mv"),
])
def test_bad_targets_fail(case, message):
    print(f"ctcomp targets: {case}")
    with pytest.raises(DesignError, match=message):
        ctcomp.read_targets(CASES / case)


def variant(tmp_path, old, new):
    """The case design file with one piece of text replaced."""
    text = (CASES / "design.toml").read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "ctcomp.toml"
    path.write_text(text.replace(old, new))
    return path


def test_design_file_round_trip(tmp_path):
    print("ctcomp design: case file and write_design")
    context = sky130()
    candidate, fixed = BLOCK.incumbent(CASES / "design.toml")
    assert candidate == context.start
    assert fixed == context.fixed
    BLOCK.write_design(tmp_path / "ctcomp.toml", context.kit, fixed, candidate, SimpleNamespace(number=1))
    assert BLOCK.incumbent(tmp_path / "ctcomp.toml") == (candidate, fixed)
    assert BLOCK.incumbent(tmp_path / "absent.toml") is None


def test_unequal_tail_and_sink_fail(tmp_path):
    print("ctcomp design: sink wider than the third tail")
    path = variant(tmp_path, "[device.sink]\nw_finger = 0.455", "[device.sink]\nw_finger = 0.5")
    with pytest.raises(DesignError, match="tail_3 and sink differ"):
        BLOCK.incumbent(path)


@pytest.mark.parametrize("series", ["0", '"2"', "-1", "true", "2.0"])
def test_bad_series_fails(tmp_path, series):
    print(f"ctcomp design: series = {series}")
    path = variant(tmp_path, "[device.tail_1]\nw_finger = 0.545\nfingers = 1\nseries = 3",
                   f"[device.tail_1]\nw_finger = 0.545\nfingers = 1\nseries = {series}")
    with pytest.raises(DesignError, match="series must be a whole number"):
        ctcomp.read_design(path)


@pytest.mark.parametrize("old, new", [
    ("w_finger = 0.545", "w_finger = nan"),
    ("w_finger = 0.545", "w_finger = inf"),
    ("w_finger = 0.545", "w_finger = true"),
    ("w_finger = 0.545\nfingers = 1", "w_finger = 0.545\nfingers = true"),
])
def test_width_that_is_not_a_number_fails(tmp_path, old, new):
    print(f"ctcomp design: {new.splitlines()[-1]}")
    with pytest.raises(DesignError):
        ctcomp.read_design(variant(tmp_path, f"[device.tail_1]\n{old}", f"[device.tail_1]\n{new}"))


# Equation sizes against their own budget


def referred_terms(context):
    """Offset of each sized pair referred to the input, from the parts by the equations' own model."""
    parts = context.fixed["parts"]
    length = context.kit.length_um
    nmos, pmos = context.table.nmos, context.table.pmos
    overdrive = context.targets.vdd_min_v - pmos.corner("slow_cold").vt_sat_v
    gain = context.notes["stage_gain_slow"]
    side = lambda name: parts[name][0] * parts[name][1] * parts[name][2]
    load = lambda name: ctcomp.load_referred_mv(pair_sigma_mv(pmos.avt_mv_um, side(name), length), overdrive, 0.2, 0.0)
    return {
        "input": pair_sigma_mv(nmos.avt_mv_um, side("input_p"), length),
        "load_1": load("load_1"),
        "input_2": pair_sigma_mv(nmos.avt_mv_um, side("input_2"), length) / gain,
        "load_2": load("load_2") / gain,
        "input_3": pair_sigma_mv(nmos.avt_mv_um, side("input_3"), length) / gain**2,
    }


def test_first_load_takes_the_share_of_the_second_pair():
    print("ctcomp equations: load_1 and input_2 shares")
    terms = referred_terms(sky130())
    print(f"ctcomp equations: load_1 {terms['load_1']:.3f} mV, input_2 {terms['input_2']:.3f} mV")
    assert terms["load_1"] == pytest.approx(terms["input_2"], rel=0.2)


def test_sized_pairs_fit_the_sigma_target():
    print("ctcomp equations: offset budget of the sized pairs")
    context = sky130()
    terms = referred_terms(context)
    total = math.sqrt(sum(term**2 for term in terms.values()))
    print(f"ctcomp equations: {total:.3f} mV from the parts, {context.notes['sigma_estimate_mv']:.3f} mV noted")
    assert total <= context.targets.sigma_mv


def test_loads_keep_their_stage_drop():
    print("ctcomp equations: width per series device of each load")
    context = sky130()
    for name in ("load_1", "load_2"):
        fingers, width, series = context.fixed["parts"][name]
        assert fingers * width / series == pytest.approx(context.notes[f"{name}_width_per_series_um"], rel=0.1), name


# Signoff decks


def test_signoff_decks_match_the_generator():
    print("ctcomp benches: signoff decks of sky130")
    context = sky130()
    assert ctcomp_benches.COMMAND.format(kit="sky130") == COMMAND
    assert set(ctcomp_benches.DECKS) == {"delay", "current", "offset"}

    # Compare each deck
    missing = []
    for name in ctcomp_benches.DECKS:
        path = ROOT / "benches" / "sky130" / f"ctcomp_{name}.sp"
        assert ctcomp_benches.deck_path(ROOT, "sky130", name) == path
        if not path.is_file():
            missing.append(str(path.relative_to(ROOT)))
            continue
        expected = ctcomp_benches.deck_text(context.kit, context.conditions, name)
        assert path.read_text() == expected, f"{path} differs from the generator; run {COMMAND}"
    if missing:
        pytest.fail(f"{', '.join(missing)} not generated; run {COMMAND}")


@pytest.mark.parametrize("name, flag", [("delay", "settled"), ("offset", "found_offset_mv")])
def test_signoff_deck_stops_on_a_failed_measurement(name, flag):
    print(f"ctcomp benches: {name} deck without {flag}")
    context = sky130()
    text = ctcomp_benches.deck_text(context.kit, context.conditions, name)
    assert f"print {flag}" in text or "quit 1" in text


def test_offset_spread_of_the_samples():
    print("ctcomp benches: mean and sigma of offset samples, in both orders, and too few samples")
    spread = ctcomp_benches.spread

    # Work two samples by hand: mean 1.5, sigma sqrt(((1 - 1.5)^2 + (2 - 1.5)^2) / 1) = 0.7071
    assert spread([1.0, 2.0]) == pytest.approx((1.5, 0.70711), rel=1e-4)
    assert spread([2.0, 1.0]) == pytest.approx((1.5, 0.70711), rel=1e-4)
    with pytest.raises(ValueError, match="at least two samples"):
        spread([1.0])
