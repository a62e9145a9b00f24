"""Clocked comparator kickback against hand figures."""

from pathlib import Path

import pytest

from ortdroopsizer import devices, spec as specification
from ortdroopsizer.blocks import strongarm
from ortdroopsizer.blocks import strongarm_kickback as kickback
from ortdroopsizer.blocks.strongarm_kickback import KickbackError, read_figures
from ortdroopsizer.kits import get_kit
from ortdroopsizer.netlist import design_path

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "strongarm_kickback"

# Allowed misses of the hand figures
# The hand charge leaves out the overlap charge of the drains' fall, 19 % at tt in run 45.
CHARGE_AGREEMENT = 0.30
DIP_AGREEMENT = 0.30
SHIFT_AGREEMENT = 0.20


def good_log():
    return (CASES / "tt_figures.txt").read_text()


def spec():
    return specification.load(ROOT / "spec" / "wur_supply.toml", "sky130", ROOT)


# Lines


def test_lines_of_the_light_load():
    print("strongarm_kickback: bank resistance at light load")
    lines = kickback.lines_of(spec().conditions, ROOT / "design" / "sky130" / "targets.toml")

    # Hand figure: (0.95 V - 0.900 V) / 0.2 mA
    assert lines.bank_ohm == pytest.approx(250.0)
    assert lines.output_pf == 100
    assert lines.strap_ohm == 4.0
    assert lines.vrefh_v == pytest.approx(0.920)


def test_lines_without_strap_fail():
    print("strongarm_kickback: targets without the strap")
    with pytest.raises(KickbackError, match="strap_ohm"):
        kickback.lines_of(spec().conditions, CASES / "targets_without_strap.toml")


def test_lines_without_targets_fail(tmp_path):
    print("strongarm_kickback: missing targets file")
    with pytest.raises(KickbackError, match="no such file"):
        kickback.lines_of(spec().conditions, tmp_path / "targets.toml")


# Log reader


def test_reader_takes_every_case():
    print("strongarm_kickback: reader on the figure lines of run 45 at tt")
    ideal, cases = read_figures(good_log())
    assert ideal == pytest.approx(0.00610352)
    assert set(cases) == set(kickback.REFERENCES)
    assert cases["ideal"]["charge_inp_fc"] == pytest.approx(262.122)
    assert cases["ideal"]["shift_mv"] == pytest.approx(1.32446 - 0.00610352)
    assert cases["buffer_100_ohm"]["shift_mv"] == pytest.approx(-0.408936 - 0.00610352)


def test_reader_keeps_no_trip_without_a_decision():
    print("strongarm_kickback: a case whose search found no decision")
    _, cases = read_figures(good_log())
    assert cases["divider_10k_1p"]["decided"] == 0
    assert cases["divider_10k_1p"]["trip_mv"] is None
    assert cases["divider_10k_1p"]["shift_mv"] is None
    assert cases["divider_10k_1p"]["vref_dip_mv"] == pytest.approx(116.336)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("trip_ideal_mv = 0.00610352\n", ""), "0 lines print trip_ideal_mv"),
    (lambda text: text.replace("vout_dip_mv_ideal = 3.9798", "vout_dip_mv_ideal = nan"), "not finite"),
    (lambda text: text.replace("charge_inp_fc_ideal = 262.122", "charge_inp_fc_ideal = 26x2"), "not a number"),
    (lambda text: text + "trip_ideal_mv = 0.1\n", "2 lines print trip_ideal_mv"),
    (lambda text: text.replace("decided_ideal = 1", "decided_ideal = 2"), "neither 0 nor 1"),
    (lambda text: text + "Error: measure  charge_p  integ : out of interval\n", "log line"),
    (lambda text: "", "0 lines print trip_ideal_mv"),
])
def test_reader_refuses_bad_logs(change, message):
    print(f"strongarm_kickback: reader refuses a log with {message}")
    with pytest.raises(KickbackError, match=message):
        read_figures(change(good_log()))


# Hand figures


