#!/usr/bin/env python3
"""Settled regulation bench."""

import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import decks  # noqa: E402
import loopmeas  # noqa: E402
from loopmeas import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "regulation.sp"
TRIP_DECK = ROOT / "benches" / "trips.sp"
ARRAY_DECK = ROOT / "benches" / "model" / "array.sp"
CODE_DECK = ROOT / "benches" / "array_code.sp"
NOISE_DECK = ROOT / "benches" / "blocks" / "comparator_noise.sp"

VREF = 0.5
WINDOW_HALF = 0.020
RUN_SECONDS = 1.2e-6
# a run that goes on while the loop counts ends sooner: it is judged only if
# the code then holds for the judged cycles, which it cannot within this span
CONTINUE_SECONDS = 0.8e-6
LEAD_SECONDS = 0.5e-6
INSIDE_MARGIN = 1e-3
CONVERGED = 1e-3
MAX_RESTARTS = 4
MAX_RUNS = 8
MIN_PROJECTION_CYCLES = 20
SEGMENTS = 7
CODE_MAX = 127
# codes measured on the array bench before the first run
REFINEMENTS = 3
# cycles over which a run's start offset is read
START_CYCLES = 4
# the harness's VIN source resistance
SUPPLY_OHMS = 0.5

# Trip ramps: each comparator's own input ramps across its own edge from 6 mV
# inside, since every sample's edges lie within that of the nominal ones.
TRIP_SPAN = 6e-3
TRIP_STEP = 0.5e-3
# the references' decoupling (5 kohm, about 20 pF) takes the periodic state of
# the comparators' kick while the ramps are still far inside their edges
TRIP_HOLD = 0.1e-6
# the whole loop's check ramps both edges in turn at 0.1 mV a cycle
FINE_STEP = 0.1e-3
FINE_HOLD = 0.5e-6
# A held point whose equilibrium lies past a trip point goes on with VOUT at its
# equilibrium, and settles there only with VOUT this close to it.
AT_EQUILIBRIUM = 0.1e-3
PERIOD = 20e-9


@dataclass
class Trips:
    low: float
    high: float


@dataclass
class ArrayFit:
    """Current into VOUT of each segment, and of the array at rest, as G (VIN - VOUT) + I."""
    segments: list
    rest: tuple
    unit_cap: float
    # lines measured with a code's segments switching together, which take precedence
    codes: dict = field(default_factory=dict)

    def line(self, code):
        if code in self.codes:
            return self.codes[code]
        conductance, offset = self.rest
        for k, (g_k, i_k) in enumerate(self.segments):
            if code >> k & 1:
                conductance += g_k
                offset += i_k
        return conductance, offset


@dataclass
class RunRecord:
    preset: int
    vstart: float
    code_end: int
    count_end: int
    held_cycles: int
    code_held_through: bool
    vout_end: float
    v_inf: float | None
    tau: float | None
    vout_mean: float | None = None
    flagged: bool = False
    flag_edges: int = 0
    # VOUT at the decision edges less its mean, over the same cycles
    decision_offset: float = 0.0
    # mean VOUT over the first cycles less the start that the deck was given
    start_offset: float = 0.0


@dataclass
class Decision:
    done: bool
    preset: int
    vstart: float
    reason: str
    towards: str | None = None
    goes_on: bool = False


# projection, prediction and restart rule

def held_tail(codes):
    """Number of trailing cycle edges at which the code equals its last value."""
    changed = np.nonzero(codes != codes[-1])[0]
    return len(codes) - (changed[-1] + 1 if len(changed) else 0)


def project(time, vout, start, stop, conductance, cload):
    """Equilibrium of a held code of the given conductance over whole cycles, and C/G.

    The fixed point is dVOUT/dt = 0 whatever G is, so an error in G only moves
    the projection by that error times the distance still to go.
    """
    if conductance <= 0:
        raise MeasureError("the held code has no conductance, so it has no equilibrium")
    slope = (np.interp(stop, time, vout) - np.interp(start, time, vout)) / (stop - start)
    tau = cload / conductance
    return loopmeas.mean_over(time, vout, start, stop) + tau * slope, tau


