Settled regulation bench
========================

At 0.2 mA the output pole C/G is 5 to 8 µs, so a record of a few microseconds
from VREF ends while VOUT still creeps towards the held code's own
equilibrium. The regulation bench (``scripts/settle.py``, a command bench of
signoff) therefore fast-forwards the one slow state, the charge on the
off-chip capacitor, and leaves every decision to the circuit.

Each point of a row (corner, mismatch sample, VIN and load) is its own run of
the bench in its own run folder. It finds its own trip points, array figures
and comparator noise there before its loop runs, and reads nothing that
another point or an earlier run wrote. ``tests/test_settle_isolation.py`` runs
a whole point with ngspice stood in for, beside a planted store and another
point's folder, and fails if the point opens any file outside its own folder
in that tree.

Short benches
-------------

.. list-table::
   :header-rows: 1
   :widths: 14 40 46

   * - Bench
     - Deck
     - Gives
   * - trip points
     - ``benches/trips.sp``: both comparators with the top level's clock
       buffer, clock gates, sense line and counter input buffers. Each
       comparator has its own VOUT, forced through 1 Ω onto its own copy of
       the 5 nF load, so both edges ramp in the same run.
     - each trip point as VOUT at the last decision that left its flag clear,
       on a ramp of 0.5 mV a cycle from 6 mV inside the nominal edge (0.1 µs
       held, then 24 cycles)
   * - array
     - ``benches/model/array.sp``, each segment switching alone at VOUT 0.48
       and 0.52 V
     - each segment's current into VOUT as G_k (VIN − VOUT) + I_k
   * - comparator noise
     - ``benches/blocks/comparator_noise.sp``
     - sigma of each comparator's decision (README, Comparator noise)
   * - code
     - ``benches/array_code.sp``, the chosen code's segments switching
       together on the load capacitor with the load sink, VOUT set to two
       levels 3 mV either side of the prediction between the windows and
       free in them, at trtol=1
     - the code's own line G (VIN − VOUT) + I, from the sink and the
       capacitor's charge change

The mismatch samples' trip points lie within 6 mV of the nominal ones, so
each ramp only crosses its own edge. A ramp of 0.5 mV a cycle brackets the
comparator's trip point within one step, and the bench takes the inner end of
the bracket. An equilibrium inside the bench's trip points is then inside the
comparator's, and one that lies in the last 0.5 mV has to show in the loop
itself that it holds (below). ``make trip-check`` ramps the whole loop at
0.1 mV a cycle across the same edges and fails if the loop's trip point lies
outside the bench's bracket (results/trip_points.txt).

First run
---------

From the technique's own code the bench steps towards the window, by the
segments' sum, to the first code whose equilibrium lies inside the trip
points, because a loop that approaches one count at a time holds the first
such code that it meets. That code is then measured on the code bench, which
corrects the segments' sum, and the first run starts at that code with VOUT at
its equilibrium. It lasts 1.2 µs.

The code bench lets VOUT run free on the 5 nF with the load sink in each of
its windows, because in the loop the switches open at the bottom of VOUT's
sawtooth, and it runs at trtol=1 as the loop decks do (ngspice takes that
setting whenever XSPICE devices are present). ``make code-check`` records its
equilibrium against the loop's first run at the twelve nominal points
(results/code_bench.txt), within 0.17 mV.

Acceptance
----------

Over the cycles that held the final code the bench projects the code's
equilibrium, V∞ = mean VOUT + (C/G)·dVOUT/dt, with G from the code bench where
it measured the held code and from the segments' sum otherwise. A
point is settled when its run held the code it started with for the 50 judged
cycles, V∞ lies inside both trip points and the mean VOUT of the judged cycles
lies within 1 mV of V∞.

A V∞ past a trip point is never taken from a run that ended short of it. The
ramp has no ripple, while the loop's comparators decide on VOUT with its
ripple, so a point whose V∞ lies at most 1 mV past a trip point, with its code
held and neither comparator flag set, runs again with VOUT at V∞. It is
settled only if VOUT then stays within 0.1 mV of V∞ over the judged cycles with
neither flag set, and the bench prints how far past the trip point it held.

Restarts
--------

Any other run leads to a restart. It starts at V∞ with PRESET at the held code
when V∞ lies inside the trip points, and otherwise on the projected path
0.5 µs before the trip point that it meets, never beyond it. A run that ends
while the loop still counts goes on for 0.8 µs from the count and VOUT where
they stood. Under a kick CODE does not show the count, so the count is followed
by the counter's own rule through every clock edge, and a CODE that the rule
does not give fails the run.

The deck starts VOUT at the top of its ripple, I·T/4C above the requested
mean, and every restart also takes off the offset that the run before it
showed over its first four cycles. At most four restarts and eight runs are
made. Each run is its own ngspice process with the same seed, and a run whose
CODE differs from PRESET at release fails. The figures are those of the last
50 cycles of the last run.

Noise margins
-------------

Every held point also prints its margin to each trip point in units of the
comparator's sigma (VOUT at the decision edges, taken to V∞), the base-10
logarithm of the trip probability per decision (both Gaussian tails) and of
the mean time between noise trips. The margins use the bench's trip points,
so they are short of the comparator's by up to one ramp step (0.5 mV, about
1.5 sigma).

Time
----

Every point prints the CPU seconds of each part: ``cpu_trips_s``,
``cpu_array_s``, ``cpu_noise_s``, ``cpu_code_s`` and ``cpu_loop_s``, with their
sum in ``cpu_s``. The trip and array decks run with KLU. On the trip deck it
gave the same trip points, 1.13 times faster, and on the array deck it moved
one segment's conductance by 0.3%, 1.2 times faster (one run each with and
without KLU of the decks that the bench of ce6ab01 wrote at tt, VIN 0.7 V,
1 mA, extracted array).
