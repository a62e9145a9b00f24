"""Device data of a kit."""

import argparse
import json
import math
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import spec as spec_module
from .kits import KITS, KitError, get_kit

COMMAND = "python -m ortdroopsizer.devices --kit {kit}"
POLARITIES = {"nmos": "n", "pmos": "p"}
REQUIRED_CORNERS = ("tt", "slow_cold", "fast_hot", "fast_cold")
CORNER_FIELDS = ("vt_v", "vt_sat_v", "beta_ua_per_v2_um", "ion_lin_ua_per_um", "ioff_na_per_um")
DEVICE_FIELDS = ("width_um", "length_um", "cgg_on_ff_per_um2", "cgg_off_ff_per_um2", "avt_mv_um")
MISMATCH_FIELDS = ("width_um", "length_um", "samples", "sigma_dvt_mv", "avt_mv_um")

# Set the extraction conditions
WIDTH_UM = 5.0
VDS_LINEAR_V = 0.05
VT_CURRENT_A = 100e-9
STEP_V = 0.001
BETA_WINDOW_V = (0.1, 0.3)
AC_FREQUENCY_HZ = 1e6

# Size the mismatch run
MISMATCH_WIDTHS_UM = (4.0, 16.0)
MISMATCH_SEEDS = tuple(range(1, 11))
PAIRS_PER_SEED = 20
TIMEOUT_S = 900

DEFINITIONS = {
    "magnitudes": "Voltages and currents are magnitudes, so PMOS figures carry no sign. Source and bulk are tied.",
    "vt_v": f"Constant-current threshold, the |VGS| at which |ID| = {VT_CURRENT_A * 1e9:g} nA x W/L "
    f"with |VDS| = {VDS_LINEAR_V * 1e3:g} mV.",
    "vt_sat_v": "Intercept on the |VGS| axis of the line through sqrt(|ID|) with |VDS| = |VGS|, "
    f"fitted over |VGS| from vt_v + {BETA_WINDOW_V[0]:g} V to vt_v + {BETA_WINDOW_V[1]:g} V.",
    "beta_ua_per_v2_um": "Current factor per um of width, 2 x slope^2 / W of that same line, "
    "so that |ID| = beta / 2 x W x (|VGS| - vt_sat)^2 in saturation.",
    "ion_lin_ua_per_um": f"Drain current per um of width with |VGS| = VDD and |VDS| = {VDS_LINEAR_V * 1e3:g} mV, "
    "the power-switch figure.",
    "ioff_na_per_um": "Drain current per um of width with VGS = 0 and |VDS| = VDD.",
    "cgg_on_ff_per_um2": "Gate capacitance per um^2 of W x L at tt, from the imaginary gate current of an AC run "
    f"at {AC_FREQUENCY_HZ / 1e6:g} MHz with |VGS| = VDD and drain, source and bulk at ground. Overlap is included.",
    "cgg_off_ff_per_um2": "The same with VGS = 0.",
    "avt_mv_um": "Pelgrom coefficient at tt, sigma(dVT) x sqrt(W L) / sqrt(2), where dVT is the difference of vt_v "
    "between the two sides of a pair under the kit's mismatch models. The device figure pools the sizes "
    "by degrees of freedom.",
    "extraction_size": "Every figure except the mismatch ones comes from one device of width_um and length_um. "
    "Narrow devices depart from these per-um figures, so a device near the minimum width needs a run of its own size.",
}


class DeviceError(ValueError):
    """A device table or a device run that is missing, garbled or incomplete."""


@dataclass(frozen=True)
class CornerData:
    process: str
    vdd: float
    temp: float
    vt_v: float
    vt_sat_v: float
    beta_ua_per_v2_um: float
    ion_lin_ua_per_um: float
    ioff_na_per_um: float


@dataclass(frozen=True)
class MismatchSize:
    width_um: float
    length_um: float
    samples: int
    sigma_dvt_mv: float
    avt_mv_um: float


@dataclass(frozen=True)
class Device:
    model: str
    width_um: float
    length_um: float
    cgg_on_ff_per_um2: float
    cgg_off_ff_per_um2: float
    avt_mv_um: float
    mismatch: tuple
    corners: dict

    def corner(self, name):
        if name not in self.corners:
            raise DeviceError(f"no corner {name!r}; valid corners: {', '.join(self.corners)}")
        return self.corners[name]


