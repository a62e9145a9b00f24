"""Dummy devices of the clocked comparator, layout against schematic."""

import importlib.util
import os
import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import pytest

from ortdroopsizer.blocks import strongarm
from ortdroopsizer.netlist import render

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "sky130" / "strongarm.toml"
SCRIPT = ROOT / "layout" / "sky130" / "strongarm.tcl"
MAGIC = os.environ.get("MAGIC", "magic")
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
NMOS = "sky130_fd_pr__nfet_01v8_lvt"
PMOS = "sky130_fd_pr__pfet_01v8_lvt"

# Bound each Magic run
# Drawing and extracting the cell take about a second each.
TIMEOUT = 120

# Read transistor lines
# A line of a subcircuit instance is X, four nets, the model and its parameters, w in um among them.
DEVICE = re.compile(r"^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$")
WIDTH = re.compile(r"(?:^|\s)w=(\S+)")

EXTRACT = """gds read {gds}
load strongarm
extract all
ext2spice lvs
ext2spice -o {spice}
quit -noprompt
"""

spec = importlib.util.spec_from_file_location("toml_to_tcl", ROOT / "layout" / "toml_to_tcl.py")
toml_to_tcl = importlib.util.module_from_spec(spec)
spec.loader.exec_module(toml_to_tcl)


def transistors(text):
    """Model, the four nets and the width in nm of every instance line of a SPICE netlist."""
    devices = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.startswith("X"):
            continue
        match = DEVICE.match(line)
        width = WIDTH.search(line)
        if not match or not width:
            raise ValueError(f"line {number} is no transistor: {line!r}")
        try:
            width_nm = round(float(width[1]) * 1000)
        except ValueError:
            raise ValueError(f"line {number} has no width in um: {line!r}") from None
        devices.append((match[5], match.group(1, 2, 3, 4), width_nm))
    if not devices:
        raise ValueError("the netlist holds no transistor")
    return devices


def dummies(devices):
    """Count of (model, net, width in nm) over the devices with all four terminals on one net."""
    return Counter((model, nets[0], width) for model, nets, width in devices if len(set(nets)) == 1)


def compare(layout, schematic):
    """Every dummy that one side holds more often than the other, both ways."""
    messages = []
    for name, have, other_name, other in (("layout", layout, "schematic", schematic),
                                          ("schematic", schematic, "layout", layout)):
        for (model, net, width), count in sorted((have - other).items()):
            messages.append(f"{count} {model} on {net}, {width} nm wide, in the {name} and not the {other_name}")
    return messages


def netlist(*lines):
    return "\n".join([".subckt probe VDD VSS", *lines, ".ends"]) + "\n"


