"""Comparator offset model."""

import re
import time
from pathlib import Path

import pytest

from ortdroopsizer import devices, engine, spec
from ortdroopsizer.blocks import strongarm
from ortdroopsizer.blocks import strongarm_offset as model
from ortdroopsizer.blocks.strongarm_offset import ModelError
from ortdroopsizer.kits import get_kit
from ortdroopsizer.netlist import render

ROOT = Path(__file__).resolve().parents[1]
DESIGN = Path(__file__).parent / "cases" / "strongarm" / "design.toml"
CASES = Path(__file__).parent / "cases" / "strongarm"

# Mismatch sample of the simulation test, whose offset at tt is well above the 1.5 mV floor
SEED = 14
OFFSET_FLOOR_MV = 1.5

# Agreement of the predicted and the measured offset, as a share of the measured one
AGREEMENT = 0.15

# Pairs and sides of each instance name of the template
SIDES = {"input_p": ("input", "p"), "input_n": ("input", "n"), "reset_p": ("reset", "p"), "reset_n": ("reset", "n"),
         "latch_p_p": ("latch_p", "p"), "latch_p_n": ("latch_p", "n"), "latch_n_p": ("latch_n", "p"),
         "latch_n_n": ("latch_n", "n"), "release_p": ("release", "p"), "release_n": ("release", "n")}
COMMON = ("clock_n", "clock_p", "tail", "latch_tail", "inverter_n_p", "inverter_n_n", "inverter_p_p", "inverter_p_n",
          "buffer_n_p", "buffer_n_n", "buffer_p_p", "buffer_p_n")


def sizes():
    return strongarm.read_design(DESIGN)


def base_name(instance):
    return re.fullmatch(r"X(\w+?)_\d+(_\d+)?", instance)[1]


# Instances


@pytest.mark.parametrize("kit", ["sky130", "ihp-sg13g2"])
@pytest.mark.parametrize("probe", [False, True])
def test_instances_map_every_device(kit, probe):
    print(f"offset model: instances on {kit}, probes {probe}")
    part = sizes()
    text = render(kit, "strongarm", part, probe=probe)
    found = model.instances(text)
    lines = [line.split()[0] for line in text.splitlines() if line.startswith("X")]
    assert list(found) == lines
    for name, mapped in found.items():
        base = base_name(name)
        assert mapped == SIDES.get(base, (None, None)), name
        assert base in SIDES or base in COMMON or base.startswith("dummy_"), name

    # Count each side of each pair from its part
    for pair, (part_name, _) in strongarm.PAIRS.items():
        for side in "pn":
            count = sum(1 for value in found.values() if value == (pair, side))
            assert count == part[part_name].fingers * part[part_name].series, (pair, side)


def test_instances_follow_series_links():
    print("offset model: instances of series chains")
    part = sizes()
    part["release"].series = 2
    part["tail"].series = 3
    found = model.instances(render("sky130", "strongarm", part))
    assert found["Xrelease_p_7_1"] == ("release", "p") and found["Xrelease_n_0_0"] == ("release", "n")
    assert found["Xtail_1_2"] == (None, None)
    assert sum(1 for value in found.values() if value == ("release", "n")) == 16


@pytest.mark.parametrize("line", [
    "Xmystery_0 a b c d sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35",
    "Xinput_q_0 drain_p INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35",
    "Xlatch_p_0 out_p out_n latch_top VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35",
    "Xinput_p drain_p INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35",
])
def test_unknown_instance_fails(line):
    print(f"offset model: {line.split()[0]}")
    text = render("sky130", "strongarm", sizes()).replace(".ends strongarm", f"{line}\n.ends strongarm")
    with pytest.raises(ModelError, match=f"instance {line.split()[0]} belongs to no part"):
        model.instances(text)


def test_netlist_without_transistors_fails():
    print("offset model: empty subcircuit")
    with pytest.raises(ModelError, match="holds no transistor"):
        model.instances(".subckt strongarm CLK INP INN OUTP OUTN VDD VSS\n.ends strongarm\n")


