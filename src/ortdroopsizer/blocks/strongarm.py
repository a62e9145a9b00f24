"""Strong-arm comparator."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ..netlist import read_sizes

PARTS = ("tail", "input_p", "input_n", "latch_n", "latch_p", "reset", "buffer_n", "buffer_p")

# Share of the offset budget given to the input pair, as a fraction of sigma
INPUT_SHARE = 0.8

# Share of the spread row that mean plus 3 sigma may take
SPREAD_SHARE = 0.5

# Largest finger, so that the input pair fits in eight fingers a side
MAX_FINGER_UM = 8.0


@dataclass(frozen=True)
class Targets:
    sigma_mv: float
    delay_ns: float
    current_ua: float
    common_mode_v: float
    vdd_min_v: float
    clock_mhz: float


def read_design(path):
    return read_sizes(path, PARTS)


def targets_from(spec):
    """Targets of the strong-arm from the operating conditions and its rows."""
    rows = {row.name: row for row in spec.rows_of("strongarm")}
    sigma_row = rows["offset_sigma"].maximum
    spread_row = min(abs(rows["offset_spread"].minimum), rows["offset_spread"].maximum)

    # Keep 3 sigma within 7.5 mV, half of the spread row. A tighter pair was tried and needed ten
    # or more input fingers and about 3 uA at 10 MHz for each comparator.
    #
    # Allow 4.5 uA of mean current at the worst corner. At fast_hot the off pfet_01v8_lvt devices
    # leak about 2 uA whatever the sizes, so the plan's 0.5 uA per comparator cannot be met at
    # this length, and the tile's quiescent row has to carry the difference.
    sigma = min(sigma_row, spread_row / 3, SPREAD_SHARE * spread_row / 3)
    conditions = spec.conditions
    return Targets(
        sigma_mv=sigma,
        delay_ns=5.0,
        current_ua=4.5,
        common_mode_v=conditions["reference"]["vref"],
        vdd_min_v=conditions["supply"]["vin_min"],
        clock_mhz=conditions["clock"]["frequency_mhz"],
    )


def pair_sigma_mv(avt_mv_um, width_um, length_um):
    """Offset sigma of a matched pair, by Pelgrom's law."""
    return math.sqrt(2) * avt_mv_um / math.sqrt(width_um * length_um)


def pair_width_for_sigma(avt_mv_um, sigma_mv, length_um):
    """Total width of each side of a pair that gives this offset sigma."""
    return 2 * avt_mv_um**2 / (sigma_mv**2 * length_um)


def integration_gain(vth_v, overdrive_v):
    """Gain of the input pair while the drains fall by one threshold, in square law."""
    return 2 * vth_v / overdrive_v


def input_overdrive(common_mode_v, vth_v, tail_drop_v=0.05):
    """Overdrive of the input pair at the start of evaluation, with the tail switch in triode."""
    return common_mode_v - tail_drop_v - vth_v


def total_sigma_mv(input_sigma_mv, latch_sigma_mv, gain):
    """Input-referred offset sigma of the input pair and the NMOS latch pair."""
    return math.hypot(input_sigma_mv, latch_sigma_mv / gain)


def split_fingers(total_um, minimum_um, largest_um=MAX_FINGER_UM):
    """Finger count and width for a total width, rounded up to the 5 nm grid."""
    fingers = max(1, math.ceil(total_um / largest_um))
    width = max(minimum_um, math.ceil(total_um / fingers / 0.005) * 0.005)
    return fingers, round(width, 3)


def regeneration_tau_ns(load_ff, gm_us):
    """Time constant of the cross-coupled pairs."""
    return load_ff / gm_us


def switching_current_ua(capacitance_ff, vdd_v, clock_mhz):
    """Mean supply current of nodes charged once a cycle."""
    return capacitance_ff * 1e-15 * vdd_v * clock_mhz * 1e6 * 1e6


def size_command(arguments):
    from .strongarm_sizing import run_size

    return run_size(arguments)