def equilibrium(fit, code, vin, iload):
    """VOUT at which the code delivers the load, from the array bench, and the code's conductance.

    VIN is the pin less the harness's 0.5 ohm times about the load current.
    """
    conductance, offset = fit.line(code)
    if conductance <= 0:
        raise MeasureError(f"code {code} has no conductance")
    return vin - SUPPLY_OHMS * iload - (iload - offset) / conductance, conductance


def own_code(fit, vin, iload):
    """The technique's own code, G = 4 Co / Tclk per unit at the corner's MIM value."""
    return int(min(CODE_MAX, math.floor(iload * PERIOD / (4 * fit.unit_cap * (vin - VREF)) + 0.5)))


def code_line(text):
    """G and I of one code from the array_code deck's log, the output capacitor's charge change taken out."""
    values = {}
    for name in ("source", "vout_start", "vout_end", "vin", "vout"):
        for level in ("low", "high"):
            match = re.search(rf"^\s*{level}_{name}\s*=\s*(\S+)", text, re.MULTILINE)
            if not match:
                raise MeasureError(f"array_code deck printed no {level}_{name}")
            try:
                values[level, name] = float(match.group(1))
            except ValueError:
                raise MeasureError(f"array_code deck: {level}_{name} is not a number") from None
    span = deck_value("cycles", CODE_DECK) * deck_value("window", CODE_DECK)
    cload = deck_value("cload")
    current, headroom = {}, {}
    for level in ("low", "high"):
        current[level] = values[level, "source"] + cload * (values[level, "vout_end"] - values[level, "vout_start"]) / span
        headroom[level] = values[level, "vin"] - values[level, "vout"]
    drop = headroom["low"] - headroom["high"]
    if abs(drop) < 1e-3:
        raise MeasureError("array_code deck: the two VOUT levels give the same headroom")
    conductance = (current["low"] - current["high"]) / drop
    if conductance <= 0:
        raise MeasureError(f"array_code deck: the code conducts {conductance:.3g} S")
    offset = 0.5 * sum(current[level] - conductance * headroom[level] for level in ("low", "high"))
    return conductance, offset


def predict(fit, code, vin, iload, trips):
    """The first code inside the trip points on the way from code, with its equilibrium.

    The loop held at whichever code inside the window it meets first, so from
    the technique's own code we step towards the window. A code step wider than
    the window leaves no code inside, and the last one tried is returned.
    """
    v_inf, _ = equilibrium(fit, code, vin, iload)
    if v_inf >= trips.high:
        while v_inf >= trips.high and code > 0:
            code -= 1
            v_inf, _ = equilibrium(fit, code, vin, iload)
    elif v_inf <= trips.low:
        while v_inf <= trips.low and code < CODE_MAX:
            code += 1
            v_inf, _ = equilibrium(fit, code, vin, iload)
    conductance = equilibrium(fit, code, vin, iload)[1]
    return code, v_inf, conductance


def trajectory_start(v_inf, trip, tau, lead=LEAD_SECONDS):
    """VOUT on the path towards v_inf, lead seconds before it meets trip."""
    return v_inf + (trip - v_inf) * math.exp(lead / tau)


def start_for(v_inf, tau, trips):
    """Where the next run starts VOUT for an equilibrium v_inf: (vstart, towards, reason)."""
    low, high = trips.low, trips.high
    if low < v_inf < high:
        if min(v_inf - low, high - v_inf) > INSIDE_MARGIN:
            return v_inf, None, "start at V_inf"
        # too close to an edge for a trajectory that would meet it; the ripple decides there
        return v_inf, None, "start at V_inf by an edge"
    trip = low if v_inf <= low else high
    start = trajectory_start(v_inf, trip, tau)
    # The path starts inside the trip point that it meets, and a fast output
    # pole must not push it back beyond the other one.
    if trip == low:
        start = min(start, high - INSIDE_MARGIN)
    else:
        start = max(start, low + INSIDE_MARGIN)
    side = "low" if trip == low else "high"
    return start, side, f"start {LEAD_SECONDS * 1e6:.1f} us before {side} trip"


