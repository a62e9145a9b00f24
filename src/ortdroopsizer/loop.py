"""Closed-loop model of the regulator."""

import heapq
import math
from dataclasses import dataclass, field, fields, replace
from pathlib import Path

import numpy as np

from .spec import read_toml


COARSE_UNITS = 16
FINE_UNITS = 32
RATIO = 32
TOTAL_UNITS = COARSE_UNITS * RATIO + FINE_UNITS

# Set the bank table grid
GRID_STEP_V = 0.0005
GRID_LOW_V = 0.5
STRAP_ITERATIONS = 60

# Set the settle condition
SETTLE_PERIODS = 5
SETTLE_SPAN_UNITS = 2

# Order events that fall on one instant
ORDER = {"load": 0, "ent": 1, "chain": 2, "handoff": 3, "sample": 4, "edge": 5, "writeback": 6, "t3": 7, "end": 8}


class LoopError(ValueError):
    """A loop design or case that cannot be modelled."""


# Design of the loop


@dataclass(frozen=True)
class Timing:
    """Delays of the blocks at one corner, in ns."""

    ctcomp_fall_ns: float
    ctcomp_rise_ns: float
    bit_ns: float
    handoff_ns: float
    clock_delay_ns: float
    generator_ns: float
    register_ns: float
    period_ns: float = 100.0

    @property
    def update_ns(self):
        """CLK rise to the switches taking a register's new code."""
        return self.clock_delay_ns + self.generator_ns + self.register_ns


@dataclass(frozen=True)
class Rules:
    """Control rules of the registers.

    step_down names the rule above VREFH. 'plain' steps the coarse code down
    with the fine code held, and the fine code only while the coarse code is 0.
    'floor' does the same, but never takes the coarse code below one above the
    code from which the last droop started, and hands the descent to the fine
    register there. floor_periods ends a floor that many CLK periods after the
    droop that set it.
    """

    step_down: str = "plain"
    fine_step_above: int = 1
    floor_periods: int = 0


@dataclass(frozen=True)
class Offsets:
    """Input offsets of the comparators in mV, positive raising the threshold."""

    fine_mv: float = 0.0
    coarse_mv: float = 0.0
    ctcomp_mv: float = 0.0


@dataclass(frozen=True)
class Design:
    """What the loop model needs of the regulator, read from a loop design file."""

    name: str
    fine_width_um: float
    strap_ohm: float
    unit_cap_ua: float | None
    start_total: int | None
    timing_slow: Timing
    timing_scale: dict
    rules: Rules
    sigma_fine_mv: float
    sigma_ctcomp_mv: float
    sigma_coarse_mv: float
    path: str = ""


def _number(path, where, table, key, positive=True, optional=False):
    value = table.get(key) if isinstance(table, dict) else None
    if value is None and optional:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LoopError(f"{path}: [{where}] needs a number {key}")
    if positive and value <= 0:
        raise LoopError(f"{path}: [{where}] {key} must be positive, not {value}")
    return float(value)


