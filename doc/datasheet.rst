Gaubrel digital LDO, IHP SG13G2
===============================

Gaubrel is a digital low-dropout regulator macro for the near-threshold domain
of a battery microcontroller. It holds VOUT at 0.5 V within 30 mV from a 0.7 to
0.8 V rail at loads of 0.2 to 1 mA, with a 5 nF capacitor off chip. The pass
element is a binary-weighted switched-capacitor resistor of 127 units of
0.25 pF in seven segments. A segment of n units flipped between VIN and VOUT
every half period conducts G = 4·n·Co/Tclk, so the conductance is set by
capacitance and the 50 MHz clock rather than by the on-resistance of a
near-threshold switch. Two StrongARM comparators form a window at VREF ± 20 mV.
Outside it a counter moves the 7-bit segment code, and inside it the code is
frozen and VOUT settles by itself at VIN − I/G(code), so only switching ripple
remains.

Every figure below names its source. "Extracted" means the loop with the drawn
array from Magic's extraction and the comparators, phase generators and clock
gates from their schematics, simulated in ngspice with the counter in
Verilator. The schematics of the comparators, phase generators and clock gates
carry estimated wire loads, and so do the lines from the phase generators to
the array, while the counter's input pins carry the routed counter's pin
loads. "Model" means the real-number SystemVerilog model in Icarus, whose
figures come from block benches run at the same corner. Unless stated
otherwise the run is the sign-off run of commit b59eb7f (``signoff run
signoff/gaubrel.toml`` from ``.ci/run`` on a clean clone), in which every row
of the specification was met.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - VIN
     - supply
     - 0.7 to 0.8 V
     - pass rail, feeds the array and its PMOS gate drivers
   * - VDD
     - supply
     - 1.08 to 1.32 V
     - control rail for the comparators, clocking and counter
   * - VSS
     - ground
     - 0 V
     - common ground
   * - VOUT
     - output
     - 0.5 V
     - regulated output and sense point
   * - VREFH, VREFL
     - input
     - VREF ± 20 mV
     - window thresholds, each from a source of 5 kΩ or less
   * - CLK
     - input
     - VDD
     - 50 MHz clock, drives one sg13g2_buf_4 input
   * - RESET_N
     - input
     - VDD
     - asynchronous reset, active low
   * - PRESET[6:0]
     - input
     - VDD
     - code loaded while RESET_N is low (0 for a cold start)
   * - CODE[6:0]
     - output
     - VDD
     - segment code, CODE[k] enables the segment of 2^k units

The target is set by the window references alone. VREF in the tables is their
mean.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - VIN
     - 0.7
     - 0.75
     - 0.8
     - V
   * - VDD
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - 0
     - 27
     - 70
     - °C
   * - Load current
     - 0.2
     -
     - 1
     - mA
   * - Output capacitor (off chip), ESR 10 mΩ
     -
     - 5
     -
     - nF
   * - Clock frequency, CLK from a sg13g2_buf_1
     -
     - 50
     -
     - MHz

The corners are tt (27 °C, VDD 1.2 V, VIN 0.75 V), slow (ss, 0 °C, VDD 1.08 V,
MIM capacitance least, VIN 0.7 V) and fast (ff, 70 °C, VDD 1.32 V, MIM
capacitance largest, VIN 0.8 V). Rows that name VIN are run at 0.7 and 0.8 V at
every corner.

Electrical characteristics
--------------------------

Min and max are taken over the three corners and every point of the row, and
typ is the worst value at tt. The regulation rows are judged over the last 50
held cycles of the bench's last run, with the output capacitor's charge
fast-forwarded to the held code's own equilibrium. The efficiency and
quiescent figures count both rails and include the counter's current from its
simulated activity and the kit's Liberty energies. They carry the clock
buffer's whole current from VDD, with CLK driven by a kit sg13g2_buf_1 on a
rail outside the macro.

.. include:: tables/electrical.rst

The quiescent row applies at tt alone (0.2 mA, VIN 0.8 V, VDD 1.2 V). The
mismatch row runs five fixed-seed comparator samples at each tt point. The
stretch row for quiescent current (40 µA) is missed.

Settled error
~~~~~~~~~~~~~