def decide(record, trips, previous_v_inf, restarts, runs=1, towards=None):
    """Next run's PRESET and VOUT, or done when the held code and V_inf have settled.

    restarts counts the runs that moved VOUT ahead; a run that only goes on
    from where the counting loop stood counts towards runs alone.

    An equilibrium past a trip point of the ramp is never taken on trust. The
    ramp has no ripple, while the loop's comparators decide on VOUT with its
    ripple, so a held code may stay held a little past the ramp's trip point.
    Such a point (at most 1 mV past, the code held and neither flag set) goes
    on with VOUT at its equilibrium, and it is settled only when VOUT has been
    within 0.1 mV of it over the judged cycles with neither flag set.
    """
    if record.v_inf is None or record.held_cycles < MIN_PROJECTION_CYCLES:
        if runs >= MAX_RUNS:
            return Decision(True, record.code_end, record.vout_end, "not settled: the code still moves")
        # the loop is still counting, so it goes on from where it stands
        return Decision(False, record.count_end, record.vout_end, "code still moving, run continues", goes_on=True)

    moved = abs(record.v_inf - previous_v_inf)
    held = (record.code_held_through and record.code_end == record.preset
            and record.held_cycles >= loopmeas.HOLD_CYCLES)
    low, high = trips.low, trips.high
    if low < record.v_inf < high:
        # VOUT within 1 mV of the equilibrium over the judged cycles, so the
        # projection's own error (that of G times the distance) is small
        distance = abs(record.v_inf - record.vout_mean)
        if held and distance < CONVERGED:
            return Decision(True, record.code_end, record.vout_end,
                            f"settled, VOUT {1e3 * distance:.2f} mV from V_inf, which moved {1e3 * moved:.2f} mV")
        past = None
    else:
        side = "low" if record.v_inf <= low else "high"
        past = (side, abs(record.v_inf - (low if side == "low" else high)))
    if past and past[1] <= INSIDE_MARGIN and held and not record.flagged:
        side, distance = past
        if abs(record.v_inf - record.vout_mean) <= AT_EQUILIBRIUM:
            return Decision(True, record.code_end, record.vout_end,
                            f"settled at its equilibrium {1e3 * distance:.2f} mV past the ramp's {side} trip point, "
                            f"VOUT within {1e3 * AT_EQUILIBRIUM:.1f} mV of it and neither flag set")
        if restarts >= MAX_RESTARTS or runs >= MAX_RUNS:
            return Decision(True, record.code_end, record.vout_end, "not settled after the last restart")
        return Decision(False, record.code_end, record.v_inf,
                        f"held {1e3 * distance:.2f} mV past the {side} trip point, go on at V_inf", side)
    if restarts >= MAX_RESTARTS or runs >= MAX_RUNS:
        return Decision(True, record.code_end, record.vout_end, "not settled after the last restart")
    vstart, side, reason = start_for(record.v_inf, record.tau, trips)
    return Decision(False, record.code_end, vstart, reason, side)


# trip points

def trip_ramp(high, low, step, hold):
    """PWL points of the forcing source: held, up across the high edge, then held and down across the low one.

    high and low are (from, to) pairs of VOUT. Returns the points, the time at
    which the high ramp ends and the end of the low one.
    """
    high_ramp = abs(high[1] - high[0]) / step * PERIOD
    low_ramp = abs(low[1] - low[0]) / step * PERIOD
    switch = hold + high_ramp
    low_start = switch + 2e-9 + hold
    stop = low_start + low_ramp
    points = [(0.0, high[0]), (hold, high[0]), (switch, high[1]), (switch + 2e-9, low[0]),
              (low_start, low[0]), (stop, low[1])]
    return points, switch, stop


