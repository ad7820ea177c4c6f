Design review
=============

Before any circuit work the plan was checked by working concrete cases
through it (headroom, range, stability and start-up at the worst corner, the
logic's sequences and the CPU time of the longest run). A second review of the
plan, again by reading only, added DR-8 and DR-9. Each row below gives the
failing case, its severity, what was changed and what now covers it. Figures
name their run and source, and "sim" means ``signoff sim signoff/gaubrel.toml``
on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 24 6 34 30

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-1
     - Slow corner, VIN 0.7 V, 1 mA. A VOUT switch sized from its 20 mV
       resistance sits at threshold under 0.5 V of body bias and moves 30 to
       83% of the charge, so the code sticks at 127 and VOUT sags.
     - high
     - Switches sized from a large-signal one-unit bench with the full flip in
       the real on-time. The VOUT NMOS sits in an isolated p-well (the kit's
       isolbox) tied to VOUT, so it has no body bias: 4 um NMOS and 2 um PMOS
       per switch. Transfer at slow, VOUT 0.48 V, is 1.008 (settled fraction
       0.955), and 0.952 (0.890) at the crossing ss with MIM wcs.
     - ``make array-transfer`` (results/unit_transfer.txt, six corners and
       crossings, schematic); the function, error and efficiency rows at the
       slow corner in the sign-off run.
   * - DR-2
     - CODE = N - K at N = 0 wraps to 127 at 0.2 mA, and N + K wraps past 127
       at 1 mA with VIN 0.7 V.
     - high
     - CODE is clamped to 0..127 in the RTL and in the study's counter model.
     - tests/test_counter.py drives N = 0 with ABOVE and N = 85 and 127 with
       BELOW. On an unclamped copy of the RTL these tests and the random
       comparison fail (4 of 11). The start-up row passes through N above 85.
   * - DR-3
     - At light load N winds to 0 long before VOUT arrives, because VOUT can
       only fall at I/C, so the judged cycles show a code span or a false hold.
     - high
     - The downward count is rate-limited. A fixed one per 16 ABOVE cycles
       failed the 0.8 to 0.2 mA step and start-up in the difference-equation
       study, so the interval is 8, 4, 2 and 1 cycles for N below 16, 32, 48
       and above, restarting with each excursion. The regulation bench starts
       from the technique's own equilibrium code with VOUT at VREF.
     - Hold and ripple rows at every corner; ``make study``
       (results/loop_study.txt, model); tests/test_loop_gates.py gates the
       30 us approach from both sides at each corner's parameters (model);
       ``make approach`` records the 30 us approach on transistors
       (results/approach_tt.txt).
   * - DR-4
     - The d_cosim counter draws nothing in ngspice, so the quiescent and
       efficiency rows would miss its 15 to 30 uA.
     - high
     - Only the two flag samplers are clocked every cycle. The code register
       sits behind a latch-based clock gate (the kit's sg13g2_lgcp_1 after
       synthesis). The regulation bench adds the counter's current from its
       simulated clock enable and the kit Liberty energies of its synthesised
       cells into iq_ua and eff_pct, and prints it as counter_ua (4.78 uA at
       tt, sim regulation, model of the logic).
     - counter_ua in every regulation run; tests/test_counter_power.py and
       tests/test_loopmeas.py (known activity, garbled Liberty). OpenSTA's
       report_power on the routed counter with the logic bench's activity
       (make counter-energy, results/counter_energy.txt) gives 144.9 fJ per
       idle cycle against the estimate's 114 fJ, 6.0 uA at 1.2 V, once the
       clock tree was confined to the gated clock. The 5 uA budget is missed
       by both and stands in signoff/pending.
   * - DR-5
     - VIN 0.7 V, 1 mA. PMOS gate drive and ground-referenced pre-drivers
       cost 1.4 to 2.6 uA per unit, which leaves 81 to 84% efficiency.
     - medium
     - The NMOS gate chain runs between VDD and VOUT and the PMOS gates swing
       0 to VIN (the plates overshoot VIN by at most 110 mV, far below a PMOS
       threshold). The loss is 0.77 uA per enabled unit at weight 64 (over
       the 0.6 uA budget, listed as pending), yet efficiency at tt, VIN 0.7 V,
       1 mA is 91.6% (sign-off run at tt, schematic).
     - Efficiency row at every corner; ``make array-current``
       (results/unit_current.txt).
   * - DR-6
     - Fast corner, VIN 0.8 V, 0.2 mA. Gate charge and plate parasitics grow
       the code step to 30 to 37 mV, so with the comparator offsets some
       parts have no code inside the window.
     - medium
     - The step is budgeted with the whole unit current. With the isolated
       well the unit delivers 17.71 uA at the fast corner and the step is
       27.6 mV (deck unit_current with its supplies and VOUT through
       0.5 ohm, schematic, results/unit_current.txt). The comparator offset is
       1.43 mV sigma at tt and 2.33 mV at fast (30 seeds, schematic), over
       the 1.2 mV budget. The redesign under DR-12 brought it to 1.06, 0.73
       and 1.67 mV at tt, slow and fast (make comparator, schematic), so the
       fast corner stays in the pending list.
     - ``make array-current``; ``make comparator-mc``
       (results/comparator.txt). The fast-corner yield run is recorded
       under DR-12.
   * - DR-7
     - One whole sign-off run with about 460 PSP instances takes 3.6 to 4.7
       CPU hours.
     - medium
     - The loop has 384 PSP instances: segments and drivers use m on the kit
       devices, the clock gates share one inverse clock (10 devices each),
       and the loop benches run at the simulator's default relative
       tolerance. The records stay at 4, 10 and 22 us.
     - CPU per simulated microsecond and the wall time of the sign-off run
       are stated in the README.
   * - DR-8
     - Fast corner, 0.2 mA. With body-biased VOUT switches the slow corner
       needs 15 to 30 um, and that gate charge makes a code step of 35 to
       46 mV, so no width meets both limits and the loop limit-cycles at
       loads such as 0.213 mA.
     - high
     - With these drivers a 8 um body-biased switch does meet both (30.2 mV
       step, 0.95 settled at slow), but with only 1.8 mV of margin. The
       isolated well gives 27.6 mV with a 4 um switch (results/unit_current.txt). A sweep of the load
       from 0.20 to 0.25 mA in 1 uA steps on the difference-equation model
       with the measured unit current finds a code inside the window at
       every load and no hunting.
     - ``make array-current`` (body at VSS and at VOUT, several widths);
       tests/test_loop_gates.py (fine load sweep at the fast corner, model).
   * - DR-9
     - Fast corner, 0.2 mA, a code whose settled VOUT lies outside the window.
       The output pole is 5 to 8 us, so at 4 us VOUT has not yet left the
       window and the regulation rows pass with a dead counter.
     - high
     - The regulation bench also prints the held code's own equilibrium,
       VOUT plus the drift over C/G, and the project's row "equilibrium"
       holds it inside the window at every regulation point. The row fails
       at 0.2 mA (21.9 mV at tt with VIN 0.7 V, 24.7 mV at fast): the unit
       delivers 3 to 10% more than 4·Co·(VIN - VOUT)/T, so the equilibrium
       code of the technique's equation settles just above the window, and
       the 4 us record ends before VOUT leaves the window and the loop acts.
       A record that runs on until the equilibrium is inside the window
       needs 16 us or more at 0.2 mA, which the sign-off run cannot afford
       over 16 light-load runs, so the row stays pending. The light-load
       approach from both sides is gated on the model in CI and recorded on
       transistors, where it settles from both sides (results/approach_tt.txt).
     - Row equilibrium in signoff/gaubrel.toml; tests/test_loop_gates.py;
       ``make approach``.

Second round: corners, settled regulation and the drawn array
-------------------------------------------------------------

The plan's new parts (settled regulation, the drawn array and the CPU budget)
were reviewed the same way after the first cut landed, by reading its netlists
and benches and working cases by hand.

.. list-table::
   :header-rows: 1
   :widths: 6 24 6 34 30

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-10
     - error_mismatch at tt, 0.2 mA. The 4 us record starts inside the window
       and VOUT drifts only 12 mV, so no sample's comparator meets an edge and
       its offset decides nothing.
     - high
     - The regulation bench fast-forwards the output capacitor
       (scripts/settle.py). Each sample's own trip points are found first on
       a forced ramp of VOUT, and every code the loop keeps is chosen by that
       sample's comparators. The ramp has no ripple, so a code that a sample
       held on the path to one of its trip points, with its equilibrium just
       beyond that trip point, counts as settled there (doc/failures.rst,
       "Mismatch sample held just past its static trip point").
     - error_mismatch on the settled bench, with each sample's trip points
       and restarts printed; tests/test_settle.py.
   * - DR-11
     - Fast and hot at low supply (ff, 70 C, VDD 1.08 V, VIN 0.7 V) was never
       run, though it gives the comparator and the NMOS gate drive their
       least headroom with the fastest leakage.
     - medium
     - Added to the crossings with the other crossings of the ranges.
     - ``make crossings`` (results/crossings.txt, schematic): every block met
       its budget at all seven crossings.
   * - DR-12
     - Fast corner, 0.2 mA. The loop may settle at any code inside the
       window, so the worst settled error is 20 mV + 3 sigma + half the
       ripple, 28.2 mV with the first cut's 2.33 mV sigma.
     - medium
     - The comparator's input pair has twice the area and eight fingers, the
       cross-coupled PMOS pair is wide enough to act as a switch, and an NMOS
       gate capacitor under the MIM takes the larger kick. Sigma is 1.06,
       0.73 and 1.67 mV at tt, slow and fast (30 seeds, schematic) with a
       3.09 ns decision at slow, so the fast corner still misses its 1.2 mV
       and stands in the pending list; the worst settled error there is
       20 + 5.0 + 1.25 = 26.3 mV. Each comparator now draws 8.2 uA at tt and
       13.9 uA at fast.
     - ``make comparator`` (results/comparator.txt, 30 seeds at tt, slow and
       fast); the fast-corner yield run ``make yield`` (results/yield_fast_above.txt
       and results/yield_fast_below.txt, extracted array): all 20 samples and
       the nominal run settled at code 10 from codes 16 and 8, with error
       4.36 to 6.00 mV.
   * - DR-13
     - Fast corner, VIN 0.8 V, 0.2 mA. A restart beyond a trip point sees the
       flag for several cycles and the unlimited upward count overshoots,
       where a slow drift would trip once.
     - high
     - A restart starts at the projected equilibrium when it lies more than
       1 mV inside the sample's trip points, and otherwise on the projected
       path 0.5 us before it meets the trip point, never beyond it.
     - tests/test_settle.py; ``make regulation-edge``
       (results/regulation_fast_edge.txt, extracted array), where run 1
       starts 0.5 us before the high trip point and meets it twice with one
       count each (code 12 to 11 at 0.44 us, 11 to 10 at 0.80 us, as code
       11's own equilibrium also lies beyond it); ``make regulation-frozen``
       (results/regulation_frozen.txt), where the same point fails with the
       counter's outputs frozen.
   * - DR-14
     - A restart by reset in the same ngspice process. The Verilator shim
       sends an output bit only when it changes and keeps that memory across
       the reset, so the array can miss the preset code.
     - high
     - Every run of the settled bench is its own ngspice process with the same
       seed, and a run whose CODE differs from PRESET at release fails. A run
       that ended under a kick hands on the count that the counter's own rule
       gives, and fails where a CODE on the way disagrees with that rule.
     - The check at release in every run (scripts/settle.py); every restart
       after the first has PRESET equal to the code that the run before it
       ended with; tests/test_settle.py.
   * - DR-15
     - One isolbox under the whole array tied to VDD joins every NWell over
       its buried layer, so a PMOS switch's NWell at VIN shorts VIN to VDD.
     - high
     - The isolbox's n-side is tied to VIN, and its p-well to VOUT.
     - DRC and LVS of the drawn array (signoff/sc_array.toml);
       ``make layout-wells``, since LVS does not compare the isolbox.
   * - DR-16
     - CPU of the whole CI after the third stage: about 6.9 CPU hours, 75
       minutes on 8 cores.
     - high
     - Restarts of 1.2 us, the step bench stops once held for 50 cycles
       (4 us at tt instead of 10), the array's bench simulates the merged
       extraction at a quarter of the flat netlist's CPU. The settled bench
       needs three or four runs at most points besides its trip ramps. The
       four points of a corner and sample share one trip ramp, and a run that
       only goes on while the loop counts lasts 0.8 us.
     - The README's CPU table, measured in the sign-off run of commit
       9f3883f on a clean clone with the model, logic, flow and faults
       (33 minutes 22 seconds, 205.7 CPU minutes on 8 cores, against 67
       minutes 22 seconds and 489 CPU minutes for 053a3b2). The CI run of
       c127457, the same simulation, took 29 minutes 22 seconds and 188.7 CPU
       minutes. The margin lies inside the machine's run-to-run variation, so
       the budget stayed in signoff/pending (ci_time_budget) until the
       sign-off run of cceaae4 (29 min 32 s, 184.1 CPU minutes).

Third round: the landed design and the plan for sign-off time, compact array and adaptive clock
------------------------------------------------------------------------------------------------

The landed design (every binding row met at three corners on the extracted
array) was read as at a design review, with one short LVS experiment, and the
next stages of the plan were worked through by arithmetic on the landed
circuits. AR marks a row found in the plan of a later stage.

.. list-table::
   :header-rows: 1
   :widths: 6 24 6 34 30

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-17
     - The drawn array covers 0.159 mm² for 0.027 mm² of capacitors, because
       each site carries a 20.7 um channel for the 28 gate lines and the
       dummy ring repeats whole sites. The PMOS gate lines' wiring costs
       about 85 uA at 1 mA, and efficiency at slow, VIN 0.7 V, 1 mA is
       86.09%, 1.09 points inside the row.
     - high
     - The compact array: each unit's switches and its row's lines under
       its own capacitor at 14.72 by 16.2 um a site, dummies as capacitors
       only, whole rows for the three large segments and one shared band for
       the two centre rows. It covers 146.6 by 292.2 um (42,835 um²), and
       its 28 gate lines carry 2.43 pF, 43% of the first drawn array's
       5.70 pF (both extracted). Efficiency at slow, VIN 0.7 V, 1 mA is
       88.04% with the wire loads of DR-18 (sign-off run of cceaae4,
       extracted).
     - sc_array.area_um2 of the sc_array configuration, ``make array-wiring``
       (results/array_wiring.txt) and the efficiency row of every sign-off
       run.
   * - DR-18
     - The phase generators and clock gates carry no estimated wire loads,
       and the lines from the phase generators to the array are in no
       netlist. About 70 nets switch from VDD every cycle at 1 mA, about
       9.5 uA, two thirds of the efficiency margin at slow.
     - high
     - Estimated wire loads at 0.18 fF/um (the kit's Magic extraction
       rules) on every net of the phase generator and the clock gate, with
       the driver nets growing with the weight, 15 um of Metal2 on each of
       the 28 lines from the generators to the array, and the routed
       counter's pin loads on its input buffers. On the first drawn array
       they cost 10.2 uA at slow, VIN 0.7 V, 1 mA (efficiency 86.31 to
       85.56%, one run each, extracted array).
     - The efficiency and quiescent rows of every sign-off run.
   * - DR-19
     - The settled bench took its trip points from a ramp of 0.5 mV a cycle
       and accepted an equilibrium up to 1 mV past a trip point. Synthetic
       records at 0.2 mA (a run ending 0.11 mV past the trip point) and at
       1 mA (0.44 mV past it and 0.42 mV short of its equilibrium) were
       reported settled, as were 3 of 20 mismatch samples.
     - high
     - Trip points now come from a short bench of both comparators with the
       top level's clock network and loads, each on its own input ramped at
       0.5 mV a cycle, taken at the last decision that left the flag clear,
       so they lie at most one step inside the comparator's. An equilibrium
       past a trip point is never
       accepted from a run that ended short of it: such a point goes on with
       VOUT at its equilibrium, and is settled only when VOUT stayed within
       0.1 mV of it with neither comparator flag set over the judged cycles.
     - tests/test_settle.py (the two records must not settle);
       ``make trip-check`` (results/trip_points.txt, every trip point of a
       0.1 mV ramp of the whole loop inside the short bench's 0.5 mV bracket
       at tt, slow and fast); error_mismatch of the
       sign-off run of 9f3883f, where all 20 samples settled inside their own
       trip points.
   * - DR-20
     - No estimate of the comparators' noise, while tt, VIN 0.7 V, 1 mA
       held 0.58 mV inside its trip point with 2 mV of ripple.
     - high
     - .noise on the input pair and its load biased as at the start of
       integration (benches/blocks/comparator_noise.sp), sigma² = S/(2
       T_int), checked against 4kTγ/(gm T_int). Every regulation point
       prints its margins in sigma, the trip probability per decision and
       the mean time between noise trips.
     - ``make comparator-noise`` (results/comparator_noise.txt); the noise
       figures of every regulation point; ``make noise-trip``
       (results/noise_trip.txt), a transient with that noise at the
       comparator inputs.
   * - DR-21
     - Block benches drove with ideal sources: the clock gate's enable from
       an ideal PWL, the unit benches' VIN, VDD and VOUT from ideal sources.
     - medium
     - The enable reaches the clock gate through a kit inverter, and every
       supply and VOUT of the unit benches through 0.5 ohm.
     - ``make clock-gate``, ``make array-transfer``, ``make array-current``
       and ``make crossings`` rerun (results/).
   * - DR-22
     - The 5 nF sits behind a pad and a bond wire. Through 1 nH a 10 pC flip
       bounces the die's VOUT by 10 to 40 mV at the clock edge where the
       comparators decide, and driver charge bounces the references' ground.
     - medium
     - Not fixed yet. The package model and Kelvin sensing are a later
       stage.
     - None yet.
   * - AR-1
     - Adaptive clock with gated segments resting in phase B between ticks:
       G rises by 5% at slow, and a held code moves 13.9 mV and trips.
     - high
     - All four switches of a gated segment open between ticks, so a tick
       moves one base cycle's charge.
     - The adaptive-clock stage, not built yet.
   * - AR-2
     - Sign-off time: the regulation bench ran 4.5 runs a point at about
       150 CPU s a run, only 6 of 32 first runs started within 1 mV of where
       they settled, and the later stages were not budgeted.
     - high
     - The first run of every point starts at the predicted code and its
       predicted equilibrium, from the array's conductance and the trip
       points measured at the corner and sample before the loop run. The
       loop decks run with KLU, which moves no supply current by more than
       0.01%. KLU with xtrtol=2 was 1.4 times faster but moved IVDD by
       0.99% at slow, 0.2 mA, and is not used.
     - ``make sim-settings`` (results/sim_settings.txt); the README's CPU
       table: 1.28 loop runs a regulation point and 205.7 CPU minutes for the
       whole CI in the sign-off run of 9f3883f, and 184.1 CPU minutes in
       that of cceaae4.
   * - AR-3
     - On-chip decoupling against the package bounce needs 100 to 400 pF,
       and a VOUT sense pin alone leaves the references' decoupling on the
       bouncing ground.
     - medium
     - As DR-22.
     - As DR-22.
   * - AR-4
     - With the code doubled at each mode step of the adaptive clock, the
       pins read 11, 22, 44 at one held point, which breaks the hold
       invariant.
     - medium
     - CODE stays the conductance code in base-mode units, the enables are
       CODE shifted by the mode, and MODE[1:0] shows the mode.
     - The adaptive-clock stage, not built yet.
   * - AR-5
     - The noise method as first planned (a plain .noise of the whole
       comparator, integrated to 10 GHz) overstates sigma several times.
     - medium
     - As DR-20.
     - As DR-20.

Fourth round: the settled bench at review, and the plan for the drawn control blocks
------------------------------------------------------------------------------------

The landed settled bench was read as at a design review and its run folders
inspected in one whole sign-off run, where each segment's fit was read and
the code bench rerun at codes 63 and 64. The stage that draws the
comparators, phase generators and clock gates, and the rule that points
share nothing, were then worked through by arithmetic on the plan, the
landed circuits and their records.

.. list-table::
   :header-rows: 1
   :widths: 6 24 6 34 30

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-23
     - The settled bench kept each corner and sample's trip points, array
       fit and comparator noise in a store beside the points' run folders,
       with a lock, so a point's figures came from another point's
       simulations, a fault's rerun could read them, and points waiting on
       the lock held cores idle.
     - high
     - No store, cache or lock. Every point runs its own trip, array, noise
       and code benches in its own run folder. Both comparators ramp in one
       run, each on its own input and across its own edge only, at 9 to 13
       CPU s a point.
     - tests/test_settle_isolation.py (a point that opens a file outside
       its folder fails); the per-part CPU of every point in the README's
       CPU table from the sign-off run of bae54f7.
   * - DR-24
     - The code bench put the held equilibrium 0.2 to 1.8 mV below the
       loop's at every tt point, so nine tt points took a second 1.2 us
       loop run.
     - medium
     - The bench held VOUT at each level through 0.5 ohm, so its switches
       opened at that level instead of at the bottom of the loop's sawtooth,
       and it ran at trtol=7 where the loop decks run at 1. VOUT now runs free
       on the 5 nF with the load sink in each window, the deck runs at
       trtol=1, and the two levels lie 3 mV either side of the prediction,
       since the array's current bends with VOUT at slow. The bench meets the
       loop within 0.15 mV at all twelve nominal points.
     - results/code_bench.txt (``make code-check``, the code bench against
       the loop at tt, slow and fast); the runs a point in the README from
       the sign-off run of bae54f7.
   * - AR-6
     - Once nothing is shared, the trip ramps, array fit and .noise would run
       at all 32 points, about 16 CPU minutes more, while the whole CI sat
       at its 200 CPU minutes.
     - high
     - The trip bench runs both edges in one run of 0.58 us (about 11 CPU s
       a point); the segments' fit stays. The code bench runs its transient
       once instead of twice, the trip and array decks of the settled bench
       run with KLU, and the model bench's transistor step stops once its
       undershoot is past (the same undershoot within 0.0003 mV at 36 to 47%
       less CPU).
     - The whole CI timed, wall and CPU, with the table per bench in the
       README: 35 min 33 s and 222.5 CPU minutes in the sign-off run of
       bae54f7, on a machine 7 to 13% slower than in that of 9f3883f. The
       sign-off run of cceaae4, on the compact array, took 29 min 32 s and
       184.1 CPU minutes, within both budgets. That of b59eb7f, with CLK
       from a kit buffer and its unchanged short benches 13 to 24% dearer,
       took 38 min 35 s and 250.9 CPU minutes, and ci_time_budget is open in
       signoff/pending.
   * - AR-7
     - The dead-time row judged only the weight-64 phase generator, which
       has the most margin. At weight 1 the sensed path drives a fan-out of
       1 to 2 while NB's fall per driver finger is the same at every weight,
       and a core drawn once with weight-64 pre-drivers would switch about
       0.32 pF more at slow, 1 mA.
     - medium
     - The locked row dead_time is the least over all seven generators,
       each driving its own segment. A core drawn once stops at the NANDs,
       and the pre-drivers scale with weight.
     - The drawn control blocks' stage, not built yet (nol_gen in
       signoff/pending).
   * - AR-8
     - The comparator ties its reference decoupling to VSS, while the
       package stage must sense the references' ground at the capacitor. A
       comparator drawn and signed off that way would need a new port,
       layout, LVS and extraction later.
     - medium
     - The drawn comparator brings the decoupling's ground out on its own
       pin (REFGND), tied to VSS at the top level until the package stage.
     - The drawn control blocks' stage, not built yet (window_comparator in
       signoff/pending).
   * - AR-9
     - The clock gate's locked row (GCLK at most 0.2 V while gated off)
       reads 0.020 to 0.029 V at every crossing and cannot catch a drawing
       slip. What drawing changes is GCLK's delay and high time, which set
       the length of phase A.
     - low
     - The locked row stays, and a row of our own will hold GCLK's high
       time at slow to a limit that keeps the unit's transfer at 90%.
     - The drawn control blocks' stage, not built yet (clock_gate in
       signoff/pending).
   * - DR-25
     - The seven segments do not carry equal conductance per unit on the
       extraction (61.5 uS per unit in segment 0 against 56.1 uS in segment
       6 at tt), so the code's current steps by +6.2 uA from code 63 to 64
       at tt and by -3.6 uA at fast, where it is not monotonic.
     - high
     - The compact array of DR-17. The three large segments fill whole rows,
       the smallest nearest the centre, so that their trunks come to the
       same length per unit, and the four small ones share one line band
       with their plates joined there. The NA and NB lines, whose charge
       returns into VOUT, carry 7.4 to 8.9 fF a unit in segments 3 to 6 and
       16 to 25 fF in segments 0 to 2 (extracted). Each segment's current
       per unit at VOUT 0.5 V lies within 3.7% of the others at tt, slow and
       fast, and the code's current rises at every major carry, by at least
       15.1, 7.0 and 14.7 uA at VIN 0.8 V (extracted).
     - ``make segments`` (results/segments.txt).
   * - AR-10
     - The adaptive clock's mode step on today's array: code 11 at tt, VIN
       0.8 V, 0.2 mA on twice the units at half the rate moves the held
       output by about -7.5 mV at m = 1 and -13.5 mV at m = 2, and a point
       held near the low trip point would cycle between modes.
     - high
     - The equal segments of DR-25, and a lockout in the law: a flag at
       m > 0 returns to m = 0 and blocks further mode steps until the code
       changes.
     - The adaptive clock's stage, not built yet: the shift at a mode step
       printed at every corner and a run near the low trip point that
       returns to m = 0 once and then holds.