def read_design(path):
    """A loop design file, checked in full."""
    path = Path(path)
    data = read_toml(path, LoopError, "no loop design file")

    # Read the bank
    bank = data.get("bank")
    width = _number(path, "bank", bank, "fine_width_um")
    strap = _number(path, "bank", bank, "strap_ohm", positive=False)
    if strap < 0:
        raise LoopError(f"{path}: [bank] strap_ohm must not be negative")
    cap = _number(path, "bank", bank, "unit_cap_ua", optional=True)
    start = bank.get("start_total")
    if start is not None and (isinstance(start, bool) or not isinstance(start, int) or not 0 <= start <= TOTAL_UNITS):
        raise LoopError(f"{path}: [bank] start_total must be a whole number from 0 to {TOTAL_UNITS}")

    # Read the slow-corner delays and their scale at the other corners
    timing = data.get("timing")
    keys = [item.name for item in fields(Timing) if item.name != "period_ns"]
    slow = Timing(**{key: _number(path, "timing", timing, key) for key in keys})
    scale = data.get("timing_scale")
    if not isinstance(scale, dict) or not scale:
        raise LoopError(f"{path}: no [timing_scale]")
    factors = {}
    for corner, entry in scale.items():
        factors[corner] = {
            "gates": _number(path, f"timing_scale.{corner}", entry, "gates"),
            "ctcomp": _number(path, f"timing_scale.{corner}", entry, "ctcomp"),
        }

    # Read the rules
    rules_table = data.get("rules", {})
    if not isinstance(rules_table, dict):
        raise LoopError(f"{path}: [rules] is not a table")
    step_down = rules_table.get("step_down", "plain")
    if step_down not in ("plain", "floor"):
        raise LoopError(f"{path}: [rules] step_down must be plain or floor, not {step_down!r}")
    fine_step = rules_table.get("fine_step_above", 1)
    floor_periods = rules_table.get("floor_periods", 0)
    for key, value in (("fine_step_above", fine_step), ("floor_periods", floor_periods)):
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise LoopError(f"{path}: [rules] {key} must be a whole number")
    if fine_step < 1:
        raise LoopError(f"{path}: [rules] fine_step_above must be at least 1")
    rules = Rules(step_down, fine_step, floor_periods)

    # Read the offset targets
    offsets = data.get("offset_sigma")
    sigmas = [_number(path, "offset_sigma", offsets, key, positive=False) for key in ("fine_mv", "ctcomp_mv", "coarse_mv")]
    if min(sigmas) < 0:
        raise LoopError(f"{path}: [offset_sigma] must not be negative")
    return Design(str(data.get("name", path.stem)), width, strap, cap, start, slow, factors, rules, *sigmas, path=str(path))


def timing_at(design, corner_name):
    """Delays at one corner, from the slow-corner targets and the corner's scale."""
    if corner_name not in design.timing_scale:
        raise LoopError(f"{design.path}: no timing scale for corner {corner_name}")
    scale = design.timing_scale[corner_name]
    slow = design.timing_slow
    return Timing(
        ctcomp_fall_ns=slow.ctcomp_fall_ns * scale["ctcomp"],
        ctcomp_rise_ns=slow.ctcomp_rise_ns * scale["ctcomp"],
        bit_ns=slow.bit_ns * scale["gates"],
        handoff_ns=slow.handoff_ns * scale["gates"],
        clock_delay_ns=slow.clock_delay_ns * scale["gates"],
        generator_ns=slow.generator_ns * scale["gates"],
        register_ns=slow.register_ns * scale["gates"],
    )


# Bank of power switches


@dataclass(frozen=True)
class Conditions:
    """Operating conditions that the model reads from the specification."""

    vref: float
    vrefh: float
    vrefl: float
    capacitor_f: float
    light_a: float
    heavy_a: float
    edge_ns: float
    period_ns: float


def conditions_of(spec):
    try:
        reference = spec.conditions["reference"]
        load = spec.conditions["load"]
        clock = spec.conditions["clock"]
        vref = float(reference["vref"])
        return Conditions(
            vref=vref,
            vrefh=vref + float(reference["vrefh_above"]),
            vrefl=vref - float(reference["vrefl_below"]),
            capacitor_f=float(load["output_capacitor_pf"]) * 1e-12,
            light_a=float(load["current_min_ma"]) * 1e-3,
            heavy_a=float(load["current_max_ma"]) * 1e-3,
            edge_ns=float(load["edge_ns"]),
            period_ns=1e3 / float(clock["frequency_mhz"]),
        )
    except (KeyError, TypeError, ValueError, ZeroDivisionError) as error:
        raise LoopError(f"specification lacks a reference, load or clock figure ({error})") from error


@dataclass
class Bank:
    """Current of the bank into VOUT for every total code, tabulated against VOUT."""

    corner: str
    vin: float
    gate_drive_v: float
    unit_ua: float
    fine_width_um: float
    strap_ohm: float
    low_v: float
    step_v: float
    current: list = field(repr=False)
    leakage_ua: float = 0.0

    def at(self, total, vout):
        """Current in A and its fall per volt of VOUT."""
        row = self.current[total]
        position = (vout - self.low_v) / self.step_v
        index = int(position)
        if index < 0:
            index, position = 0, 0.0
        elif index >= len(row) - 1:
            index, position = len(row) - 2, float(len(row) - 1)
        fraction = position - index
        low, high = row[index], row[index + 1]
        return low + fraction * (high - low), (low - high) / self.step_v

    def equilibrium(self, total, load_a):
        """VOUT at which the bank carries the load, or VIN if it carries more at any VOUT."""
        row = np.asarray(self.current[total])
        grid = self.low_v + self.step_v * np.arange(row.size)
        if row[0] < load_a:
            return float(grid[0])
        above = np.nonzero(row < load_a)[0]
        if above.size == 0:
            return float(grid[-1])
        index = above[0]
        fraction = (row[index - 1] - load_a) / (row[index - 1] - row[index])
        return float(grid[index - 1] + fraction * self.step_v)


