# Gaubrel

Gaubrel is a digital low-dropout regulator macro for IHP SG13G2. It holds VOUT at
0.5 V within 30 mV from a 0.7 to 0.8 V rail at loads of 0.2 to 1 mA, with a 5 nF
off-chip capacitor. The pass element is a binary-weighted switched-capacitor
resistor: a segment of n units of Co = 0.25 pF, flipped between VIN and VOUT every
half period, conducts G = 4·n·Co/Tclk, so the conductance is set by capacitance and
the 50 MHz clock and not by the on-resistance of a near-threshold switch. Two
StrongARM comparators form a window at VREF ± 20 mV. Outside it a counter moves the
7-bit segment code, inside it the code is frozen and the array settles VOUT by
itself, leaving only switching ripple.

```
            VREFH   VREFL
              |       |
   VOUT --+---+-------+----------------------------------------+
          |   |       |                                        |
          | [cmp_hi] [cmp_lo]  window_comparator x2            |
          |   | ABOVE | BELOW                                  |
 CLK -[clock buffer]--+--> counter (SystemVerilog, d_cosim) ---+ CODE[6:0]
          |           |          | CODE[k]
          |           +--> clock_gate x7 --> nol_gen x7 --> sc_array (7 segments, 1..64 units)
          |                                                    |   |
         ===  5 nF (off-chip)                                 VIN VOUT
```

## Results

The loop is simulated in ngspice with every analog block as transistors and the
counter in Verilator. The array is the drawn one: `signoff/gaubrel.toml` simulates
Magic's extraction of `layout/sc_array.py` with each segment's parallel devices
merged and all 802 capacitors kept (`make array-extracted`), and the other blocks
are schematics. Corners are those of the specification: tt (27 °C, VDD 1.2 V, VIN
0.75 V), slow (ss, 0 °C, VDD 1.08 V, MIM bcs, VIN 0.7 V) and fast (ff, 70 °C, VDD
1.32 V, MIM wcs, VIN 0.8 V). Regulation rows sweep VIN over 0.7 and 0.8 V and the
load over 0.2 and 1 mA.

The figures below come from the sign-off run of commit b1ebc2e, started by
`.ci/run` on a clean clone with an empty HOME on an eight-core machine that ran
nothing else; it ended in SIGNOFF PASS for sc_array and SIGNOFF OPEN for gaubrel
(the open rows are those of the model, the logic bench and the flow, listed in
signoff/pending) after 64 minutes 52 seconds. Every loop figure is from the
extracted array: each run's netlist holds the merged extraction with its 802
capacitors. signoff's table writes "met on the schematic" beside these rows
because the other three blocks have no layout and are simulated from their
schematics.

| Figure | Limit | Value (worst over the run) | Point | Source, run |
|---|---|---|---|---|
| Error over the held cycles (error_mv) | ≤ 30 mV | 19.54 mV | tt, VIN 0.7 V, 1 mA | extracted array, sign-off run of b1ebc2e |
| Error of the mismatch samples (error_mismatch) | ≤ 30 mV | 19.66 mV | same point, sample 5 | same |
| Held code's equilibrium (equilibrium_mv, own row) | ≤ 20 mV | 19.54 mV | tt, VIN 0.7 V, 1 mA | same |
| Code change over the held cycles (code_span) | 0 | 0 at every point | | same |
| Ripple (ripple_mv) | ≤ 5 mV | 2.13 mV | fast, VIN 0.7 V, 1 mA | same |
| Efficiency at 1 mA (eff_pct) | ≥ 85 % | 86.09 % | slow, VIN 0.7 V | same |
| Quiescent current (iq_ua) | ≤ 80 µA | 52.80 µA | tt, VIN 0.8 V, 0.2 mA | same |
| Undershoot, 0.2 to 0.8 mA step (undershoot_mv) | ≤ 100 mV | 41.24 mV (35.29 at tt, 34.75 at fast) | slow | same |
| Back in the window (recovery_us) | ≤ 3 µs | 1.24 µs (1.02 at tt, 0.92 at fast) | slow | same |
| Settled after the step (settle_us) | ≤ 8 µs | 1.91 µs (1.05 at tt, 0.95 at fast) | slow | same |
| Start-up to regulation at 1 mA (settle_us) | ≤ 20 µs | 5.51 µs at tt, 3.31 µs at slow, 4.35 µs at fast | | same |
| Restarts at the crossing point | | 2 in 4 runs (code 12 to 10, one count at each of two crossings), error 5.50 mV, equilibrium 4.78 mV | fast, VIN 0.8 V, 0.2 mA | extracted array, `make regulation-edge` (results/regulation_fast_edge.txt) |