Fifth round: the compact array at review
----------------------------------------

The compact array's extraction and its per-segment record were read as at a
design review, with the adaptive clock's mode step worked from the recorded
per-unit lines.

.. list-table::
   :header-rows: 1
   :widths: 6 24 6 34 30

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-26
     - A mode step of the adaptive clock moves the held output by up to
       -2.64 mV (slow, VIN 0.7 V, code 21 on 84 units at a quarter of the
       rate) and -1.83 mV (fast, VIN 0.8 V, code 11 on 44), against the
       1 mV it plans (``make segments``, extracted). Segments 0 to 2 deliver
       1.4 to 3.7% more current per unit at VOUT 0.5 V at tt and fast,
       because their lines' fixed lengths are shared by few units. At slow
       the phase generators' on-time grows with their stage: on the
       schematic array the conductance per unit rises from 63.8 uS in
       segment 3 to 66.8 uS in segment 6 (sc_array bench, schematic).
     - medium
     - Not fixed in this stage, because the adaptive clock changes the
       phase generators. Exploratory runs of the sc_array bench on the
       schematic found the cause at slow in the NAND's pull-down stack: from
       weight 8 to 64 the phase starts 375 ps later and NA's high time falls
       from 8.85 to 8.45 ns, and the transfer's slope rises as the on-time
       shortens. Columns on the stack's sense and clock devices and resized
       pre-drivers for weights 16 to 64 brought the slow spread to 1.69%
       (1.31% cost 0.04 points of efficiency at slow and missed 88%), but
       the drawn generator would then need a core per weight (AR-7). No
       change was kept.
     - The adaptive clock's stage: the shift at a mode step at every corner.
   * - DR-27
     - The weight-1 phase generator's least dead time at fast is 91.8 ps on
       the schematic without wire loads, under the 100 ps that the locked
       row dead_time asks of the drawn generators. With the estimated wire
       loads of DR-18 it is 112.8 ps (segment_overlap deck with weight 1,
       schematic).
     - medium
     - None yet. The drawn generators are judged on their extraction, with
       every weight driving its own segment (AR-7).
     - The row dead_time of the nol_gen configuration, not built yet
       (signoff/pending).

Sixth round: a kit cell on the clock pin
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 6 34 30

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-28
     - CLK from a kit sg13g2_buf_1: the clock buffer's output and the CLK
       port were one net by case, so the pin never switched.
     - high
     - Output renamed ``clk_buffered``.
     - Function rows, whose harness clocks through a sg13g2_buf_1, and
       tests/test_netlists.py.
