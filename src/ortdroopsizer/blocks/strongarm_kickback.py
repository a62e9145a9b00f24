"""Clocked comparator kickback."""

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import devices, engine, runs, spec as specification
from ..kits import KitError
from ..netlist import DesignError, render
from ..spec import read_toml
from . import strongarm, strongarm_benches

COMMAND = "python -m ortdroopsizer.blocks.strongarm_kickback --kit {kit}"

# Source impedances of the reference line, as (resistance in ohm, decoupling in pF)
# The receiver's bias block has no stated output impedance, so the bench spans a stiff buffer,
# a decoupled resistive divider, a weak and barely decoupled one, and a line with VOUT's time
# constant and half its capacitance.
REFERENCES = {
    "ideal": (0.0, 0.0),
    "buffer_100_ohm": (100.0, 0.0),
    "divider_1k_100p": (1e3, 100.0),
    "divider_10k_1p": (1e4, 1.0),
    "matched_500_ohm_50p": (500.0, 50.0),
}

# Resistance that stands for a short, and capacitance that stands for none
SHORT_OHM = 1e-3
NONE_PF = 1e-6

# Window of one decision, from the CLK edge to its fall
EDGE_NS = 10.0
HIGH_NS = 50.0

# Figures of each reference case
CASE_FIGURES = ("charge_inp_fc", "charge_inn_fc", "arrival_ns", "vout_dip_mv", "vref_dip_mv", "mean_dip_mv", "trip_mv")


class KickbackError(RuntimeError):
    """A kickback deck that did not run, or whose output cannot be read in full."""


@dataclass(frozen=True)
class Lines:
    """Source impedances of the VOUT sense line and the comparators' input pins."""

    bank_ohm: float
    output_pf: float
    strap_ohm: float
    vref_v: float
    vrefh_v: float


def lines_of(conditions, targets_path):
    """The VOUT line at light load and the reference voltages, from the conditions and the loop targets.

    The switch bank holds VOUT at light load with the smallest drop across it, so it looks like that
    drop over the light load current. The output capacitor and the strap sit between it and the pins.
    """
    targets = read_toml(targets_path, KickbackError)
    try:
        strap = float(targets["bank"]["strap_ohm"])
    except (KeyError, TypeError, ValueError):
        raise KickbackError(f"{targets_path}: no bank.strap_ohm") from None
    supply, reference, load = conditions["supply"], conditions["reference"], conditions["load"]
    bank = (supply["vin_min"] - reference["vref"]) / (load["current_min_ma"] / 1000)
    if not bank > 0 or not strap > 0:
        raise KickbackError(f"the bank resistance {bank:g} ohm and the strap {strap:g} ohm must be positive")
    return Lines(bank_ohm=bank, output_pf=float(load["output_capacitor_pf"]), strap_ohm=strap,
                 vref_v=reference["vref"], vrefh_v=reference["vref"] + reference["vrefh_above"])


def body(lines):
    """Both comparators on the VOUT line, the fine one against VREF and the coarse one against VREFH."""
    output_load = f"{strongarm_benches.OUTPUT_LOAD_FF:g}f"
    return [
        "* Drive the supplies",
        "VDD VDD 0 {vdd}",
        "VSS VSS 0 0",
        "",
        "* Clock at 10 MHz",
        f"VCLK CLK 0 PULSE(0 {{vdd}} {EDGE_NS:g}n 100p 100p {HIGH_NS - 0.1:g}n 100n)",
        "",
        "* Hold VOUT through the switch bank at light load, with the output capacitor and the strap",
        f"VINP vout_set 0 {lines.vref_v:.6f}",
        f"RBANK vout_set vout {lines.bank_ohm:g}",
        f"COUT vout 0 {lines.output_pf:g}p",
        f"RSTRAP vout vout_pin {lines.strap_ohm:g}",
        "",
        "* Hold VREF through the reference's source impedance, and VREFH ideal",
        f"VINN vref_set 0 {lines.vref_v:.6f}",
        f"RREF vref_set vref_pin {SHORT_OHM:g}",
        f"CREF vref_pin 0 {NONE_PF:g}p",
        f"VREFH vrefh_pin 0 {lines.vrefh_v:.6f}",
        "",
        "* Sense the charge into each input pin of the fine comparator",
        "VSENSEP vout_pin INP 0",
        "VSENSEN vref_pin INN 0",
        "",
        "* Fine and coarse comparators",
        "Xdut CLK INP INN OUTP OUTN VDD VSS strongarm",
        "Xcoarse CLK vout_pin vrefh_pin OUTP_COARSE OUTN_COARSE VDD VSS strongarm",
        f"CLOADP OUTP 0 {output_load}",
        f"CLOADN OUTN 0 {output_load}",
        f"CLOADPC OUTP_COARSE 0 {output_load}",
        f"CLOADNC OUTN_COARSE 0 {output_load}",
    ]


