"""Mismatch of stacked input devices."""

import math
import re
import statistics
import subprocess
from pathlib import Path

import pytest

from ortdroopsizer import devices, engine
from ortdroopsizer.kits import get_kit

ROOT = Path(__file__).resolve().parents[1]

# Pairs in one run, each drawing its own mismatch
PAIRS = 60

# Gate voltage and its step for the transconductance
GATE_V = 0.45
STEP_V = 0.001

# Forms of equal gate area: fingers, width per finger in um, devices in series
FORMS = {"parallel": (18, 7.83, 1), "stacked": (5, 7.045, 4)}


def pair_lines(kit, name, form):
    """Two sides of one pair, their gates tied, their drains on zero-volt sources."""
    fingers, width, series = form
    lines = []
    for side in ("a", "b"):
        for finger in range(fingers):
            nodes = [f"d{side}_{name}"] + [f"{side}_{name}_{finger}_{link}" for link in range(1, series)] + ["0"]
            for link in range(series):
                lines.append(kit.instance(f"{side}_{name}_{finger}_{link}", nodes[link], "gate", nodes[link + 1], "0",
                                          "n", width))
        lines.append(f"V{side}_{name} drain d{side}_{name} 0")
    return lines


def threshold_spread(kit, form, folder):
    """Sigma in mV of the gate difference that balances each pair, from two operating points."""
    lines = ["stack mismatch", *kit.model_lines("tt", mismatch=True), ".option seed=5", ".temp 27",
             f"Vgate gate 0 {GATE_V}", "Vdrain drain 0 0.3"]
    for index in range(PAIRS):
        lines += pair_lines(kit, str(index), form)
    lines += [".control", "op"]
    lines += [f"let a{index} = i(va_{index})" for index in range(PAIRS)]
    lines += [f"let b{index} = i(vb_{index})" for index in range(PAIRS)]
    lines += [f"set a{index} = \"$&a{index}\"" for index in range(PAIRS)]
    lines += [f"set b{index} = \"$&b{index}\"" for index in range(PAIRS)]
    lines += [f"alter vgate dc = {GATE_V + STEP_V}", "op"]
    lines += [f"let offset{index} = ($a{index} - $b{index}) / ((i(va_{index}) - $a{index} + i(vb_{index}) - $b{index}) "
              f"/ 2 / {STEP_V}) * 1000" for index in range(PAIRS)]
    lines += [f"print offset{index}" for index in range(PAIRS)]
    lines += [".endc", ".end"]
    (folder / "stack.sp").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text(engine.spiceinit_text(kit))
    result = subprocess.run(["ngspice", "-b", "stack.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    values = [float(value) for value in re.findall(r"^offset\d+ = (\S+)$", result.stdout, re.MULTILINE)]
    assert result.returncode == 0 and len(values) == PAIRS, result.stdout[-2000:] + result.stderr[-2000:]
    return statistics.stdev(values)


def test_stacked_pair_follows_its_area(tmp_path):
    print(f"ctcomp stack: {PAIRS} pairs of each form under the tt mismatch models")
    kit = get_kit("sky130")
    avt = devices.read("sky130", ROOT).nmos.avt_mv_um

    # Compare each form with Pelgrom's law for its gate area
    sigmas = {}
    for name, form in FORMS.items():
        fingers, width, series = form
        area = fingers * width * series * kit.length_um
        expected = math.sqrt(2) * avt / math.sqrt(area)
        folder = tmp_path / name
        folder.mkdir()
        sigmas[name] = threshold_spread(kit, form, folder)
        print(f"ctcomp stack: {name}, {area:.1f} um2, sigma {sigmas[name]:.3f} mV against {expected:.3f} mV by area")
        assert sigmas[name] == pytest.approx(expected, rel=0.3)

    # Expect the stack within a quarter of the parallel form
    assert sigmas["stacked"] == pytest.approx(sigmas["parallel"], rel=0.25)