def test_draw_lines_name_every_device():
    print("offset model: draw lines")
    text = render("sky130", "strongarm", sizes())
    lines = model.draw_lines(get_kit("sky130"), text)
    assert len(lines) == len(model.instances(text))
    assert "print @m.xdut.xinput_p_0.msky130_fd_pr__nfet_01v8_lvt[delvto]" in lines
    assert "print @m.xdut.xlatch_p_n_3.msky130_fd_pr__pfet_01v8_lvt[delvto]" in lines


# Threshold draws


def draw_log(draws):
    return "\n".join(["Circuit: * offset model sample", ""] + [
        f"@m.xdut.{name.lower()}.msky130_fd_pr__nfet_01v8_lvt[delvto] = {value}" for name, value in draws.items()])


def test_read_draws_of_a_good_log():
    print("offset model: draws of a good log")
    log = draw_log({"Xinput_p_0": "1.5831609601e-02", "Xinput_n_0": "-6.778124919e-03"})
    assert model.read_draws(log, ["Xinput_p_0", "Xinput_n_0"]) == {"Xinput_p_0": 1.5831609601e-02,
                                                                  "Xinput_n_0": -6.778124919e-03}


def test_missing_draw_fails():
    print("offset model: a draw left out")
    log = draw_log({"Xinput_p_0": "1.0e-03"})
    with pytest.raises(ModelError, match="1 draws are missing, first Xinput_n_0"):
        model.read_draws(log, ["Xinput_p_0", "Xinput_n_0"])


@pytest.mark.parametrize("value", ["1.0e-03.5", "abc", "nan", "inf", "1.0e-03 V", ""])
def test_garbled_draw_fails(value):
    print(f"offset model: draw {value!r}")
    log = draw_log({"Xinput_p_0": value, "Xinput_n_0": "1.0e-03"})
    with pytest.raises(ModelError):
        model.read_draws(log, ["Xinput_p_0", "Xinput_n_0"])


def test_draw_printed_twice_fails():
    print("offset model: one draw printed twice with two values")
    log = draw_log({"Xinput_p_0": "1.0e-03", "Xinput_n_0": "1.0e-03"}) + "\n" + draw_log({"Xinput_p_0": "2.0e-03"})
    with pytest.raises(ModelError):
        model.read_draws(log, ["Xinput_p_0", "Xinput_n_0"])


# Offset line


def offset_log(*lines):
    return "\n".join(["Circuit: * offset model sample", "Doing analysis at TEMP = 27.000000", *lines,
                      "Note: Simulation executed from .control section"]) + "\n"


def test_read_offset_of_a_good_log():
    print("offset model: offset of a good log")
    assert model.read_offset(offset_log("offset_mv = -2.0813")) == -2.0813


@pytest.mark.parametrize("lines, message", [
    ((), "0 lines print offset_mv"),
    (("offset_mv = -2.0813", "offset_mv = 1.5"), "2 lines print offset_mv"),
    (("offset_mv = -2.08.13",), "offset_mv is not a number"),
    (("offset_mv = nan",), "offset_mv is not finite"),
    (("offset_mv = inf",), "offset_mv is not finite"),
    (("offset search: the low end gives no OUTN decision, d = -0.05 V",), "0 lines print offset_mv"),
    (("Error: no such vector swing", "offset_mv = -2.0813"), "log line 3: Error: no such vector swing"),
    (("offset_mv = -2.0813", "doAnalyses: TRAN:  Timestep too small"), "log line 4"),
])
def test_bad_offset_log_fails(lines, message):
    print(f"offset model: offset log {lines}")
    with pytest.raises(ModelError, match=message):
        model.read_offset(offset_log(*lines))


# Prediction against hand cases


