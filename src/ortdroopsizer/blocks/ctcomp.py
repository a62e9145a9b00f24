"""Droop comparator."""

import math
from dataclasses import dataclass

from .. import netlist
from ..netlist import DesignError, read_sizes
from .strongarm import pair_sigma_mv, pair_width_for_sigma, split_fingers

PARTS = ("tail_1", "input_p", "input_n", "load_1", "tail_2", "input_2", "load_2", "tail_3", "input_3",
         "mirror", "sink", "source", "inverter_n_1", "inverter_p_1", "inverter_n_2", "inverter_p_2")

# Quiescent current that the tile's budget gives the comparator at the fast corner
CURRENT_BUDGET_UA = 25.0

# Trip point error without mismatch that any corner may show
SYSTEMATIC_MV = 0.5

# Share of the offset variance given to the input pair
INPUT_SHARE = 0.6

# Share of the current budget taken by each tail and the sink at the fast corner, with a fifth kept
STAGE_SHARES = {"tail_1": 0.4, "tail_2": 0.15, "tail_3": 0.1, "sink": 0.15}

# Drop across each first and second stage load at balance, slow_cold
STAGE_DROP_V = 0.2

# Slope factor of the input pair in weak inversion
SLOPE_FACTOR = 1.4

# EN_T load, one clock gate of each polarity in each of the 16 latches and the wire along them
LATCHES = 16
LATCH_GATE_UM = 1.0
WIRE_FF = 30.0

# Time given to the last inverter to swing EN_T half way at slow_cold
INVERTER_NS = 0.5

# Largest finger, so that the input pair fits in rows beside the tail
MAX_FINGER_UM = 8.0


@dataclass(frozen=True)
class Targets:
    fall_ns: float
    rise_ns: float
    sigma_mv: float
    current_ua: float
    systematic_mv: float
    vref_v: float
    vrefl_v: float
    vdd_min_v: float
    targets_file: str
    loop_run: int
    conditions: dict


def read_design(path):
    return read_sizes(path, PARTS)


def read_targets(path):
    """The comparator's delays and offset sigma from a generated targets file, with the run that made it."""
    return netlist.read_targets(path, tuple(("ctcomp", key) for key in ("fall_delay_ns", "rise_delay_ns",
                                                                          "offset_sigma_mv")))


def targets_from(spec, path):
    """Targets of the comparator from the operating conditions and the loop model's targets."""
    values, run = read_targets(path)
    conditions = spec.conditions
    vref = conditions["reference"]["vref"]
    return Targets(
        fall_ns=values["fall_delay_ns"],
        rise_ns=values["rise_delay_ns"],
        sigma_mv=values["offset_sigma_mv"],
        current_ua=CURRENT_BUDGET_UA,
        systematic_mv=SYSTEMATIC_MV,
        vref_v=vref,
        vrefl_v=vref - conditions["reference"]["vrefl_below"],
        vdd_min_v=conditions["supply"]["vin_min"],
        targets_file=str(path),
        loop_run=run,
        conditions=conditions,
    )


def thermal_voltage(temp_c):
    return 8.617e-5 * (temp_c + 273.15)


def saturation_width(current_ua, beta, overdrive_v):
    """Width, at the kit length, that carries this current in saturation by square law."""
    if overdrive_v <= 0:
        raise ValueError(f"overdrive {overdrive_v:.3f} V leaves the device off")
    return 2 * current_ua / (beta * overdrive_v**2)


def saturation_current(width_um, beta, overdrive_v):
    return beta / 2 * width_um * max(overdrive_v, 0.0) ** 2


def triode_width(current_ua, beta, overdrive_v, drop_v):
    """Width, at the kit length, that carries this current in triode with drop_v across it."""
    factor = overdrive_v * drop_v - drop_v**2 / 2
    if factor <= 0:
        raise ValueError(f"a drop of {drop_v:.3f} V leaves no triode current at {overdrive_v:.3f} V of overdrive")
    return current_ua / (beta * factor)


def stack(width_um, minimum_um):
    """Devices in series and their width, for a width that may lie below the kit's minimum.

    A stack of n devices of width w acts as one device of width w / n at the kit length.
    """
    series = max(1, math.ceil(minimum_um / width_um))
    return series, max(minimum_um, round(math.ceil(width_um * series / 0.005) * 0.005, 3))


def stage_gain(drop_v, temp_c, slope=SLOPE_FACTOR):
    """Gain of a stage whose input pair runs in weak inversion into resistive loads."""
    return drop_v / (slope * thermal_voltage(temp_c))


def load_referred_mv(sigma_pair_mv, overdrive_v, drop_v, temp_c, slope=SLOPE_FACTOR):
    """Input-referred offset of a triode load pair, from its threshold mismatch."""
    current_error = sigma_pair_mv / (overdrive_v - drop_v / 2)
    return current_error * slope * thermal_voltage(temp_c)


def enable_load_ff(cgg_n_ff_um2, cgg_p_ff_um2, length_um):
    """Capacitance of EN_T: the latches' clock gates and the wire."""
    gates = LATCHES * LATCH_GATE_UM * length_um * (cgg_n_ff_um2 + cgg_p_ff_um2)
    return gates + WIRE_FF


def inverter_width(load_ff, vdd_v, beta, overdrive_v, time_ns):
    """NMOS width that swings a load half the supply in time_ns by its saturation current."""
    charge_fc = load_ff * vdd_v / 2
    current_ua = charge_fc / time_ns
    return saturation_width(current_ua, beta, overdrive_v)


