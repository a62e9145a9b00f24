"""Coarse chain benches."""

import argparse
import re
import sys
from pathlib import Path

from .. import devices, engine, runs, spec as specification
from ..kits import KITS, KitError, get_kit
from ..netlist import DesignError, design_path, render
from . import chain, tri_selector, tspc_latch

COMMAND = "python -m ortdroopsizer.blocks.chain_benches --kit {kit}"

# Edge of EN_T and of every other driven input
EDGE_NS = 0.2

# Largest time step of the chain benches and of the hold bench
CHAIN_STEP_PS = 10
HOLD_STEP_PS = 1000

# Chain bench: reset, one step up and a walk down of the DFF code, a droop, the write-back and a delayed t3
# Each DFF step gives the selectors DFF_STEP_LIMIT_NS to move their gate before the code is read. The steady
# window starts 21 ns after the last step, because the next latch's input inverter pulls X up through two
# minimum PMOS devices in series and settles last.
RESET_NS = 4.0
START_CODE = 6
STEP_UP_NS = 5.0
WALK_NS = (16.0, 21.0, 26.0, 31.0)
STEADY_NS = (52.0, 59.0)
DROOP_NS = 60.0
RECOVERY_NS = 64.0
WRITE_NS = (84.0, 86.0)
T3_NS = 116.0
SET_PULSE_NS = 5.0
CHAIN_STOP_NS = 140.0

# Time within which a selector moves its gate after a step of its DFF bit, a tenth of the CLK period
DFF_STEP_LIMIT_NS = 10.0

# Bits whose gates time the first new gate and the bit time
FIRST_BIT = START_CODE - len(WALK_NS)
TIMED_BITS = 5

# Sizing bench: reset, one DFF bit up and down again, a steady code, a droop and a hold
SIZING_CODE = 2
SIZING_STEP_NS = (5.0, 11.0)
SIZING_STEADY_NS = (26.0, 33.0)
SIZING_DROOP_NS = (34.0, 38.0)
SIZING_STOP_NS = 64.0
SIZING_TIMED_BITS = TIMED_BITS

# Hold bench: reset, a droop that clears the flag, the worst pattern, and a hold to the end
HOLD_DROOP_NS = (10.0, 15.0)
HOLD_PATTERN_NS = 20.0
HOLD_STOP_NS = 1000.0

# Valid band of a held level, as a share of the supply from its rail
BAND_SHARE = 0.2


def cells(kit, latch_sizes, selector_sizes, wiring=None):
    """Both cells' subcircuits, each with its wiring capacitance to ground on each net when wiring gives it."""
    texts = []
    for block, sizes in (("tspc_latch", latch_sizes), ("tri_selector", selector_sizes)):
        text = render(kit.name, block, sizes)
        if wiring and wiring.get(block):
            lines = [f"Cwire_{number} {net} VSS {value:.4g}f"
                     for number, (net, value) in enumerate(sorted(wiring[block].items()))]
            text = text.replace(f".ends {block}", "* wiring of the last extraction\n" + "\n".join(lines)
                                + f"\n.ends {block}")
        texts.append(text)
    return "\n".join(texts)


def extracted_wiring(path):
    """Wiring capacitance in fF on each net but the supplies, from a netlist that signoff extracted.

    Each coupling capacitor counts in full on both of its nets, as if the other side did not move.
    """
    text = Path(path).read_text()
    wiring = {}
    for first, second, value in re.findall(r"^C\S+ (\S+) (\S+) (\S+)", text, re.M):
        try:
            farads = float(value)
        except ValueError:
            raise DesignError(f"{path}: capacitor value {value!r} is not a number") from None
        for net in (first, second):
            if net.upper() not in ("VDD", "VSS", "0"):
                wiring[net] = wiring.get(net, 0.0) + farads * 1e15
    if not wiring:
        raise DesignError(f"{path}: no wiring capacitor")
    return wiring


def supplies(vgl=0.0):
    return [
        "* Drive the supplies and the gate-low level",
        f".param vgl={vgl:g}",
        "VDD VDD 0 {vdd}",
        "VSS VSS 0 0",
        "VGL VGL 0 {vgl}",
    ]


def pwl(points):
    """PWL text of (ns, value) points, each value a number or {vdd} for the supply."""
    return "PWL(" + " ".join(f"{time:.3f}n {value}" for time, value in points) + ")"


