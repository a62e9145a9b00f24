"""Kit table and kit errors."""

import pytest

from ortdroopsizer import cli
from ortdroopsizer.kits import KITS, KitError, get_kit


def test_both_kits_are_listed():
    print("kits: listing")
    assert set(KITS) == {"sky130", "ihp-sg13g2"}


def test_sky130_devices_and_models():
    print("kits: sky130 devices")
    kit = get_kit("sky130")
    assert kit.nmos == "sky130_fd_pr__nfet_01v8_lvt"
    assert kit.pmos == "sky130_fd_pr__pfet_01v8_lvt"
    assert kit.length_um == 0.35
    assert kit.model_lines("ss")[0].endswith("sky130.lib.spice ss")
    assert kit.model_lines("tt", mismatch=True)[0].endswith("sky130.lib.spice tt_mm")


def test_sg13g2_devices_and_models():
    print("kits: ihp-sg13g2 devices")
    kit = get_kit("ihp-sg13g2")
    assert (kit.nmos, kit.pmos) == ("sg13_lv_nmos", "sg13_lv_pmos")
    assert kit.model_lines("ff")[0].endswith("cornerMOSlv.lib mos_ff")
    assert kit.model_lines("tt", mismatch=True)[0].endswith("mos_tt_mismatch")
    assert any("psp103.osdi" in line for line in kit.spiceinit_lines())


def test_instance_units_follow_the_kit():
    print("kits: instance lines")
    assert get_kit("sky130").instance("m", "d", "g", "s", "b", "n", 2.0).endswith("w=2 l=0.35")
    assert get_kit("ihp-sg13g2").instance("m", "d", "g", "s", "b", "p", 2.0).endswith("w=2u l=0.35u")
    assert "w={w_input*1e-6}" in get_kit("ihp-sg13g2").instance("m", "d", "g", "s", "b", "p", "w_input")


def test_unknown_kit_lists_valid_names():
    print("kits: nokit")
    with pytest.raises(KitError) as error:
        get_kit("nokit")
    assert "nokit" in str(error.value)
    assert "sky130" in str(error.value) and "ihp-sg13g2" in str(error.value)


def test_unknown_process_corner_fails():
    print("kits: unknown process corner")
    with pytest.raises(KitError):
        get_kit("sky130").model_lines("nocorner")


@pytest.mark.parametrize("command", [["netlist", "--block", "strongarm"], ["size", "--block", "strongarm"]])
def test_every_command_stops_on_nokit(command, capsys):
    print(f"kits: {command[0]} with nokit")
    assert cli.main([command[0], "--kit", "nokit", *command[1:]]) == 2
    message = capsys.readouterr().err
    assert "nokit" in message and "sky130" in message and "ihp-sg13g2" in message
