"""Coarse chain of TSPC latches and selectors."""

import math
from dataclasses import dataclass

from .. import netlist
from ..netlist import DesignError
from ..spec import Corner

LATCH_PARTS = ("input_n", "input_p", "chain_data", "chain_enable", "clear", "bit_n", "bit_p", "track_enable_p",
               "track_data_p", "track_n", "keeper_inverter_n", "keeper_inverter_p", "keeper_enable_p", "keeper_p",
               "keeper_n", "keeper_enable_n")
SELECTOR_PARTS = ("flag_p", "flag_n", "set_p", "set_n", "driver_n", "driver_p", "dff_enable_p", "dff_data_p",
                  "dff_n", "latch_p", "latch_n")

# Latches in the chain, one for each coarse switch
BITS = 16

# Skewed corners that the chain's sizing scores beside the specification's
# sf at the cold end and the lowest supply has the weakest PMOS against the strongest NMOS, and fs at
# the hot end and the highest supply leaks most through the off PMOS devices.
SKEWED_CORNERS = (
    Corner("sf_cold", "sf", 0.95, 0.0, "high", "high"),
    Corner("fs_hot", "fs", 1.05, 85.0, "low", "low"),
)

# Process corners of the kit, crossed with both temperature ends and both supply ends outside CI
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


def crossings(conditions):
    """The 20 crossings of the kit's processes with the temperature and supply ends, named like ss_0c_0v95."""
    temperatures = (float(conditions["temperature"]["min_c"]), float(conditions["temperature"]["max_c"]))
    supplies = (float(conditions["supply"]["vin_min"]), float(conditions["supply"]["vin_max"]))
    return tuple(Corner(f"{process}_{temp:g}c_{str(vdd).replace('.', 'v')}", process, vdd, temp)
                 for process in PROCESSES for temp in temperatures for vdd in supplies)


# Share of the bit time taken by the input inverter, the rest by the chain stage
INPUT_SHARE = 0.4

# Share of the hand-off taken by the selector's pull-down, the rest by the chain stage
SELECTOR_SHARE = 0.5

# Drain and overlap capacitance per um of width that the equations add for each drain on a node.
# It is an estimate, which the batch then corrects.
DRAIN_FF_PER_UM = 1.0

# Junction capacitance per um of a drain at 0 V with the templates' junction areas. An AC run of 10 um
# devices at ff, 85 C and 1.05 V gave 0.60 fF for the nfet_01v8_lvt and 0.29 fF for the pfet_01v8_lvt.
JUNCTION_N_FF_PER_UM = 0.60
JUNCTION_P_FF_PER_UM = 0.29

# Time within which the DFF side turns its gate on and off, and the flag clears, at slow_cold
# The flag must clear within the shortest droop, or the latches give the droop's code back to the DFFs.
DFF_ON_NS = 3.0
DFF_OFF_NS = 5.0
FLAG_NS = 1.0

# Ratio of a stage's delay to the constant-current estimate of width_for. The input ramps and the
# device leaves saturation through the edge. A fanout-of-one inverter of nfet_01v8_lvt and
# pfet_01v8_lvt at slow_cold switches in 165 ps against 95 ps by constant current.
EDGE_FACTOR = 1.75

# Rise of a held low level, as a share of the supply, that the keeper may allow against leakage
SAG_SHARE = 0.05

# Leakage per um of an off pfet_01v8_lvt of L = 0.35 um at fs, 85 C and 1.05 V, from the architecture's
# hand calculations. The device table holds no skewed corner, and the keeper must hold there.
FS_HOT_IOFF_NA_PER_UM = 530.0

# Devices in series of the parts that sit off in steady state, so that their leakage is stacked
STACKED = {"input_p": 2, "bit_p": 2, "track_data_p": 2, "keeper_inverter_p": 2, "keeper_p": 2, "flag_p": 2,
           "dff_data_p": 2}


@dataclass(frozen=True)
class Targets:
    bit_ns: float
    handoff_ns: float
    hold_ns: float
    coarse_width_um: float
    vdd_min_v: float
    vdd_max_v: float
    targets_file: str
    loop_run: int
    conditions: dict


def read_targets(path):
    """t_bit, the hand-off delay and the coarse switch width from a generated targets file, with its run."""
    return netlist.read_targets(path, (("chain", "bit_ns"), ("chain", "handoff_ns"), ("bank", "coarse_width_um")))


def targets_from(spec, path):
    """Targets of the chain from the locked hold row, the operating conditions and the loop model's targets."""
    values, run = read_targets(path)
    rows = {row.name: row for row in spec.rows_of("tspc_latch")}
    if "tspc_hold" not in rows or rows["tspc_hold"].minimum is None:
        raise DesignError("the specification has no tspc_hold row with a minimum")
    supply = spec.conditions["supply"]
    return Targets(
        bit_ns=values["bit_ns"],
        handoff_ns=values["handoff_ns"],
        hold_ns=float(rows["tspc_hold"].minimum),
        coarse_width_um=values["coarse_width_um"],
        vdd_min_v=float(supply["vin_min"]),
        vdd_max_v=float(supply["vin_max"]),
        targets_file=str(path),
        loop_run=run,
        conditions=spec.conditions,
    )