def gate_drive(corner, width_um, cap_ua, drain_v):
    """Gate drive |VGS| of the switches: full, or the largest that keeps a fine unit at or below the cap."""
    if cap_ua is None or corner.current_ua(width_um, corner.vin, drain_v) <= cap_ua:
        return corner.vin
    low, high = 0.0, corner.vin
    for _ in range(60):
        middle = 0.5 * (low + high)
        if corner.current_ua(width_um, middle, drain_v) > cap_ua:
            high = middle
        else:
            low = middle
    return low


def make_bank(table, corner_name, design, conditions, process_corner=None, vin=None):
    """Tabulate the bank at one corner with the straps in series.

    process_corner and vin take the switch curves of one table corner at another
    VIN, which the table allows because source and bulk are tied.
    """
    corner = table.corner(process_corner or corner_name)
    if vin is not None:
        corner = replace(corner, vin=vin)
    drain_v = corner.vin - conditions.vref
    if drain_v <= 0:
        raise LoopError(f"corner {corner_name}: VIN {corner.vin} V is not above VREF")
    drive = gate_drive(corner, design.fine_width_um, design.unit_cap_ua, drain_v)
    unit_ua = corner.current_ua(design.fine_width_um, drive, drain_v)

    # Interpolate the unit curves on the drain grid
    on_curve = corner.curve(drive) * design.fine_width_um * 1e-6
    off_curve = corner.curve(0.0) * design.fine_width_um * 1e-6
    drain_grid = table.vds_v

    # Solve the strap drop for every code and VOUT at once
    vout = np.arange(GRID_LOW_V, corner.vin + GRID_STEP_V / 2, GRID_STEP_V)
    totals = np.arange(TOTAL_UNITS + 1)[:, None]
    headroom = np.clip(corner.vin - vout, 0.0, None)[None, :]
    current = np.zeros((totals.size, vout.size))
    for _ in range(STRAP_ITERATIONS):
        drain = np.clip(headroom - current * design.strap_ohm, 0.0, drain_grid[-1])
        target = totals * np.interp(drain, drain_grid, on_curve) + (TOTAL_UNITS - totals) * np.interp(drain, drain_grid, off_curve)
        current = 0.5 * current + 0.5 * target
    residual = np.max(np.abs(current - target))
    if residual > 1e-9:
        raise LoopError(f"corner {corner_name}: strap drop did not converge (residual {residual:.2e} A)")
    leakage = float(TOTAL_UNITS * np.interp(drain_v, drain_grid, off_curve) * 1e6)
    return Bank(corner_name, corner.vin, drive, unit_ua, design.fine_width_um, design.strap_ohm, GRID_LOW_V,
                GRID_STEP_V, [row.tolist() for row in current], leakage)


def code_for(bank, load_a, vout):
    """Lowest total code whose bank carries the load at that VOUT."""
    for total in range(TOTAL_UNITS + 1):
        if bank.at(total, vout)[0] >= load_a:
            return total
    return None


def split(total):
    """Coarse and fine code of a total, with the fine code from 1 to 32 above zero."""
    if total <= FINE_UNITS:
        return 0, total
    coarse = (total - 1) // RATIO
    coarse = min(coarse, COARSE_UNITS)
    return coarse, total - RATIO * coarse


# Load current