@dataclass(frozen=True)
class DeviceTable:
    kit: str
    nmos: Device
    pmos: Device

    def device(self, polarity):
        names = {"n": "nmos", "p": "pmos", "nmos": "nmos", "pmos": "pmos"}
        if polarity not in names:
            raise DeviceError(f"unknown polarity {polarity!r}; valid: n, p")
        return getattr(self, names[polarity])


def table_path(root, kit_name):
    return Path(root, "design", kit_name, "devices.toml")


# Read the committed table


def read(kit_name, root="."):
    """The committed device table of a kit."""
    path, data = read_generated(table_path, kit_name, root, "device table", COMMAND, DeviceError,
                                REQUIRED_CORNERS, DEFINITIONS)

    # Read both devices
    devices = {name: _read_device(path, data, name, data["corners"]) for name in POLARITIES}
    return DeviceTable(kit_name, devices["nmos"], devices["pmos"])


def read_generated(path_of, kit_name, root, what, command, error, required_corners, definitions):
    """Path and data of a generated kit table, with its header, corners and definitions checked."""
    if kit_name not in KITS:
        raise error(f"unknown kit {kit_name!r}; valid kits: {', '.join(sorted(KITS))}")
    path = path_of(root, kit_name)
    data = spec_module.read_toml(path, error, f"no {what}; run {command.format(kit=kit_name)}")

    # Check the header
    if data.get("kit") != kit_name:
        raise error(f"{path}: table is for kit {data.get('kit')!r}, not {kit_name!r}")
    corners = data.get("corners")
    if not isinstance(corners, list) or not all(isinstance(name, str) for name in corners):
        raise error(f"{path}: no list of corners")
    missing = [name for name in required_corners if name not in corners]
    if missing:
        raise error(f"{path}: corners {', '.join(missing)} are missing")

    # Check that every figure is defined
    defined = data.get("definitions")
    if not isinstance(defined, dict):
        raise error(f"{path}: no [definitions]")
    undefined = [key for key in definitions if not isinstance(defined.get(key), str) or not defined[key]]
    if undefined:
        raise error(f"{path}: no definition of {', '.join(undefined)}")
    return path, data


