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
merged and all 710 capacitors kept (`make array-extracted`), and the other blocks
are schematics. Corners are those of the specification: tt (27 °C, VDD 1.2 V, VIN
0.75 V), slow (ss, 0 °C, VDD 1.08 V, MIM bcs, VIN 0.7 V) and fast (ff, 70 °C, VDD
1.32 V, MIM wcs, VIN 0.8 V). Regulation rows sweep VIN over 0.7 and 0.8 V and the
load over 0.2 and 1 mA. CLK is driven by a kit sg13g2_buf_1 on a rail of its
own, so the quiescent and efficiency figures carry the whole current of the
macro's clock buffer from VDD and none of the driver's.

Every figure in this section comes from the sign-off run of commit b59eb7f,
started by `.ci/run` on a clean clone with an empty HOME on an eight-core
machine, unless a row names another run. That run met every row of the
specification with the quiescent stretch row missed, caught all four planted
faults, and ended in SIGNOFF PASS for sc_array and for gaubrel. Every loop
figure is from the extracted array: each run's netlist holds the merged
extraction with its 710 capacitors. signoff's table writes "met on the
schematic" beside these rows because the other three blocks have no layout
and are simulated from their schematics.

| Figure | Limit | Value (worst over the run) | Point | Source |
|---|---|---|---|---|
| Error over the held cycles (error_mv) | ≤ 30 mV | 19.14 mV | fast, VIN 0.8 V, 1 mA | extracted array |
| Error of the mismatch samples (error_mismatch) | ≤ 30 mV | 18.99 mV | tt, VIN 0.8 V, 1 mA, sample 2 | extracted array |
| Held code's equilibrium (equilibrium_mv, own row) | ≤ 20 mV | 18.97 mV | fast, VIN 0.7 V, 0.2 mA | extracted array |
| Code change over the held cycles (code_span) | 0 | 0 at every point | | extracted array |
| Ripple (ripple_mv) | ≤ 5 mV | 1.54 mV | fast, VIN 0.8 V, 1 mA | extracted array |
| Efficiency at 1 mA (eff_pct) | ≥ 85 % | 87.96 % (88.07 % at slow, VIN 0.7 V) | fast, VIN 0.7 V | extracted array |
| Quiescent current (iq_ua) | ≤ 80 µA | 45.00 µA | tt, VIN 0.8 V, 0.2 mA | extracted array |
| Undershoot, 0.2 to 0.8 mA step from VREF (undershoot_mv) | ≤ 100 mV | 42.16 mV (37.98 at tt, 36.48 at fast) | slow | extracted array |
| Back in the window after the step from VREF (recovery_us) | ≤ 3 µs | 1.27 µs (1.05 at tt, 0.92 at fast) | slow | extracted array |
| Settled after the step from VREF (settle_us) | ≤ 8 µs | 1.79 µs (1.09 at tt, 0.95 at fast) | slow | extracted array |
| Start-up to regulation at 1 mA (settle_us) | ≤ 20 µs | 5.93 µs at tt, 3.22 µs at slow, 5.09 µs at fast | | extracted array |
| Model against transistors, step undershoot (undershoot_delta_mv) | ≤ 15 mV | 3.35 mV (0.23 at tt, 0.85 at fast) | slow | model and extracted array |
| Model's settled error over 0.2 to 1 mA (model_error, own row) | ≤ 30 mV | 20.26 mV (19.30 at tt, 18.91 at slow) | fast | model |
| Clock gate output while gated off (gate_glitch, own row) | ≤ 0.2 V | 0.020 V | tt | schematic |
| Counter bench failures (logic.failures) | 0 | 0 | | RTL in the model, Icarus |
| Outputs unknown after reset (logic.reset_unknowns) | 0 | 0 | | RTL, Icarus |
| Setup slack at slow, hold slack at fast, 5% derate (flow) | ≥ 0 ns | 2.66 ns, 0.11 ns | | routed counter, OpenROAD |
| Detailed-route violations (flow.route_violations) | 0 | 0 | | routed counter |

Regulation points of that run: the sample's own trip points, the figures over
the last 50 cycles of the last run, efficiency where its row applies (1 mA),
the quiescent current at its one point, the held code with the restarts and
runs it took, and the smaller noise margin in units of the comparator's sigma.
Each point holds the code that the settled bench starts from. A cold start can
hold another code at the same point, anywhere in the window.