The loop holds a code whose equilibrium lies inside the window, so the settled
error is set by the window and not by the loop gain. Which code it holds
depends on the approach, so a point can settle anywhere in the window. The
worst case is the window half-width plus the comparator offset plus half the
ripple, 20 + 3σ + 1 mV. With the offset σ of 1.67 mV at the fast corner (30
fixed seeds, schematic, ``make comparator``) that is 26 mV, within the 30 mV of
the specification. The fast-corner yield run (``make yield-above`` and ``make
yield-below``, 20 fixed-seed samples and the nominal run at VIN 0.8 V and
0.2 mA, the first drawn array's extraction with the circuits of commit
b1ebc2e) settled every run at code 10, the only code inside the window
there, with errors of 4.36 to 6.00 mV from both sides.

Comparator noise
~~~~~~~~~~~~~~~~

The comparators' decision noise is an estimate from .noise, not a simulated
figure (``make comparator-noise``, schematic). The input pair, its tail and
the reference decoupling are biased as at the start of integration, and the
input-referred density S over 20 to 100 MHz gives σ² = S/(2·T_int) with the
integration time T_int from a transient of the comparator. σ is 0.33 mV at
tt, 0.30 mV at slow and 0.37 mV at fast for either comparator. Every
regulation point prints its margin to each trip point in units of σ, taken
to trip points that lie up to 0.5 mV inside the comparator's own. In the
sign-off run the nominal points hold 3.2 to 51 σ from the nearer trip point
but one. At fast, VIN 0.7 V, 0.2 mA code 17 holds 0.16 mV (0.81 σ) inside the
high trip point, where noise trips the comparator about every 100 ns, so in
silicon that point will count one step down and hold the code below. Three
of the twenty mismatch samples at tt, 1 mA hold 2.5 to 3.8 σ. A trip counts
one step towards the window's centre. A transient with noise sources of that
σ at the comparator inputs (``make noise-trip``, extracted array, run before
the compact array) shows this at tt, VIN 0.7 V, 1 mA: code 92, 0.2 mV inside
its trip point, tripped once and code 91 then held at 6.4 σ.

Across the load range
---------------------

The model gives the efficiency and quiescent current at every 0.1 mA step,
which the transistor benches sample at 0.2 and 1 mA only. Each point is
settled from above and from below the window, and the table gives the worse
efficiency and quiescent current of the two approaches, the worse error and
both codes.

.. image:: plots/efficiency.png
   :alt: efficiency and quiescent current against load, model at tt

.. include:: tables/model_load.rst

At light load the control blocks dominate: about 24 µA for the comparators,
clock buffer and clock gates at tt, plus the loss of each enabled segment's
gate drivers (4.5 µA at weight 1 and 66 µA at weight 64 at tt, model bench,
extracted). Efficiency reaches 85% from about 0.3 mA at VIN 0.8 V and
0.6 mA at VIN 0.7 V.

Load step
---------

For a step from 0.2 to 0.8 mA with a 100 ns edge, the transistor loop and the
model start from the technique's own code with VOUT at VREF. The model's
undershoot agrees with the transistors' within 3.4 mV at every corner (0.23 mV
at tt, 3.35 at slow, 0.85 at fast, row model_agreement, at most 15 mV).

.. image:: plots/load_step.png
   :alt: load step on the extracted loop and the model at tt, slow and fast

The transistor traces stop once VOUT has stayed 3 mV above its lowest point
for 0.2 µs, 1.4 to 1.65 µs into the record, while the model's run on to 2.5 µs.

The load-step figures are for a start at VREF with the technique's own code.
A state held before the step may lie anywhere in the window, which moves the
undershoot by up to 20 mV. From a code held near the window's top, VOUT can
cross the lower trip point again after its first return while the code climbs
one count at a time, so it settles later than these figures.

Start-up
--------

From reset with PRESET 0 and VOUT at 0 V at 1 mA, the code counts up by one
each cycle with its kick. VOUT is in the window with the code held 5.93 µs
after the release at tt, 3.22 µs at slow and 5.09 µs at fast (extracted). The
bench's current sink pulls VOUT below ground until the array delivers 1 mA,
which a real load does not.

.. image:: plots/startup.png
   :alt: start-up at 1 mA on the extracted loop at tt, slow and fast

VREF step
---------

With VREFH and VREFL moved together from 0.5 to 0.55 V and back, the model
returns VOUT to the new window and holds a new code. Overshoot is counted
beyond the new VREF, so a loop that settles at the far edge of the window shows
about 20 mV.