def equation_sizes(kit, table, targets):
    """Starting sizes, as parts of (fingers, width, series), and the figures behind them."""
    length = kit.length_um
    minimum = kit.min_width_um
    nmos, pmos = table.device("n"), table.device("p")
    slow_n, fast_n = nmos.corner("slow_cold"), nmos.corner("fast_hot")
    slow_p = pmos.corner("slow_cold")
    notes = {}
    parts = {}

    # Check headroom of the first tail at slow_cold
    source = targets.vrefl_v - slow_n.vt_sat_v
    if source < 0.1:
        raise ValueError(f"the first tail has {source * 1000:.0f} mV across it at slow_cold, below 100 mV")
    notes["first_source_slow_v"] = source
    notes["first_drain_room_slow_v"] = targets.vdd_min_v - source

    # Size the tails and the sink for their share of the budget at fast_hot
    fast_overdrive = targets.vrefl_v - fast_n.vt_sat_v
    slow_overdrive = targets.vrefl_v - slow_n.vt_sat_v
    currents_slow = {}
    for name, share in STAGE_SHARES.items():
        current = share * targets.current_ua
        width = saturation_width(current, fast_n.beta_ua_per_v2_um, fast_overdrive)
        series, finger = stack(width, minimum)
        parts[name] = (1, finger, series)
        currents_slow[name] = saturation_current(finger / series, slow_n.beta_ua_per_v2_um, slow_overdrive)
        notes[f"{name}_fast_ua"] = current
        notes[f"{name}_slow_ua"] = currents_slow[name]

    # Size the input pair for its share of the offset
    input_sigma = math.sqrt(INPUT_SHARE) * targets.sigma_mv
    input_width = pair_width_for_sigma(nmos.avt_mv_um, input_sigma, length)
    input_fingers, input_finger = split_fingers(input_width, minimum, MAX_FINGER_UM)
    parts["input_p"] = parts["input_n"] = (input_fingers, input_finger, 1)
    notes["input_sigma_mv"] = input_sigma
    notes["input_width_um"] = input_width

    # Size the triode loads for the stage drop at slow_cold, each with a quarter of the rest
    # A load of n devices of width w in series has w / n of width at the kit length and n w L of area.
    load_overdrive = targets.vdd_min_v - slow_p.vt_sat_v
    gain = stage_gain(STAGE_DROP_V, slow_n.temp)
    notes["stage_gain_slow"] = gain
    share_sigma = math.sqrt((1 - INPUT_SHARE) / 4) * targets.sigma_mv
    for name, tail in (("load_1", "tail_1"), ("load_2", "tail_2")):
        ratio = triode_width(currents_slow[tail] / 2, slow_p.beta_ua_per_v2_um, load_overdrive, STAGE_DROP_V)
        referred = share_sigma if name == "load_1" else share_sigma * gain
        pair_sigma = referred * (load_overdrive - STAGE_DROP_V / 2) / (SLOPE_FACTOR * thermal_voltage(slow_n.temp))
        area = pair_width_for_sigma(pmos.avt_mv_um, pair_sigma, length) * length
        series = max(1, round(math.sqrt(area / (ratio * length))), math.ceil(minimum / ratio))
        parts[name] = (1, round(math.ceil(ratio * series / 0.005) * 0.005, 3), series)
        notes[f"{name}_width_per_series_um"] = ratio

    # Size the later pairs for their share, divided by the gain ahead of them
    second_sigma = share_sigma * gain
    width = pair_width_for_sigma(nmos.avt_mv_um, second_sigma, length)
    parts["input_2"] = (*split_fingers(width, minimum, MAX_FINGER_UM), 1)
    third_sigma = share_sigma * gain**2
    width = pair_width_for_sigma(nmos.avt_mv_um, third_sigma, length)
    parts["input_3"] = (*split_fingers(width, minimum, MAX_FINGER_UM), 1)

    # Run the mirror in saturation with its drain a tenth of a volt above the third tail's
    mirror_overdrive = 0.1
    mirror = saturation_width(currents_slow["tail_3"] / 2, slow_p.beta_ua_per_v2_um, mirror_overdrive)
    series, finger = stack(mirror, minimum)
    parts["mirror"] = (1, finger, series)

    # Ratio the output stage to the third stage
    ratio = max(1, round(currents_slow["sink"] / currents_slow["tail_3"]))
    parts["sink"] = (ratio, parts["tail_3"][1], parts["tail_3"][2])
    parts["source"] = (2 * ratio, parts["mirror"][1], parts["mirror"][2])
    notes["output_ratio"] = ratio

    # Size the inverters for EN_T
    load = enable_load_ff(nmos.cgg_on_ff_per_um2, pmos.cgg_on_ff_per_um2, length)
    drive = targets.vdd_min_v - slow_n.vt_sat_v
    width_n = inverter_width(load, targets.vdd_min_v, slow_n.beta_ua_per_v2_um, drive, INVERTER_NS)
    last_n = split_fingers(max(width_n, minimum), minimum, MAX_FINGER_UM)
    last_p = split_fingers(2 * last_n[0] * last_n[1], minimum, MAX_FINGER_UM)
    parts["inverter_n_2"] = (*last_n, 1)
    parts["inverter_p_2"] = (*last_p, 1)
    parts["inverter_n_1"] = (1, max(minimum, round(last_n[0] * last_n[1] / 4, 2)), 1)
    parts["inverter_p_1"] = (1, max(minimum, round(last_p[0] * last_p[1] / 4, 2)), 1)
    notes["enable_load_ff"] = load
    notes["inverter_n_2_width_um"] = width_n

    # Estimate the offset of the start, each later pair at its share
    notes["sigma_estimate_mv"] = math.sqrt(
        pair_sigma_mv(nmos.avt_mv_um, input_fingers * input_finger, length) ** 2 + 4 * share_sigma**2)
    return parts, notes