Regulation points of that run (trip points, figures over the last 50 cycles of the
last run, the held code, restarts and runs; efficiency where its row applies, at
1 mA, and the quiescent current at its one point):

| Point | Trip points | Error | Equilibrium | Ripple | Efficiency | Quiescent | Code, restarts, runs |
|---|---|---|---|---|---|---|---|
| tt, VIN 0.7 V, 0.2 mA | −20.58 / +20.12 mV | 11.27 mV | 10.87 mV | 0.26 mV |  |  | 17, 3, 4 |
| tt, VIN 0.8 V, 0.2 mA | −20.58 / +20.12 mV | 0.46 mV | 0.62 mV | 0.27 mV |  | 52.8 µA | 11, 3, 4 |
| tt, VIN 0.7 V, 1 mA | −20.58 / +20.12 mV | 19.54 mV | 19.54 mV | 1.99 mV | 86.7 % |  | 92, 2, 5 |
| tt, VIN 0.8 V, 1 mA | −20.58 / +20.12 mV | 17.52 mV | 17.61 mV | 1.85 mV | 89.1 % |  | 61, 2, 4 |
| slow, VIN 0.7 V, 0.2 mA | −20.08 / +20.13 mV | 2.00 mV | 2.51 mV | 0.22 mV |  |  | 22, 2, 3 |
| slow, VIN 0.8 V, 0.2 mA | −20.08 / +20.13 mV | 5.99 mV | 7.69 mV | 0.30 mV |  |  | 15, 2, 3 |
| slow, VIN 0.7 V, 1 mA | −20.08 / +20.13 mV | 4.31 mV | 4.91 mV | 1.74 mV | 86.1 % |  | 111, 2, 3 |
| slow, VIN 0.8 V, 1 mA | −20.08 / +20.13 mV | 4.27 mV | 5.55 mV | 1.62 mV | 88.8 % |  | 74, 2, 3 |
| fast, VIN 0.7 V, 0.2 mA | −21.08 / +19.62 mV | 14.21 mV | 13.85 mV | 0.31 mV |  |  | 15, 3, 5 |
| fast, VIN 0.8 V, 0.2 mA | −21.08 / +19.62 mV | 5.50 mV | 4.78 mV | 0.36 mV |  |  | 10, 2, 4 |
| fast, VIN 0.7 V, 1 mA | −21.08 / +19.62 mV | 18.21 mV | 18.04 mV | 2.13 mV | 86.4 % |  | 82, 1, 5 |
| fast, VIN 0.8 V, 1 mA | −21.08 / +19.62 mV | 19.13 mV | 19.12 mV | 2.04 mV | 88.1 % |  | 55, 1, 4 |

