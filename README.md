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

Every figure below is from the schematic (no block is drawn yet), simulated in
ngspice by the whole sign-off run (`signoff run signoff/gaubrel.toml`, run by
`.ci/run` on a clean clone), which gave the same values as single-bench runs of
`signoff sim signoff/gaubrel.toml BENCH --corner CORNER`. Corners are those of the
specification: tt (27 °C, VDD 1.2 V, VIN 0.75 V), slow (ss, 0 °C, VDD 1.08 V, MIM
bcs, VIN 0.7 V) and fast (ff, 70 °C, VDD 1.32 V, MIM wcs, VIN 0.8 V). Regulation rows
sweep VIN over 0.7 and 0.8 V and the load over 0.2 and 1 mA; the value given is the
worst of those points. The run ends in SIGNOFF OPEN. Efficiency was taken from that
run's own waveforms by the present `scripts/loopmeas.py`, which counts the load
current alone as output, where the run itself had also counted the charge that
the output capacitor gained (91.9, 91.4 and 90.9 %).

| Figure | Limit | tt | slow | fast | Source, run |
|---|---|---|---|---|---|
| Start-up to a held code at 1 mA (settle_us) | ≤ 20 µs | 6.17 µs | 5.77 µs | 4.59 µs | schematic, sign-off run |
| Error over the held cycles (error_mv) | ≤ 30 mV | 17.9 mV | 5.9 mV | 19.8 mV | schematic, sign-off run |
| Error, five fixed-seed mismatch samples at tt (error_mv) | ≤ 30 mV | 18.1 mV | | | schematic, sign-off run |
| Code span over 50 held cycles (code_span) | 0 | 0 | 0 | 0 | schematic, sign-off run |
| Ripple, peak to peak (ripple_mv) | ≤ 5 mV | 2.42 mV | 0.87 mV | 2.49 mV | schematic, sign-off run |
| Current efficiency at 1 mA (eff_pct) | ≥ 85 % | 91.6 % | 91.3 % | 90.5 % | schematic, sign-off run (see below) |
| Quiescent current at 0.2 mA, VIN 0.8 V (iq_ua) | ≤ 80 µA (stretch 40) | 37.6 µA | | | schematic, sign-off run |
| Counter current, included above (counter_ua) | | 4.78 µA | 4.30 µA | 5.25 µA | model of the logic, sign-off run |
| Held code's equilibrium (equilibrium_mv, own row) | ≤ 20 mV | 21.9 mV | 10.4 mV | 24.7 mV | schematic, sign-off run |
| Undershoot, 0.2 to 0.8 mA step (undershoot_mv) | ≤ 100 mV | 37.9 mV | 43.6 mV | 35.8 mV | schematic, sign-off run |
| Back in the window (recovery_us) | ≤ 3 µs | 1.04 µs | 1.29 µs | 0.90 µs | schematic, sign-off run |
| Settled after the step (settle_us) | ≤ 8 µs | 1.09 µs | 2.23 µs | 0.93 µs | schematic, sign-off run |

The model's agreement, the counter's own bench and its flow are not built yet, and
neither is the layout. These and every other open item stand in `signoff/pending`,
which CI prints.

Block figures are recorded by make targets in `results/` (schematic, the deck named
in each file): the one-unit transfer at every corner and crossing
(`make array-transfer`), the unit current and code step (`make array-current`),
the comparator's decision time, kickback and offset (`make comparator`), the clock
gate (`make clock-gate`), the control-law study (`make study`, difference-equation
model) and the 30 µs light-load approach on transistors (`make approach`).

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

CI (`.ci/run`) runs the same set-up and tests and then `signoff run
signoff/gaubrel.toml` whole.

## Simulation time

The whole loop has 384 PSP transistor instances and the counter in Verilator. At tt
it simulates at 84 CPU seconds per microsecond for the 30 µs approach at 0.2 mA and
about 100 to 115 for the regulation and start-up benches, where more segments
switch (runs of `make approach` and `signoff sim` at tt, on eight cores shared by
other runs). The start-up bench stops once VOUT has stayed in the window with the
code held for 2 µs, checked every 4 µs from 8 µs, and otherwise runs its full 22 µs.
On this eight-core machine the whole sign-off run took 57 minutes (its spec check,
3,429 s) and `.ci/run` about 61 minutes. A machine with two cores will take about
four times as long.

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
| rtl/ | the segment counter and its d_cosim wrapper |
| benches/ | the loop benches (startup, regulation, step) and block benches in benches/blocks |
| scripts/ | measurement scripts, the loop study, the block-bench runner |
| signoff/ | the locked limits, the sign-off configuration and the pending list |
| results/ | recorded block-bench and study results, each naming its generator |
| doc/ | design review and design failures |
| tests/ | pytest tests, with inputs in tests/cases |

Python packages come from PyPI (`requirements.txt`: numpy and pytest).