def magic(folder, script, env=None):
    result = subprocess.run([MAGIC, "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)], cwd=folder,
                            env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=TIMEOUT)
    log = result.stdout + result.stderr
    assert result.returncode == 0, f"Magic ended with status {result.returncode}:\n{log[-3000:]}"
    return log


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """Flat netlist that Magic extracts from the cell drawn at the committed sizes."""
    assert shutil.which(MAGIC), f"Magic ({MAGIC}) is not on the PATH"
    assert MAGICRC.is_file(), f"the sky130A kit has no Magic start-up file at {MAGICRC}"
    folder = tmp_path_factory.mktemp("strongarm_dummies")

    # Draw the cell
    print("dummies: drawing the clocked comparator")
    sizes = folder / "strongarm_sizes.tcl"
    gds = folder / "strongarm.gds"
    assert toml_to_tcl.main([str(DESIGN), "-o", str(sizes)]) == 0
    magic(folder, SCRIPT, dict(os.environ, SIZES=str(sizes), GDS=str(gds)))
    assert gds.is_file(), "the layout script wrote no GDS"

    # Extract it
    print("dummies: extracting the layout")
    spice = folder / "strongarm_extracted.spice"
    script = folder / "extract.tcl"
    script.write_text(EXTRACT.format(gds=gds, spice=spice))
    magic(folder, script)
    assert spice.is_file(), "Magic wrote no extracted netlist"
    return spice.read_text()


def test_layout_dummies_match_the_schematic(extracted):
    print("dummies: layout against schematic")
    layout = dummies(transistors(extracted))
    schematic = dummies(transistors(render("sky130", "strongarm", strongarm.read_design(DESIGN))))
    assert compare(layout, schematic) == []

    # Count the rows by hand
    # The input, release and NMOS latch rows end in two dummies as wide as their end fingers, and the PMOS
    # row in one as wide as clock_p on the left and one as wide as buffer_p on the right.
    sizes = strongarm.read_design(DESIGN)
    expected = Counter()
    for model, net, part, count in ((NMOS, "VSS", "input_p", 2), (NMOS, "VSS", "release", 2),
                                    (NMOS, "VSS", "buffer_n", 2), (PMOS, "VDD", "clock_p", 1),
                                    (PMOS, "VDD", "buffer_p", 1)):
        expected[(model, net, round(sizes[part].w_finger * 1000))] += count
    assert layout == expected


def test_dummy_missing_from_the_layout_is_reported():
    print("dummies: one missing from the layout")
    layout = dummies(transistors(netlist(f"X0 VSS VSS VSS VSS {NMOS} w=5.055 l=0.35")))
    schematic = dummies(transistors(netlist(f"Xa VSS VSS VSS VSS {NMOS} w=5.055 l=0.35",
                                            f"Xb VSS VSS VSS VSS {NMOS} w=5.055 l=0.35")))
    assert compare(layout, schematic) == [f"1 {NMOS} on VSS, 5055 nm wide, in the schematic and not the layout"]


def test_dummy_missing_from_the_schematic_is_reported():
    print("dummies: one missing from the schematic")
    layout = dummies(transistors(netlist(f"X0 VDD VDD VDD VDD {PMOS} w=2 l=0.35",
                                         f"X1 VDD VDD VDD VDD {PMOS} w=2 l=0.35")))
    schematic = dummies(transistors(netlist(f"Xa VDD VDD VDD VDD {PMOS} w=2 l=0.35")))
    assert compare(layout, schematic) == [f"1 {PMOS} on VDD, 2000 nm wide, in the layout and not the schematic"]


def test_dummy_one_grid_step_wide_is_reported():
    print("dummies: 5 nm wider in the layout")
    layout = dummies(transistors(netlist(f"X0 VSS VSS VSS VSS {NMOS} w=0.83 l=0.35")))
    schematic = dummies(transistors(netlist(f"Xa VSS VSS VSS VSS {NMOS} w=0.825 l=0.35")))
    assert compare(layout, schematic) == [
        f"1 {NMOS} on VSS, 830 nm wide, in the layout and not the schematic",
        f"1 {NMOS} on VSS, 825 nm wide, in the schematic and not the layout",
    ]


def test_dummy_on_the_other_rail_is_reported():
    print("dummies: tied to VDD instead of VSS")
    layout = dummies(transistors(netlist(f"X0 VDD VDD VDD VDD {NMOS} w=1 l=0.35")))
    schematic = dummies(transistors(netlist(f"Xa VSS VSS VSS VSS {NMOS} w=1 l=0.35")))
    assert len(compare(layout, schematic)) == 2


def test_working_device_is_no_dummy():
    print("dummies: a device with its drain on another net")
    devices = transistors(netlist(f"X0 OUT VSS VSS VSS {NMOS} w=1 l=0.35", f"X1 VSS VSS VSS VSS {NMOS} w=1 l=0.35"))
    assert dummies(devices) == Counter({(NMOS, "VSS", 1000): 1})


def test_garbled_device_line_fails():
    print("dummies: garbled lines")
    with pytest.raises(ValueError, match="is no transistor"):
        transistors(netlist(f"X0 VSS VSS {NMOS} w=1 l=0.35"))
    with pytest.raises(ValueError, match="has no width in um"):
        transistors(netlist(f"X0 VSS VSS VSS VSS {NMOS} w=wide l=0.35"))


def test_netlist_without_transistors_fails():
    print("dummies: empty netlist")
    with pytest.raises(ValueError, match="holds no transistor"):
        transistors(netlist())