.. image:: plots/vref_step.png
   :alt: VREF step 0.5 to 0.55 V and back, model at tt

.. include:: tables/model_vref.rst

Counter logic
-------------

The counter is synthesised and routed by the kit's OpenROAD flow on
sg13g2_stdcell (``make flow``) with a 20 ns clock and a 5% derate. Its code
register sits behind the kit's clock gate sg13g2_lgcp_1 and is clocked only
while a comparator flag is set.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Source
   * - Setup slack, slow library corner
     - 2.66 ns
     - routed netlist, OpenSTA
   * - Hold slack, fast library corner
     - 0.11 ns
     - routed netlist, OpenSTA
   * - Detailed-route violations
     - 0
     - routed netlist
   * - Energy per idle cycle, 1.2 V
     - 114.0 fJ (estimate), 144.9 fJ (routed)
     - cell counts and kit Liberty, OpenSTA report_power
   * - Energy per clocked cycle, 1.2 V
     - 723.0 fJ (estimate), 1627.2 fJ (routed)
     - as above
   * - Outputs unknown after reset
     - 0
     - RTL in Icarus

The regulation benches add the estimate. The routed idle figure, 6.0 µA at
50 MHz and 1.2 V, is 1.2 µA more (``make counter-energy``,
results/counter_energy.txt).

Layout
------

The array is drawn from the kit's device cells by a short KLayout script
(``make layout``): 128 unit sites in 8 columns and 16 rows with a ring of
dummy capacitors. Each unit's four switches and the lines of its row lie under
its own capacitor, at 14.72 by 16.2 µm a site, and the VOUT switches sit in an
isolated p-well tied to VOUT. The three large segments fill whole rows, and
the four small ones share the two centre rows, whose line bands meet because
the lower row is turned over. Every segment but the single unit is its own
image through the array's centre. The array covers 146.6 by 292.2 µm (42,835
µm², ``signoff run signoff/sc_array.toml`` in the sign-off run of b59eb7f),
clean in KLayout's DRC and
matched to its schematic in netgen. Its 28 gate lines carry 2.43 pF of wiring,
43% of the first drawn array's 5.70 pF (``make array-wiring``,
results/array_wiring.txt, both extracted).

With the two comparators' reference capacitors (2 × 8 pF of MIM, about
0.011 mm²) and the control blocks in a strip about 20 µm wide along the
array's left side (about 0.006 mm², estimated), the macro comes to about
0.060 mm². The comparators, phase generators, clock gates and counter are not
drawn yet.

.. image:: sc_array_layout.png
   :alt: layout of the switched-capacitor array

What was simulated and what was not
-----------------------------------

Simulated, at tt, slow and fast: regulation at VIN 0.7 and 0.8 V and 0.2 and
1 mA with five comparator mismatch samples at tt, the load step, start-up,
the model against the transistor step, the model across the load range and
the VREF steps, the clock gate alone, the counter's logic bench and reset test
and its flow. Recorded by make targets outside CI: the fast-corner yield run,
the crossings of the operating ranges and every block's own benches (README,
Block records).

Not simulated:

- Noise in a transient, except in one run with noise sources added (see
  Comparator noise). ngspice has no periodic noise analysis and its devices
  are silent in a transient, so the comparators' noise is an estimate from
  .noise.
- Supply rejection, line transients and loads outside 0.2 to 1 mA.
- VREF steps on transistors. They are model figures only.
- The reverse load step (0.8 to 0.2 mA) on transistors. The logic bench runs
  it on the model, and the control-law study on difference equations. The
  30 µs approach to 0.2 mA from both sides is recorded at tt alone, on the
  schematic array (``make approach``, results/approach_tt.txt).
- Layout of the comparators, phase generators, clock gates and counter, and
  their extraction. Their wiring is simulated only as estimated wire loads
  on their schematics. Those of the phase generators, the clock gates and
  the lines to the array take lengths from the compact floor plan at
  0.18 fF/um, from the kit's Magic extraction rules.
- The isolated p-well's diodes and ties, which LVS does not compare (signoff
  refuses the kit's isolbox in a schematic). ``make layout-wells`` traces them
  in its place.
- Temperatures between the corners. 0 °C is simulated at ss and 70 °C at ff
  only, besides the crossings.