Mismatch samples of that run at tt (error_mismatch, five fixed-seed samples a
point, all settled; "at a trip point" counts the samples settled on the path to
one, with the equilibrium at most 1 mV beyond the sample's own trip point):

| Point | Samples settled | Error, worst | Equilibrium, worst | Codes | Trip points of samples 1 to 5 (low / high, mV) |
|---|---|---|---|---|---|
| tt, VIN 0.7 V, 0.2 mA | 5 of 5 (0 at a trip point) | 11.34 mV | 10.97 mV | 17 to 17 | −18.58/+19.12; −23.08/+20.12; −21.58/+19.62; −20.58/+18.62; −20.08/+19.62 |
| tt, VIN 0.8 V, 0.2 mA | 5 of 5 (0 at a trip point) | 0.78 mV | 0.94 mV | 11 to 11 | same |
| tt, VIN 0.7 V, 1 mA | 5 of 5 (3 at the high trip point, 0.06 to 0.87 mV beyond it) | 19.66 mV | 19.68 mV | 92 to 92 | same |
| tt, VIN 0.8 V, 1 mA | 5 of 5 (0 at a trip point) | 17.86 mV | 17.96 mV | 61 to 61 | same |

The quiescent current at tt rose from 37.6 µA in the first cut's sign-off run
(schematic array) to 52.8 µA in this run (extracted array), which misses the
40 µA stretch row: the comparators draw 2.4 µA more each (`make comparator`,
schematic) and the drawn gate lines add their wiring.

Efficiency at slow fell from 91.3 % on the schematic with estimated wire loads
(first cut's sign-off run) to 86.1 % on the extracted array in this run: the drawn
array carries 8.0 pF of wiring (7,989 fF in 802 capacitors, `make
array-extracted`, extracted), about five times the estimate, with 5.7 pF of it
on the 28 gate lines, and the PMOS lines charge theirs from VIN into ground
every cycle. The fast corner, at VDD 1.32 V and VIN
0.7 V, has the least margin after slow: 86.4 % in the same run.

The drawn array alone is signed off by `signoff run signoff/sc_array.toml`
(SIGNOFF PASS in the same CI run of b1ebc2e): DRC clean, LVS matched, and the locked
row unit_conductance at 55.9, 77.5 and 60.1 µS per unit at tt, slow and fast
(extracted, merged netlist) against at least 40 µS, with the planted layout fault
caught by LVS.

![sc_array layout](doc/sc_array_layout.png)

### Settled regulation

At 0.2 mA the output pole C/G is 5 to 8 µs, so the regulation bench
(`scripts/settle.py`, a command bench) fast-forwards the charge on the off-chip
capacitor and leaves every decision to the circuit. It first finds the sample's
own trip points, with VOUT forced through 1 Ω on a ramp of 0.5 mV a cycle across
each window edge; the array is off and a source beside the load returns its current on that
ramp, so the four
points of one corner and sample share their trip points and only the first to
start ramps them. The first run starts from the technique's own code with VOUT
at VREF and lasts 1.2 µs. Over the cycles that held the final code it projects
that code's equilibrium, taking the conductance from the run itself (delivered
current over VIN − VOUT), and from the second run that held the same code on,
from the secant through both, which removes the gate charge that one run counts
as conductance. The next run starts with PRESET at the held code and VOUT at the
projected equilibrium when that lies more than 1 mV inside the trip points, and
otherwise on the projected path 0.5 µs before it meets a trip point, never
beyond it. A run that ends while the loop still counts goes on for 0.8 µs from
the count and VOUT where it stood; under a kick CODE does not show the count, so
the count is followed from the last edge without a flag through every clock edge
by the counter's own rule, and a CODE that the rule does not give fails the run. The point is settled when a run held the code
it started with for at least the 50 judged cycles and the equilibrium moved less
than 1 mV and lies inside both trip points, or, for a run that started on the
path to a trip point, lies at most 1 mV beyond that same trip point with no
comparator flag set in the run: VOUT then met the edge as in a slow drift and
the sample's comparators, with the ripple that the ramp does not have, kept the
code, and the bench prints "settled at the high (low) trip point" with the
distance. At most four restarts and eight runs. Each run is its own ngspice process
with the same seed, and a run whose CODE differs from PRESET at release fails.
The figures are those of the last 50 cycles of the last run, and the bench prints
the trip points, restarts and runs beside them.

`make regulation-frozen` runs the same fast point on a copy with the counter's
outputs frozen at PRESET (tests/cases/frozen_counter.patch): code 12 holds with its
equilibrium 31.6 mV past the high trip point, five runs end unsettled and every
row fails (results/regulation_frozen.txt, extracted array).

The start-up bench's hold check covers the 50 cycles before its early stop, not
the whole record after the window is reached. The step bench stops once VOUT has
stayed in the window with the code held for 50 cycles, checked every 0.5 µs from
2 µs after the step. A settled state before the step may lie anywhere in the
window, which moves the undershoot by up to 20 mV; the step bench starts at VREF.

### Block records

Block figures are recorded by make targets in `results/` (schematic, the deck
named in each file): the one-unit transfer (`make array-transfer`), the unit
current and code step (`make array-current`), the comparator's decision time,
kickback and offset at tt, slow and fast with 30 fixed seeds (`make comparator`;
offset σ 1.06, 0.73 and 1.67 mV), every block's shortest bench at the crossings of
the specification's ranges (`make crossings`, all budgets met), the clock gate
(`make clock-gate`), the control-law study (`make study`, difference-equation
model) and the 30 µs light-load approach on transistors (`make approach`). The
fast-corner yield run (`make yield`, fast, VIN 0.8 V, 0.2 mA, 20 fixed-seed
samples and the nominal run, approached from above and from below, one target
each) is recorded in results/yield_fast_above.txt and
results/yield_fast_below.txt (extracted array; the circuits and benches of
commit b1ebc2e with the start codes of scripts/settle.py that follow). Each approach starts four codes beyond the technique's own
code 12: from code 16 every run counted down to code 10 and settled with error
4.49 to 6.00 mV and equilibrium 4.49 to 5.22 mV after one or two restarts (three
to six runs); from code 8, whose equilibrium lies 74 to 75 mV below VREF, every run
started on the path to its own low trip point, counted up to code 10 and settled
with error 4.36 to 5.10 mV and equilibrium 4.43 to 5.16 mV after three restarts
(four runs). No run failed; the samples' trip points spread from −25.58 to
−16.58 mV and from +16.62 to +23.12 mV, and only code 10 lies inside the window
at this point. A first form of the target started two codes beyond the
technique's own code, which from below is code 10 itself (doc/failures.rst,
"Approach from below started on the kept code"). The crossing point is recorded
by `make regulation-edge` (results/regulation_fast_edge.txt) and the frozen
counter by `make regulation-frozen` (results/regulation_frozen.txt), both made
before the trip ramp returned the load current: their ramps carried the point's
0.2 mA through the 1 Ω forcing resistor, 0.2 mV, less than one 0.5 mV step of
the ramp, and before the count under a kick was followed. The same fast point in
the sign-off run of b1ebc2e settled again at code 10 with 5.50 mV error after
two restarts in four runs.