@dataclass(frozen=True)
class Load:
    """Piecewise-linear load current, times in ns and currents in A."""

    points: tuple

    def __post_init__(self):
        times = [point[0] for point in self.points]
        if not self.points or any(b < a for a, b in zip(times, times[1:])):
            raise LoopError("load points must be given in time order")

    def at(self, time_ns):
        points = self.points
        if time_ns <= points[0][0]:
            return points[0][1]
        for (t0, i0), (t1, i1) in zip(points, points[1:]):
            if time_ns <= t1:
                if t1 == t0:
                    return i1
                return i0 + (i1 - i0) * (time_ns - t0) / (t1 - t0)
        return points[-1][1]

    def breakpoints(self):
        return [point[0] for point in self.points]


# The model


@dataclass
class Trace:
    """What the model records: VOUT at every step, and the control at every change."""

    time_ns: list = field(default_factory=list)
    vout: list = field(default_factory=list)
    en_t: list = field(default_factory=list)
    coarse_on: list = field(default_factory=list)
    fine: list = field(default_factory=list)
    edges: list = field(default_factory=list)
    droop_starts: list = field(default_factory=list)
    recoveries: list = field(default_factory=list)
    writebacks: list = field(default_factory=list)
    t3s: list = field(default_factory=list)
    pulses_ns: list = field(default_factory=list)