def test_one_finger_of_the_input_pair():
    print("offset model: one finger of a two-finger input side drawn 1 mV high")
    parts = {"input_p": (2, 4.0, 1)}
    found = {"Xinput_p_0": ("input", "p"), "Xinput_p_1": ("input", "p"),
             "Xinput_n_0": ("input", "n"), "Xinput_n_1": ("input", "n")}
    shares = {"input": -1.0}
    nominal = dict.fromkeys(found, 0.002)

    # Raise one INP threshold by 1 mV: INP must be 0.5 mV higher
    draws = {**nominal, "Xinput_p_0": 0.003}
    assert model.predicted_offset_mv(shares, parts, found, draws, nominal) == pytest.approx(0.5, abs=1e-12)

    # Raise one INN threshold instead: the opposite sign
    draws = {**nominal, "Xinput_n_1": 0.003}
    assert model.predicted_offset_mv(shares, parts, found, draws, nominal) == pytest.approx(-0.5, abs=1e-12)

    # Raise both sides alike: no offset
    draws = {name: 0.003 for name in found}
    assert model.predicted_offset_mv(shares, parts, found, draws, nominal) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_shares_weigh_each_pair(order):
    print(f"offset model: input and release shares, order {order}")
    # Input: share -1 over 2 fingers, INP finger 0 drawn +1 mV: +0.5 mV
    # Release: share 0.2 over 1 finger of 2 links, p link 0 drawn +2 mV: 0.2 / 2 x -2 = -0.2 mV
    parts = {"input_p": (2, 4.0, 1), "release": (1, 2.0, 2)}
    found = {"Xinput_p_0": ("input", "p"), "Xinput_p_1": ("input", "p"), "Xinput_n_0": ("input", "n"),
             "Xinput_n_1": ("input", "n"), "Xrelease_p_0_0": ("release", "p"), "Xrelease_p_0_1": ("release", "p"),
             "Xrelease_n_0_0": ("release", "n"), "Xrelease_n_0_1": ("release", "n"), "Xtail_0": (None, None)}
    found = dict(list(found.items())[::order])
    nominal = dict.fromkeys(found, 0.0)
    draws = {**nominal, "Xinput_p_0": 0.001, "Xrelease_p_0_0": 0.002, "Xtail_0": 0.010}
    shares = {"input": -1.0, "release": 0.2}
    assert model.predicted_offset_mv(shares, parts, found, draws, nominal) == pytest.approx(0.3, abs=1e-12)

    # Swap the two draws: input 2 mV gives +1.0 mV, release 1 mV gives -0.1 mV
    draws = {**nominal, "Xinput_p_0": 0.002, "Xrelease_p_0_0": 0.001, "Xtail_0": 0.010}
    assert model.predicted_offset_mv(shares, parts, found, draws, nominal) == pytest.approx(0.9, abs=1e-12)


def test_missing_draw_of_a_pair_fails():
    print("offset model: prediction without the draw of one device")
    found = {"Xinput_p_0": ("input", "p"), "Xinput_n_0": ("input", "n")}
    with pytest.raises(KeyError):
        model.predicted_offset_mv({"input": -1.0}, {"input_p": (1, 4.0, 1)}, found, {"Xinput_p_0": 0.0},
                                  dict.fromkeys(found, 0.0))


# Shares


def share_figures(decided):
    return {"decided": decided, "trip_mv": 0.0, **{f"share_{pair}": index / 10 for index, pair in
                                                   enumerate(strongarm.PAIRS)}}


def test_shares_of_a_decided_search():
    print("offset model: shares of a decided search")
    assert model.shares_of(share_figures(1.0)) == {pair: index / 10 for index, pair in enumerate(strongarm.PAIRS)}


@pytest.mark.parametrize("decided", [0.0, None])
def test_shares_of_an_undecided_search_fail(decided):
    print(f"offset model: shares with decided {decided}")
    figures = share_figures(decided)
    if decided is None:
        del figures["decided"]
    with pytest.raises(ModelError, match="gave no decision"):
        model.shares_of(figures)


# One mismatch sample on ngspice