def _number(path, where, entry, key):
    value = entry.get(key) if isinstance(entry, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DeviceError(f"{path}: [{where}] needs a number {key}")
    return float(value)


def _positive(path, where, entry, key):
    value = _number(path, where, entry, key)
    if value <= 0:
        raise DeviceError(f"{path}: [{where}] {key} must be positive, not {value}")
    return value


def _read_device(path, data, name, corner_names):
    entry = data.get(name)
    if not isinstance(entry, dict):
        raise DeviceError(f"{path}: no [{name}]")
    model = entry.get("model")
    if not isinstance(model, str) or not model:
        raise DeviceError(f"{path}: [{name}] needs a model name")
    figures = {key: _positive(path, name, entry, key) for key in DEVICE_FIELDS}

    # Read the mismatch sizes
    sizes = entry.get("mismatch")
    if not isinstance(sizes, list) or not sizes:
        raise DeviceError(f"{path}: no [[{name}.mismatch]]")
    mismatch = []
    for size in sizes:
        values = {key: _positive(path, f"{name}.mismatch", size, key) for key in MISMATCH_FIELDS}
        if not isinstance(size["samples"], int):
            raise DeviceError(f"{path}: [{name}.mismatch] samples must be a whole number")
        values["samples"] = size["samples"]
        mismatch.append(MismatchSize(**values))

    # Read every corner
    table = entry.get("corners")
    if not isinstance(table, dict):
        raise DeviceError(f"{path}: no [{name}.corners]")
    corners = {}
    for corner_name in corner_names:
        where = f"{name}.corners.{corner_name}"
        corner = table.get(corner_name)
        if not isinstance(corner, dict) or not isinstance(corner.get("process"), str):
            raise DeviceError(f"{path}: no [{where}] with a process")
        values = {key: _positive(path, where, corner, key) for key in CORNER_FIELDS}
        corners[corner_name] = CornerData(
            corner["process"], _positive(path, where, corner, "vdd"), _number(path, where, corner, "temp"), **values
        )
    return Device(model, mismatch=tuple(mismatch), corners=corners, **figures)


# Measure swept curves


def threshold(gate_v, current_a, target_a):
    """Gate voltage at which a rising current first reaches the target, interpolated in log current."""
    gate, current = _curve(gate_v, current_a)
    if target_a <= 0:
        raise DeviceError(f"target current must be positive, not {target_a}")
    above = np.nonzero(current >= target_a)[0]
    if above.size == 0:
        raise DeviceError(f"current never reaches {target_a:.3g} A; the largest is {current.max():.3g} A")
    index = above[0]

    # Interpolate in log current between the points either side
    if index == 0:
        raise DeviceError(f"current is already {current[0]:.3g} A at the start of the sweep, above {target_a:.3g} A")
    low, high = np.log(current[index - 1]), np.log(current[index])
    fraction = (np.log(target_a) - low) / (high - low)
    return float(gate[index - 1] + fraction * (gate[index] - gate[index - 1]))


def square_law(gate_v, current_a, vt_v, width_um, window_v=BETA_WINDOW_V):
    """Current factor per um in uA/V^2 and the extrapolated threshold, from sqrt(ID) against VGS."""
    gate, current = _curve(gate_v, current_a, positive=False)
    low, high = vt_v + window_v[0], vt_v + window_v[1]
    if high > gate[-1] + 1e-9:
        raise DeviceError(f"fit window up to {high:.3f} V lies beyond the sweep end {gate[-1]:.3f} V")
    inside = (gate >= low - 1e-9) & (gate <= high + 1e-9)
    if np.count_nonzero(inside) < 5:
        raise DeviceError(f"fewer than 5 points between {low:.3f} V and {high:.3f} V")
    slope, intercept = np.polyfit(gate[inside], np.sqrt(current[inside]), 1)
    if slope <= 0:
        raise DeviceError("sqrt(ID) does not rise with VGS in the fit window")
    beta = 2 * slope**2 / width_um
    return float(beta * 1e6), float(-intercept / slope)


def _curve(gate_v, current_a, positive=True):
    gate = np.asarray(gate_v, dtype=float)
    current = np.abs(np.asarray(current_a, dtype=float))
    if gate.ndim != 1 or gate.shape != current.shape or gate.size < 2:
        raise DeviceError("a swept curve needs two equal-length lists of at least two points")
    if not (np.all(np.isfinite(gate)) and np.all(np.isfinite(current))):
        raise DeviceError("a swept curve holds a value that is not a number")
    if np.any(np.diff(gate) <= 0):
        raise DeviceError("gate voltages of a swept curve must rise")
    if positive and np.any(current <= 0):
        raise DeviceError("a swept curve holds a zero current")
    return gate, current


def pelgrom(first_v, second_v, width_um, length_um):
    """Sigma of the threshold difference in mV and A_VT in mV um, from the two sides of a pair size."""
    first = np.asarray(first_v, dtype=float)
    second = np.asarray(second_v, dtype=float)
    if first.ndim != 1 or first.shape != second.shape:
        raise DeviceError(f"the two sides of a pair have {first.size} and {second.size} samples")
    if first.size < 2:
        raise DeviceError("a Pelgrom fit needs at least two samples")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise DeviceError("a threshold sample is not a number")
    if width_um <= 0 or length_um <= 0:
        raise DeviceError(f"device size {width_um} x {length_um} um must be positive")

    # Scale the spread of the difference to one device of unit area
    sigma_mv = float(np.std((first - second) * 1e3, ddof=1))
    if sigma_mv == 0:
        raise DeviceError("the pair shows no spread, so the mismatch models are not in effect")
    return sigma_mv, sigma_mv * math.sqrt(width_um * length_um) / math.sqrt(2)


def pooled_avt(sizes):
    """One A_VT from several pair sizes, each weighted by its degrees of freedom."""
    if not sizes:
        raise DeviceError("no pair size to pool")
    weights = [size.samples - 1 for size in sizes]
    if min(weights) < 1:
        raise DeviceError("each pair size needs at least two samples")
    total = sum(weight * size.avt_mv_um**2 for weight, size in zip(weights, sizes))
    return math.sqrt(total / sum(weights))


# Run ngspice


def read_sweep(path):
    """Columns of a wrdata file written with one scale and vector names."""
    path = Path(path)
    if not path.is_file():
        raise DeviceError(f"{path}: ngspice wrote no data")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise DeviceError(f"{path}: fewer than two data rows")
    names = lines[0].split()
    try:
        rows = np.array([[float(value) for value in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise DeviceError(f"{path}: unparsed data line ({error})") from error
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise DeviceError(f"{path}: rows do not match the {len(names)} column names")
    return {name: rows[:, column] for column, name in enumerate(names)}


def run_ngspice(folder, deck, spiceinit_lines):
    """Run one deck in batch mode in its own folder and return the log."""
    folder.mkdir(parents=True, exist_ok=True)

    # Remove outputs of an earlier run
    for old in folder.glob("*.txt"):
        old.unlink()

    # Write the deck and its start-up file
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", *spiceinit_lines]) + "\n")
    (folder / "deck.sp").write_text(deck)

    # Run with a time-out that fails the generator rather than hanging it
    try:
        result = subprocess.run(
            ["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S
        )
    except FileNotFoundError as error:
        raise DeviceError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise DeviceError(f"{folder}: ngspice ran past {TIMEOUT_S} s") from error
    log = result.stdout + result.stderr
    (folder / "log").write_text(log)

    # Fail on an exit code or any error line
    errors = [line.strip() for line in log.splitlines() if line.strip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        first = errors[0] if errors else f"exit code {result.returncode}"
        raise DeviceError(f"{folder}: ngspice failed: {first}")
    return log


def ngspice_version():
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    except FileNotFoundError as error:
        raise DeviceError("ngspice is not on PATH") from error
    match = re.search(r"ngspice-\S+", result.stdout)
    if not match:
        raise DeviceError("ngspice -v gave no version")
    return match.group(0)


# Write the decks


def corner_deck(kit, corner, with_capacitance):
    """Sweep of |VGS| from 0 to VDD for both devices, plus off current and, at tt, gate capacitance."""
    width = WIDTH_UM

    # Put the PMOS source and bulk on the sweep node, so that one source sweeps |VGS| of both devices
    lines = [
        f"* Device data of {kit.name}, corner {corner.name}",
        *kit.model_lines(corner.process),
        f".temp {corner.temp:g}",
        "",
        "* sweep and supply",
        "vsweep sweep 0 0",
        f"vsupply supply 0 {corner.vdd:g}",
        "",
        "* nmos linear, diode and off",
        f"vlin_nmos lin_nmos 0 {VDS_LINEAR_V:g}",
        kit.instance("lin_nmos", "lin_nmos", "sweep", "0", "0", "n", width),
        "vdiode_nmos sweep diode_nmos 0",
        kit.instance("diode_nmos", "diode_nmos", "sweep", "0", "0", "n", width),
        "voff_nmos supply off_nmos 0",
        kit.instance("off_nmos", "off_nmos", "0", "0", "0", "n", width),
        "",
        "* pmos linear, diode and off",
        f"vlin_pmos sweep lin_pmos {VDS_LINEAR_V:g}",
        kit.instance("lin_pmos", "lin_pmos", "0", "sweep", "sweep", "p", width),
        "vdiode_pmos diode_pmos 0 0",
        kit.instance("diode_pmos", "diode_pmos", "0", "sweep", "sweep", "p", width),
        "voff_pmos off_pmos 0 0",
        kit.instance("off_pmos", "off_pmos", "supply", "supply", "supply", "p", width),
    ]
    vectors = " ".join(f"i(v{kind}_{name})" for name in POLARITIES for kind in ("lin", "diode", "off"))
    control = [
        f"dc vsweep 0 {corner.vdd:g} {STEP_V:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata sweep.txt {vectors}",
    ]

    # Add gate capacitance benches at tt
    if with_capacitance:
        lines += ["", "* gate capacitance, on and off"]
        control.append(f"ac lin 1 {AC_FREQUENCY_HZ:g} {AC_FREQUENCY_HZ:g}")
        for name, polarity in POLARITIES.items():
            on = corner.vdd if polarity == "n" else -corner.vdd
            for state, level in (("on", on), ("off", 0.0)):
                node = f"gate_{state}_{name}"
                lines.append(f"v{node} {node} 0 dc {level:g} ac 1")
                lines.append(kit.instance(node, "0", node, "0", "0", polarity, width))
                vector = f"cgg_{state}_{name}"
                control.append(f"let {vector} = abs(imag(i(v{node}))) / (2 * pi * {AC_FREQUENCY_HZ:g})")
                control.append(f"print {vector}")
    return "\n".join([*lines, "", ".control", *control, ".endc", ".end", ""])


def pair_name(name, width, pair, side):
    return f"{name}_w{width:g}_{pair}_{side}"


def mismatch_deck(kit, corner, seed):
    """Pairs of both devices at each size under the mismatch models, swept in |VGS| at |VDS| = 50 mV."""
    lines = [
        f"* Mismatch pairs of {kit.name}, seed {seed}",
        *kit.model_lines(corner.process, mismatch=True),
        f".option seed={seed}",
        f".temp {corner.temp:g}",
        "",
        "vsweep sweep 0 0",
    ]
    vectors = []
    for name, polarity in POLARITIES.items():
        lines += ["", f"* {name} pairs"]
        for width in MISMATCH_WIDTHS_UM:
            for pair in range(PAIRS_PER_SEED):
                for side in ("a", "b"):
                    node = pair_name(name, width, pair, side)
                    if polarity == "n":
                        lines.append(f"v{node} {node} 0 {VDS_LINEAR_V:g}")
                        lines.append(kit.instance(node, node, "sweep", "0", "0", "n", width))
                    else:
                        lines.append(f"v{node} sweep {node} {VDS_LINEAR_V:g}")
                        lines.append(kit.instance(node, node, "0", "sweep", "sweep", "p", width))
                    vectors.append(f"i(v{node})")
    control = [
        f"dc vsweep 0 {corner.vdd:g} {STEP_V:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata sweep.txt {' '.join(vectors)}",
    ]
    return "\n".join([*lines, "", ".control", *control, ".endc", ".end", ""])


# Extract the figures


def _sweep_scale(columns, vdd, path):
    scale = columns.get("v-sweep")
    if scale is None:
        raise DeviceError(f"{path}: no v-sweep column")
    if abs(scale[-1] - vdd) > 1e-6:
        raise DeviceError(f"{path}: sweep ends at {scale[-1]:.4f} V, not at VDD = {vdd:g} V")
    return scale


def _column(columns, name, path):
    if name not in columns:
        raise DeviceError(f"{path}: no column {name}")
    return columns[name]


def corner_figures(folder, kit, corner):
    """Per-device figures of one corner from its run folder."""
    path = folder / "sweep.txt"
    columns = read_sweep(path)
    scale = _sweep_scale(columns, corner.vdd, path)
    figures = {}
    for name in POLARITIES:
        linear = np.abs(_column(columns, f"i(vlin_{name})", path))
        diode = np.abs(_column(columns, f"i(vdiode_{name})", path))
        off = np.abs(_column(columns, f"i(voff_{name})", path))
        vt = threshold(scale, linear, VT_CURRENT_A * WIDTH_UM / kit.length_um)
        beta, vt_sat = square_law(scale, diode, vt, WIDTH_UM)
        figures[name] = {
            "vt_v": vt,
            "vt_sat_v": vt_sat,
            "beta_ua_per_v2_um": beta,
            "ion_lin_ua_per_um": float(linear[-1]) / WIDTH_UM * 1e6,
            "ioff_na_per_um": float(off[0]) / WIDTH_UM * 1e9,
        }
    return figures


def capacitances(folder, kit, log):
    """Gate capacitance per um^2 of both devices from the printed AC figures."""
    area = WIDTH_UM * kit.length_um
    result = {}
    for name in POLARITIES:
        for state in ("on", "off"):
            vector = f"cgg_{state}_{name}"
            match = re.search(rf"^{vector}\s*=\s*(\S+)", log, re.MULTILINE)
            if not match:
                raise DeviceError(f"{folder}: ngspice printed no {vector}")
            try:
                farad = float(match.group(1))
            except ValueError as error:
                raise DeviceError(f"{folder}: unparsed {vector} = {match.group(1)}") from error
            if not math.isfinite(farad) or farad <= 0:
                raise DeviceError(f"{folder}: {vector} = {farad} is not a capacitance")
            result.setdefault(name, {})[f"cgg_{state}_ff_per_um2"] = farad * 1e15 / area
    return result


def mismatch_thresholds(folder, kit, corner):
    """Thresholds of every pair side of one seed, keyed by device, width and side."""
    path = folder / "sweep.txt"
    columns = read_sweep(path)
    scale = _sweep_scale(columns, corner.vdd, path)
    thresholds = {}
    for name in POLARITIES:
        for width in MISMATCH_WIDTHS_UM:
            target = VT_CURRENT_A * width / kit.length_um
            for side in ("a", "b"):
                thresholds[(name, width, side)] = [
                    threshold(scale, _column(columns, f"i(v{pair_name(name, width, pair, side)})", path), target)
                    for pair in range(PAIRS_PER_SEED)
                ]
    return thresholds


def check_seeds(first, repeat, second):
    """Fail unless one seed twice gives the same thresholds and another seed gives new ones."""
    if first != repeat:
        raise DeviceError("the same seed gave different thresholds in two runs")
    if set(first) != set(second):
        raise DeviceError("the two seeds ran different pairs")
    shift = max(abs(a - b) for key in first for a, b in zip(first[key], second[key]))
    if shift < 1e-6:
        raise DeviceError("two seeds gave the same thresholds, so the seed does not reach the mismatch models")


# Format the table


def model_lines(kit, corners):
    """Model lines of every run, in the kit table's form with PDK_ROOT unexpanded."""
    processes = dict.fromkeys(corner.process for corner in corners)
    lines = [line for process in processes for line in kit.corners[process]]
    return lines + list(kit.mismatch["tt"])


def _value(number):
    if isinstance(number, str):
        return json.dumps(number)
    if isinstance(number, int):
        return str(number)
    if not math.isfinite(number):
        raise DeviceError(f"figure {number} is not finite")
    return repr(float(f"{number:.4g}"))


def format_table(kit, corners, figures, capacitance, mismatch, version):
    command = COMMAND.format(kit=kit.name)
    lines = [
        f"# Device data of the {kit.name} kit",
        f"# Generated by `{command}` with {version}. Do not edit this file, run the command again.",
        "",
        f'kit = "{kit.name}"',
        f'generator = "{command}"',
        f'simulator = "{version}"',
        f"corners = [{', '.join(_value(corner.name) for corner in corners)}]",
        f"models = [{', '.join(_value(line) for line in model_lines(kit, corners))}]",
        f"mismatch_seeds = [{', '.join(str(seed) for seed in MISMATCH_SEEDS)}]",
        f"pairs_per_seed = {PAIRS_PER_SEED}",
        "",
        "[definitions]",
        *(f"{key} = {_value(text)}" for key, text in DEFINITIONS.items()),
    ]
    for name, polarity in POLARITIES.items():
        sizes = mismatch[name]
        lines += [
            "",
            f"[{name}]",
            f'model = "{kit.nmos if polarity == "n" else kit.pmos}"',
            f"width_um = {_value(WIDTH_UM)}",
            f"length_um = {_value(kit.length_um)}",
            *(f"{key} = {_value(value)}" for key, value in capacitance[name].items()),
            f"avt_mv_um = {_value(pooled_avt(sizes))}",
        ]
        for size in sizes:
            lines += ["", f"[[{name}.mismatch]]", *(f"{key} = {_value(getattr(size, key))}" for key in MISMATCH_FIELDS)]
        for corner in corners:
            lines += [
                "",
                f"[{name}.corners.{corner.name}]",
                f'process = "{corner.process}"',
                f"vdd = {_value(corner.vdd)}",
                f"temp = {_value(corner.temp)}",
                *(f"{key} = {_value(figures[corner.name][name][key])}" for key in CORNER_FIELDS),
            ]
    return "\n".join(lines) + "\n"


# Generate a table


def corners_of(spec):
    """The corners of the specification, plus ff at the lowest temperature and the highest supply."""
    fast = spec.corner("fast_hot")
    try:
        vdd = float(spec.conditions["supply"]["vin_max"])
        temp = float(spec.conditions["temperature"]["min_c"])
    except (KeyError, TypeError, ValueError) as error:
        raise DeviceError(f"specification has no supply maximum or temperature minimum ({error})") from error
    return [*spec.corners, spec_module.Corner("fast_cold", fast.process, vdd, temp)]


def generate(kit_name, root=".", spec_path="spec/wur_supply.toml", workers=2):
    """Run every device deck of a kit and write its table."""
    if workers < 1:
        raise DeviceError(f"workers must be at least 1, not {workers}")
    kit = get_kit(kit_name)
    spec = spec_module.load(Path(root, spec_path), kit.name, root)
    corners = corners_of(spec)
    typical = spec.corner("tt")
    version = ngspice_version()
    folder = Path(root, "build", "devices", kit.name)
    spiceinit = kit.spiceinit_lines()

    # List every run
    jobs = [(f"corner_{corner.name}", corner_deck(kit, corner, corner.name == "tt")) for corner in corners]
    jobs += [(f"mismatch_seed{seed}", mismatch_deck(kit, typical, seed)) for seed in MISMATCH_SEEDS]
    jobs.append(("mismatch_seed1_repeat", mismatch_deck(kit, typical, MISMATCH_SEEDS[0])))
    print(f"devices: {kit.name}, {len(jobs)} ngspice runs on {workers} workers")

    # Run them, two at a time by default
    started = time.monotonic()

    def run(job):
        name, deck = job
        begun = time.monotonic()
        log = run_ngspice(folder / name, deck, spiceinit)
        print(f"devices: {kit.name} {name} done in {time.monotonic() - begun:.1f} s", flush=True)
        return name, log

    with ThreadPoolExecutor(max_workers=workers) as pool:
        logs = dict(pool.map(run, jobs))

    # Extract the corner figures
    figures = {corner.name: corner_figures(folder / f"corner_{corner.name}", kit, corner) for corner in corners}
    capacitance = capacitances(folder / "corner_tt", kit, logs["corner_tt"])

    # Extract the mismatch and check the seeds
    per_seed = {seed: mismatch_thresholds(folder / f"mismatch_seed{seed}", kit, typical) for seed in MISMATCH_SEEDS}
    repeat = mismatch_thresholds(folder / "mismatch_seed1_repeat", kit, typical)
    check_seeds(per_seed[MISMATCH_SEEDS[0]], repeat, per_seed[MISMATCH_SEEDS[1]])
    mismatch = {}
    for name in POLARITIES:
        sizes = []
        for width in MISMATCH_WIDTHS_UM:
            first = [vt for seed in MISMATCH_SEEDS for vt in per_seed[seed][(name, width, "a")]]
            second = [vt for seed in MISMATCH_SEEDS for vt in per_seed[seed][(name, width, "b")]]
            sigma, avt = pelgrom(first, second, width, kit.length_um)
            sizes.append(MismatchSize(width, kit.length_um, len(first), sigma, avt))
        mismatch[name] = sizes

    # Write the table
    path = table_path(root, kit.name)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(format_table(kit, corners, figures, capacitance, mismatch, version))
    read(kit.name, root)
    print(f"devices: wrote {path} in {time.monotonic() - started:.0f} s")
    return path


def generator_main(module, description, make, errors, argv=None):
    """Command line of a kit table generator, which exits with 2 on any of its errors."""
    parser = argparse.ArgumentParser(prog=f"python -m ortdroopsizer.{module}", description=description)
    parser.add_argument("--kit", required=True, help=f"one of {', '.join(KITS)}")
    parser.add_argument("--root", default=".", help="project folder (default: here)")
    parser.add_argument("--spec", default="spec/wur_supply.toml")
    parser.add_argument("--workers", type=int, default=2, help="ngspice processes at once")
    arguments = parser.parse_args(argv)
    try:
        make(arguments.kit, arguments.root, arguments.spec, arguments.workers)
    except (*errors, KitError, spec_module.SpecError) as error:
        print(f"{module}: {error}", file=sys.stderr)
        return 2
    return 0


def main(argv=None):
    return generator_main("devices", __doc__, generate, (DeviceError,), argv)


if __name__ == "__main__":
    raise SystemExit(main())