def step(level_before, level_after, at_ns):
    return [(0.0, level_before), (at_ns, level_before), (at_ns + EDGE_NS, level_after)]


def pulse_low(start_ns, stop_ns):
    """Points of a line high but for a low pulse; a start at 0 begins low."""
    if start_ns <= 0:
        return [(0.0, 0), (stop_ns, 0), (stop_ns + EDGE_NS, "{vdd}")]
    return [(0.0, "{vdd}"), (start_ns, "{vdd}"), (start_ns + EDGE_NS, 0), (stop_ns, 0),
            (stop_ns + EDGE_NS, "{vdd}")]


def chain_lines(kit, targets, bit_line):
    """Sixteen latches with their selectors and coarse gate loads. bit_line(i) gives B's source of bit i."""
    lines = ["* Chain the latches, latch 0 taking a constant on", "VON ON 0 {vdd}"]
    for bit in range(chain.BITS):
        d = "ON" if bit == 0 else f"Q{bit - 1}"
        lines += [
            *bit_line(bit),
            f"Xlatch_{bit} {d} B{bit} Q{bit} ENT TRI{bit} TRI_N{bit} VDD VSS tspc_latch",
            f"Xselector_{bit} B{bit} Q{bit} G{bit} ENT SET_N TRI{bit} TRI_N{bit} VGL VDD VSS tri_selector",
            kit.instance(f"load_{bit}", "VDD", f"G{bit}", "VDD", "VDD", "p", targets.coarse_width_um),
        ]
    return lines


def code_lines():
    """The gate code, the count of coarse gates below the middle of their swing at each time point."""
    terms = " + ".join(f"(v(g{bit}) lt middle)" for bit in range(chain.BITS))
    return ["let middle = (v(vdd) + v(vgl)) / 2", f"let code = {terms}"]


def first_fall(bit, after_ns):
    """The first time after after_ns at which gate bit is below the middle, or 1 s and more when never."""
    return f"let g{bit}_at = vecmin(time + 1 - (v(g{bit}) lt middle) * (time gt {after_ns:g}n))"


def window_max(name, vector, start_ns, stop_ns):
    return f"let {name} = vecmax(({vector}) * (time ge {start_ns:g}n) * (time le {stop_ns:g}n))"


def window_min(name, vector, start_ns, stop_ns):
    inside = f"(time ge {start_ns:g}n) * (time le {stop_ns:g}n)"
    return f"let {name} = vecmin(({vector}) * {inside} + 1000 * (1 - {inside}))"


def timing_lines(droop_ns, first, timed):
    """handoff_ns from EN_T's fall to the first new gate, and bit_ns, the mean time between later gates.

    moved is 1 when both timed gates fell after the droop began, and first_off when the first of them was
    off just before it.
    """
    last = first + timed
    return [
        "let enable_mid = v(vdd) / 2",
        f"let ent_at = vecmin(time + 1 - (v(ent) lt enable_mid) * (time gt {droop_ns - 1:g}n))",
        first_fall(first, droop_ns - 1),
        first_fall(last, droop_ns - 1),
        window_min("first_high", f"v(g{first})", droop_ns - 1, droop_ns - 0.1),
        f"let moved = (g{first}_at lt 1) * (g{last}_at lt 1)",
        "let first_off = first_high gt (v(vdd)[0] + v(vgl)[0]) / 2",
        f"let handoff_ns = (g{first}_at - ent_at) * 1e9",
        f"let bit_ns = (g{last}_at - g{first}_at) / {timed} * 1e9",
        f"let flag_at = vecmin(time + 1 - (v(tri{first}) lt enable_mid) * (time gt {droop_ns - 1:g}n))",
        "let flag_ns = (flag_at - ent_at) * 1e9",
    ]


def load_lines(droop_ns):
    """enable_load_ff, the charge that EN_T's source takes through its fall over the supply."""
    return [f"meas tran enable_charge integ i(vent) from={droop_ns - 0.1:g}n to={droop_ns + 2:g}n",
            "let enable_load_ff = abs(enable_charge) / v(vdd)[0] * 1e15"]