| Point | Trip points | Error | Equilibrium | Ripple | Efficiency | Quiescent | Code, restarts, runs | Noise margin, sigma |
|---|---|---|---|---|---|---|---|---|
| tt, VIN 0.7 V, 0.2 mA | −20.13 / +19.63 mV | 10.20 mV | 10.12 mV | 0.23 mV |  |  | 18, 0, 1 | 29.0 |
| tt, VIN 0.8 V, 0.2 mA | −20.13 / +19.63 mV | 4.10 mV | 3.91 mV | 0.27 mV |  | 45.0 µA | 12, 0, 1 | 47.9 |
| tt, VIN 0.7 V, 1 mA | −20.13 / +19.63 mV | 18.11 mV | 17.82 mV | 1.37 mV | 88.6 % |  | 94, 0, 1 | 6.7 |
| tt, VIN 0.8 V, 1 mA | −20.13 / +19.63 mV | 18.90 mV | 18.51 mV | 1.42 mV | 90.6 % |  | 63, 0, 1 | 5.0 |
| slow, VIN 0.7 V, 0.2 mA | −19.63 / +19.63 mV | 6.29 mV | 6.42 mV | 0.16 mV |  |  | 22, 0, 1 | 43.4 |
| slow, VIN 0.8 V, 0.2 mA | −19.63 / +19.63 mV | 6.47 mV | 6.60 mV | 0.14 mV |  |  | 15, 0, 1 | 42.8 |
| slow, VIN 0.7 V, 1 mA | −19.63 / +19.63 mV | 5.37 mV | 5.32 mV | 1.24 mV | 88.1 % |  | 111, 0, 1 | 46.7 |
| slow, VIN 0.8 V, 1 mA | −19.63 / +19.63 mV | 4.14 mV | 4.15 mV | 1.05 mV | 90.7 % |  | 74, 0, 1 | 50.7 |
| fast, VIN 0.7 V, 0.2 mA | −20.63 / +19.13 mV | 19.08 mV | 18.97 mV | 0.28 mV |  |  | 17, 0, 1 | 0.8 |
| fast, VIN 0.8 V, 0.2 mA | −20.63 / +19.13 mV | 11.39 mV | 11.26 mV | 0.30 mV |  |  | 11, 0, 1 | 21.8 |
| fast, VIN 0.7 V, 1 mA | −20.63 / +19.13 mV | 18.63 mV | 18.16 mV | 1.48 mV | 88.0 % |  | 85, 0, 1 | 4.3 |
| fast, VIN 0.8 V, 1 mA | −20.63 / +19.13 mV | 19.14 mV | 18.64 mV | 1.54 mV | 90.1 % |  | 57, 0, 1 | 3.2 |

Mismatch samples of that run at tt (error_mismatch, five fixed-seed samples a
point). Every sample settled with its equilibrium inside its own trip points,
all but one in its first run. The samples' trip points (low / high, mV) are
−20.63/+18.13, −20.13/+19.63, −20.13/+18.13, −19.13/+18.63 and −21.63/+20.13.

| Point | Samples settled | Error, worst | Equilibrium, worst | Codes | Runs of the five | Noise margin, least, sigma |
|---|---|---|---|---|---|---|
| tt, VIN 0.7 V, 0.2 mA | 5 of 5 | 10.41 mV | 10.22 mV | 18 to 18 | 5 | 24.3 |
| tt, VIN 0.8 V, 0.2 mA | 5 of 5 | 4.22 mV | 3.93 mV | 12 to 12 | 5 | 43.5 |
| tt, VIN 0.7 V, 1 mA | 5 of 5 | 18.06 mV | 17.79 mV | 93 to 94 | 6 | 2.5 |
| tt, VIN 0.8 V, 1 mA | 5 of 5 | 18.99 mV | 18.62 mV | 62 to 63 | 5 | 4.6 |

Sample 5 at tt, VIN 0.7 V, 1 mA started at code 95, whose equilibrium the code
bench put 0.33 mV inside its own high trip point. ABOVE was set at two edges,
the count fell to 93, and code 93 held in the second run. Every other point,
nominal and mismatch, settled in its first run (33 loop runs for 32 points).
The code bench gives the loop's equilibrium within 0.17 mV at all twelve
nominal points of this run, as in the record of `make code-check`
(results/code_bench.txt, extracted array, the circuits of cceaae4). The trip
points are the inner ends of the trip bench's 0.5 mV brackets, so they lie up
to 0.5 mV inside the comparators' own.