def fine_ramp(trips, inside, past, step=FINE_STEP):
    return trip_ramp((trips.high - inside, trips.high + past), (trips.low + inside, trips.low - past),
                     step, FINE_HOLD)


def trip_points(table, vdd, switch, span):
    """VOUT at the decision edge of the first cycle that sets ABOVE (before switch) or BELOW (after), on one
    input ramped across both edges in turn."""
    time = table["time"]
    vout = loopmeas.need(table, "vout")
    clock = loopmeas.need(table, "clk")
    rises = loopmeas.rising_edges(time, clock, vdd / 2)
    falls = loopmeas.falling_edges(time, clock, vdd / 2)
    found = {}
    for flag, first, last in (("above", 0.0, switch), ("below", switch + 5e-9, time[-1])):
        level = loopmeas.need(table, flag)
        window = falls[(falls > first) & (falls < last)]
        for index, fall in enumerate(window):
            if np.interp(fall - 0.5e-9, time, level) > vdd / 2:
                decided = rises[rises < fall]
                if len(decided) == 0 or index == 0:
                    raise MeasureError(f"{flag.upper()} set from the start of its ramp, the trip point lies before it")
                found[flag] = float(np.interp(decided[-1], time, vout))
                break
        if flag not in found:
            raise MeasureError(f"{flag.upper()} never set on its ramp, the trip point lies beyond {1e3 * span:.1f} mV")
    if not found["below"] < found["above"]:
        raise MeasureError("trip points reversed")
    return Trips(low=found["below"], high=found["above"])


def trip_miss(bench, loop, step=TRIP_STEP, fine=FINE_STEP):
    """How far the whole loop's trip points (first decision set on a ramp of fine a cycle) lie outside
    the short bench's brackets, which run from its trip points one step outwards; 0 when inside."""
    high = max(bench.high - loop.high, loop.high - (bench.high + step + fine))
    low = max(loop.low - bench.low, (bench.low - step - fine) - loop.low)
    return max(0.0, high, low)


def own_ramps(step=TRIP_STEP, span=TRIP_SPAN, hold=TRIP_HOLD):
    """PWL points of the two forcing sources, each held inside its edge and then ramped across it,
    and the time at which the ramps start and end."""
    high, low = VREF + WINDOW_HALF, VREF - WINDOW_HALF
    stop = hold + 2 * span / step * PERIOD
    return ([(0.0, high - span), (hold, high - span), (stop, high + span)],
            [(0.0, low + span), (hold, low + span), (stop, low - span)], hold, stop)


def decisions(table, vdd, flag):
    """Each decision edge and whether it set flag, read 0.5 ns before the falling edge that follows."""
    time = table["time"]
    clock = loopmeas.need(table, "clk")
    rises = loopmeas.rising_edges(time, clock, vdd / 2)
    falls = loopmeas.falling_edges(time, clock, vdd / 2)
    edges, set_ = [], []
    for rise in rises:
        after = falls[falls > rise]
        if len(after) == 0:
            break
        edges.append(rise)
        set_.append(np.interp(after[0] - 0.5e-9, time, loopmeas.need(table, flag)) > vdd / 2)
    return np.array(edges), np.array(set_, dtype=bool)


def own_trip_points(table, vdd, start):
    """Each trip point as VOUT at the last decision that left its flag clear, on its own input
    (vout_high for ABOVE, vout_low for BELOW).

    The comparator's own trip point lies at most one ramp step beyond, so an
    equilibrium inside these is inside the comparator's, and one between them
    must show that it holds in the loop itself.
    """
    time = table["time"]
    found = {}
    for flag, node in (("above", "vout_high"), ("below", "vout_low")):
        vout = loopmeas.need(table, node)
        edges, set_ = decisions(table, vdd, flag)
        if np.any(set_[edges < start]):
            raise MeasureError(f"{flag.upper()} set before its ramp, the trip point lies more than "
                               f"{1e3 * TRIP_SPAN:.1f} mV inside the nominal one")
        ramp = np.nonzero(edges >= start)[0]
        first = ramp[set_[ramp]]
        if len(first) == 0:
            raise MeasureError(f"{flag.upper()} never set on its ramp, the trip point lies beyond "
                               f"{1e3 * TRIP_SPAN:.1f} mV")
        if first[0] == ramp[0]:
            raise MeasureError(f"{flag.upper()} set at the start of its ramp, the trip point lies before it")
        found[flag] = float(np.interp(edges[first[0] - 1], time, vout))
    if not found["below"] < found["above"]:
        raise MeasureError("trip points reversed")
    return Trips(low=found["below"], high=found["above"])