def current_lines(start_ns, stop_ns):
    """current_ua drawn from VDD and vgl_ua sunk by the level, both means over a steady window."""
    return [f"meas tran supply_mean avg i(vdd) from={start_ns:g}n to={stop_ns:g}n",
            f"meas tran level_mean avg i(vgl) from={start_ns:g}n to={stop_ns:g}n",
            "let current_ua = -supply_mean * 1e6",
            "let vgl_ua = level_mean * 1e6"]


def step_lines(bit, up_ns, down_ns):
    """dff_on_ns and dff_off_ns, from a step of DFF bit B to the middle of its gate's swing."""
    lines = []
    for name, at_ns, bit_sense, gate_sense in (("on", up_ns, "gt", "lt"), ("off", down_ns, "lt", "gt")):
        lines += [
            f"let b_{name}_at = vecmin(time + 1 - (v(b{bit}) {bit_sense} v(vdd) / 2) * (time gt {at_ns - 0.5:g}n))",
            f"let g_{name}_at = vecmin(time + 1 - (v(g{bit}) {gate_sense} middle) * (time gt {at_ns - 0.5:g}n))",
            f"let dff_{name}_ns = (g_{name}_at - b_{name}_at) * 1e9",
        ]
    return lines


def stop_unless(flag, message):
    return [f"if {flag} = 0", f'echo "{message}"', "quit 1", "end"]


# Sizing bench


def sizing_body(kit, targets):
    """The chain at a code of 2 with one step up and down of bit 2, reset, a droop and a hold."""
    def bit_line(bit):
        if bit == SIZING_CODE:
            return [f"VB{bit} B{bit} 0 PWL(0 0 {SIZING_STEP_NS[0]:g}n 0 {SIZING_STEP_NS[0] + EDGE_NS:g}n {{vdd}} "
                    f"{SIZING_STEP_NS[1]:g}n {{vdd}} {SIZING_STEP_NS[1] + EDGE_NS:g}n 0)"]
        return [f"VB{bit} B{bit} 0 {{vdd}}" if bit < SIZING_CODE else f"VB{bit} B{bit} 0 0"]
    return [
        *supplies(),
        "",
        "* Set the flags, then droop once",
        f"VSET SET_N 0 {pwl(pulse_low(0, RESET_NS))}",
        f"VENT ENT 0 {pwl(pulse_low(*SIZING_DROOP_NS))}",
        "",
        *chain_lines(kit, targets, bit_line),
    ]


def sag_lines():
    """sag_mv, the largest departure of any Q from its rail at the end of the hold."""
    lines = ["let last = length(time) - 1", "let rail = v(vdd)[last]", "let sag = 0"]
    for bit in range(chain.BITS):
        lines += [f"let level = v(q{bit})[last]",
                  "let departure = level * (level lt rail / 2) + (rail - level) * (level ge rail / 2)",
                  "let sag = departure * (departure gt sag) + sag * (departure le sag)"]
    return lines + ["let sag_mv = sag * 1000"]


def sizing_analysis():
    """Everything that the sizing measures for one candidate."""
    lines = [f"tran 10p {SIZING_STOP_NS:g}n 0 {CHAIN_STEP_PS}p", *code_lines()]
    lines += timing_lines(SIZING_DROOP_NS[0], SIZING_CODE, SIZING_TIMED_BITS)
    lines += load_lines(SIZING_DROOP_NS[0]) + current_lines(*SIZING_STEADY_NS) + sag_lines()
    lines += step_lines(SIZING_CODE, *SIZING_STEP_NS)
    lines += [window_max("code_before", "code", SIZING_STEADY_NS[0], SIZING_STEADY_NS[1]),
              f"let decided = moved * first_off * (code_before eq {SIZING_CODE}) * (flag_at lt 1)"]
    return lines


SIZING_FIGURES = ["handoff_ns", "bit_ns", "flag_ns", "dff_on_ns", "dff_off_ns", "enable_load_ff", "current_ua", "vgl_ua", "sag_mv", "decided"]


# Signoff chain bench