The noise margins are an estimate, taken to those inner trip points, so they
are short by up to 1.5 sigma. Every nominal point but one holds 3.2 to 51
sigma from both trip points. At fast, VIN 0.7 V, 0.2 mA code 17 holds 0.16 mV
(0.81 sigma) inside its high trip point, where noise trips the comparator
about every 100 ns, so in silicon that point counts one step down and holds
code 16, about 12 mV lower (one unit's current over the code's conductance)
and still inside the window. Three mismatch samples at tt, VIN 0.7 V, 1 mA
hold 2.5 to 3.8 sigma inside their high trip point.
Each such trip counts one step down, to a code further inside, as the noise
transient below shows at the nominal point.

The quiescent current at tt is 45.00 µA (extracted array), which misses the 40 µA
stretch row.
Each comparator draws 8.2 µA at tt (`make comparator`, schematic), and the
adaptive clock of the next stage gates them off between ticks.

Efficiency at slow, VIN 0.7 V, 1 mA is 88.07 % (extracted array), with estimated wire loads on
every schematic block (the phase generators, clock gates, the lines from the
generators to the array and the counter's input pins, at 0.18 fF/µm from the
kit's extraction rules). The compact array's 28 gate lines carry 2.43 pF
against 5.70 pF on the first drawn array (`make array-wiring`, both
extracted). On the first drawn array the same wire loads cost 10.2 µA there
and took the efficiency from 86.31 to 85.56 % (one run each, extracted). At
the control rail's crossings, ss at 0 °C and ff at 70 °C with MIM bcs and VDD
1.32 V, the settled bench gives 87.37 and 86.92 % (`make
crossings-regulation`, extracted).

The drawn array alone is signed off by `signoff run signoff/sc_array.toml`
(SIGNOFF PASS in the same run): DRC clean, LVS matched, and the locked row
unit_conductance at least 53.5 µS per unit over tt, slow and fast (extracted,
merged netlist) against at least 40 µS, with the planted layout fault
(layout_gate_swap) caught by LVS. LVS does not compare the isolbox's well
diodes and ties. signoff refuses the kit's isolbox in a schematic, and its LVS
extracts the array with Magic, whose netlist holds no isolbox or well diode, so
the array's schematic leaves the isolbox out and `make layout-wells` traces
every NWell and buried-layer region to VIN and every isolated p-well to VOUT in
its place (a 'tool:' row, array_isolbox_lvs, in signoff/pending).

The array covers 146.6 by 292.2 µm (42,835 µm², sc_array.area_um2 of the drawn
layout), within its
0.045 mm². Each unit's four switches and its row's lines lie under its own
capacitor, the dummies are capacitors alone, the three large segments fill
whole rows and the four small ones share the two centre rows (doc/datasheet.rst,
Layout). The macro's area is about 0.060 mm²:

| Part | Area | Source |
|---|---|---|
| switched-capacitor array | 0.0428 mm² | drawn, sc_array.area_um2 |
| two comparator reference capacitors, 8 pF of MIM each | 0.0110 mm² | estimate, 1.5 fF/µm² with the Metal5 enclosure |
| comparators, phase generators, clock gates and counter | 0.0058 mm² | estimate, a strip 20 µm wide along the array's 292 µm |
| macro | 0.0596 mm² | within 0.06 mm² |

The segments carry nearly equal current per unit. At VOUT 0.5 V each segment's
current per unit lies within 3.7 % of the others at tt, slow and fast, and the
code's current rises at every major carry (31 to 32, 63 to 64, 95 to 96) by at
least 15.1, 7.0 and 14.7 µA at VIN 0.8 V (`make segments`, results/segments.txt,
extracted). On the first drawn array, before the wire loads, the same target
gave a fall of 1.9 µA from code 63 to 64 at fast (one run, extracted). Moving a held
code c onto 2c units at half the rate, or 4c at a quarter, as the adaptive
clock will, shifts the held output by 0.1 to 1.8 mV at tt and fast and by up to
2.6 mV at slow (`make segments`, extracted, design review DR-26).

![sc_array layout](doc/sc_array_layout.png)

### Settled regulation

The regulation bench (`scripts/settle.py`, a command bench) fast-forwards the
charge on the off-chip capacitor and leaves every decision to the circuit
(doc/settled_bench.rst). Every point of a row is its own run in its own run
folder, and points share nothing. A point runs these, in order:

| Part | Deck | Simulated | CPU a point, run of b59eb7f |
|---|---|---|---|
| trip points | benches/trips.sp | 0.58 µs, both comparators on their own inputs | 9.5 to 36.1 s, mean 18.0 |
| array fit | benches/model/array.sp | 0.37 µs, each segment alone at two VOUT levels | 13.3 to 24.6 s, mean 17.8 |
| comparator noise | benches/blocks/comparator_noise.sp | .noise and a short transient | 6.9 to 10.4 s, mean 8.0 |
| code | benches/array_code.sp | 0.2 µs, the predicted code at two VOUT levels | 15.1 to 84.0 s, mean 30.1 |
| loop | benches/regulation.sp | 1.2 µs a run, 1.03 runs a point | 128 to 464 s, mean 177.3 |

The trip bench stopped on a time step too small at all eight slow and fast
nominal points and at eight mismatch samples, and ran again at a relative
tolerance of 1e-4. The code bench runs at trtol=1 and costs most at fast,
where the flips are fastest, and where the first prediction was off by a code
and a second and third code were measured. The longest loop figure is the
mismatch sample that took two runs. A point took 178 to 524 CPU s, 8,041 s
for the 32 points.

`make regulation-frozen` runs the fast point on a copy with the counter's
outputs frozen at PRESET (tests/cases/frozen_counter.patch), where every row
must fail (results/regulation_frozen.txt, made with the bench before its
trip points came from the short bench).

The start-up bench's hold check covers the 2 µs (100 cycles) before its early
stop, not the whole record after the window is reached. The step bench stops
once VOUT has stayed in the window with the code held for 50 cycles, checked
every 0.1 µs from 2 µs after the step. The step figures are for a start at
VREF with the technique's own code. A state held before the step may lie
anywhere in the window, which moves the undershoot by up to 20 mV. From a code
held near the window's top, VOUT can cross the lower trip point again after its
first return while the code climbs one count at a time, so it settles later
than these figures.

### Comparator noise

ngspice's devices are silent in a transient, so the comparators' noise is an
estimate from .noise (`make comparator-noise`, results/comparator_noise.txt,
schematic). A StrongARM has no operating point while it integrates, so the
deck biases the input pair, its tail switch and the reference decoupling as in
the first nanosecond after CLK rises, with PS and PR held at their mean over
the integration window, and takes the input-referred density S over 20 to
100 MHz. The integration time T_int comes from a transient of the real
comparator at 1 mV overdrive, from the clock edge until the mean of OS and OR
reaches the latch NMOS threshold. Then sigma² = S/(2·T_int).

| Corner | sigma, high / low comparator | T_int | 4kT/(gm·T_int) check, effective γ |
|---|---|---|---|
| tt | 0.331 / 0.327 mV | 0.83 / 0.78 ns | 1.48 / 1.49 |
| slow | 0.305 / 0.301 mV | 1.60 / 1.37 ns | 1.38 / 1.41 |
| fast | 0.368 / 0.365 mV | 0.58 / 0.56 ns | 1.55 / 1.56 |

The effective γ of 1.4 to 1.6 comes from the kit's PSP model, whose channel
noise gives about 1.2 and whose induced gate noise adds the rest.

`make noise-trip` runs tt, VIN 0.7 V, 1 mA approached from above, so that the
loop meets the code whose equilibrium lies nearest the high trip point, on a
copy with a Gaussian source of each comparator's sigma in series with its input,
a new value every cycle from the fixed seed (tests/cases/comparator_noise.patch,
results/noise_trip.txt, the first drawn array's extraction). Code 92 held with its equilibrium 0.20
mV inside the high trip point. With VOUT started at that equilibrium, noise set
ABOVE at one edge, the count fell to 91, and code 91 then held for the 55 cycles
of the next run with its equilibrium 1.71 mV inside (6.4 sigma with VOUT at the
decision edges), a trip probability of 1e-10 a decision and about 200 s between
noise trips. One noise trip thus returns the loop to a held code one step
further inside.

### Real-number model

`model/gaubrel_model.sv` is the regulator in real numbers around the counter's
own RTL, simulated in Icarus. Each enabled segment of n units delivers
n·g_u·(VIN − VOUT) + n·i_off, the output capacitor integrates that less the load
with its ESR in series, the comparators decide on the rising edge with their
delay and offset, and a new code reaches the array at the next rising edge. The
supply current is the control current plus each enabled segment's own loss plus
the counter's Liberty energies times its activity. Currents are cycle averages,
so the model has no ripple.

Its figures come from block benches that `scripts/model_bench.py` runs at the
corner before the model, through signoff's header and netlist (extracted array):
each segment switching alone at VOUT 0.48 and 0.52 V for g_u and i_off, both
comparators on slow ramps for their trip points and a 2 mV overdrive for their
delay, and the array at rest with the comparators for the control current.
The bench `model` then runs the transistor load step, which stops once VOUT
has stayed 3 mV above its lowest point for 0.2 µs (at most 2 µs after the
step), and the model's from the same start, and prints undershoot_delta_mv. The
bench `model_range` runs the model alone over 0.2 to 1 mA in 0.1 mA steps at
VIN 0.7 and 0.8 V from both sides of the window, and the VREF steps, and its
worst settled error is held to 30 mV by a row of our own (model_error), so a
comparator fault reruns the block benches and the model but not the loop.
The datasheet's load-range and VREF plots come from it.

Figures of the model benches in the sign-off run of b59eb7f (block benches on
the extracted array and schematic comparators, then the model):

| Figure | tt | slow | fast |
|---|---|---|---|
| Unit conductance g_u, µS | 54.82 | 72.01 | 59.92 |
| Offset current i_off per unit, µA | 0.48 | −4.93 | 0.36 |
| Comparator delay, high / low, ns | 1.99 / 1.92 | 3.38 / 3.04 | 1.56 / 1.51 |
| Comparator trip offset, high / low, mV | −0.23 / −0.52 | +0.04 / −0.04 | −0.99 / −1.01 |
| Control current, µA | 23.80 | 16.32 | 35.26 |
| Segment loss, weight 1 / 64, µA | 4.45 / 65.91 | 3.81 / 56.62 | 5.23 / 75.60 |
| Undershoot, transistors / model, mV | 38.06 / 38.29 | 43.36 / 40.01 | 36.20 / 35.34 |
| undershoot_delta_mv (model_agreement, ≤ 15 mV) | 0.23 | 3.35 | 0.85 |
| Model's settled error, worst (model_error, ≤ 30 mV) | 19.30 | 18.91 | 20.26 |
| Model's efficiency at 1 mA, worst, % | 87.52 | 88.53 | 86.97 |
| Model's quiescent current, 0.2 mA, VIN 0.8 V, µA | 48.02 | 40.98 | 65.54 |
| VREF step up, back in window / overshoot | 0.55 µs / 20.6 mV | 0.66 µs / 20.2 mV | 0.45 µs / 20.9 mV |
| VREF step down, back in window / overshoot | 1.79 µs / 21.5 mV | 2.05 µs / 20.3 mV | 1.82 µs / 23.0 mV |

The offset current at slow is negative: the straight line through the two VOUT
levels holds between 0.48 and 0.52 V, and the step's dip to 0.46 V and the
0.55 V VREF steps extrapolate it. The segment loss is taken at the corner's own
VIN, so the model's efficiency at fast and VIN 0.7 V (86.97 %) reads below the
transistors' 87.96 % at that point, and it is not a row. At tt the model's code
after the load step follows the transistors' cycle for cycle.

### Counter logic and flow

`benches/logic/logic_tb.sv` runs the counter inside the model through eleven
scenarios (start-up from code 0, the 0.2 to 0.8 mA step and its reverse, the
30 µs approach to 0.2 mA from both sides, a reversed window that sets both
flags, saturation at 0 and 127, PRESET 0 and 127) and counts failures of its
checks: CODE against a reference of the control law every cycle, the code held
inside the window, no wrap, the downward rate and the kick. Its model runs on
the design's own equations (g_u = 4·Co/Tclk, no offsets), since it checks the
logic. `benches/logic/reset_tb.sv` gives RESET_N a falling edge at six PRESET
values and counts any unknown output bit after release. `flow/flow.sh` runs the
kit's stock OpenROAD flow (`make flow`) at the slow and fast library corners
with a 5% derate and prints the setup slack at slow, the hold slack at fast and
the route violations. The clock tree is built for the gated clock alone, so an
idle cycle toggles one inverter, the two flag samplers and the clock gate
(doc/failures.rst, "Clock tree on the free-running clock").

| Figure | Value | Source, run |
|---|---|---|
| Logic bench failures, 11 scenarios | 0 | RTL in the model, Icarus, sign-off run of b59eb7f |
| Unknown outputs after reset | 0 | RTL, Icarus, same run |
| Setup slack, slow library (1.08 V, 125 °C) | 2.66 ns | routed counter, OpenSTA in the flow, same run |
| Hold slack, fast library (1.32 V, −40 °C) | 0.11 ns | same |
| Detailed-route violations | 0 | same |
| Energy per idle cycle, 1.2 V | 114.0 fJ (estimate), 144.9 fJ (OpenSTA) | cell counts and kit Liberty; routed netlist with the logic bench's activity (`make counter-energy`, results/counter_energy.txt) |
| Energy per clocked cycle, 1.2 V | 723.0 fJ (estimate), 1627.2 fJ (OpenSTA) | same |

The regulation bench adds the estimate, which is 1.2 µA below OpenSTA's idle
figure at 1.2 V. OpenSTA adds the flip-flops' condition-free clock energy to the
energy of their actual state, 52.6 fJ per flag sampler against the estimate's
35 fJ. The clocked cycle's larger gap comes from data and output toggles of the
19 flip-flops, which the estimate leaves out, but a frozen loop clocks none.
The estimate (scripts/counter_power.py) reads the kit Liberty through the
liberty-parser package from PyPI, and the comparison reads it with OpenSTA.

### Planted faults

Each fault is a patch that signoff applies to a copy of the project, and each
must turn a passing row into a failing one.

| Fault | Slip | Caught by | Configuration |
|---|---|---|---|
| layout_gate_swap | NA and NB gate taps swapped in every unit of the drawn array | LVS | sc_array |
| comparator_finger_width | the comparator's SIG input device given its finger width (2 µm) where the kit takes the total of eight fingers | model_error (the block benches, schematic comparators, read trip points 116 to 177 mV below their references, and the model's error reaches 137 to 192 mV over the three corners, with 2 unsettled model runs at fast; also `make model-fault`) | gaubrel |
| clock_gate_latch_phase | the clock gate's enable latch clocked by CLK and CLKB the wrong way round | gate_glitch (GCLK rises to 0.70 to 0.81 V while gated off, schematic, against at most 0.2 V) | gaubrel |
| counter_clamp_dropped | CODE = N + K without its clamp at 127 | logic_bench (1609 failed checks, RTL in the model, Icarus) | gaubrel |

Every figure of this table is from the fault runs of the sign-off run of
b59eb7f, in which all four faults were caught.

A slip in the phase generator's non-overlap sense was tried first as the
second circuit fault, in three forms: each NAND sensing the other side's
pre-driver in place of its PMOS gate line, the A-side NAND sensing PA, and the
B-side NAND sensing PB. The least dead time between the gate lines stayed
between 92 and 341 ps at tt, slow and fast (block bench segment_overlap,
weight 64, schematic), because the pre-driver's edge in the same NAND still
orders the phases, so no overlap row could catch it.

### Block records

Block figures are recorded by make targets in `results/` (schematic unless a row says extracted, the deck
named in each file). Every block bench drives its block through real sources:
the clock gate's enable through a kit inverter as in the top level, and every
supply and VOUT of the unit benches through 0.5 Ω.

| Target | Record | What it holds |
|---|---|---|
| `make array-transfer` | unit_transfer.txt | one-unit transfer at the corners and crossings, 1.007 at slow and VOUT 0.48 V |
| `make array-current` | unit_current.txt | unit current and code step (17.80 µA and 27.8 mV at fast), switch sizing at slow, loss per unit (0.78 µA at weight 64) |
| `make clock-gate` | clock_gate.txt | the gate's pulses and its output while gated off |
| `make comparator` | comparator.txt | decision time, kickback and offset at tt, slow and fast with 30 fixed seeds (offset σ 1.06, 0.73 and 1.67 mV) |
| `make comparator-noise` | comparator_noise.txt | decision noise from .noise (Comparator noise, above) |
| `make crossings` | crossings.txt | every block's shortest bench at the crossings of the specification's ranges, all budgets met |
| `make crossings-regulation` | crossings.txt | the settled regulation bench at VIN 0.7 V and 1 mA at ss, 0 °C and ff, 70 °C, both with cap bcs and VDD 1.32 V, extracted array (674 CPU s) |
| `make study` | loop_study.txt | the control-law study on difference equations |
| `make approach` | approach_tt.txt | the 30 µs light-load approach on transistors |
| `make sim-settings` | sim_settings.txt | the loop decks with KLU and with KLU and xtrtol=2 against the baseline, extracted array |
| `make trip-check` | trip_points.txt | the short trip bench against a 0.1 mV ramp of the whole loop, extracted array |
| `make code-check` | code_bench.txt | the code bench's equilibrium against the loop's first run at the twelve nominal points, extracted array |
| `make noise-trip` | noise_trip.txt | a settled run with each comparator's noise at its input, extracted array |
| `make segments` | segments.txt | each segment's conductance and offset current per unit at tt, slow and fast, the code's current at the major carries and the held output's shift at a mode step, extracted array (415 CPU s) |
| `make array-wiring` | array_wiring.txt | the wiring of the 28 gate lines and of each segment's plates, the first drawn array beside this one, extracted |

The records of `make array-transfer` and `make array-current` committed before
the benches moved to real sources no longer matched the circuits. Rerun on the
old benches, the circuits gave the figures of the new records within 1e-4, so
the sources themselves moved the sizing figures by no more than that. Every
trip point of the whole loop lay inside the trip bench's 0.5 mV bracket at
tt, slow and fast (`make trip-check`, results/trip_points.txt, the first drawn
array's extraction and the circuits of ce0eb14, before the clock pin's mend).

The fast-corner yield run (`make yield`, fast, VIN 0.8 V, 0.2 mA, 20 fixed-seed
samples and the nominal run, approached from above and from below, one target
each) is recorded in results/yield_fast_above.txt and
results/yield_fast_below.txt (extracted array, the circuits and benches of
commit b1ebc2e). Each approach starts four codes beyond the technique's own
code 12. From code 16 every run counted down to code 10 and settled with error
4.49 to 6.00 mV, and from code 8 every run counted up to code 10 and settled
with error 4.36 to 5.10 mV. No run failed. The samples' trip points spread from
−25.58 to −16.58 mV and from +16.62 to +23.12 mV, and only code 10 lies inside
the window at this point. These records, `make regulation-edge`
(results/regulation_fast_edge.txt) and `make regulation-frozen`
(results/regulation_frozen.txt) were made with the earlier settled bench, whose
trip points came from a 0.5 mV ramp of the whole loop.

Every open item stands in `signoff/pending`, which CI prints.

The datasheet, doc/datasheet.rst, gives the macro's pins, operating conditions,
electrical table over the corners and its plots. `make datasheet
DATASHEET_SPEC=... DATASHEET_RUN=...` writes its tables (doc/tables) and plots
(doc/plots) from the output of a whole sign-off run of signoff/gaubrel.toml;
those committed come from the run of b59eb7f.

## Getting started

The machine needs ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog 13,
Yosys with read_slang, the OpenROAD flow scripts under `$FLOW_HOME`, tclsh,
Python 3 and the IHP SG13G2 PDK under `$PDK_ROOT`, as on the project's chip
machines. The sign-off tool `signoff` is also needed: it judges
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

The loop has 390 PSP instances with the merged extracted array and the clock
buffer on CLK, and the counter in Verilator. The budget for the whole of
`.ci/run` on a clean clone, set-up and tests included, is 30 minutes on eight
cores and 200 CPU minutes, so that a two-core machine still lands within CI's
120 minutes.

The sign-off run of commit b59eb7f (`.ci/run` on a clean clone with an empty
HOME, eight cores) took 38 minutes 35 seconds of wall time and 250.9 CPU
minutes (14,978 s user and 76 s system, `/usr/bin/time`), over both budgets
(ci_time_budget in signoff/pending). The CI run of a54ca5b, the same
simulations with the same figures, took 44 minutes 40 seconds and 296.1 CPU
minutes. The run of cceaae4 took 29 minutes 32 seconds and 184.1 CPU
minutes. The short benches of the regulation points,
unchanged since, took 13 to 24% more CPU in this run than in that one.
The loop runs also cost more in the circuit itself. With CLK driven by a kit
sg13g2_buf_1 and the buf_4 driving the clock network alone, a loop run takes
28,843 time points against 26,194 before (tt, VIN 0.7 V, 1 mA, extracted
array, one run each side by side on the machine of this run, 220.1 against
204.6 CPU s). The mended top level clocked from 50 Ω, without the buf_1,
takes 27,366. The compact array's extraction made one loop run 3.7% cheaper
than the first array's (139.0 against 144.4 CPU s, tt, VIN 0.7 V, 1 mA, one
run each, extracted), and it holds 710 capacitors against 802. Of the wall
time, set-up, tests, layout and the sc_array configuration took about 2
minutes, the gaubrel rows 1,964 s and its faults 251 s. signoff starts the benches in the
order of the specification's rows (start-up, regulation, step, model, then our
own rows), so the step runs begin only as the regulation points run out.

