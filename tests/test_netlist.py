"""Template rendering on both kits."""

import re
from pathlib import Path

import pytest

from ortdroopsizer.blocks import strongarm
from ortdroopsizer.netlist import DesignError, render

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "netlist"


def sizes():
    return strongarm.read_design(ROOT / "design" / "sky130" / "strongarm.toml")


def count_fingers(text, name):
    return len(re.findall(rf"^X{name}_\d+ ", text, re.M))


@pytest.mark.parametrize("kit,nmos,pmos", [
    ("sky130", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt"),
    ("ihp-sg13g2", "sg13_lv_nmos", "sg13_lv_pmos"),
])
def test_strongarm_renders_on_both_kits(kit, nmos, pmos):
    print(f"netlist: strongarm on {kit}")
    part = sizes()
    text = render(kit, "strongarm", part)
    assert ".subckt strongarm CLK INP INN OUTP OUTN VDD VSS" in text
    assert text.count(nmos) + text.count(pmos) == sum(
        part[name].fingers * (4 if name == "reset" else 2) for name in part if name not in ("tail", "input_p", "input_n")
    ) + part["tail"].fingers + part["input_p"].fingers + part["input_n"].fingers
    assert count_fingers(text, "input_p") == part["input_p"].fingers
    assert count_fingers(text, "input_n") == part["input_n"].fingers
    assert " m=" not in text


def test_input_pair_is_wired_to_its_own_side():
    print("netlist: input pair wiring")
    text = render("sky130", "strongarm", sizes())
    assert re.search(r"^Xinput_p_0 drain_p INP tail VSS ", text, re.M)
    assert re.search(r"^Xinput_n_0 drain_n INN tail VSS ", text, re.M)
    assert re.search(r"^Xbuffer_n_p_0 OUTP out_n VSS VSS ", text, re.M)


def test_narrow_side_changes_only_that_side():
    print("netlist: one narrow input device")
    part = sizes()
    part["input_n"].w_finger = round(part["input_p"].w_finger * 0.8, 3)
    text = render("sky130", "strongarm", part)
    assert f"w={part['input_n'].w_finger:.4g} " in re.search(r"^Xinput_n_0 .*$", text, re.M)[0] + " "
    assert f"w={part['input_p'].w_finger:.4g} " in re.search(r"^Xinput_p_0 .*$", text, re.M)[0] + " "


def test_missing_design_file_fails():
    print("netlist: missing design file")
    with pytest.raises(DesignError):
        strongarm.read_design(CASES / "absent.toml")


def test_garbled_design_file_fails():
    print("netlist: garbled design file")
    with pytest.raises(DesignError):
        strongarm.read_design(CASES / "garbled.toml")


def test_design_without_a_part_fails():
    print("netlist: design file without the tail")
    with pytest.raises(DesignError):
        strongarm.read_design(CASES / "no_tail.toml")


def test_unknown_block_fails():
    print("netlist: unknown block")
    with pytest.raises(DesignError):
        render("sky130", "noblock", sizes())
