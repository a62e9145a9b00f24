"""Clocked comparator."""

import math
from dataclasses import dataclass
from pathlib import Path

from ..netlist import DesignError, read_sizes
from ..spec import read_toml

PARTS = ("clock_n", "clock_p", "tail", "input_p", "input_n", "reset", "latch_tail", "latch_p", "latch_n", "release",
         "inverter_n", "inverter_p", "buffer_n", "buffer_p")

# Matched pairs, each with the part of its p side and its polarity
# A gate shift of the p side measures each pair's share of the offset. The other parts are
# common to both sides or act after the decision.
PAIRS = {"input": ("input_p", "n"), "reset": ("reset", "p"), "latch_p": ("latch_p", "p"),
         "latch_n": ("latch_n", "n"), "release": ("release", "n")}

# Parts of the design file that the template draws once on each side
SIDED = ("reset", "latch_p", "latch_n", "release", "inverter_n", "inverter_p", "buffer_n", "buffer_p")

# Targets of the two instances in the loop model's targets file
INSTANCES = ("strongarm_fine", "strongarm_coarse")

# Share of the offset sigma given to the input pair
INPUT_SHARE = 0.75

# Slope factor of the input pair in weak inversion
SLOPE_FACTOR = 1.4

# Overdrive of the input pair at the start of a decision, in square law
# A lower overdrive gives the input pair more gain, which divides the latch PMOS share. A 4.9 um tail
# for 50 mV let that share reach 0.25 at slow_cold in sizing run 24. The 3.77 um tail for 40 mV held
# it at 0.10 on the schematic, but the layout's wiring doubled it to 0.21 (offset model run 37), and
# 120 samples of that extracted cell gave a sigma of 1.52 mV at slow_cold.
INPUT_OVERDRIVE_V = 0.03

# Largest finger, so that each row of the cell stays short
MAX_FINGER_UM = 8.0

# Input fingers a side come in fours, so that the row can be drawn common-centroid
INPUT_FINGER_STEP = 4

# Ratio of the sigma target to the schematic's sigma that the sizing aims at
# A candidate with 20 input fingers a side and a 3.1 um tail read 1.19 mV at slow_cold on the schematic
# and 1.43 mV over 40 samples on its extracted layout, where the wiring slows the latch.
LAYOUT_MARGIN = 1.1

# Mean supply current at 10 MHz that the sizing minimises and reports against.
# The smallest strong-arm candidates of run 5 still drew 2.1 uA at fast_hot, much of it leakage of the
# off pfet_01v8_lvt devices, so the quiescent budget's 0.5 uA per comparator cannot be met at this length.
CURRENT_UA = 4.5


@dataclass(frozen=True)
class Targets:
    sigma_mv: float
    schematic_sigma_mv: float
    delay_ns: float
    current_ua: float
    common_mode_v: float
    vdd_min_v: float
    clock_mhz: float
    targets_file: str
    loop_run: int


def read_design(path):
    return read_sizes(path, PARTS)


def read_targets(path):
    """Offset sigma and decision time of both instances from a generated targets file, with its run."""
    path = Path(path)
    data = read_toml(path, DesignError, "no targets file; run ortdroopsizer loop --write-targets")
    values = {}
    for instance in INSTANCES:
        entry = data.get(instance)
        if not isinstance(entry, dict):
            raise DesignError(f"{path}: no [{instance}]")
        for key in ("offset_sigma_mv", "decision_within_ns"):
            value = entry.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0 or math.isinf(value):
                raise DesignError(f"{path}: [{instance}] needs a positive number {key}")
            values[instance, key] = float(value)
    run = data.get("run")
    if isinstance(run, bool) or not isinstance(run, int):
        raise DesignError(f"{path}: no run number")
    return values, run


def targets_from(spec, path):
    """Targets of the comparator from its rows, the operating conditions and the loop model's targets.

    One cell serves both instances, so it takes the tighter of their targets and of the locked rows.
    """
    values, run = read_targets(path)
    rows = {row.name: row for row in spec.rows_of("strongarm")}
    spread_row = min(abs(rows["offset_spread"].minimum), rows["offset_spread"].maximum)
    sigma = min([rows["offset_sigma"].maximum, spread_row / 3]
                + [values[instance, "offset_sigma_mv"] for instance in INSTANCES])
    delay = min(values[instance, "decision_within_ns"] for instance in INSTANCES)
    conditions = spec.conditions
    return Targets(
        sigma_mv=sigma,
        schematic_sigma_mv=sigma / LAYOUT_MARGIN,
        delay_ns=delay,
        current_ua=CURRENT_UA,
        common_mode_v=conditions["reference"]["vref"],
        vdd_min_v=conditions["supply"]["vin_min"],
        clock_mhz=conditions["clock"]["frequency_mhz"],
        targets_file=str(path),
        loop_run=run,
    )


def pair_sigma_mv(avt_mv_um, width_um, length_um):
    """Offset sigma of a matched pair, by Pelgrom's law."""
    return math.sqrt(2) * avt_mv_um / math.sqrt(width_um * length_um)


def pair_width_for_sigma(avt_mv_um, sigma_mv, length_um):
    """Total width of each side of a pair that gives this offset sigma."""
    return 2 * avt_mv_um**2 / (sigma_mv**2 * length_um)


def share_sigma_mv(share, avt_mv_um, fingers, width_um, series, length_um):
    """Input-referred sigma of one pair whose p side moves the trip point by share per volt of gate shift.

    Every finger draws its own threshold, and a chain of devices in series acts as one longer gate.
    """
    return abs(share) * pair_sigma_mv(avt_mv_um, fingers * width_um * series, length_um)


def thermal_voltage(temp_c):
    return 8.617e-5 * (temp_c + 273.15)


def preamp_gain(drop_v, temp_c, slope=SLOPE_FACTOR):
    """Gain of the input pair in weak inversion while its drains fall by drop_v, gm/I times the drop."""
    return drop_v / (slope * thermal_voltage(temp_c))


def common_source_v(common_mode_v, vth_v, overdrive_v):
    """Voltage of the input pair's common source, which the tail must hold up."""
    return common_mode_v - vth_v - overdrive_v


def tail_width(beta_input, input_width_um, overdrive_v, beta_tail, gate_drive_v, drain_v):
    """Tail width, in triode, that carries the pair's current at this overdrive, in square law."""
    current = beta_input * input_width_um * overdrive_v**2
    return current / (beta_tail * (gate_drive_v * drain_v - drain_v**2 / 2))


def combined_sigma_mv(*terms):
    """Input-referred offset sigma of independent terms."""
    return math.sqrt(sum(term**2 for term in terms))


def split_fingers(total_um, minimum_um, largest_um=MAX_FINGER_UM, step=1):
    """Finger count, a multiple of step, and width for a total width, rounded up to the 5 nm grid."""
    fingers = max(step, math.ceil(total_um / largest_um / step) * step)
    width = max(minimum_um, math.ceil(total_um / fingers / 0.005) * 0.005)
    return fingers, round(width, 3)