def saturation_ua_per_um(corner, vdd_v):
    """Drain current per um of a device with its gate at the full supply, in square law."""
    return corner.beta_ua_per_v2_um / 2 * max(vdd_v - corner.vt_sat_v, 0.0) ** 2


def width_for(charge_ff_v, time_ns, current_ua_per_um, series=1):
    """Width of each of series devices that moves charge_ff_v (fF times V) in time_ns, edges included."""
    if time_ns <= 0:
        raise ValueError(f"a time of {time_ns:g} ns leaves no time to switch")
    if current_ua_per_um <= 0:
        raise ValueError("a device with no overdrive cannot switch its node")
    return EDGE_FACTOR * series * charge_ff_v / (time_ns * current_ua_per_um)


def gate_ff(width_um, length_um, cgg_ff_per_um2):
    return width_um * length_um * cgg_ff_per_um2


def snap_up(width_um, minimum_um):
    return max(minimum_um, round(math.ceil(width_um / 0.005 - 1e-9) * 0.005, 3))


def keeper_series(keeper_width_um, corner, vdd_v, leakage_ua, sag_v):
    """Largest count of keeper devices in series whose triode conductance holds sag_v against leakage_ua."""
    conductance_us = corner.beta_ua_per_v2_um * keeper_width_um * (vdd_v - corner.vt_sat_v)
    if leakage_ua <= 0:
        raise ValueError("leakage must be positive")
    return max(1, math.floor(conductance_us * sag_v / leakage_ua))


def equation_sizes(kit, table, targets):
    """Starting sizes of both cells, as parts of (fingers, width, series), and the figures behind them."""
    length = kit.length_um
    minimum = kit.min_width_um
    nmos, pmos = table.device("n"), table.device("p")
    slow_n, slow_p = nmos.corner("slow_cold"), pmos.corner("slow_cold")
    fast_n, fast_p = nmos.corner("fast_hot"), pmos.corner("fast_hot")
    vdd = targets.vdd_min_v
    swing = vdd / 2
    current_n = saturation_ua_per_um(slow_n, vdd)
    current_p = saturation_ua_per_um(slow_p, vdd)
    notes = {"current_n_ua_per_um": current_n, "current_p_ua_per_um": current_p}

    # Split the bit time and the hand-off between the stages
    chain_ns = (1 - SELECTOR_SHARE) * targets.handoff_ns
    selector_ns = SELECTOR_SHARE * targets.handoff_ns
    input_ns = targets.bit_ns - chain_ns
    if input_ns <= 0:
        raise ValueError(f"the chain stage takes {chain_ns:g} ns of the hand-off, which leaves nothing of "
                         f"the {targets.bit_ns:g} ns bit time to the input inverter")
    notes.update(chain_ns=chain_ns, selector_ns=selector_ns, input_ns=input_ns)

    # Size the selector's pull-down for half the swing of a coarse gate
    coarse_ff = gate_ff(targets.coarse_width_um, length, pmos.cgg_on_ff_per_um2)
    latch_n = snap_up(width_for(coarse_ff * swing, selector_ns, current_n), minimum)
    notes["coarse_gate_ff"] = coarse_ff

    # Size the chain stage and the input inverter together, since each loads the other
    fixed_on_q = minimum * (nmos.cgg_on_ff_per_um2 + 2 * pmos.cgg_on_ff_per_um2) * length
    input_n = minimum
    for _ in range(50):
        q_ff = (gate_ff(latch_n + input_n + minimum, length, nmos.cgg_on_ff_per_um2) + fixed_on_q
                + DRAIN_FF_PER_UM * 4 * minimum)
        chain = width_for(q_ff * swing, chain_ns, current_p, series=2)
        x_ff = (gate_ff(chain, length, pmos.cgg_on_ff_per_um2)
                + DRAIN_FF_PER_UM * (input_n + minimum))
        input_n = width_for(x_ff * swing, input_ns, current_n)
        q_ff_drains = q_ff + DRAIN_FF_PER_UM * chain
    chain = snap_up(chain, minimum)
    input_n = snap_up(input_n, minimum)
    notes.update(q_ff=q_ff_drains, x_ff=x_ff)

    # Hold a low level against the off chain device and tracking device at the edge of the code
    leakage_fast = fast_p.ioff_na_per_um * 1e-3 * (chain + minimum)
    leakage_fs = FS_HOT_IOFF_NA_PER_UM * 1e-3 * (chain + minimum)
    sag = SAG_SHARE * targets.vdd_max_v
    # The keeper's enable device sits in series with it, so it takes one of the count.
    series = max(1, keeper_series(minimum, fast_n, targets.vdd_max_v, leakage_fs, sag) - 1)
    notes.update(leakage_fast_ua=leakage_fast, leakage_fs_ua=leakage_fs, keeper_series=series)

    # Size the DFF side for the register's own pace
    dff_n = snap_up(width_for(coarse_ff * swing, DFF_ON_NS, current_n, series=2), minimum)
    dff_p = snap_up(width_for(coarse_ff * swing, DFF_OFF_NS, current_p, series=3), minimum)

    # Size the flag for its load of enables
    tri_n_ff = (gate_ff(dff_p + 3 * minimum, length, pmos.cgg_on_ff_per_um2)
                + gate_ff(3 * minimum, length, nmos.cgg_on_ff_per_um2) + DRAIN_FF_PER_UM * 4 * minimum)
    flag_p = snap_up(width_for(tri_n_ff * swing, FLAG_NS, current_p, series=STACKED["flag_p"]), minimum)
    notes["tri_n_ff"] = tri_n_ff

    # Collect both cells
    parts = {name: (1, minimum, STACKED.get(name, 1)) for name in LATCH_PARTS + SELECTOR_PARTS}
    parts.update({
        "input_n": (1, input_n, 1),
        "chain_data": (1, chain, 1),
        "chain_enable": (1, chain, 1),
        "keeper_n": (1, minimum, series),
        "latch_n": (1, latch_n, 1),
        "dff_n": (1, dff_n, 1),
        "dff_enable_p": (1, dff_p, 1),
        "dff_data_p": (1, dff_p, STACKED["dff_data_p"]),
        "flag_p": (1, flag_p, STACKED["flag_p"]),
    })
    return parts, notes