# the counter's count under a flag (rtl/gaubrel_counter.sv)


def counter_step(count, rate, above, below):
    """One enabled clock of the counter: the next count, rate and CODE (None: CODE holds)."""
    up, down = below and not above, above and not below
    mask = {0: 7, 1: 3, 2: 1}.get(count >> 4, 0)
    following = count
    if up and count != CODE_MAX:
        following = count + 1
    if down and (rate & mask) == 0 and count != 0:
        following = count - 1
    kick = 1 if following >> 1 == 0 else following >> 1
    if above and below:
        return following, rate, None
    if up:
        return following, 0, min(CODE_MAX, following + kick)
    if down:
        return following, (rate + 1) & 7, max(0, following - kick)
    return following, 0, following


def follow_count(table, vdd, start, count):
    """The count at the end of the record, from count at time start through every falling clock edge."""
    time = table["time"]
    clock = loopmeas.need(table, "clk")
    rises = loopmeas.rising_edges(time, clock, vdd / 2)
    falls = loopmeas.falling_edges(time, clock, vdd / 2)
    falls = falls[falls > start]
    above = np.interp(falls - 0.5e-9, time, loopmeas.need(table, "above")) > vdd / 2
    below = np.interp(falls - 0.5e-9, time, loopmeas.need(table, "below")) > vdd / 2
    rate, code = 0, count
    for fall, high, low in zip(falls, above, below):
        count, rate, shown = counter_step(count, rate, bool(high), bool(low))
        code = code if shown is None else shown
        following = rises[rises > fall + 1e-9]
        if len(following) == 0:
            break
        measured = int(loopmeas.codes_at(table, following[:1], vdd)[0])
        if measured != code:
            raise MeasureError(f"CODE {measured} at {1e9 * following[0]:.1f} ns, the counter's rule gives {code}")
    return count


# one run's record

# The yield run meets the window from one side. At fast, VIN 0.8 V, 0.2 mA the
# technique's own code (12) lies two above the one the loop keeps (10), so the
# start lies four codes beyond it: 16 from above and 8 from below, both with
# their equilibrium outside the window.
APPROACH_CODES = 4


def approach_code(own, approach):
    """First code of an approach from above or below the technique's own code."""
    if approach not in ("above", "below"):
        raise MeasureError(f"GAUBREL_APPROACH is '{approach}', not above or below")
    code = own + APPROACH_CODES if approach == "above" else own - APPROACH_CODES
    return min(CODE_MAX, max(1, code))