def set_lines(bank_ohm, strap_ohm, output_pf, reference_ohm, reference_pf):
    """Control lines that set the impedances of both lines, a zero standing for a short or for no capacitor."""
    return [
        f"alter rbank = {max(bank_ohm, SHORT_OHM):g}",
        f"alter rstrap = {max(strap_ohm, SHORT_OHM):g}",
        f"alter cout = {max(output_pf, NONE_PF) * 1e-12:g}",
        f"alter rref = {max(reference_ohm, SHORT_OHM):g}",
        f"alter cref = {max(reference_pf, NONE_PF) * 1e-12:g}",
    ]


def control_lines(lines, common_mode_v):
    """Every reference case in turn, then the trip point with both lines ideal."""
    control = ["set numdgt=10", "setplot const"]
    for label, (ohm, pf) in REFERENCES.items():
        control += [f"* Reference case {label}"]
        control += set_lines(lines.bank_ohm, lines.strap_ohm, lines.output_pf, ohm, pf)
        control += decision_lines(label)
        control += ["let decided = 1"]
        control += strongarm_benches.search_lines(f"trip_mv_{label}", common_mode_v, ends="flag")
        control += [f'echo "decided_{label} = $&decided"', f'echo "trip_mv_{label} = $&trip_mv_{label}"']

    # Find the trip point with both lines ideal
    control += ["* Both lines ideal"]
    control += set_lines(0.0, 0.0, 0.0, 0.0, 0.0)
    control += strongarm_benches.search_lines("trip_ideal_mv", common_mode_v, ends="stop")
    control += ['echo "trip_ideal_mv = $&trip_ideal_mv"']
    return control


def decision_lines(label):
    """One decision from the operating point, printing the charge into each pin and the dip of each line.

    The mean of the difference of the two dips over the input pair's integration, up to the time the
    drain on the INP side falls to half of VDD, is the trip shift that the dips alone would make.
    The arrival time is twice the time from the CLK edge until half of INP's charge has come, the
    length of an even flow of the same charge.
    """
    stop = f"{EDGE_NS + HIGH_NS - 0.2:g}n"
    before = f"{EDGE_NS - 0.1:g}n"
    figures = {
        "charge_inp_fc": "charge_p * 1e15",
        "charge_inn_fc": "charge_n * 1e15",
        "arrival_ns": f"2 * (half_time - {EDGE_NS:g}e-9) * 1e9",
        "vout_dip_mv": "(vout_before - vout_low) * 1000",
        "vref_dip_mv": "(vref_before - vref_low) * 1000",
        "mean_dip_mv": "mean_dip * 1000",
    }
    lines = [
        "* Run one decision",
        f"tran 10p {EDGE_NS + HIGH_NS:g}n 0 100p",
        "",
        "* Measure charges and dips while CLK is high",
        f"meas tran charge_p integ i(vsensep) from={EDGE_NS:g}n to={stop}",
        f"meas tran charge_n integ i(vsensen) from={EDGE_NS:g}n to={stop}",
        f"meas tran vout_before find v(vout_pin) at={before}",
        f"meas tran vout_low min v(vout_pin) from={EDGE_NS:g}n to={stop}",
        f"meas tran vref_before find v(vref_pin) at={before}",
        f"meas tran vref_low min v(vref_pin) from={EDGE_NS:g}n to={stop}",
        "",
        "* Time the charge's arrival",
        "let charge_so_far = integ(i(vsensep))",
        "let half_charge = charge_p / 2",
        f"meas tran half_time when charge_so_far=$&half_charge from={EDGE_NS:g}n",
        "",
        "* Average the dips' difference while the pair integrates",
        "meas tran integration_end when v(xdut.drain_p)=0.5*v(vdd) fall=1",
        "let dip_difference = (vout_before - v(vout_pin)) - (vref_before - v(vref_pin))",
        f"meas tran mean_dip avg dip_difference from={EDGE_NS:g}n to=$&integration_end",
    ]
    for name, expression in figures.items():
        lines += [f"let {name}_{label} = {expression}", f'echo "{name}_{label} = $&{name}_{label}"']
    lines += ["setplot const", "destroy all"]
    return lines