def node_ff(sizes, length_um, table, next_latch=False, keeper=True):
    """Hand estimate of Q's capacitance while it holds a low level.

    The NMOS gates on Q are then off and the PMOS gates on, so each takes its own gate capacitance of the
    device table. Each drain on Q adds the junction of its polarity. next_latch adds the input inverter of
    the next latch in the chain, and keeper=False leaves out the keeper's feedback devices.
    """
    nmos, pmos = table.device("n"), table.device("p")
    latch, selector = sizes["latch"], sizes["selector"]
    gate_area = lambda part: part.fingers * part.w_finger * part.series
    width = lambda part: part.fingers * part.w_finger
    nmos_gates = [selector["latch_n"], latch["keeper_inverter_n"]]
    pmos_gates = [selector["latch_p"], latch["keeper_inverter_p"]]
    if next_latch:
        nmos_gates.append(latch["input_n"])
        pmos_gates.append(latch["input_p"])
    nmos_drains = ["clear", "track_n"] + (["keeper_n"] if keeper else [])
    pmos_drains = ["chain_enable", "track_data_p"] + (["keeper_p"] if keeper else [])
    gates = (gate_ff(sum(gate_area(part) for part in nmos_gates), length_um, nmos.cgg_off_ff_per_um2)
             + gate_ff(sum(gate_area(part) for part in pmos_gates), length_um, pmos.cgg_on_ff_per_um2))
    drains = (JUNCTION_N_FF_PER_UM * sum(width(latch[part]) for part in nmos_drains)
              + JUNCTION_P_FF_PER_UM * sum(width(latch[part]) for part in pmos_drains))
    return gates + drains


def bare_hold_ns(node_capacitance_ff, band_v, leakage_ua):
    """Time for a bare node to rise through band_v under a constant leakage current."""
    if leakage_ua <= 0:
        raise ValueError("leakage must be positive")
    return node_capacitance_ff * band_v / leakage_ua


def keeper_sag_mv(leakage_ua, corner, devices_in_series, vdd_v):
    """Rise of a held low level where the keeper's triode current meets the leakage.

    devices_in_series lists the (width, count) of each part of the keeper's path, all with the full supply
    on their gates.
    """
    resistance = 0.0
    for width_um, count in devices_in_series:
        conductance_us = corner.beta_ua_per_v2_um * width_um * (vdd_v - corner.vt_sat_v)
        if conductance_us <= 0:
            raise ValueError("a keeper with no overdrive holds nothing")
        resistance += count / conductance_us
    return leakage_ua * resistance * 1000


def design_text(kit, block, parts, origin):
    """Design file of one cell, parts given as (fingers, width, series), with a line that says what wrote it."""
    names = LATCH_PARTS if block == "tspc_latch" else SELECTOR_PARTS
    title = "TSPC latch" if block == "tspc_latch" else "Tri-state selector"
    lines = [
        f"# {title} sizes, {kit.name}",
        f"# {origin}",
        "# Widths are per finger in um, at the kit table's length. A part of several in series is one",
        "# finger made of that many devices.",
    ]
    for name in names:
        fingers, width, series = parts[name]
        lines += ["", f"[device.{name}]", f"w_finger = {width:.3f}", f"fingers = {fingers}", f"series = {series}"]
    return "\n".join(lines) + "\n"