def summarize(table, settings, preset, fit):
    vdd = loopmeas.setting(settings, "vdd")
    vstart = loopmeas.setting(settings, "vstart")
    treset = loopmeas.setting(settings, "treset")
    time = table["time"]
    vout = loopmeas.need(table, "vout")
    edges = loopmeas.clock_edges(table, vdd)
    edges = edges[edges > treset]
    if len(edges) < 2:
        raise MeasureError("no clock after reset")
    # CODE just before reset lets go: a flag that the comparators set during
    # reset shows its kick from the release on, so the first edge may differ
    released = int(loopmeas.codes_at(table, np.array([treset - 1e-9]), vdd)[0])
    if released != preset:
        raise MeasureError(f"CODE is {released} at release, PRESET is {preset}")
    codes = loopmeas.codes_at(table, edges, vdd)
    held = held_tail(codes)
    code_end = int(codes[-1])
    # While a flag is set CODE carries the kick and the count moves under it,
    # so the count handed on is followed from the last edge with the
    # register's clock enable low (CODE is the count there) by the counter's
    # own rule, and every CODE on the way must agree with it.
    enable = np.interp(edges - 0.5e-9, time, loopmeas.need(table, "cken"))
    resting = np.nonzero(enable < vdd / 2)[0]
    if len(resting):
        count_end = follow_count(table, vdd, edges[resting[-1]], int(codes[resting[-1]]))
    else:
        count_end = follow_count(table, vdd, treset, preset)
    v_inf = tau = vout_mean = None
    decision_offset = 0.0
    if held >= MIN_PROJECTION_CYCLES:
        tail = edges[-min(held, loopmeas.HOLD_CYCLES + 1):]
        conductance, _ = fit.line(code_end)
        v_inf, tau = project(time, vout, tail[0], tail[-1], conductance, loopmeas.setting(settings, "cload"))
        vout_mean = loopmeas.mean_over(time, vout, tail[0], tail[-1])
        decision_offset = float(np.mean(np.interp(tail[:-1], time, vout))) - vout_mean
    first = loopmeas.clock_edges(table, vdd)[:START_CYCLES + 1]
    start_offset = loopmeas.mean_over(time, vout, first[0], first[-1]) - vstart
    # a comparator flag at any decision edge of the run
    flags = [np.interp(edges - 0.5e-9, time, loopmeas.need(table, name)) > vdd / 2 for name in ("above", "below")]
    flag_edges = int(np.count_nonzero(flags[0] | flags[1]))
    return RunRecord(preset=preset, vstart=float(vout[0]), code_end=code_end, count_end=count_end,
                     held_cycles=held,
                     code_held_through=bool(np.all(codes == preset)),
                     vout_end=float(vout[-1]), v_inf=v_inf, tau=tau,
                     vout_mean=vout_mean, flagged=flag_edges > 0, flag_edges=flag_edges,
                     decision_offset=decision_offset, start_offset=start_offset)


# decks and ngspice

def header_params(header):
    names = set()
    for line in Path(header).read_text().splitlines():
        if line.lower().startswith(".param"):
            names.update(re.findall(r"([A-Za-z_]\w*)\s*=", line))
    return names


def header_value(text, name):
    match = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise MeasureError(f"the header sets no {name}")
    try:
        return float(match.group(1))
    except ValueError:
        raise MeasureError(f"the header's {name} is not a number: {match.group(1)}") from None


def deck_value(name, deck=DECK):
    """A number that the regulation deck sets on its .param lines, such as cload."""
    return decks.deck_value(name, deck)


def write_deck(folder, header, netlist, params, extra=(), deck=DECK):
    decks.write_deck(folder, deck, header, netlist, params, extra, before=".tran")


def run_ngspice(folder):
    return decks.run_ngspice(folder)[0]


def simulate(folder):
    run_ngspice(folder)
    return loopmeas.read_table(folder / "loop.txt"), loopmeas.read_settings(folder / "run.log")


def forcing(points, source="VFORCE force_source"):
    pwl = " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
    return f"{source} 0 pwl({pwl})"


def find_trips(work, header, netlist, step=TRIP_STEP):
    """The point's own trip points on the short comparator bench, both edges in one run."""
    high, low, start, stop = own_ramps(step)
    folder = work / "trips"
    table, settings = decks.mended(
        folder,
        lambda extra: write_deck(folder, header, netlist, {"tstop": stop, "cload": deck_value("cload")},
                                 [forcing(high, "VFORCEH force_high"), forcing(low, "VFORCEL force_low"), *extra],
                                 TRIP_DECK),
        lambda: simulate(folder))
    return own_trip_points(table, loopmeas.setting(settings, "vdd"), start)


def loop_trips(work, header, netlist, params, trips, span=1e-3):
    """Trip points of the whole loop on a fine ramp across the given ones, the array off and the load returned."""
    points, switch, stop = fine_ramp(trips, span, span)
    folder = work / "trips_loop"
    write_deck(folder, header, netlist, params(iload=0, preset_given=0, vstart=points[0][1], trecord=stop),
               [forcing(points), "RFORCE force_source vout 1", "INOLOAD 0 vout {iload}"])
    table, settings = simulate(folder)
    return trip_points(table, loopmeas.setting(settings, "vdd"), switch, span)