class PredictionMiss(AssertionError):
    """The predicted offset lies outside the agreement with the measured one."""


def test_prediction_of_one_sample(tmp_path):
    print(f"offset model: seed {SEED} at tt on the test design")
    kit = get_kit("sky130")
    specification = spec.load(ROOT / "spec" / "wur_supply.toml", "sky130", ROOT)
    tt = specification.corner("tt")
    common_mode = specification.conditions["reference"]["vref"]
    part = sizes()

    # Measure the shares without mismatch
    start = time.monotonic()
    figures = engine.evaluate(kit, [tt], model.share_batch(kit, part, common_mode), tmp_path / "shares",
                              workers=1)["tt"][0]
    shares = model.shares_of(figures)
    print(f"offset model: shares {shares}, {time.monotonic() - start:.0f} s")

    # Measure the sample and read its draws
    start = time.monotonic()
    offset, draws, nominal = model.sample(kit, tt, part, common_mode, SEED, tmp_path / "sample")
    found = model.instances(render("sky130", "strongarm", part))
    assert len(draws) == len(nominal) == len(found)
    assert abs(offset) > OFFSET_FLOOR_MV, f"seed {SEED} gives {offset} mV, no longer above {OFFSET_FLOOR_MV} mV"
    print(f"offset model: sample {offset:.4f} mV, {time.monotonic() - start:.0f} s")

    # Predict the offset from the draws
    equivalents = model.gate_equivalents(kit, devices.read("sky130", ROOT))
    predicted = model.predicted_offset_mv(shares, model.parts_of(part), found, draws, nominal, equivalents)
    for pair in strongarm.PAIRS:
        one = {name: value for name, value in found.items() if value[0] == pair}
        share = model.predicted_offset_mv(shares, model.parts_of(part), one, draws, nominal, equivalents)
        print(f"offset model: {pair} gives {share:+.4f} mV")
    miss = abs(predicted - offset) / abs(offset)
    print(f"offset model: predicted {predicted:.4f} mV against {offset:.4f} mV, a miss of {100 * miss:.1f}%")
    if miss > AGREEMENT:
        raise PredictionMiss(f"predicted {predicted:.4f} mV, measured {offset:.4f} mV, a miss of {100 * miss:.1f}%")


# Gate equivalent of a draw


def test_kit_coefficients_of_sky130():
    print("offset model: the kit's mismatch coefficients")
    kit = get_kit("sky130")
    assert model.kit_coefficient_mv_um(kit, "n") == pytest.approx(5.456)
    assert model.kit_coefficient_mv_um(kit, "p") == pytest.approx(10.89)


def test_gate_equivalents_are_the_ratio_of_the_coefficients():
    print("offset model: gate equivalents from the device table and the kit")
    kit = get_kit("sky130")
    table = devices.read("sky130", ROOT)
    equivalents = model.gate_equivalents(kit, table)
    assert equivalents["n"] == pytest.approx(table.nmos.avt_mv_um / 5.456)
    assert equivalents["p"] == pytest.approx(table.pmos.avt_mv_um / 10.89)


@pytest.mark.parametrize("case, message", [
    ("absent.spice", "no such kit file"),
    ("garbled_coefficients.spice", "not a number"),
    ("repeated_coefficients.spice", "2 mismatch coefficients"),
])
def test_bad_coefficient_file_fails(case, message, monkeypatch):
    print(f"offset model: coefficient file {case}")
    monkeypatch.setattr(model, "COEFFICIENT_FILE", str(CASES / case))
    monkeypatch.setattr(model, "pdk_root", lambda: "/")
    with pytest.raises(ModelError, match=message):
        model.kit_coefficient_mv_um(get_kit("sky130"), "n")


def test_other_kit_has_no_coefficient():
    print("offset model: ihp-sg13g2 has no delvto draws")
    with pytest.raises(ModelError, match="not of ihp-sg13g2"):
        model.kit_coefficient_mv_um(get_kit("ihp-sg13g2"), "n")