def chain_body(kit, targets):
    """The chain through reset, a step up and a walk down of the DFF code, a droop, the write-back and a t3
    30 ns late.

    Each DFF bit is a stand-in: a source for the walk down, then the latch output sampled during the
    write-back window, which is what CLK_1 does to the coarse register.
    """
    vdd = "{vdd}"

    def bit_line(bit):
        level = vdd if bit < START_CODE else 0
        if bit == START_CODE - 1:
            walk = step(0, vdd, STEP_UP_NS) + step(vdd, 0, WALK_NS[0])[1:]
        elif FIRST_BIT <= bit < START_CODE:
            walk = step(vdd, 0, WALK_NS[START_CODE - 1 - bit])
        else:
            walk = [(0.0, level)]
        return [
            f"Vwalk{bit} walk{bit} 0 {pwl(walk)}",
            f"Ecopy{bit} copy{bit} 0 Q{bit} 0 1",
            f"Swrite{bit} copy{bit} held{bit} write 0 sample",
            f"Cheld{bit} held{bit} 0 50f",
            f"Bdff{bit} B{bit} 0 V = time < {WRITE_NS[1] * 1e-9:g} ? v(walk{bit}) : v(held{bit})",
        ]
    return [
        *supplies(),
        "",
        "* Reset sets the flags, and the t3 edge sets them again after the write-back",
        f"VSET SET_N 0 PWL(0 0 {RESET_NS:g}n 0 {RESET_NS + EDGE_NS:g}n {{vdd}} {T3_NS:g}n {{vdd}} "
        f"{T3_NS + EDGE_NS:g}n 0 {T3_NS + SET_PULSE_NS:g}n 0 {T3_NS + SET_PULSE_NS + EDGE_NS:g}n {{vdd}})",
        "",
        "* Droop once",
        f"VENT ENT 0 {pwl(pulse_low(DROOP_NS, RECOVERY_NS))}",
        "",
        "* Write the latch code into the DFF stand-ins",
        f"Vwrite write 0 PWL(0 0 {WRITE_NS[0]:g}n 0 {WRITE_NS[0] + EDGE_NS:g}n 1 {WRITE_NS[1] - EDGE_NS:g}n 1 "
        f"{WRITE_NS[1]:g}n 0)",
        ".model sample sw vt=0.5 vh=0.1 ron=100 roff=1e12",
        "",
        *chain_lines(kit, targets, bit_line),
    ]


def chain_analysis():
    """The chain bench's figures.

    rtz_ok is 1 when the gates followed the DFF code up to 6 and down to 2, and the droop started at
    gate 2. keep_ok is 1 when the gate code froze above 2 at the recovery and held that
    value until the end, through the write-back and the t3 edge, with the flag clear until t3 and set
    after it.
    """
    frozen_ns = RECOVERY_NS + 2.0
    lines = [f"tran 10p {CHAIN_STOP_NS:g}n 0 {CHAIN_STEP_PS}p", *code_lines()]
    lines += timing_lines(DROOP_NS, FIRST_BIT, TIMED_BITS)
    lines += load_lines(DROOP_NS) + current_lines(*STEADY_NS) + step_lines(START_CODE - 1, STEP_UP_NS, WALK_NS[0])
    lines += [
        window_max("code_reset_high", "code", STEP_UP_NS + DFF_STEP_LIMIT_NS, WALK_NS[0] - 0.1),
        window_min("code_reset_low", "code", STEP_UP_NS + DFF_STEP_LIMIT_NS, WALK_NS[0] - 0.1),
        window_max("code_before_high", "code", STEADY_NS[0], STEADY_NS[1]),
        window_min("code_before_low", "code", STEADY_NS[0], STEADY_NS[1]),
        first_fall(FIRST_BIT + 1, DROOP_NS - 1),
        f"let rtz_ok = (code_reset_high eq {START_CODE}) * (code_reset_low eq {START_CODE})"
        f" * (code_before_high eq {FIRST_BIT}) * (code_before_low eq {FIRST_BIT})"
        f" * moved * first_off * (g{FIRST_BIT}_at lt g{FIRST_BIT + 1}_at)",
        window_max("code_frozen", "code", frozen_ns, frozen_ns + 0.5),
        window_max("code_after_high", "code", frozen_ns, CHAIN_STOP_NS),
        window_min("code_after_low", "code", frozen_ns, CHAIN_STOP_NS),
        "let flag_mid = v(vdd)[0] / 2",
        window_max("flag_before_t3", f"v(tri{FIRST_BIT})", frozen_ns, T3_NS - 1),
        window_min("flag_after_t3", f"v(tri{FIRST_BIT})", T3_NS + SET_PULSE_NS + 5, CHAIN_STOP_NS),
        f"let keep_ok = (code_frozen gt {FIRST_BIT}) * (code_after_high eq code_frozen)"
        " * (code_after_low eq code_frozen) * (flag_before_t3 lt flag_mid) * (flag_after_t3 gt flag_mid)",
    ]
    lines += stop_unless("moved", "chain bench: the droop did not move the gates of the timed bits")
    return lines