# The array's current bends with VOUT, most at slow, so the two levels lie 3 mV
# either side of the prediction. At 10 mV the line put the slow equilibrium 0.5 mV low.
def measure_code(work, header, netlist, code, centre, span=3e-3):
    folder = work / f"code{code}"
    params = {"code": code, "vlow": centre - span, "vhigh": centre + span, "cload": deck_value("cload")}
    return code_line(decks.mended(folder, lambda extra: write_deck(folder, header, netlist, params, extra, CODE_DECK),
                            lambda: run_ngspice(folder)))


def find_array(work, header, netlist):
    """Each segment alone at VOUT 0.48 and 0.52 V (the model's array deck), and the unit capacitance.

    KLU moves a segment's conductance by at most 0.3% here, which only the
    prediction of the first code sees, and runs 1.2 times faster.
    """
    folder = work / "array"
    text, _ = decks.mended(folder,
                           lambda extra: decks.write_deck(
                               folder, ARRAY_DECK, header, netlist,
                               extra=[".meas tran bench_co param='0.25p * cap_carea / 1.5f'", ".options klu", *extra]),
                           lambda: decks.run_ngspice(folder))
    segments, rest = decks.segment_lines(decks.read_windows(text))
    unit_cap = loopmeas.setting(loopmeas.read_settings(folder / "run.log"), "co")
    return ArrayFit(segments=segments, rest=rest, unit_cap=unit_cap)


def noise_values(work, header, netlist):
    import comparator_noise

    try:
        sigma_high, sigma_low = comparator_noise.sigma_for(header, netlist, work / "noise")
    except comparator_noise.NoiseError as error:
        raise MeasureError(f"comparator noise: {error}") from None
    return {"sigma_high": sigma_high, "sigma_low": sigma_low}


def noise_figures(record, trips, sigmas):
    """Margin of the held point to each trip point in units of the comparator's noise, and what it gives."""
    import comparator_noise

    sigma_high, sigma_low = sigmas
    at_decision = record.v_inf + record.decision_offset
    try:
        margin_high = comparator_noise.margin_sigma(trips.high - at_decision, sigma_high)
        margin_low = comparator_noise.margin_sigma(at_decision - trips.low, sigma_low)
        # logarithms, because a point 20 mV from both edges has a probability that underflows
        probability = comparator_noise.log10_trip_probability(margin_high, margin_low)
    except comparator_noise.NoiseError as error:
        raise MeasureError(f"comparator noise: {error}") from None
    return {"noise_sigma_high_mv": 1e3 * sigma_high, "noise_sigma_low_mv": 1e3 * sigma_low,
            "noise_margin_high_sigma": margin_high, "noise_margin_low_sigma": margin_low,
            "noise_trip_log10_probability": probability,
            "noise_trip_interval_log10_s": math.log10(PERIOD) - probability}


