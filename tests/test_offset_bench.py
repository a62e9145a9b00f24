"""Comparator offset bench, bisection against ramp."""

import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

from ortdroopsizer.blocks import strongarm, strongarm_benches
from ortdroopsizer.netlist import render as render_netlist

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "offset"
BISECTION_DECK = ROOT / "benches" / "sky130" / "offset.sp"
RAMP_DECK = ROOT / "benches" / "sky130" / "offset_ramp.sp"
DESIGN = Path(__file__).parent / "cases" / "strongarm" / "design.toml"
NETLIST_NAME = "strongarm.spice"

# Fixed mismatch samples
SEEDS = [11, 14]

# Limits of the comparison, in mV
AGREEMENT_MV = 0.5
SEARCH_RANGE_MV = 50.0
BOUND_MARGIN_MV = 0.1
RAMP_HALF_MV = 3.0

RAMP_PARAMS = re.compile(r"^\.param ramp_centre=\S+ ramp_half=\S+ ", re.M)
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b", re.I)


# Figures and limits


def read_figure(log, name):
    """The one finite value printed as 'name = number' in an ngspice log."""
    for line_number, line in enumerate(log.splitlines(), start=1):
        if ERROR_LINE.search(line):
            raise ValueError(f"log line {line_number}: {line.strip()}")

    values = re.findall(rf"^\s*{re.escape(name)}\s*=(.*)$", log, re.M)
    if len(values) != 1:
        raise ValueError(f"{len(values)} lines print {name}, where one was due")
    try:
        value = float(values[0])
    except ValueError:
        raise ValueError(f"{name} is not a number: {values[0].strip()!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite: {values[0].strip()!r}")
    return value


def check_agreement(bisection_mv, ramp_mv):
    """Stop when the two methods differ by more than the agreement limit."""
    difference = abs(bisection_mv - ramp_mv)
    if difference > AGREEMENT_MV:
        raise AssertionError(f"bisection {bisection_mv:.3f} mV and ramp {ramp_mv:.3f} mV differ by "
                             f"{difference:.3f} mV, more than {AGREEMENT_MV} mV")
    return difference


def check_inside_range(offset_mv):
    """Stop on a trip point at a bound of the search range."""
    if abs(offset_mv) >= SEARCH_RANGE_MV - BOUND_MARGIN_MV:
        raise AssertionError(f"offset {offset_mv:.3f} mV lies at a bound of +/-{SEARCH_RANGE_MV} mV")
    return offset_mv


# Decks and runs


def header(seed, section="tt_mm", temp=27, vdd=1.0):
    """Models, sample, temperature, supply and cell of one run."""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    return [
        f".lib {library} {section}",
        f".option seed={seed}",
        f".temp {temp}",
        f".param vdd={vdd}",
        f".include {NETLIST_NAME}",
    ]


def render(deck, seed, section="tt_mm", temp=27, vdd=1.0):
    """Deck text with the header after its title line."""
    title, body = deck.split("\n", 1)
    return "\n".join([title, *header(seed, section, temp, vdd), body])


def centre_ramp(deck, centre_mv):
    """Ramp deck narrowed to the expected trip point."""
    line = f".param ramp_centre={centre_mv:.4f}m ramp_half={RAMP_HALF_MV}m "
    narrowed, count = RAMP_PARAMS.subn(line, deck)
    assert count == 1, "the ramp deck has no '.param ramp_centre=... ramp_half=...' line"
    return narrowed


def prepare_folder(folder, netlist):
    """Run folder with the comparator netlist and the kit's ngspice start-up lines."""
    spinit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined", "spinit")
    assert spinit.is_file(), f"kit start-up file {spinit} is missing"
    folder.mkdir(parents=True, exist_ok=True)

    # Copy the netlist once
    shutil.copyfile(netlist, folder / NETLIST_NAME)

    # Start ngspice as the kit asks
    # Its compatibility mode changes the mismatch draw of a seed, and signoff's
    # runs use it too.
    lines = spinit.read_text().splitlines()

    # Pin ngspice to one thread
    # ngspice starts two OpenMP threads of its own and ignores OMP_NUM_THREADS.
    lines.append("set num_threads=1")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder


def simulate(folder, name, text):
    """Run one deck in batch mode on one thread and return its log."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.txt").write_text(log)
    print(f"offset: {name} finished in {time.monotonic() - start:.1f} s with exit code {result.returncode}")
    return result.returncode, log


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    """Schematic netlist of the test design of the double-tail parts.

    The build netlist is rendered from the design file, which may still hold another part list.
    """
    path = tmp_path_factory.mktemp("netlist") / NETLIST_NAME
    path.write_text(render_netlist("sky130", "strongarm", strongarm.read_design(DESIGN)))
    print(f"offset: rendered {path} from {DESIGN}")
    return path


# Parser


def good_log():
    return (CASES / "bisection_log.txt").read_text()


def test_parser_reads_good_log():
    print("offset: parser on a good log")
    assert read_figure(good_log(), "offset_mv") == -6.37817


def test_parser_stops_on_missing_figure():
    print("offset: parser on a log of a failed search")
    with pytest.raises(ValueError, match="0 lines print offset_mv"):
        read_figure((CASES / "bisection_failed_log.txt").read_text(), "offset_mv")


def test_parser_stops_on_other_figure_name():
    print("offset: parser on a log with the ramp figure only")
    log = good_log().replace("offset_mv =", "offset_ramp_mv =")
    with pytest.raises(ValueError, match="0 lines print offset_mv"):
        read_figure(log, "offset_mv")


@pytest.mark.parametrize("garbled", ["offset_mv = ", "offset_mv = -6.378.17", "offset_mv = nan",
                                     "offset_mv = -6.37817 mV", "offset_mv = inf"])
def test_parser_stops_on_garbled_value(garbled):
    print(f"offset: parser on {garbled!r}")
    log = good_log().replace("offset_mv = -6.37817", garbled)
    with pytest.raises(ValueError, match="offset_mv is not"):
        read_figure(log, "offset_mv")


def test_parser_stops_on_repeated_figure():
    print("offset: parser on a figure printed twice")
    log = good_log().replace("offset_mv = -6.37817", "offset_mv = -6.37817\noffset_mv = 2.5")
    with pytest.raises(ValueError, match="2 lines print offset_mv"):
        read_figure(log, "offset_mv")


def test_parser_stops_on_ngspice_error():
    print("offset: parser on a log with an ngspice error")
    log = good_log().replace("offset_mv =", "Error: no such vector swing\noffset_mv =")
    with pytest.raises(ValueError, match="Error: no such vector"):
        read_figure(log, "offset_mv")


# Limits of the comparison


@pytest.mark.parametrize("bisection_mv, ramp_mv", [(-6.30, -6.79), (-6.79, -6.30)])
def test_agreement_inside_limit(bisection_mv, ramp_mv):
    print(f"offset: agreement of {bisection_mv} and {ramp_mv} mV")
    assert check_agreement(bisection_mv, ramp_mv) == pytest.approx(0.49)


@pytest.mark.parametrize("bisection_mv, ramp_mv", [(-6.30, -6.81), (-6.81, -6.30)])
def test_agreement_past_limit(bisection_mv, ramp_mv):
    print(f"offset: agreement of {bisection_mv} and {ramp_mv} mV")
    with pytest.raises(AssertionError, match="differ by 0.510 mV"):
        check_agreement(bisection_mv, ramp_mv)


@pytest.mark.parametrize("offset_mv", [49.85, -49.85])
def test_range_inside_bound(offset_mv):
    print(f"offset: {offset_mv} mV against the search range")
    assert check_inside_range(offset_mv) == offset_mv


@pytest.mark.parametrize("offset_mv", [49.95, -49.95, 49.9939, -49.9939])
def test_range_at_bound(offset_mv):
    print(f"offset: {offset_mv} mV against the search range")
    with pytest.raises(AssertionError, match="at a bound"):
        check_inside_range(offset_mv)


def test_ramp_centring_needs_its_line():
    print("offset: ramp deck without its range line")
    with pytest.raises(AssertionError, match="no '.param ramp_centre"):
        centre_ramp(".param ramp_step=50u\n", 1.0)


# Simulations


@pytest.mark.parametrize("seed", SEEDS)
def test_methods_agree(seed, netlist, tmp_path):
    folder = prepare_folder(tmp_path / f"seed_{seed}", netlist)
    print(f"offset: run folder {folder}")

    # Search the trip point
    print(f"offset: seed {seed}, bisection")
    code, log = simulate(folder, "bisection", render(BISECTION_DECK.read_text(), seed))
    assert code == 0, f"bisection run failed, log in {folder}"
    bisection_mv = check_inside_range(read_figure(log, "offset_mv"))

    # Ramp across the trip point
    print(f"offset: seed {seed}, ramp over {bisection_mv:.3f} +/- {RAMP_HALF_MV} mV")
    ramp = centre_ramp(RAMP_DECK.read_text(), bisection_mv)
    code, log = simulate(folder, "ramp", render(ramp, seed))
    assert code == 0, f"ramp run failed, log in {folder}"
    ramp_mv = read_figure(log, "offset_ramp_mv")

    # Compare both methods
    difference = check_agreement(bisection_mv, ramp_mv)
    print(f"offset: seed {seed}, bisection {bisection_mv:.3f} mV, ramp {ramp_mv:.3f} mV, "
          f"difference {difference:.3f} mV")


@pytest.mark.parametrize("end, line, narrowed_line, message", [
    ("low", "let low = -0.050000", "let low = 0.010000", "the low end gives no OUTN decision"),
    ("high", "let high = 0.050000", "let high = -0.010000", "the high end gives no OUTP decision"),
])
def test_bisection_stops_outside_its_range(end, line, narrowed_line, message, netlist, tmp_path):
    folder = prepare_folder(tmp_path / f"narrow_{end}", netlist)

    # Move one end past the trip point
    # Without mismatch the symmetric comparator trips at zero, whatever its sizes.
    print(f"offset: nominal models, bisection with '{narrowed_line}'")
    deck = BISECTION_DECK.read_text()
    narrowed = deck.replace(f"{line}\n", f"{narrowed_line}\n")
    assert narrowed != deck, f"the bisection deck has no '{line}' line"
    code, log = simulate(folder, "bisection", render(narrowed, 1, section="tt"))

    # Expect an error exit and no figure
    assert code != 0
    assert message in log
    assert "offset_mv" not in log


def test_bisection_settles_on_a_balanced_middle(netlist, tmp_path):
    folder = prepare_folder(tmp_path / "balanced", netlist)

    # Search a comparator without mismatch at slow_cold
    # Its first middle is exactly its trip point, where the latch is still balanced when the outputs are read.
    print("offset: nominal models at slow_cold, bisection")
    code, log = simulate(folder, "bisection", render(BISECTION_DECK.read_text(), 1, section="ss", temp=0, vdd=0.95))

    # Expect the trip point at zero
    assert code == 0, f"bisection run failed, log in {folder}"
    offset_mv = read_figure(log, "offset_mv")
    print(f"offset: balanced comparator trips at {offset_mv:.4f} mV")
    assert abs(offset_mv) < 0.05


# Deck generator


@pytest.fixture
def project(tmp_path):
    """A project folder holding the files that the deck generator reads."""
    for name in ("spec/wur_supply.toml", "signoff/dldo_sky130.limits.toml"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    return tmp_path


def generate(root, kit="sky130"):
    return subprocess.run([sys.executable, "-m", "ortdroopsizer.blocks.strongarm_benches", "--kit", kit,
                           "--root", str(root)], capture_output=True, text=True, cwd=root)


def test_generator_writes_the_committed_deck(project):
    print("offset: generator against benches/sky130/offset.sp")
    result = generate(project)
    assert result.returncode == 0, result.stderr
    written = project / "benches" / "sky130" / "offset.sp"
    assert f"wrote {written}" in result.stdout
    assert written.read_text() == BISECTION_DECK.read_text()


def test_generator_stops_on_a_missing_spec(project):
    print("offset: generator without the specification")
    (project / "spec" / "wur_supply.toml").unlink()
    result = generate(project)
    assert result.returncode == 2 and "strongarm_benches: " in result.stderr
    assert not (project / "benches").exists()


def test_generator_stops_on_an_unknown_kit(project):
    print("offset: generator on kit nokit")
    result = generate(project, "nokit")
    assert result.returncode == 2 and "unknown kit 'nokit'" in result.stderr
    assert not (project / "benches").exists()


def test_search_lines_keep_their_settings():
    print("offset: search lines of 7 steps over 20 mV, flagging the ends")
    lines = strongarm_benches.search_lines("trip", 0.9, ends="flag", steps=7, range_mv=20.0)
    assert "let low = -0.020000" in lines and "let high = 0.020000" in lines and "let steps = 7" in lines
    assert lines.count("      let decided = 0") == 2 and "quit 1" not in "\n".join(lines)
    assert lines[-1] == "let trip = 1000 * (low + high) / 2"
    stopping = strongarm_benches.search_lines("trip", 0.9)
    assert "let decided = 0" not in "\n".join(stopping) and stopping.count("      quit 1") == 2


@pytest.mark.parametrize("options, message", [
    ({"ends": "quit"}, "ends must be"),
    ({"ends": ""}, "ends must be"),
    ({"ends": None}, "ends must be"),
    ({"steps": 0}, "steps must be"),
    ({"steps": -1}, "steps must be"),
    ({"steps": True}, "steps must be"),
    ({"steps": 13.0}, "steps must be"),
    ({"steps": "13"}, "steps must be"),
    ({"range_mv": 0.0}, "range_mv must"),
    ({"range_mv": -50.0}, "range_mv must"),
    ({"range_mv": 900.0}, "range_mv must"),
    ({"range_mv": math.nan}, "range_mv must"),
])
def test_search_lines_refuse_bad_settings(options, message):
    print(f"offset: search lines with {options}")
    with pytest.raises(ValueError, match=message):
        strongarm_benches.search_lines("trip", 0.9, **options)


@pytest.mark.parametrize("options", [{"steps": 1}, {"range_mv": 899.9}, {"range_mv": 0.001}])
def test_search_lines_take_settings_just_inside(options):
    print(f"offset: search lines with {options}")
    assert strongarm_benches.search_lines("trip", 0.9, **options)