CHAIN_FIGURES = ["handoff_ns", "bit_ns", "flag_ns", "dff_on_ns", "dff_off_ns", "rtz_ok", "keep_ok", "code_frozen", "enable_load_ff", "current_ua",
                 "vgl_ua"]


# Signoff hold bench


def hold_body(kit, targets):
    """Two latches with their selectors, one holding a low level and one a high level.

    After the droop clears the flags, the neighbours take the pattern that leaks most against each held
    level: the chain input and the DFF bit high against the low level, and the DFF bit low against the
    high level.
    """
    vdd = "{vdd}"
    lines = [
        *supplies(),
        "",
        "* Reset sets the flags, and a droop clears them",
        f"VSET SET_N 0 {pwl(pulse_low(0, RESET_NS))}",
        f"VENT ENT 0 {pwl(pulse_low(*HOLD_DROOP_NS))}",
        "",
        "* Neighbours of the held low level, then of the held high level",
        f"VD_low D_low 0 {pwl(step(0, vdd, HOLD_PATTERN_NS))}",
        f"VB_low B_low 0 {pwl(step(0, vdd, HOLD_PATTERN_NS))}",
        f"VD_high D_high 0 {vdd}",
        f"VB_high B_high 0 {pwl(step(vdd, 0, HOLD_PATTERN_NS))}",
    ]
    for level in ("low", "high"):
        lines += [
            "",
            f"* Latch holding a {level} level",
            f"Xlatch_{level} D_{level} B_{level} Q_{level} ENT TRI_{level} TRI_N_{level} VDD VSS tspc_latch",
            f"Xselector_{level} B_{level} Q_{level} G_{level} ENT SET_N TRI_{level} TRI_N_{level} VGL VDD VSS "
            "tri_selector",
            kit.instance(f"load_{level}", "VDD", f"G_{level}", "VDD", "VDD", "p", targets.coarse_width_um),
        ]
    return lines


def hold_analysis():
    """hold_ns, from the end of the droop until either held level leaves its band, and sag_mv.

    A level that never leaves its band gives the whole window, so hold_ns is then a lower bound.
    """
    start = HOLD_DROOP_NS[1] + EDGE_NS
    return [
        f"tran 100p {HOLD_STOP_NS:g}n 0 {HOLD_STEP_PS}p",
        "let rail = v(vdd)[0]",
        f"let band = {BAND_SHARE:g} * rail",
        "let outside = (v(q_low) gt band) + (v(q_high) lt rail - band)",
        f"let exit_at = vecmin(time + 1 - (outside gt 0) * (time gt {start:g}n))",
        f"let end_at = exit_at * (exit_at lt {HOLD_STOP_NS:g}n) + {HOLD_STOP_NS:g}n * (exit_at ge {HOLD_STOP_NS:g}n)",
        f"let hold_ns = (end_at - {start:g}n) * 1e9",
        window_max("rise_low", "v(q_low)", HOLD_PATTERN_NS, HOLD_STOP_NS),
        window_max("fall_high", "v(vdd) - v(q_high)", HOLD_PATTERN_NS, HOLD_STOP_NS),
        "let sag_mv = (rise_low * (rise_low ge fall_high) + fall_high * (rise_low lt fall_high)) * 1000",
        window_max("start_low", "v(q_low)", HOLD_PATTERN_NS - 2, HOLD_PATTERN_NS - 1),
        window_min("start_high", "v(q_high)", HOLD_PATTERN_NS - 2, HOLD_PATTERN_NS - 1),
        window_max("flag_low", "v(tri_low)", HOLD_PATTERN_NS - 2, HOLD_PATTERN_NS - 1),
        "let started = (start_low lt band) * (start_high gt rail - band) * (flag_low lt rail / 2)",
        *stop_unless("started", "hold bench: the latches did not reach their held levels with the flag clear"),
    ]


HOLD_FIGURES = ["hold_ns", "sag_mv"]


DECKS = {
    "tspc_chain": ("Coarse chain of TSPC latches and selectors: bit time, hand-off, return to zero and keep",
                   chain_body, chain_analysis, CHAIN_FIGURES),
    "tspc_hold": ("TSPC latch hold against the worst leakage of its neighbours", hold_body, hold_analysis,
                  HOLD_FIGURES),
}