def deck_text(kit, corner, sizes, lines, common_mode_v):
    """Deck of one corner that prints every reference case's figures and the ideal trip point."""
    return strongarm_benches.plain_deck("Clocked comparator kickback", "ortdroopsizer.blocks.strongarm_kickback", kit,
                                        corner, render(kit.name, "strongarm", sizes), body(lines),
                                        control_lines(lines, common_mode_v))


def read_figures(log):
    """Figures of every reference case and the ideal trip point from a deck's log, or KickbackError.

    Each case gives {figure: value} with decided 1 or 0, and a trip shift from the ideal trip
    point where it decided. A case whose search found no decision within the range keeps no trip.
    """
    names = ["trip_ideal_mv", *(f"{name}_{label}" for label in REFERENCES for name in (*CASE_FIGURES, "decided"))]
    values = engine.printed_figures(log, names, KickbackError)

    # Shift each case from the ideal trip point
    ideal = values["trip_ideal_mv"]
    cases = {}
    for label in REFERENCES:
        figures = {name: values[f"{name}_{label}"] for name in CASE_FIGURES}
        decided = values[f"decided_{label}"]
        if decided not in (0, 1):
            raise KickbackError(f"decided_{label} is {decided:g}, neither 0 nor 1")
        figures["decided"] = int(decided)
        figures["shift_mv"] = figures["trip_mv"] - ideal if decided else None
        if not decided:
            figures["trip_mv"] = None
        cases[label] = figures
    return ideal, cases


def hand_charge_fc(table, sizes, corner_name, common_mode_v):
    """Charge that one side of the input pair takes from its input during a decision, by hand.

    When the drains and the common source have fallen to VSS, the channel under the whole gate is
    inverted by the common mode less the threshold. The overlap charge that the drains' fall moves
    is left out.
    """
    device = table.device("n")
    part = sizes["input_p"]
    area = part.fingers * part.series * part.w_finger * device.length_um
    return area * device.cgg_on_ff_per_um2 * (common_mode_v - device.corner(corner_name).vt_v)


def hand_dip_mv(charges_fc, output_pf, bank_ohm, arrival_ns):
    """Dip of VOUT, by hand, when the comparators' charges flow evenly out of the output capacitor over the arrival time.

    The bank returns charge with the time constant of its resistance and the capacitor, so the dip
    at the end of the flow is Q / C times tau / T (1 - exp(-T / tau)).
    """
    if not output_pf > 0 or not bank_ohm > 0 or not arrival_ns > 0:
        raise KickbackError(f"the capacitor {output_pf!r} pF, the bank {bank_ohm!r} ohm and the arrival time "
                            f"{arrival_ns!r} ns must be positive")
    tau_ns = bank_ohm * output_pf * 1e-3
    return sum(charges_fc) / output_pf * tau_ns / arrival_ns * (1 - math.exp(-arrival_ns / tau_ns))