| Bench | Runs in the sign-off | Simulated per run | CPU, run of b59eb7f | CPU, run of cceaae4 |
|---|---|---|---|---|
| regulation | 32 points (12 nominal, 20 mismatch samples), each with its own trip, array, noise and code benches and 1.03 loop runs of 1.2 µs | as in Settled regulation | 8,041 s (134 min), the points' own cpu_s: trip benches 577 s, array 569 s, noise 255 s, code 964 s, loop 5,673 s | 5,922 s (99 min), trip benches 509 s, array 458 s, noise 225 s, code 789 s, loop 3,940 s |
| startup | 3 | 8.1 µs at tt, 5.4 µs at slow, 7.2 µs at fast | 1,244, 901 and 983 s (52 min) | 1,026, 745 and 842 s (44 min) |
| step | 3 | 3.7 µs at tt, 4.4 µs at slow, 3.5 µs at fast, stopped once held | 591, 690 and 484 s (29 min) | 392, 454 and 333 s (20 min) |
| model | 3 | block benches, then 1.40 to 1.65 µs of loop, stopped once the undershoot is past, and the model | 64 to 69 s of block benches and 208 to 261 s of transistor step a corner (15 min) | 53 to 61 s and 125 to 162 s (9 min) |
| model_range | 3 | block benches, 36 settled model runs and 3 VREF steps in Icarus | 116 to 126 s a corner (wall) | about 90 s a corner |
| faults | 3 in gaubrel, 1 in sc_array | model_range, clock_gate and logic again | 251 s and 5 s of checks (wall) | 200 s and 5 s |