def deck_text(kit, targets, name):
    """A plain signoff deck of one bench."""
    title, body, analysis, figures = DECKS[name]
    return engine.signoff_deck(title, COMMAND.format(kit=kit.name), body(kit, targets), analysis(), figures)


def deck_path(root, kit_name, name):
    return Path(root, "benches", kit_name, f"{name}.sp")


def bench_batch(kit, targets, latch_sizes, selector_sizes, name, vgl=0.0):
    """One signoff deck as an engine batch of a single candidate, at a gate-low level of vgl volts."""
    _, body, analysis, figures = DECKS[name]
    lines = body(kit, targets)
    lines[lines.index(".param vgl=0")] = f".param vgl={vgl:g}"
    return engine.Batch(
        subcircuits=cells(kit, latch_sizes, selector_sizes),
        body="\n".join(lines),
        analysis=analysis(),
        figures=list(figures),
        candidates=[{}],
    )


# Second measurements and hand calculations


def without_keeper(text):
    """A latch netlist without the keeper's feedback devices, for the bare-node check only."""
    return "\n".join(line for line in text.splitlines() if not re.match(r"X(keeper_p|keeper_n)_", line)) + "\n"


def second_measurements(kit, targets, latch_sizes, selector_sizes, corner, run):
    """The chain bench's timing beside second measurements of the same run.

    bit_q_ns times the bit from the latch outputs Q instead of the gates, and handoff_meas_ns times the
    hand-off with ngspice's own trig and targ measure instead of the time vectors.
    """
    batch = bench_batch(kit, targets, latch_sizes, selector_sizes, "tspc_chain")
    first, last, half = FIRST_BIT, FIRST_BIT + TIMED_BITS, corner.vdd / 2
    batch.analysis = batch.analysis + [
        *(f"let q{bit}_at = vecmin(time + 1 - (v(q{bit}) gt enable_mid) * (time gt {DROOP_NS - 1:g}n))"
          for bit in (first, last)),
        f"let bit_q_ns = (q{last}_at - q{first}_at) / {TIMED_BITS} * 1e9",
        f"meas tran handoff_meas trig v(ent) val={half:g} fall=1 td={DROOP_NS - 1:g}n "
        f"targ v(g{first}) val={half:g} fall=1 td={DROOP_NS - 1:g}n",
        "let handoff_meas_ns = handoff_meas * 1e9",
    ]
    batch.figures = ["bit_ns", "bit_q_ns", "handoff_ns", "handoff_meas_ns"]
    return engine.evaluate(kit, [corner], batch, run, workers=1)[corner.name][0]


def hold_checks(kit, table, targets, latch_sizes, selector_sizes, corner, run):
    """The held low level against hand calculations at one corner of the device table.

    The bare node, with the keeper taken out, rises through the middle half of its band in C times half
    the band over the leakage of the off chain and tracking devices. Timing the middle half leaves out
    the step that the pattern's edges couple onto the node. With the keeper, the level settles where the keeper's triode
    current meets that leakage.
    """
    pmos = table.device("p").corner(corner.name)
    nmos = table.device("n").corner(corner.name)
    width = lambda part: part.fingers * part.w_finger
    leakage_ua = pmos.ioff_na_per_um * 1e-3 * (width(latch_sizes["chain_enable"]) + width(latch_sizes["track_enable_p"]))
    node = chain.node_ff({"latch": latch_sizes, "selector": selector_sizes}, kit.length_um, table, keeper=False)
    band = BAND_SHARE * corner.vdd
    keeper = latch_sizes["keeper_n"]
    enable = latch_sizes["keeper_enable_n"]
    hand = {
        "leakage_ua": leakage_ua,
        "node_ff": node,
        "bare_rise_ns": chain.bare_hold_ns(node, band / 2, leakage_ua),
        "keeper_sag_mv": chain.keeper_sag_mv(leakage_ua, nmos, [(keeper.fingers * keeper.w_finger, keeper.series),
                                                                 (width(enable), enable.series)], corner.vdd),
    }

    # Time the bare node from the worst pattern on
    bare = bench_batch(kit, targets, latch_sizes, selector_sizes, "tspc_hold")
    bare.subcircuits = without_keeper(render(kit.name, "tspc_latch", latch_sizes)) + "\n" + render(
        kit.name, "tri_selector", selector_sizes)
    bare.analysis = [
        f"tran 10p {HOLD_PATTERN_NS + 40:g}n 0 {CHAIN_STEP_PS}p",
        *(f"let low_{name} = vecmin(time + 1 - (v(q_low) gt {share * band:g}) * (time gt {HOLD_PATTERN_NS:g}n))"
          for name, share in (("quarter", 0.25), ("three_quarters", 0.75))),
        "let bare_rise_ns = (low_three_quarters - low_quarter) * 1e9",
    ]
    bare.figures = ["bare_rise_ns"]

    # Read the kept level at the end of the hold
    kept = bench_batch(kit, targets, latch_sizes, selector_sizes, "tspc_hold")
    kept.analysis = kept.analysis + ["let keeper_sag_mv = v(q_low)[length(time) - 1] * 1000"]
    kept.figures = ["keeper_sag_mv"]
    simulated = {**engine.evaluate(kit, [corner], bare, run, workers=1)[corner.name][0],
                 **engine.evaluate(kit, [corner], kept, run, workers=1)[corner.name][0]}
    return hand, simulated