def test_equivalents_scale_a_draw():
    print("offset model: one PMOS latch finger with a gate equivalent of 0.9")
    found = {"Xlatch_p_p_0": ("latch_p", "p"), "Xlatch_p_n_0": ("latch_p", "n")}
    parts = {"latch_p": (1, 2.0, 1)}
    draws = {"Xlatch_p_p_0": 0.001, "Xlatch_p_n_0": 0.0}
    nominal = {"Xlatch_p_p_0": 0.0, "Xlatch_p_n_0": 0.0}
    plain = model.predicted_offset_mv({"latch_p": 0.1}, parts, found, draws, nominal)
    scaled = model.predicted_offset_mv({"latch_p": 0.1}, parts, found, draws, nominal, {"n": 1.0, "p": 0.9})
    assert plain == pytest.approx(-0.1)
    assert scaled == pytest.approx(-0.09)


# Gate shifts in a drawn or extracted netlist


def shifted_gates(text):
    """Instance name and gate net of every transistor line."""
    return {line.split()[0]: line.split()[2] for line in text.splitlines() if line.startswith("X")}


def test_probe_netlist_shifts_the_template_probes():
    print("offset model: shifts found by nets against the template's probes")
    kit = get_kit("sky130")
    part = sizes()
    found = shifted_gates(model.probe_netlist(render("sky130", "strongarm", part), kit))
    probed = shifted_gates(render("sky130", "strongarm", part, probe=True))
    assert found == probed
    assert sum(gate.startswith("shift_") for gate in found.values()) == sum(
        part[strongarm.PAIRS[pair][0]].fingers * part[strongarm.PAIRS[pair][0]].series for pair in strongarm.PAIRS)


def test_probe_netlist_adds_one_source_for_each_pair():
    print("offset model: one gate-shift source for each pair, inside the subcircuit")
    text = model.probe_netlist(render("sky130", "strongarm", sizes()), get_kit("sky130"))
    sources = re.findall(r"^Vshift_(\w+) shift_\1 (\S+) 0$", text, re.M)
    assert dict(sources) == {"input": "INP", "reset": "CLK", "latch_p": "out_n", "latch_n": "out_n",
                             "release": "drain_p"}
    assert text.index("Vshift_") < text.index(".ends")


def test_probe_netlist_fails_on_a_missing_device():
    print("offset model: an extracted netlist with one n-side release device missing")
    text = render("sky130", "strongarm", sizes())
    lines = text.splitlines()
    gone = next(index for index, line in enumerate(lines) if line.startswith("Xrelease_n_0 "))
    with pytest.raises(ModelError, match="pair release has"):
        model.probe_netlist("\n".join(lines[:gone] + lines[gone + 1:]), get_kit("sky130"))


def test_probe_netlist_fails_on_a_foreign_device():
    print("offset model: a device of another model")
    text = render("sky130", "strongarm", sizes()).replace(
        ".ends strongarm", "Xodd out_p out_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.35\n.ends strongarm")
    with pytest.raises(ModelError, match="neither of the kit's two devices"):
        model.probe_netlist(text, get_kit("sky130"))


def test_probe_netlist_fails_without_its_end():
    print("offset model: a netlist cut before .ends")
    text = render("sky130", "strongarm", sizes()).replace(".ends strongarm", "")
    with pytest.raises(ModelError, match="no .ends line"):
        model.probe_netlist(text, get_kit("sky130"))


# Command line


def test_command_stops_on_an_unknown_kit(capsys):
    print("offset model: command on kit nokit")
    assert model.main(["--kit", "nokit", "--root", str(ROOT)]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_command_stops_on_a_missing_netlist(tmp_path, capsys):
    print("offset model: command with a netlist that does not exist")
    assert model.main(["--kit", "sky130", "--root", str(ROOT), "--design", str(DESIGN),
                       "--netlist", str(tmp_path / "absent.spice")]) == 2
    assert "no such netlist" in capsys.readouterr().err