class Loop:
    """Event-driven model of the regulator.

    The control is a queue of events: CLK samples of both strong-arms, the
    registers' edge, the ctcomp output, the latch chain, the write-back and the
    t3 edge. VOUT is integrated between events in steps of at most step_ns,
    each step exact for the bank linearised at its start and the load at its
    middle.
    """

    def __init__(self, bank, timing, rules, conditions, offsets=Offsets(), step_ns=0.1, phase_ns=0.0):
        # Take each decision before the strong-arms reset at the CLK fall
        edge_ns = timing.clock_delay_ns + timing.generator_ns
        if edge_ns >= conditions.period_ns / 2:
            raise LoopError(f"the registers' edge {edge_ns:g} ns after the CLK rise comes after the strong-arms "
                            f"reset at the CLK fall")
        if timing.update_ns >= conditions.period_ns:
            raise LoopError(f"update delay {timing.update_ns:g} ns must be below one CLK period")
        self.bank = bank
        self.timing = replace(timing, period_ns=conditions.period_ns)
        self.rules = rules
        self.conditions = conditions
        self.offsets = offsets
        self.step_ns = step_ns
        self.phase_ns = phase_ns
        self.threshold_ct = conditions.vrefl + offsets.ctcomp_mv * 1e-3
        self.threshold_fine = conditions.vref + offsets.fine_mv * 1e-3
        self.threshold_coarse = conditions.vrefh + offsets.coarse_mv * 1e-3

    # Clock of the registers

    def clock_delayed_high(self, time_ns):
        """Level of the delayed CLK that both CLK_1 branches run from."""
        period = self.timing.period_ns
        phase = (time_ns - self.phase_ns - self.timing.clock_delay_ns) % period
        return phase < period / 2

    def clock_high(self, time_ns):
        period = self.timing.period_ns
        return (time_ns - self.phase_ns) % period < period / 2

    def next_delayed_edge(self, time_ns, rising):
        """Next rising or falling edge of the delayed CLK after a time."""
        period = self.timing.period_ns
        offset = self.phase_ns + self.timing.clock_delay_ns + (0.0 if rising else period / 2)
        count = math.floor((time_ns - offset) / period) + 1
        return offset + count * period

    # Event queue

    def schedule(self, time_ns, kind, token=None):
        heapq.heappush(self.queue, (time_ns, ORDER[kind], self.sequence, kind, token))
        self.sequence += 1

    # Run

    def run(self, load, duration_ns, start_total, start_vout=None, record=True):
        """Run from the start code with the latches tracking it and EN_T high."""
        timing = self.timing
        self.queue, self.sequence = [], 0
        self.coarse, self.fine = split(start_total)
        self.latch = self.coarse
        self.latch_owns = False
        self.en_t = True
        self.en_tri = True
        self.input_above = True
        self.floor = None
        self.floor_start = self.coarse
        self.floor_until = 0.0
        self.decision = None
        self.t3_at = -math.inf
        self.tokens = {"ent": 0, "chain": 0, "writeback": 0, "t3": 0}
        self.pending_ent = None
        self.trace = Trace()
        self.record = record
        self.now = 0.0

        # Start VOUT where the start code carries the load
        self.vout = self.bank.equilibrium(start_total, load.at(0.0)) if start_vout is None else start_vout
        self.input_above = self.vout > self.threshold_ct
        if not self.input_above:
            self.set_input(False, 0.0)

        # Queue the clock, the load corners and the end
        period = timing.period_ns
        count = math.ceil((0.0 - self.phase_ns) / period)
        while self.phase_ns + count * period < duration_ns:
            sample = self.phase_ns + count * period
            self.schedule(sample, "sample")
            self.schedule(sample + timing.update_ns, "edge")
            count += 1
        for point in load.breakpoints():
            if 0.0 < point < duration_ns:
                self.schedule(point, "load")
        self.schedule(duration_ns, "end")
        self.note()

        # Step through events, integrating up to the earliest one each time.
        # An EN_T change queued while integrating can come before the event aimed at,
        # so the integration stops at whatever is first in the queue.
        while self.queue:
            self.advance(load)
            time_ns, _, _, kind, token = heapq.heappop(self.queue)
            if kind == "end":
                break
            getattr(self, f"on_{kind}")(token)
            self.note()
        return self.trace

    def note(self):
        if not self.record:
            return
        trace = self.trace
        trace.time_ns.append(self.now)
        trace.vout.append(self.vout)
        trace.en_t.append(1 if self.en_t else 0)
        trace.coarse_on.append(self.coarse_on())
        trace.fine.append(self.fine)

    def coarse_on(self):
        return self.latch if self.latch_owns else self.coarse

    def total_on(self):
        return RATIO * self.coarse_on() + self.fine

    # Integrate VOUT

    def advance(self, load):
        capacitor = self.conditions.capacitor_f
        while self.now < self.queue[0][0] - 1e-12:
            step = min(self.step_ns, self.queue[0][0] - self.now)
            current, slope = self.bank.at(self.total_on(), self.vout)
            load_a = load.at(self.now + step / 2)
            seconds = step * 1e-9
            if slope > 1e-9:
                final = self.vout + (current - load_a) / slope
                new = final + (self.vout - final) * math.exp(-slope * seconds / capacitor)
            else:
                new = self.vout + (current - load_a) * seconds / capacitor
            old, before = self.vout, self.now
            self.vout, self.now = new, self.now + step

            # Watch the ctcomp input
            above = new > self.threshold_ct
            if above != self.input_above:
                fraction = (self.threshold_ct - old) / (new - old) if new != old else 1.0
                self.set_input(above, before + fraction * step)
            if self.record:
                self.trace.time_ns.append(self.now)
                self.trace.vout.append(self.vout)
                self.trace.en_t.append(1 if self.en_t else 0)
                self.trace.coarse_on.append(self.coarse_on())
                self.trace.fine.append(self.fine)

    # Continuous comparator with an inertial delay in each direction

    def set_input(self, above, time_ns):
        self.input_above = above
        self.tokens["ent"] += 1
        if above == self.en_t:
            self.pending_ent = None
            return
        delay = self.timing.ctcomp_rise_ns if above else self.timing.ctcomp_fall_ns
        self.pending_ent = above
        self.schedule(max(time_ns + delay, self.now), "ent", self.tokens["ent"])

    def on_ent(self, token):
        if token != self.tokens["ent"] or self.pending_ent is None:
            return
        level = self.pending_ent
        self.pending_ent = None
        if level:
            self.recover()
        else:
            self.droop()

    def droop(self):
        """EN_T falls: clear EN_TRI by level, open the latches and start the chain."""
        timing = self.timing
        self.en_t = False
        self.trace.droop_starts.append(self.now)
        if self.en_tri:
            self.floor_start = self.coarse
        self.en_tri = False
        for kind in ("writeback", "t3"):
            self.tokens[kind] += 1

        # Set the floor of the coarse step-down
        if self.rules.step_down == "floor":
            self.floor = min(COARSE_UNITS, self.floor_start + 1)
            self.floor_until = self.now + self.rules.floor_periods * timing.period_ns

        # Hand the gates to the latches and start the chain
        if not self.latch_owns:
            self.schedule(self.now + timing.handoff_ns, "handoff")
        self.tokens["chain"] += 1
        self.schedule(self.now + timing.bit_ns, "chain", self.tokens["chain"])

    def on_handoff(self, token):
        if not self.en_tri:
            self.latch_owns = True

    def on_chain(self, token):
        if token != self.tokens["chain"] or self.en_t or self.latch >= COARSE_UNITS:
            return
        self.latch += 1
        self.schedule(self.now + self.timing.bit_ns, "chain", self.tokens["chain"])

    def recover(self):
        """EN_T rises: close the latches and ask the generator for one CLK_1 edge.

        CLK_1 is the delayed CLK, or its inverse, gated by EN_T. Both of its edges
        pass the same gate, so each comes generator_ns after its cause, and the
        registers show a new code register_ns after a CLK_1 rise.
        """
        timing = self.timing
        self.en_t = True
        self.trace.recoveries.append(self.now)
        self.tokens["chain"] += 1

        # Pick the branch from CLK at t2, as the select flip-flop does
        delayed_high = self.clock_delayed_high(self.now)
        if self.clock_high(self.now):
            if delayed_high:
                rise = self.now
            else:
                rise = self.next_delayed_edge(self.now, rising=True)
            end = self.next_delayed_edge(rise, rising=False)
        else:
            if not delayed_high:
                rise = self.now
            else:
                rise = self.next_delayed_edge(self.now, rising=False)
            end = self.next_delayed_edge(rise, rising=True)

        # Delay both edges through the gate
        rise += timing.generator_ns
        end += timing.generator_ns
        self.pulse_ns = end - rise
        self.clk1_rise = rise
        self.tokens["writeback"] += 1
        self.schedule(rise + timing.register_ns, "writeback", self.tokens["writeback"])

    def on_writeback(self, token):
        if token != self.tokens["writeback"] or not self.en_t:
            return
        timing = self.timing
        self.coarse = self.latch
        self.trace.writebacks.append(self.now)
        self.trace.pulses_ns.append(self.pulse_ns)

        # Set EN_TRI on the next CLK_1 rise of the CLK branch
        next_rise = self.next_delayed_edge(self.clk1_rise - timing.generator_ns, rising=True) + timing.generator_ns
        self.tokens["t3"] += 1
        self.schedule(next_rise + timing.register_ns, "t3", self.tokens["t3"])

    def on_t3(self, token):
        if token != self.tokens["t3"] or not self.en_t:
            return
        self.en_tri = True
        self.latch_owns = False
        self.latch = self.coarse
        self.t3_at = self.now
        self.trace.t3s.append(self.now)

    # Clocked comparators and registers

    def on_sample(self, token):
        self.decision = (self.vout > self.threshold_coarse, self.vout < self.threshold_fine, self.now)

    def on_load(self, token):
        return

    def on_edge(self, token):
        decision, self.decision = self.decision, None

        # Hold on the t3 edge itself, which EN_TRI meets low
        on_t3 = abs(self.now - self.t3_at) < 1e-6
        if not self.en_tri or decision is None or on_t3:
            self.trace.edges.append((self.now, RATIO * self.coarse + self.fine, self.en_t, False))
            return
        high, low, _ = decision
        if high:
            self.step_down()
        elif low:
            self.step_fine(+1)
        else:
            self.step_fine(-1)
        self.latch = self.coarse
        self.trace.edges.append((self.now, RATIO * self.coarse + self.fine, self.en_t, True))

    def step_fine(self, direction):
        """One fine step with the carry and the borrow on the same edge."""
        if direction > 0:
            if self.fine < FINE_UNITS:
                self.fine += 1
            elif self.coarse < COARSE_UNITS:
                self.coarse, self.fine = self.coarse + 1, 1
        else:
            if self.fine > 0:
                self.fine -= 1
            elif self.coarse > 0:
                self.coarse, self.fine = self.coarse - 1, FINE_UNITS - 1
                if self.floor is not None and self.coarse < self.floor:
                    self.floor = self.coarse

    def step_down(self):
        """Step down above VREFH."""
        rules = self.rules
        floor = 0
        if rules.step_down == "floor" and self.floor is not None:
            if rules.floor_periods and self.now > self.floor_until:
                self.floor = None
            else:
                floor = self.floor
        if self.coarse > floor:
            self.coarse -= 1
            return
        for _ in range(rules.fine_step_above):
            self.step_fine(-1)
