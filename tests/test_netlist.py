"""Template rendering on both kits."""

import re
from pathlib import Path

import pytest

from ortdroopsizer.blocks import strongarm
from ortdroopsizer.netlist import DesignError, render

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "netlist"
DESIGN = Path(__file__).parent / "cases" / "strongarm" / "design.toml"
KITS = [
    ("sky130", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt"),
    ("ihp-sg13g2", "sg13_lv_nmos", "sg13_lv_pmos"),
]

# Parts drawn once, and parts drawn on both sides of the cell
SINGLE = ("clock_n", "clock_p", "tail", "input_p", "input_n", "latch_tail")
BOTH_SIDES = ("reset", "latch_p", "latch_n", "release", "inverter_n", "inverter_p", "buffer_n", "buffer_p")


def sizes():
    return strongarm.read_design(DESIGN)


def transistors(text):
    """Every transistor line as {name: (drain, gate, source, bulk, model)}."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            assert words[0] not in found, f"{words[0]} appears twice"
            found[words[0]] = tuple(words[1:6])
    return found


def of_part(devices, name):
    """Devices of one side of a part, fingers and series links included."""
    return {key: value for key, value in devices.items() if re.fullmatch(rf"X{name}_\d+(_\d+)?", key)}


def expected_count(part):
    """Transistors of the parts, each a finger or a series link, besides the dummies."""
    return sum(part[name].fingers * part[name].series * (2 if name in BOTH_SIDES else 1) for name in part)


def dummies(devices):
    """Dummy devices, each checked to hold all four terminals on the rail of its polarity."""
    found = {name: value for name, value in devices.items() if name.startswith("Xdummy_")}
    for name, (drain, gate, source, bulk, model) in found.items():
        rail = "VSS" if model in (KITS[0][1], KITS[1][1]) else "VDD"
        assert (drain, gate, source, bulk) == (rail, rail, rail, rail), name
    return found


def test_every_part_is_single_or_on_both_sides():
    print("netlist: parts of the cell")
    assert sorted(SINGLE + BOTH_SIDES) == sorted(strongarm.PARTS)


@pytest.mark.parametrize("kit,nmos,pmos", KITS)
def test_strongarm_renders_on_both_kits(kit, nmos, pmos):
    print(f"netlist: strongarm on {kit}")
    part = sizes()
    text = render(kit, "strongarm", part)
    devices = transistors(text)
    assert ".subckt strongarm CLK INP INN OUTP OUTN VDD VSS" in text
    assert text.rstrip().endswith(".ends strongarm")
    assert text.count(nmos) + text.count(pmos) == len(devices) == expected_count(part) + len(dummies(devices))
    print(f"netlist: {len(devices)} transistors, {len(dummies(devices))} of them dummies")
    assert len(of_part(devices, "input_p")) == part["input_p"].fingers
    assert len(of_part(devices, "input_n")) == part["input_n"].fingers
    assert " m=" not in text and "shift_" not in text


@pytest.mark.parametrize("kit,nmos,pmos", KITS)
def test_series_chains_are_counted_and_linked(kit, nmos, pmos):
    print(f"netlist: tail of 3 and release of 2 in series on {kit}")
    part = sizes()
    part["tail"].series = 3
    part["release"].series = 2
    devices = transistors(render(kit, "strongarm", part))
    assert len(devices) == expected_count(part) + len(dummies(devices))

    # Follow one chain of each from its drain to its source
    assert [devices[f"Xtail_1_{link}"][:3] for link in range(3)] == [
        ("tail", "CLK", "tail_1_1"), ("tail_1_1", "CLK", "tail_1_2"), ("tail_1_2", "CLK", "VSS")]
    assert [devices[f"Xrelease_n_0_{link}"][:3] for link in range(2)] == [
        ("out_n", "drain_n", "release_n_0_1"), ("release_n_0_1", "drain_n", "VSS")]
    assert len(of_part(devices, "release_p")) == part["release"].fingers * 2


def test_input_pair_is_wired_to_its_own_side():
    print("netlist: input pair and reset wiring")
    devices = transistors(render("sky130", "strongarm", sizes()))
    nmos, pmos = KITS[0][1:]
    assert set(of_part(devices, "input_p").values()) == {("drain_p", "INP", "tail", "VSS", nmos)}
    assert set(of_part(devices, "input_n").values()) == {("drain_n", "INN", "tail", "VSS", nmos)}
    assert set(of_part(devices, "tail").values()) == {("tail", "CLK", "VSS", "VSS", nmos)}
    assert set(of_part(devices, "reset_p").values()) == {("drain_p", "CLK", "VDD", "VDD", pmos)}
    assert set(of_part(devices, "reset_n").values()) == {("drain_n", "CLK", "VDD", "VDD", pmos)}


def test_latch_is_cross_coupled_on_its_own_tail():
    print("netlist: latch wiring")
    devices = transistors(render("sky130", "strongarm", sizes()))
    nmos, pmos = KITS[0][1:]
    assert set(of_part(devices, "clock_n").values()) == {("clock_bar", "CLK", "VSS", "VSS", nmos)}
    assert set(of_part(devices, "clock_p").values()) == {("clock_bar", "CLK", "VDD", "VDD", pmos)}
    assert set(of_part(devices, "latch_tail").values()) == {("latch_top", "clock_bar", "VDD", "VDD", pmos)}
    assert set(of_part(devices, "latch_p_p").values()) == {("out_p", "out_n", "latch_top", "VDD", pmos)}
    assert set(of_part(devices, "latch_p_n").values()) == {("out_n", "out_p", "latch_top", "VDD", pmos)}
    assert set(of_part(devices, "latch_n_p").values()) == {("out_p", "out_n", "VSS", "VSS", nmos)}
    assert set(of_part(devices, "latch_n_n").values()) == {("out_n", "out_p", "VSS", "VSS", nmos)}


def test_release_gates_come_from_the_drains():
    print("netlist: release devices")
    devices = transistors(render("sky130", "strongarm", sizes()))
    nmos = KITS[0][1]
    assert set(of_part(devices, "release_p").values()) == {("out_p", "drain_p", "VSS", "VSS", nmos)}
    assert set(of_part(devices, "release_n").values()) == {("out_n", "drain_n", "VSS", "VSS", nmos)}


def inversions(devices, output, source):
    """Inverting stages from a latch node to an output, each an NMOS and a PMOS on one drain."""
    count, node = 0, output
    while node != source:
        drivers = [value for value in devices.values() if value[0] == node]
        gates = {value[1] for value in drivers}
        assert len(gates) == 1 and len(drivers) == 2, f"{node} is driven by {drivers}"
        assert {value[2] for value in drivers} == {"VDD", "VSS"}, f"{node} is not an inverter output"
        node = gates.pop()
        count += 1
    return count


@pytest.mark.parametrize("output, latch", [("OUTP", "out_p"), ("OUTN", "out_n")])
def test_output_buffers_do_not_invert(output, latch):
    print(f"netlist: {output} from {latch}")
    devices = transistors(render("sky130", "strongarm", sizes()))
    assert inversions(devices, output, latch) == 2


def test_probes_only_when_asked():
    print("netlist: gate-shift probes")
    plain = render("sky130", "strongarm", sizes())
    assert "Vshift" not in plain and "shift_" not in plain
    text = render("sky130", "strongarm", sizes(), probe=True)

    # List the five sources in the order of the pairs, each from the p side's own gate net
    sources = re.findall(r"^Vshift_(\S+) (\S+) (\S+) 0$", text, re.M)
    assert [name for name, _, _ in sources] == list(strongarm.PAIRS)
    nets = {"input": "INP", "reset": "CLK", "latch_p": "out_n", "latch_n": "out_n", "release": "drain_p"}
    assert sources == [(pair, f"shift_{pair}", nets[pair]) for pair in strongarm.PAIRS]

    # Move only the gates of the p side onto the probes
    devices, before = transistors(text), transistors(plain)
    names = {"input": "input_p", "reset": "reset_p", "latch_p": "latch_p_p", "latch_n": "latch_n_p",
             "release": "release_p"}
    moved = {name for name in devices if devices[name] != before[name]}
    assert moved == {name for pair in strongarm.PAIRS for name in of_part(devices, names[pair])}
    for pair, (part, polarity) in strongarm.PAIRS.items():
        side = of_part(devices, names[pair])
        assert len(side) == sizes()[part].fingers
        assert {value[1] for value in side.values()} == {f"shift_{pair}"}
        assert {value[4] for value in side.values()} == {KITS[0][1 if polarity == "n" else 2]}


def test_narrow_side_changes_only_that_side():
    print("netlist: one narrow input device")
    part = sizes()
    part["input_n"].w_finger = round(part["input_p"].w_finger * 0.8, 3)
    text = render("sky130", "strongarm", part)
    assert f"w={part['input_n'].w_finger:.4g} " in re.search(r"^Xinput_n_0 .*$", text, re.M)[0] + " "
    assert f"w={part['input_p'].w_finger:.4g} " in re.search(r"^Xinput_p_0 .*$", text, re.M)[0] + " "


def test_missing_design_file_fails():
    print("netlist: missing design file")
    with pytest.raises(DesignError, match="no such design file"):
        strongarm.read_design(CASES / "absent.toml")


def test_garbled_design_file_fails():
    print("netlist: garbled design file")
    with pytest.raises(DesignError):
        strongarm.read_design(CASES / "garbled.toml")


@pytest.mark.parametrize("name, part", [("no_tail.toml", "tail"), ("no_release.toml", "release")])
def test_design_without_a_part_fails(name, part):
    print(f"netlist: design file without {part}")
    with pytest.raises(DesignError, match=rf"no \[device.{part}\]"):
        strongarm.read_design(CASES / name)


@pytest.mark.parametrize("part", strongarm.PARTS)
def test_each_missing_part_fails(tmp_path, part):
    print(f"netlist: test design without {part}")
    text = re.sub(rf"\[device\.{part}\]\n(\w+ = \S+\n)+", "", DESIGN.read_text())
    assert f"[device.{part}]" not in text
    path = tmp_path / "strongarm.toml"
    path.write_text(text)
    with pytest.raises(DesignError, match=rf"no \[device.{part}\]"):
        strongarm.read_design(path)


def test_design_of_the_old_cell_fails():
    print("netlist: design file of the single-tail cell")
    with pytest.raises(DesignError, match=r"no \[device.clock_n\]"):
        strongarm.read_design(CASES / "single_tail.toml")


def test_bad_series_fails():
    print("netlist: series of zero")
    with pytest.raises(DesignError, match="series must be a whole number"):
        strongarm.read_design(CASES / "zero_series.toml")


def test_unknown_block_fails():
    print("netlist: unknown block")
    with pytest.raises(DesignError):
        render("sky130", "noblock", sizes())