The start-up, step and model figures are the wall time of single-threaded runs
on a loaded machine, close to their CPU time. The flow, logic and clock-gate
benches took 110 s, 2 s and 3 s a corner (wall, from the run folders' file
times). Levers measured and kept:

| Lever | Measured | Where |
|---|---|---|
| compact array's extraction | 3.7% less CPU a loop run | this section, above |
| start-up and step records checked every 0.1 µs in place of 0.5 µs | 1.2 µs less record over the six runs of b59eb7f than checks every 0.5 µs give, about 3 CPU minutes at their CPU per µs | this section, the simulated lengths above |
| code bench mended, so every point settles in its first loop run | 1.28 to 1.06 loop runs a point | results/code_bench.txt |
| code bench runs its transient once, not twice | about half its CPU | doc/failures.rst, "Code bench simulated twice" |
| trip points of both comparators in one run of 0.58 µs | 9 to 24 CPU s a point against 27 s a sample for two ramps | doc/settled_bench.rst |
| KLU on the trip and array decks | 1.13 and 1.2 times faster, same trip points, one segment's conductance 0.3% off | doc/settled_bench.rst |
| model's transistor step stopped once its undershoot is past | 36 to 47% of its CPU, undershoot within 0.0003 mV | the run of bae54f7 against that of 9f3883f |