Every open item stands in `signoff/pending`, which CI prints.

## Getting started

The machine needs ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog,
Yosys with read_slang, tclsh, Python 3 and the IHP SG13G2 PDK under `$PDK_ROOT`, as on
the project's chip machines. The sign-off tool `signoff` is also needed: it judges
every row of the specification, and only its last line `SIGNOFF PASS` means signed
off. Until every row is met it ends in `SIGNOFF OPEN`, with each open item listed in
`signoff/pending`.

Set up a fresh machine and run the main job, the start-up bench at the typical corner:

    make setup && make startup-tt

Set up a fresh machine and run the tests:

    make setup && make test

The loop's configuration simulates the drawn array, so `make startup-tt` first
draws it and merges its extraction (`make array-extracted`). CI (`.ci/run`) runs
the same set-up and tests, draws the array and checks its wells (`make layout
layout-wells array-extracted`), and then runs `signoff run` whole on
`signoff/sc_array.toml` and `signoff/gaubrel.toml`.

## Simulation time

The loop has 386 PSP instances with the merged extracted array and the counter in
Verilator. The drawn array's 802 capacitors cost about 8% more CPU than the
schematic array: the first run (1.2 µs) of the point tt, VIN 0.7 V, 1 mA from the
sign-off run of b1ebc2e, run again with `ngspice -b` from its own deck, took 178 s
of ngspice analysis time on the merged extraction and 166 s with
circuits/sc_array.spice in its place, the two run side by side on an otherwise
idle eight-core machine; within the sign-off run the same deck took 242 s.