def read_both(root, kit_name, latch=None, selector=None):
    """Sizes of both cells from their design files."""
    latch = latch or design_path(root, kit_name, "tspc_latch")
    selector = selector or design_path(root, kit_name, "tri_selector")
    return tspc_latch.read_design(latch), tri_selector.read_design(selector)


def gate_low_levels(path):
    """Gate-low level of each corner of the loop model's targets, VIN less the gate drive."""
    data = specification.read_toml(path, DesignError, "no targets file")
    levels = {}
    for name, entry in data.get("corners", {}).items():
        drive = entry.get("gate_drive_v") if isinstance(entry, dict) else None
        if isinstance(drive, bool) or not isinstance(drive, (int, float)):
            raise DesignError(f"{path}: [corners.{name}] has no gate_drive_v")
        levels[name] = drive
    return levels


def characterise(kit, spec, targets, root, workers, vgl_corners=(), crossings=False):
    """Both signoff decks on the schematic at every corner of the specification and the skewed corners,
    or at the 20 crossings of the kit's processes with the temperature and supply ends.

    vgl_corners names corners that run the chain a second time with the gate-low level of the loop
    model's targets instead of VSS.
    """
    latch_sizes, selector_sizes = read_both(root, kit.name)
    command = f"{COMMAND.format(kit=kit.name)} --run" + (" --crossings" if crossings else "")
    if vgl_corners:
        command += f" --level-corners {','.join(vgl_corners)}"
    run = runs.new_run(root, command)
    corners = chain.crossings(spec.conditions) if crossings else (*spec.corners, *chain.SKEWED_CORNERS)
    figures = {corner.name: {} for corner in corners}

    # Run the decks at VSS
    for name in DECKS:
        batch = bench_batch(kit, targets, latch_sizes, selector_sizes, name)
        for corner, values in engine.evaluate(kit, corners, batch, run, workers=workers).items():
            figures[corner][name] = values[0]
        print(f"characterise: {name} done at every corner", flush=True)

    # Run the chain at the gate-low level of the loop model
    levels = gate_low_levels(targets.targets_file)
    at_level = {}
    for corner in corners:
        if corner.name not in vgl_corners:
            continue
        if corner.name not in levels:
            raise DesignError(f"{targets.targets_file}: no gate drive for corner {corner.name}")
        vgl = corner.vdd - levels[corner.name]
        batch = bench_batch(kit, targets, latch_sizes, selector_sizes, "tspc_chain", vgl=vgl)
        values = engine.evaluate(kit, [corner], batch, run, workers=1)[corner.name][0]
        at_level[corner.name] = {"vgl_v": vgl, **values}
        print(f"characterise: tspc_chain done at {corner.name} with the gate-low level at {vgl:.3f} V", flush=True)

    # Check the figures against hand calculations and second measurements
    checks = {}
    if not crossings:
        hand, simulated = hold_checks(kit, devices.read(kit.name, root), targets, latch_sizes, selector_sizes,
                                      spec.corner("fast_hot"), run)
        checks = {"hold_fast_hot": {"hand": hand, "simulated": simulated},
                  "timing_slow_cold": second_measurements(kit, targets, latch_sizes, selector_sizes,
                                                          spec.corner("slow_cold"), run)}
        print("characterise: hand calculations and second measurements done", flush=True)

    # Report the figures
    names = [(deck, figure) for deck, (_, _, _, listed) in DECKS.items() for figure in listed]
    table = ["| Corner | " + " | ".join(figure for _, figure in names) + " |", "|---" * (len(names) + 1) + "|"]
    table += [f"| {corner} | " + " | ".join(f"{values[deck][figure]:.4g}" for deck, figure in names) + " |"
              for corner, values in figures.items()]
    level_table = []
    if at_level:
        level_table = ["", "Chain bench with the gate-low level of the loop model's targets:", "",
                       "| Corner | VGL (V) | " + " | ".join(CHAIN_FIGURES) + " |",
                       "|---" * (len(CHAIN_FIGURES) + 2) + "|"]
        level_table += [f"| {corner} | {values['vgl_v']:.4f} | "
                        + " | ".join(f"{values[figure]:.4g}" for figure in CHAIN_FIGURES) + " |"
                        for corner, values in at_level.items()]
    check_table = []
    if checks:
        hold, timing = checks["hold_fast_hot"], checks["timing_slow_cold"]
        check_table = [
            "", "Checks at one corner each:", "",
            "| Figure | Bench or hand calculation | Second figure |", "|---|---|---|",
            f"| bare node's rise through the middle half of its band, fast_hot | {hold['simulated']['bare_rise_ns']:.4g} ns "
            f"| {hold['hand']['bare_rise_ns']:.4g} ns by hand ({hold['hand']['node_ff']:.4g} fF, "
            f"{hold['hand']['leakage_ua']:.4g} uA) |",
            f"| held low level with the keeper, fast_hot | {hold['simulated']['keeper_sag_mv']:.4g} mV "
            f"| {hold['hand']['keeper_sag_mv']:.4g} mV by hand |",
            f"| bit time, slow_cold | {timing['bit_ns']:.4g} ns from the gates | {timing['bit_q_ns']:.4g} ns from Q |",
            f"| hand-off, slow_cold | {timing['handoff_ns']:.4g} ns | {timing['handoff_meas_ns']:.4g} ns by ngspice's measure |",
        ]
    runs.finish(run, {"figures": figures, "at_level": at_level, "checks": checks},
                ["Signoff decks of the coarse chain on the schematic of design/"
                 f"{kit.name}/tspc_latch.toml and tri_selector.toml, with VGL at VSS.", "", *table, *level_table,
                 *check_table])
    for line in table + level_table + check_table:
        print(line)
    return figures, at_level


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ortdroopsizer.blocks.chain_benches", description=__doc__)
    parser.add_argument("--kit", required=True, help=f"one of {', '.join(KITS)}")
    parser.add_argument("--spec", default="spec/wur_supply.toml")
    parser.add_argument("--targets", help="loop model targets (default: design/KIT/targets.toml)")
    parser.add_argument("--root", default=".")
    parser.add_argument("--run", action="store_true", help="run the decks on the schematic instead of writing them")
    parser.add_argument("--level-corners", default="",
                        help="comma-separated corners that also run the chain at the gate-low level")
    parser.add_argument("--crossings", action="store_true",
                        help="run at the 20 crossings of process, temperature end and supply end instead")
    parser.add_argument("--workers", type=int, default=2, help="ngspice processes at once")
    arguments = parser.parse_args(argv)
    try:
        kit = get_kit(arguments.kit)
        spec = specification.load(Path(arguments.root, arguments.spec), kit.name, arguments.root)
        targets_path = arguments.targets or Path(arguments.root, "design", kit.name, "targets.toml")
        targets = chain.targets_from(spec, targets_path)
        if arguments.run:
            level_corners = tuple(name for name in arguments.level_corners.split(",") if name)
            characterise(kit, spec, targets, arguments.root, arguments.workers, level_corners, arguments.crossings)
            return 0
    except (KitError, DesignError, ValueError, engine.EngineError, specification.SpecError) as error:
        print(f"chain_benches: {error}", file=sys.stderr)
        return 2

    # Write each deck
    for name in DECKS:
        path = deck_path(arguments.root, kit.name, name)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(deck_text(kit, targets, name))
        print(f"chain_benches: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