def main():
    try:
        header, netlist, work = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        iload = float(os.environ["SIGNOFF_ILOAD"])
    except KeyError as missing:
        print(f"settle: {missing} is not set", file=sys.stderr)
        return 2
    work = Path(work)
    defined = header_params(header)
    header_text = Path(header).read_text()
    cpu = {}

    def params(**values):
        if "iload" in defined:
            values.pop("iload")
        return values

    def timed(part, find):
        before = decks.child_cpu()
        value = find()
        cpu[part] = cpu.get(part, 0.0) + decks.child_cpu() - before
        return value

    try:
        approach = os.environ.get("GAUBREL_APPROACH", "")
        if approach:
            approach_code(0, approach)  # a wrong name fails before any simulation

        # the point's own trip points, array and comparator noise, each in its own folder
        trips = timed("trips", lambda: find_trips(work, header, netlist))
        print(f"trip_low_mv = {1e3 * (trips.low - VREF):.4g}")
        print(f"trip_high_mv = {1e3 * (trips.high - VREF):.4g}")
        if os.environ.get("GAUBREL_TRIP_CHECK"):
            loop = loop_trips(work, header, netlist, params, trips)
            print(f"loop_trip_low_mv = {1e3 * (loop.low - VREF):.4g}")
            print(f"loop_trip_high_mv = {1e3 * (loop.high - VREF):.4g}")
            print(f"trip_miss_mv = {1e3 * trip_miss(trips, loop):.4g}")
            return 0
        fit = timed("array", lambda: find_array(work, header, netlist))
        values = timed("noise", lambda: noise_values(work, header, netlist))
        sigmas = (values["sigma_high"], values["sigma_low"])

        vin = header_value(header_text, "vin")
        own = own_code(fit, vin, iload)
        towards = None
        if approach:
            preset, vstart, previous = approach_code(own, approach), VREF, VREF
        else:
            # the segments' sum picks the code, its segments switching together then give its equilibrium
            preset, previous, _ = predict(fit, own, vin, iload, trips)
            print(f"settle: own code {own}, predicted code {preset} with V_inf {1e3 * previous:.2f} mV "
                  f"from the segments", file=sys.stderr)
            for _ in range(REFINEMENTS):
                fit.codes[preset] = timed("code", lambda: measure_code(work, header, netlist, preset, previous))
                code, previous, conductance = predict(fit, preset, vin, iload, trips)
                print(f"settle: code {preset} measured, predicted code {code} with V_inf {1e3 * previous:.2f} mV",
                      file=sys.stderr)
                if code == preset:
                    break
                preset = code
            vstart, towards, _ = start_for(previous, deck_value("cload") / conductance, trips)
        restarts = runs = 0
        goes_on = False
        while True:
            folder = work / f"run{runs}"
            values = params(iload=iload, preset_given=preset, vstart=vstart,
                            trecord=CONTINUE_SECONDS if goes_on else RUN_SECONDS)
            # The whole loop can stop on a time step too small (seen at ss, 0 C,
            # VDD 1.32 V), so its runs are mended like the short benches.
            table, settings = timed("loop", lambda: decks.mended(
                folder, lambda extra: write_deck(folder, header, netlist, values, extra), lambda: simulate(folder)))
            record = summarize(table, settings, preset, fit)
            runs += 1
            decision = decide(record, trips, previous, restarts, runs, towards)
            v_inf = "none" if record.v_inf is None else f"{1e3 * record.v_inf:.2f} mV"
            print(f"settle: run {runs - 1} preset {preset} start {1e3 * record.vstart:.2f} mV, "
                  f"code {record.code_end} held {record.held_cycles} cycles, flags at {record.flag_edges} edges, "
                  f"V_inf {v_inf}: {decision.reason}",
                  file=sys.stderr)
            if decision.done:
                break
            if record.v_inf is not None:
                previous = record.v_inf
            if decision.vstart != record.vout_end:
                restarts += 1
            preset, vstart, towards, goes_on = decision.preset, decision.vstart, decision.towards, decision.goes_on
            if not goes_on:
                # The deck's start puts VOUT at the top of its ripple by a
                # sawtooth's half, which the real ripple does not quite keep,
                # so the offset that this run showed at its start is taken off.
                vstart -= record.start_offset

        conductance, _ = fit.line(record.code_end)
        figures = loopmeas.regulation(table, settings, loopmeas.counter_current(table, settings), conductance)
        if record.v_inf is not None:
            figures.update(noise_figures(record, trips, sigmas))
    except MeasureError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1

    figures["restarts"] = restarts
    figures["runs"] = runs
    figures["cpu_s"] = decks.child_cpu()
    for part in ("trips", "array", "noise", "code", "loop"):
        figures[f"cpu_{part}_s"] = cpu.get(part, 0.0)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    if not decision.reason.startswith("settled"):
        print(f"settle: {decision.reason}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
