#!/usr/bin/env python3
"""Difference-equation study of the Gaubrel control loop."""

import argparse
import math
import sys
import textwrap
from dataclasses import dataclass

T_CLOCK = 20e-9
C_OUT = 5e-9
CO_UNIT = 0.25e-12
VREF = 0.5
WINDOW = 0.020
CODE_MAX = 127
HOLD_CYCLES = 50


@dataclass(frozen=True)
class Law:
    """Counter law. The defaults are the law of rtl/gaubrel_counter.sv."""

    kick_shift: int = 1          # K = max(1, N >> kick_shift), 0 turns the kick off
    down_interval: int = 8       # ABOVE cycles per downward count at small N
    halving_span: int = 16       # the interval halves every this many counts of N, 0 = fixed
    restart: bool = True         # interval count restarts on every cycle without ABOVE
    clamp: bool = True

    def __post_init__(self):
        if self.kick_shift < 0 or self.down_interval < 1 or self.halving_span < 0:
            raise ValueError(f"invalid counter law {self}")
        if self.down_interval & (self.down_interval - 1):
            raise ValueError(f"down_interval must be a power of 2, got {self.down_interval}")

    def interval(self, count):
        if not self.halving_span:
            return self.down_interval
        return max(1, self.down_interval >> (count // self.halving_span))

    def label(self):
        kick = f"K=N/{1 << self.kick_shift}" if self.kick_shift else "+/-1"
        if self.down_interval == 1:
            down = "down every cycle"
        elif self.halving_span:
            down = f"down 1/{self.down_interval} halving per {self.halving_span}"
        else:
            down = f"down 1/{self.down_interval}"
        if self.down_interval > 1 and not self.restart:
            down += " kept"
        clamp = "" if self.clamp else ", unclamped"
        return f"{kick}, {down}{clamp}"


class Counter:
    """Cycle model of the counter: one call per falling clock edge."""

    def __init__(self, law, preset=0):
        if not 0 <= preset <= CODE_MAX:
            raise ValueError(f"preset {preset} outside 0..{CODE_MAX}")
        self.law = law
        self.count = preset
        self.code = preset
        self.rate = 0

    def kick(self, count):
        if not self.law.kick_shift:
            return 0
        return max(1, count >> self.law.kick_shift)

    def wrap(self, code, low, high):
        if self.law.clamp:
            return min(high, max(low, code))
        return code % (CODE_MAX + 1)

    def step(self, above, below):
        if above and below:
            return self.code

        if below:
            self.count = min(CODE_MAX, self.count + 1)
            self.rate = 0
            self.code = self.wrap(self.count + self.kick(self.count), 0, CODE_MAX)
        elif above:
            if self.rate % self.law.interval(self.count) == 0 and self.count > 0:
                self.count -= 1
            self.rate = (self.rate + 1) % self.law.down_interval
            self.code = self.wrap(self.count - self.kick(self.count), 0, CODE_MAX)
        else:
            if self.law.restart:
                self.rate = 0
            self.code = self.count
        return self.code


@dataclass(frozen=True)
class Plant:
    vin: float = 0.75
    co_scale: float = 1.0
    transfer: float = 1.0
    latency: int = 1
    i_gate: float = 0.0          # current into VOUT per enabled unit (NMOS gate charge)

    def __post_init__(self):
        if self.latency not in (1, 2) or self.co_scale <= 0 or not 0 < self.transfer <= 1:
            raise ValueError(f"invalid plant {self}")
        if self.vin <= VREF or self.i_gate < 0:
            raise ValueError(f"invalid plant {self}")

    def unit_conductance(self):
        return 4 * CO_UNIT * self.co_scale / T_CLOCK * self.transfer

    def settled_vout(self, code, load):
        return self.vin - (load - code * self.i_gate) / (code * self.unit_conductance())

    def equilibrium_code(self, load, vout=VREF):
        return load / (self.unit_conductance() * (self.vin - vout) + self.i_gate)

    def label(self):
        text = (f"VIN {self.vin:.2f} V, Co x{self.co_scale:.1f}, latency {self.latency}, "
                f"transfer {self.transfer:.2f}")
        if self.i_gate:
            text += f", I_gate {self.i_gate * 1e6:.1f} uA"
        return text


def ramp_load(start, end, t_step, edge=100e-9):
    def load(t):
        if t <= t_step:
            return start
        if t >= t_step + edge:
            return end
        return start + (end - start) * (t - t_step) / edge
    return load


def simulate(plant, law, load, cycles, vout0, preset, fixed_code=None):
    """Runs the loop and returns the VOUT and code traces.

    vout[n] is VOUT at the rising edge of cycle n and code[n] the code in force
    during cycle n. The counter sees the comparator decision on
    vout[n - latency + 1] at the falling edge of cycle n, and its new code
    takes effect from cycle n + 1.
    """
    counter = Counter(law, preset)
    g_unit = plant.unit_conductance()
    vout = [vout0]
    codes = [preset if fixed_code is None else fixed_code]
    for n in range(cycles):
        code = codes[-1]
        current = code * (g_unit * (plant.vin - vout[-1]) + plant.i_gate) - load(n * T_CLOCK)
        vout.append(vout[-1] + T_CLOCK / C_OUT * current)

        seen = vout[max(0, n - plant.latency + 1)]
        next_code = counter.step(seen > VREF + WINDOW, seen < VREF - WINDOW)
        codes.append(next_code if fixed_code is None else fixed_code)
    return vout, codes


@dataclass
class Outcome:
    undershoot_mv: float
    overshoot_mv: float
    in_window_us: float
    settle_us: float
    final_us: float

    def settled(self):
        return not math.isnan(self.settle_us)


def judge(vout, codes, start):
    """Figures of one run, measured from cycle start (the event).

    The excursions count from the first cycle at or after the event with VOUT
    inside the window. The back-in-window time is when VOUT first lies inside
    the window after having been outside it (zero if it never leaves). The
    settle time is the start of the first 50 cycles in which the code is
    constant and VOUT stays inside the window. The final time is the start of
    the stretch that runs like that to the end of the record (at least 50
    cycles). Times that never happen are NaN.
    """
    end = min(len(vout), len(codes))
    if not 0 <= start < end:
        raise ValueError(f"event at cycle {start} outside a record of {end} cycles")
    inside = [abs(v - VREF) <= WINDOW for v in vout[:end]]
    nan = float("nan")

    first_inside = next((n for n in range(start, end) if inside[n]), None)
    if first_inside is None:
        return Outcome(nan, nan, nan, nan, nan)
    tail = vout[first_inside:end]
    undershoot = (VREF - min(tail)) * 1e3
    overshoot = (max(tail) - VREF) * 1e3

    back = first_inside
    if first_inside == start:
        left = next((n for n in range(start, end) if not inside[n]), None)
        back = start if left is None else next((n for n in range(left, end) if inside[n]), None)
    in_window = nan if back is None else (back - start) * T_CLOCK * 1e6

    settle = nan
    run = 0
    for n in range(start, end):
        if inside[n] and run and codes[n] == codes[n - 1]:
            run += 1
        else:
            run = 1 if inside[n] else 0
        if run >= HOLD_CYCLES:
            settle = (n - HOLD_CYCLES + 1 - start) * T_CLOCK * 1e6
            break

    hold = end - 1
    while hold > start and inside[hold - 1] and codes[hold - 1] == codes[end - 1]:
        hold -= 1
    final = nan
    if inside[end - 1] and end - hold >= HOLD_CYCLES:
        final = (hold - start) * T_CLOCK * 1e6
    return Outcome(undershoot, overshoot, in_window, settle, final)


def cycles_of(seconds):
    return int(round(seconds / T_CLOCK))


def run_step(plant, law, low=0.2e-3, high=0.8e-3, reverse=False):
    """Load step with a 100 ns edge after 1.5 us at the first load, 10 us record."""
    first, second = (high, low) if reverse else (low, high)
    t_step = 1.5e-6
    preset = round(plant.equilibrium_code(first))
    vout, codes = simulate(plant, law, ramp_load(first, second, t_step),
                           cycles_of(t_step + 10e-6), VREF, preset)
    return judge(vout, codes, cycles_of(t_step))


def run_startup(plant, law, load=1e-3):
    """Cold start from code 0 and VOUT at 0 V, 22 us record."""
    vout, codes = simulate(plant, law, lambda t: load, cycles_of(22e-6), 0.0, 0)
    return judge(vout, codes, 0)


def run_approach(plant, law, side, load=0.2e-3, code_offset=0.25, vout_offset=0.040,
                 record=30e-6):
    """Light-load approach from above (side +1: code and VOUT high) or below (-1)."""
    preset = round(plant.equilibrium_code(load) * (1 + side * code_offset))
    vout, codes = simulate(plant, law, lambda t: load, cycles_of(record),
                           VREF + side * vout_offset, min(CODE_MAX, max(0, preset)))
    return judge(vout, codes, 0)


CASES = {
    "step 0.2 to 0.8 mA": lambda plant, law: run_step(plant, law),
    "step 0.8 to 0.2 mA": lambda plant, law: run_step(plant, law, reverse=True),
    "start-up at 1 mA": run_startup,
    "0.2 mA from above": lambda plant, law: run_approach(plant, law, +1),
    "0.2 mA from below": lambda plant, law: run_approach(plant, law, -1),
}


def plants(transfers=(1.0, 0.9)):
    for vin in (0.7, 0.8):
        for co_scale in (0.9, 1.0, 1.1):
            for latency in (1, 2):
                for transfer in transfers:
                    yield Plant(vin=vin, co_scale=co_scale, latency=latency, transfer=transfer)


FIGURES = ("undershoot_mv", "overshoot_mv", "in_window_us", "settle_us", "final_us")


@dataclass
class Worst:
    """Worst figures over a sweep. A time that never happens counts as infinite."""

    undershoot_mv: float = -math.inf
    overshoot_mv: float = -math.inf
    in_window_us: float = -math.inf
    settle_us: float = -math.inf
    final_us: float = -math.inf
    unsettled: int = 0
    runs: int = 0
    worst_plant: str = ""

    def add(self, outcome, plant):
        self.runs += 1
        if not outcome.settled():
            self.unsettled += 1
        for name in FIGURES:
            value = getattr(outcome, name)
            value = math.inf if math.isnan(value) else value
            if value > getattr(self, name):
                setattr(self, name, value)
                if name == "settle_us":
                    self.worst_plant = plant.label()


def sweep(law, case, transfers=(1.0, 0.9)):
    worst = Worst()
    for plant in plants(transfers):
        worst.add(CASES[case](plant, law), plant)
    return worst


def robustness(law, loads=(0.2e-3, 0.22e-3, 0.25e-3, 0.3e-3), code_offsets=(0.15, 0.25, 0.4),
               vout_offsets=(0.03, 0.04, 0.06)):
    """Light-load approaches over a grid of starting points, worst settle and final time."""
    worst = Worst()
    late = 0
    for load in loads:
        for side in (1, -1):
            for code_offset in code_offsets:
                for vout_offset in vout_offsets:
                    for plant in plants():
                        outcome = run_approach(plant, law, side, load, code_offset, vout_offset)
                        worst.add(outcome, plant)
                        if not outcome.final_us <= 20:
                            late += 1
    return worst, late


def code_step_table(plant, load=0.2e-3):
    """Settled VOUT of the codes around the equilibrium at one load."""
    centre = plant.equilibrium_code(load)
    return [(code, plant.settled_vout(code, load))
            for code in range(max(1, math.floor(centre) - 2), math.ceil(centre) + 3)]


def fine_load_sweep(plant, low=200e-6, high=250e-6, step=1e-6):
    """Loads in 1 uA steps: the largest code step inside the window band and the
    loads at which no code settles inside the window."""
    missing = []
    largest_step = 0.0
    for k in range(int(round((high - low) / step)) + 1):
        load = low + k * step
        settled = [plant.settled_vout(code, load) for code in range(1, CODE_MAX + 1)]
        if not any(abs(v - VREF) <= WINDOW for v in settled):
            missing.append(load)
        for lower, upper in zip(settled, settled[1:]):
            if lower <= VREF <= upper:
                largest_step = max(largest_step, upper - lower)
    return largest_step, missing


def hunting_loads(plant, law, low=200e-6, high=250e-6, step=1e-6, record=30e-6):
    """Loads at which the time-domain loop, started at the equilibrium code with
    VOUT at VREF, shows no final hold in the record."""
    hunting = []
    for k in range(int(round((high - low) / step)) + 1):
        load = low + k * step
        preset = round(plant.equilibrium_code(load))
        vout, codes = simulate(plant, law, lambda t, load=load: load, cycles_of(record),
                               VREF, preset)
        if math.isnan(judge(vout, codes, 0).final_us):
            hunting.append(load)
    return hunting


def fmt(value, digits=1):
    if math.isinf(value) or math.isnan(value):
        return "never"
    return f"{value:.{digits}f}"


CHOSEN = Law()

CANDIDATES = [
    Law(kick_shift=0, down_interval=1, halving_span=0),
    Law(kick_shift=1, down_interval=1, halving_span=0),
    Law(kick_shift=1, down_interval=16, halving_span=0, restart=False),
    Law(kick_shift=1, down_interval=16, halving_span=0),
    Law(kick_shift=1, down_interval=16, halving_span=16),
    Law(kick_shift=1, down_interval=4, halving_span=16),
    CHOSEN,
    Law(kick_shift=2, down_interval=8, halving_span=16),
]


def table_header():
    header = (f"{'law':<38} {'case':<19} {'under':>6} {'over':>6} {'window':>7} "
              f"{'settle':>7} {'final':>7}")
    units = f"{'':<38} {'':<19} {'mV':>6} {'mV':>6} {'us':>7} {'us':>7} {'us':>7}"
    return [header, units, "-" * len(header)]


def table_row(law, case, worst):
    return (f"{law.label():<38} {case:<19} {fmt(worst.undershoot_mv):>6} "
            f"{fmt(worst.overshoot_mv):>6} {fmt(worst.in_window_us, 2):>7} "
            f"{fmt(worst.settle_us, 2):>7} {fmt(worst.final_us, 2):>7}")


def report(out):
    def say(line=""):
        print(line, file=out)

    results = {(law, case): sweep(law, case) for law in CANDIDATES for case in CASES}
    grid = {law: robustness(law) for law in (CANDIDATES[1], CANDIDATES[3], CANDIDATES[4], CHOSEN)}
    plain, kicked, planned, restarted, halved16, quick, chosen, quarter = CANDIDATES

    say("Gaubrel control-law study")
    say()
    say("Source: difference-equation model (scripts/loop_study.py), run with")
    say("`python3 scripts/loop_study.py --out results/loop_study.txt` (make study).")
    say("One step per 20 ns cycle, ideal switches, C = 5 nF, Co = 0.25 pF,")
    say("window VREF +/- 20 mV, the counter of rtl/gaubrel_counter.sv as a cycle")
    say("model. Each figure is the worst of 24 runs: VIN 0.7 and 0.8 V, Co x0.9,")
    say("x1.0 and x1.1, comparator latency 1 and 2 cycles, transfer 100% and 90%.")
    say("Undershoot and overshoot are VREF - min(VOUT) and max(VOUT) - VREF from")
    say("the first cycle in the window at or after the event. Window is the time")
    say("back in the window, settle the start of the first 50 cycles with the")
    say("code held and VOUT in the window, final the start of the hold that lasts")
    say("to the end of the record (step 10 us, start-up 22 us, approach 30 us).")
    say()

    step = results[(chosen, "step 0.2 to 0.8 mA")]
    reverse = results[(chosen, "step 0.8 to 0.2 mA")]
    planned_reverse = results[(planned, "step 0.8 to 0.2 mA")]
    slow_reverse = results[(halved16, "step 0.8 to 0.2 mA")]
    plain_step = results[(plain, "step 0.2 to 0.8 mA")]
    kicked_step = results[(kicked, "step 0.2 to 0.8 mA")]
    paragraphs = [
        "We keep the kick K = max(1, N/2) and make the downward rate limit depend on N: "
        "one count per 8 ABOVE cycles while N is below 16, then one per 4, one per 2 and "
        "one every cycle from N = 48. The interval count restarts on every cycle without "
        "ABOVE, so the first ABOVE cycle of each excursion always counts. With this law "
        f"every case settles. The load step gives {fmt(step.undershoot_mv)} mV of undershoot, "
        f"{fmt(step.in_window_us, 2)} us back in the window and a held code from "
        f"{fmt(step.settle_us, 2)} us, and the reverse step gives "
        f"{fmt(reverse.overshoot_mv)} mV of overshoot and a held code from "
        f"{fmt(reverse.settle_us, 2)} us.",

        "A fixed limit of one count per 16 ABOVE cycles does what DR-3 needs at light "
        "load but is far too slow at heavy load. After the 0.8 to 0.2 mA step N has to "
        "fall by about 30 counts, which takes 10 us at that rate, so VOUT overshoots by "
        f"{fmt(planned_reverse.overshoot_mv)} mV and has not settled at the end of the "
        "record. Start-up at 1 mA winds N up while VOUT recovers from below 0 V and then "
        "hovers at the top of the window for the whole 22 us. The output can fall at "
        "I/C, four times faster at 0.8 mA than at 0.2 mA, so the downward rate may grow "
        "with N, and the halving does that. Restarting the interval count lets a single "
        "hit at the top edge correct a code whose settled VOUT lies just outside the "
        "window, instead of waiting for 16 hits.",

        "An interval of 16 at small N also settles, but more slowly after the reverse "
        f"step ({fmt(slow_reverse.overshoot_mv)} mV, held from "
        f"{fmt(slow_reverse.settle_us, 2)} us) and in the approach from above. An "
        "interval of 4 rings after the reverse step in some runs. With no rate limit at "
        f"all, {grid[kicked][1]} of the 1728 light-load approach runs below have no hold "
        f"that starts before 20 us and lasts to the end, against {grid[chosen][1]} with "
        f"the chosen law and {grid[restarted][1]} with the fixed one per 16, which pays "
        "for it with the reverse step and start-up above. A kick of N/4 gives "
        f"{fmt(results[(quarter, 'step 0.2 to 0.8 mA')].undershoot_mv)} mV of undershoot "
        "and rings after the reverse step.",

        "The plain counter rows check the model against the targets in Gaubrel "
        "architecture, Loop timing and control law: "
        f"{fmt(plain_step.undershoot_mv)} mV and {fmt(plain_step.in_window_us, 2)} us "
        f"(77 mV, 2.3 us there), and with the kick {fmt(kicked_step.undershoot_mv)} mV "
        f"and {fmt(kicked_step.in_window_us, 2)} us (51 mV, 1.5 us). At light load the "
        "output pole C/G is 4 to 8 us, so a code whose settled VOUT sits just outside "
        "the window drifts through it for tens of microseconds before the counter "
        "moves. That is why the final times of the approach cases are much longer than "
        "the first hold.",
    ]
    say("Chosen law")
    say()
    for paragraph in paragraphs:
        for line in textwrap.wrap(paragraph, 78):
            say(line)
        say()

    say("Control laws")
    say()
    say("\"kept\" marks an interval count that is not restarted between runs of ABOVE.")
    say()
    for line in table_header():
        say(line)
    for law in CANDIDATES:
        for case in CASES:
            say(table_row(law, case, results[(law, case)]))
        say()

    say("Light-load approach over a grid of starting points (0.2 to 0.3 mA, code")
    say("15 to 40% off, VOUT 30 to 60 mV off, both sides, 1728 runs of 30 us)")
    say()
    say(f"{'law':<38} {'settle max us':>13} {'final max us':>12} {'final > 20 us':>13}")
    for law, (worst, late) in grid.items():
        say(f"{law.label():<38} {fmt(worst.settle_us, 2):>13} {fmt(worst.final_us, 2):>12} "
            f"{late:>13}")
    say()

    say("Code step at the fast corner (VIN 0.8 V, Co x1.1, chosen law)")
    say()
    for i_gate in (0.0, 2.3e-6):
        plant = Plant(vin=0.8, co_scale=1.1, i_gate=i_gate)
        settled = ", ".join(f"{code}: {vout * 1e3:.1f}"
                            for code, vout in code_step_table(plant))
        largest, missing = fine_load_sweep(plant)
        hunting = [load for latency in (1, 2)
                   for load in hunting_loads(Plant(vin=0.8, co_scale=1.1, latency=latency,
                                                   i_gate=i_gate), CHOSEN)]
        say(f"I_gate {i_gate * 1e6:.1f} uA per unit")
        say(f"  settled VOUT at 0.2 mA by code (mV): {settled}")
        say(f"  largest code step across VREF, 200 to 250 uA: {largest * 1e3:.1f} mV")
        say(f"  loads with no code inside the window (1 uA steps): {len(missing)} of 51")
        say(f"  loads without a final hold in 30 us (latency 1 and 2): {len(hunting)} of 102")
    say()
    note = ("Neither case has a load without a code in the window, so the ideal loop does "
            "not hunt there. The margin left for the two comparator offsets is the 40 mV "
            "window minus the largest step.")
    for line in textwrap.wrap(note, 78):
        say(line)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="report file (default: standard output)")
    args = parser.parse_args(argv)
    if args.out:
        with open(args.out, "w") as out:
            report(out)
    else:
        report(sys.stdout)
    return 0


if __name__ == "__main__":
    sys.exit(main())