The code bench's trtol=1, which it needs to match the loop, costs back part of
what its single transient saves. KLU with `xtrtol=2` on the loop decks, 1.4
times faster, moved IVDD by 0.99% at slow, 0.2 mA and is not used
(results/sim_settings.txt, the first drawn array's extraction). A machine with two cores takes about four times
as long as this one, which at the speed of this run's machine is over CI's
120 minutes.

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
| model/ | the real-number regulator model and its testbench (Icarus) |
| flow/ | the counter's OpenROAD flow: configuration, SDC and the script that runs it |
| benches/ | the loop benches (startup, regulation, step), the settled bench's trip and array-code decks, the array's own bench, the model's decks in benches/model, the counter's testbenches in benches/logic and block benches in benches/blocks |
| scripts/ | measurement scripts, the settled-regulation driver, the comparator noise estimate, the model, logic and flow benches, the simulator-settings comparison, the extraction merge, the well check, the array's segment and wiring records, the loop study, the datasheet generator, the block-bench and crossing runners |
| signoff/ | the locked limits, the two sign-off configurations and the pending list |
| results/ | recorded block-bench and study results, each naming its generator |
| doc/ | the datasheet with its generated tables and plots, the design review and the design failures |
| tests/ | pytest tests, with inputs in tests/cases and the planted faults in tests/faults |

Python packages come from PyPI (`requirements.txt`: numpy, pytest,
liberty-parser for the counter's current estimate, and matplotlib for the
datasheet plots only).