def test_hand_charge_by_hand():
    print("strongarm_kickback: hand charge of the design at tt")
    table = devices.read("sky130", ROOT)
    sizes = strongarm.read_design(design_path(ROOT, "sky130", "strongarm"))

    # 24 fingers of 7.575 um by 0.35 um, 8.338 fF/um^2, 0.900 V less a 0.5003 V threshold
    assert kickback.hand_charge_fc(table, sizes, "tt", 0.900) == pytest.approx(
        24 * 7.575 * 0.35 * 8.338 * (0.900 - 0.5003), rel=1e-6)


def test_hand_dip_by_hand():
    print("strongarm_kickback: hand dip of two charges on 100 pF and 250 ohm over 10 ns")

    # Hand figure: 512 fC / 100 pF x 25 ns / 10 ns x (1 - exp(-0.4)) = 5.12 mV x 0.82420
    assert kickback.hand_dip_mv([262.0, 250.0], 100.0, 250.0, 10.0) == pytest.approx(4.2199, rel=1e-4)
    assert kickback.hand_dip_mv([250.0, 262.0], 100.0, 250.0, 10.0) == pytest.approx(4.2199, rel=1e-4)


def test_hand_dip_of_a_quick_flow_is_charge_over_capacitance():
    print("strongarm_kickback: hand dip of a flow much shorter than the time constant")
    assert kickback.hand_dip_mv([262.0, 250.0], 100.0, 250.0, 0.01) == pytest.approx(5.12, rel=1e-3)


@pytest.mark.parametrize("output_pf, bank_ohm, arrival_ns", [(0.0, 250.0, 10.0), (100.0, 0.0, 10.0),
                                                            (100.0, 250.0, 0.0), (100.0, 250.0, -1.0)])
def test_hand_dip_needs_positive_figures(output_pf, bank_ohm, arrival_ns):
    print(f"strongarm_kickback: hand dip of {output_pf} pF, {bank_ohm} ohm and {arrival_ns} ns")
    with pytest.raises(KickbackError, match="must be positive"):
        kickback.hand_dip_mv([262.0, 250.0], output_pf, bank_ohm, arrival_ns)


# Simulation against the hand figures


def test_simulation_against_hand_figures(tmp_path):
    print("strongarm_kickback: one corner of the design against its hand figures, about a minute")
    kit = get_kit("sky130")
    conditions = spec()
    table = devices.read("sky130", ROOT)
    sizes = strongarm.read_design(design_path(ROOT, "sky130", "strongarm"))
    lines = kickback.lines_of(conditions.conditions, ROOT / "design" / "sky130" / "targets.toml")
    corner = conditions.corner("tt")
    ideal, cases = kickback.simulate(kit, corner, sizes, lines, lines.vref_v, tmp_path)
    case = cases["ideal"]
    print(f"strongarm_kickback: charge {case['charge_inp_fc']:.1f} fC, dip {case['vout_dip_mv']:.3f} mV, "
          f"shift {case['shift_mv']:.3f} mV, mean dip {case['mean_dip_mv']:.3f} mV")

    # Compare the charge into INP with the inverted channel
    hand = kickback.hand_charge_fc(table, sizes, "tt", lines.vref_v)
    assert abs(hand / case["charge_inp_fc"] - 1) < CHARGE_AGREEMENT

    # Compare the VOUT dip with both charges flowing evenly out of the output capacitor
    # The coarse comparator's INP sits at the same common mode and takes the same charge.
    dip = kickback.hand_dip_mv([case["charge_inp_fc"], case["charge_inp_fc"]], lines.output_pf, lines.bank_ohm,
                               case["arrival_ns"])
    print(f"strongarm_kickback: arrival {case['arrival_ns']:.2f} ns, hand dip {dip:.3f} mV")
    assert abs(dip / case["vout_dip_mv"] - 1) < DIP_AGREEMENT

    # Compare the trip shift with the mean dip while the pair integrates
    # VOUT dips while VREF holds, so INP must start higher and the shift is positive.
    assert case["shift_mv"] > 0
    assert abs(case["mean_dip_mv"] / case["shift_mv"] - 1) < SHIFT_AGREEMENT