Measured in the sign-off run of commit b1ebc2e, started by `.ci/run` on a clean
clone on an eight-core machine with nothing else running. The whole CI took
64 minutes 52 seconds of wall time and 464 minutes of CPU (`time .ci/run`):
2 minutes for set-up, tests, layout, extraction and the sc_array configuration,
and 63 minutes for the gaubrel configuration. Its last run started 51 minutes in,
and in the 12 minutes after that the cores fell idle one by one as the last five
regulation points and the three step runs ended. Every run's wall
time below is that of a run sharing the eight cores with seven others, so it is
close to its CPU time:

| Bench | Runs in the sign-off | Simulated per run | Measured | Architecture's budget |
|---|---|---|---|---|
| regulation | 32 points (12 nominal, 20 mismatch samples), 143 ngspice runs | 8 trip ramps of 1.06 µs (one per corner and sample), then 3 to 6 runs of 1.2 or 0.8 µs a point | 8 to 17 minutes a point; 21,813 s (6.1 h) of ngspice analysis time in all | 3.1 h |
| startup | 3 | 8 µs at each corner (held at the first check) | 20 to 26 minutes a run, 1.1 h in all | 0.8 h |
| step | 3 | 3.5 to 4.5 µs, stopped once held | 7 to 12 minutes a run, 0.5 h in all | 0.45 h |
| sc_array configuration | 3 corners, DRC, LVS, one fault | | 104 s of checks | part of 0.3 h |

The regulation bench takes twice its budget: 4.5 runs a point where the budget
counted about 3, and about 150 s of CPU per run where the first cut measured
84 to 115 s per µs with about 70% of the cores busy. The whole CI thus stays
over its 60 minutes on this machine, with the model, the logic bench, the flow
and the faults still to come; the budget stands open in signoff/pending. CI's
own machine ran the version before this one, whose unsettled mismatch samples
ran to their limit of runs, in 4,214 s. A machine with two cores will take
about four times as long.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VIN | supply | 0.7 to 0.8 V | pass rail, feeds the array and its PMOS gate drivers |
| VDD | supply | 1.08 to 1.32 V | control rail for every other block |
| VSS | ground | 0 V | common ground |
| VOUT | output | 0.5 V | regulated output and sense point |
| VREFH, VREFL | input | VREF ± 20 mV | window thresholds, from a 5 kΩ source each |
| CLK | input | VDD | 50 MHz clock |
| RESET_N | input | VDD | asynchronous reset, active low |
| PRESET[6:0] | input | VDD | code loaded while RESET_N is low |
| CODE[6:0] | output | VDD | segment code, CODE[k] enables segment k of 2^k units |

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one block a file: sc_array, nol_gen, window_comparator, clock_gate, and the top level gaubrel |
| layout/ | the drawing script of the array (KLayout and the kit's PCells) |
| rtl/ | the segment counter and its d_cosim wrapper |
| benches/ | the loop benches (startup, regulation, step), the array's own bench and block benches in benches/blocks |
| scripts/ | measurement scripts, the settled-regulation driver, the extraction merge, the well check, the loop study, the block-bench runners |
| signoff/ | the locked limits, the two sign-off configurations and the pending list |
| results/ | recorded block-bench and study results, each naming its generator |
| doc/ | design review and design failures |
| tests/ | pytest tests, with inputs in tests/cases and the planted layout fault in tests/faults |

Python packages come from PyPI (`requirements.txt`: numpy and pytest).