def simulate(kit, corner, sizes, lines, common_mode_v, folder):
    code, log = engine.run_plain(kit, folder, corner.name, deck_text(kit, corner, sizes, lines, common_mode_v))
    if code != 0:
        raise KickbackError(f"deck {corner.name} in {folder}: exit code {code}")
    return read_figures(log)


def main(argv=None):
    parser = strongarm_benches.design_parser("python -m ortdroopsizer.blocks.strongarm_kickback", __doc__)
    arguments = parser.parse_args(argv)
    try:
        kit, spec, design, sizes = strongarm_benches.design_inputs(arguments)
        table = devices.read(kit.name, arguments.root)
        lines = lines_of(spec.conditions, Path(arguments.root, "design", kit.name, "targets.toml"))
        command = COMMAND.format(kit=kit.name) + (f" --design {design}" if arguments.design else "")
        run = runs.new_run(arguments.root, command)

        # Run each corner on its own thread
        with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
            futures = {corner.name: pool.submit(simulate, kit, corner, sizes, lines, lines.vref_v,
                                                Path(run.folder, corner.name)) for corner in spec.corners}
            found = {name: future.result() for name, future in futures.items()}
    except (KitError, DesignError, ValueError, devices.DeviceError, KickbackError, OSError,
            specification.SpecError) as error:
        print(f"strongarm_kickback: {error}", file=sys.stderr)
        return 2

    # Tabulate each corner and case
    results, table_lines = {}, []
    table_lines += ["| Corner | Reference line | Charge INP (fC) | Charge INN (fC) | Arrival (ns) | VOUT dip (mV) | "
                    "VREF dip (mV) | Mean dip difference (mV) | Trip shift (mV) |", "|---" * 9 + "|"]
    for corner in spec.corners:
        ideal, cases = found[corner.name]
        charge = hand_charge_fc(table, sizes, corner.name, lines.vref_v)
        ideal_case = cases["ideal"]
        dip = hand_dip_mv([ideal_case["charge_inp_fc"]] * 2, lines.output_pf, lines.bank_ohm, ideal_case["arrival_ns"])
        results[corner.name] = {"trip_ideal_mv": ideal, "hand_charge_fc": charge, "hand_dip_mv": dip, "cases": cases}
        for label, figures in cases.items():
            shift = "no decision" if figures["shift_mv"] is None else f"{figures['shift_mv']:.3f}"
            table_lines.append(
                f"| {corner.name} | {label} | {figures['charge_inp_fc']:.1f} | {figures['charge_inn_fc']:.1f} | "
                f"{figures['arrival_ns']:.2f} | {figures['vout_dip_mv']:.3f} | {figures['vref_dip_mv']:.3f} | "
                f"{figures['mean_dip_mv']:.3f} | {shift} |")

    # Set the hand figures beside the ideal line's
    hand_lines = ["| Corner | Hand charge (fC) | Charge INP (fC) | Hand VOUT dip (mV) | VOUT dip (mV) |",
                  "|---|---|---|---|---|"]
    for corner in spec.corners:
        values, ideal_case = results[corner.name], results[corner.name]["cases"]["ideal"]
        hand_lines.append(f"| {corner.name} | {values['hand_charge_fc']:.1f} | {ideal_case['charge_inp_fc']:.1f} | "
                          f"{values['hand_dip_mv']:.3f} | {ideal_case['vout_dip_mv']:.3f} |")
    runs.finish(run, {"design": str(design), "lines": lines.__dict__, "references": REFERENCES, "corners": results},
                [f"Kickback of {design}: both comparators on the VOUT line ({lines.bank_ohm:.0f} ohm of bank, "
                 f"{lines.output_pf:g} pF, {lines.strap_ohm:g} ohm of strap), the fine one against VREF behind "
                 "each reference line and the coarse one against an ideal VREFH. Charges and dips are taken while "
                 "CLK is high, and each trip shift is from the trip point with both lines ideal. The hand dip "
                 "takes both comparators' charge from the ideal line's case, flowing evenly over its arrival time.", "",
                 *table_lines, "", *hand_lines])
    for line in table_lines + [""] + hand_lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
