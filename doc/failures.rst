Design failures
===============

Each entry is a failure that a simulation or a build showed on the way to the
first cut, with its cause and the fix that went in.

Switched-capacitor array and phase generators
---------------------------------------------

VOUT-swing input into a VSS-referenced NAND
   At ss the 0.5 V low level on a stacked NMOS gate fought the PMOS, so the
   non-overlap NAND fired about 50 mV above VOUT and the dead time came from a
   weak pull-up (2 ns, 43% transfer at VOUT 0.52 V). Every NAND input is now
   full swing, and the 0 to VIN gate lines reach NMOS gates only.

VOUT-referenced pull-downs stalled at ss
   An NMOS pulling a driver node down to VOUT has only VDD - VOUT of drive
   with body bias, so a pre-driver node sat at 0.87 V and NA never rose. The
   fast part of the fall is now a PMOS with its gate at 0 V, and a small NMOS
   holds the line at VOUT.

Shoot-through between phases
   Feedback taken from the pre-driver missed the slow rise of PA towards VIN.
   PA was still at 0.25 V when NB rose, and the unit transfer read 103 to 106%.
   Each NAND now senses the opposite PMOS gate line itself.

Operating point of the floating plates
   Gmin stepping failed on the plate nets of the unit benches. The supplies
   now ramp from zero and the transient starts with uic.

Loss per unit over budget
   The first cut lost 0.97 uA per enabled unit at weight 64. Smaller drivers
   and NAND gates brought it to 0.77 uA, which is still over the 0.6 uA
   budget (see the design review, DR-5).

Counter
-------

Asynchronous preset would not map
   Yosys left ``$_ALDFF_`` cells, because the kit's only flip-flop with both
   set and reset is marked dont_use. PRESET is now held in a latch that is
   transparent during reset, and the registers reset to zero and store N and
   CODE XOR-ed with it.

vlnggen reports success after a failed build
   With .sv sources vlnggen writes a library named ``.so`` and exits 0 even
   when Verilator fails. The make rule checks for that file and renames it.

d_cosim vectors are most significant bit first
   The first top level listed the bridge vectors least significant bit first,
   so the counter saw PRESET and the flags in the wrong bits and CODE stayed
   at 0. Both vectors now start with the most significant bit, as in the
   smoke bench.

A fixed downward rate of one per 16 never settles
   In the difference-equation study the 0.8 to 0.2 mA step overshot by
   95.6 mV and start-up hovered at the top of the window for the whole 22 us
   record. The downward rate now grows with N (see the design review, DR-3).

Reset without an edge in Icarus
   RESET_N held low from time zero with no edge left CODE unknown in Icarus,
   so the reset bench must give RESET_N a falling edge. On the present RTL a
   running clock also clears the registers at its first falling edge, and the
   reset test (benches/logic/reset_tb.sv) still gives RESET_N its falling edge
   after time zero.

Clock tree on the free-running clock
   OpenSTA's report_power on the first routed counter gave 430.5 fJ per idle
   cycle against 114 fJ from the cell-count estimate, 17.9 uA at 50 MHz. The
   flow's clock tree synthesis had put three sg13g2_buf_4 and a dummy load in
   front of three copies of the clock inverter, and three more buf_4 to match
   that side's delay to the gated tree, all toggling every cycle. The tree is
   now built for the gated clock alone, with sg13g2_buf_1, the inverter is not
   cloned and the clock gate is placed back beside it: 144.9 fJ (make
   counter-energy, routed netlist, typical Liberty).

Spacing error at the die edge
   With the platform's 17.5 um core margin the power ring's via stacks sat a
   micrometre from the pins, and the detailed router spent two to four
   minutes on one spacing error by the CLK pin. The margin is 22 um.

Stock Makefile under -j
   ORFS's Makefile lost the rule for 2_1_floorplan.sdc under make -j 2, so
   the flow script runs make serially and gives OpenROAD two threads.

Loop and benches
----------------

Project paths inside included files
   The block-bench runner replaced ``$ROOT`` only in the deck itself, so the
   d_cosim library path inside the top level was left as written. ngspice
   printed that the library failed to load and went on without the counter.
   The runner now inlines project files before the substitution, and it
   treats any "failed" line in the log as an error.

Repeated time points in wrdata output
   ngspice writes some breakpoints twice, which the measurement script first
   refused as time that does not increase. It now keeps the later row of a
   repeated time and refuses only time that runs backwards.

Whole-loop simulation time
   The first whole loop simulated at about 150 CPU seconds per microsecond,
   which would have put one sign-off run far past its time budget. The clock
   gate went from 16 to 10 transistors with a shared inverse clock, and the
   loop benches run at the simulator's default relative tolerance (1e-3)
   instead of 1e-4, which brought the loop to about 65 CPU seconds per
   microsecond.

Early stop of the start-up record
   The first early-stop check summed the code pins as weighted voltages, so a
   15 mV bounce on CODE6 looked like a code change and the fast-corner run
   went on to 22 us although it had held code 59 from 4.6 us. The check now
   thresholds each pin at half of VDD before weighting. A measure taken at
   the very last time point also failed as out of interval, so the checks
   look 1 ns back.

Light-load regulation record
   Running the regulation record on until the held code's equilibrium lay
   inside the window took over 16 us at tt, 0.2 mA and VIN 0.7 V, and the run
   exceeded its 30 minute limit. The record is back at 4 us and the
   equilibrium row stays pending (see the design review, DR-9).

Clock buffer on its own input
   The top level named the clock buffer's output ``clk`` and its input, the
   port, ``CLK``. ngspice reads names without case, so the two were one net.
   The sg13g2_buf_4 was a latch on the pin, and the pin carried the whole
   clock network. The loop harness drove CLK from an ideal pulse through
   50 ohm, which overpowered the latch on every edge, and the benches that
   copy the top level name the pin and the buffer's output apart, so no
   bench showed it. With the harness's clock taken through a kit
   sg13g2_buf_1 whose input has 200 ps edges (then through 50 ohm), the
   start-up bench on the top level before the mend saw no clock edge in 22 us
   at tt, slow and fast.
   The pin swung 0.06, 0.05 and 0.09 V, the code stayed at 0 and the load
   sink pulled VOUT below ground (``signoff sim signoff/gaubrel.toml
   startup``, extracted array). The buffer's output is now ``clk_buffered``,
   and tests/test_netlists.py fails any two nets of a circuit that differ
   only by case. After the mend the same bench at tt settled in 5.93 us.

Start-up record that never settles
   In those runs the deck's last check resumed an analysis that had already
   reached its end, which ngspice takes as a new run. The record's vectors
   were lost ("vector done is not available"), so the rows read "not
   measured" where they should have read missed. The start-up and step
   decks now resume only while a check remains, so a record that never
   settles is written and judged as it stands.

Settled regulation bench
------------------------

Equilibrium projected with the ideal conductance
   The first projection took G of the held code as code x 4 Co / T. At tt,
   VIN 0.7 V and 0.2 mA it put code 20 at 522 mV, while the record itself
   showed it settling near 519 mV. G is now taken from the run, as the
   delivered current (load plus C dVOUT/dt) over VIN - VOUT.

One run's conductance includes the gate charge
   The NMOS gate charge reaches VOUT whatever VOUT is, so the delivered
   current over VIN - VOUT reads G a few percent high and every projection
   stopped short of the final value. Two runs that held the same code now
   give the slope of the delivered current against VOUT (a secant), and the
   equilibrium is where that line meets the load.

Trajectory start clamped 1 mV inside the trip point
   At fast, VIN 0.8 V and 0.2 mA the held code's equilibrium lay 0.15 mV
   past the high trip point. The restart was clamped to 1 mV inside it, from
   where VOUT needed about 5 us to reach the trip, so three runs in a row
   held the code and the point never converged. The start now lies on the
   projected path 0.5 us before the trip point however close that is, and
   only the opposite trip point bounds it.

Settled with the equilibrium beyond a trip point
   The stop rule asked only that the code held and that the equilibrium
   moved less than 1 mV. At the fast corner it stopped with the equilibrium
   0.5 mV past the high trip point, where the loop would still act. A run
   that started at the equilibrium now counts as settled only with its
   equilibrium inside both trip points (see the next but one entry for a run
   that started on the path to a trip point).

Restarts spent while the loop still counted
   On the extracted array at fast, VIN 0.7 V and 1 mA the technique's own
   code (91) is eight above the one the loop keeps, because the drawn plates
   and the gate charge add to each unit's current. Two of the four restarts
   only went on from where the counting loop stood, and the point ended
   unsettled at code 81 with its equilibrium inside the window. Such runs
   now count towards a limit of eight runs, and only runs that move VOUT
   ahead count as restarts.

Mismatch sample held just past its static trip point
   In the sign-off run of the extracted array three of the twenty mismatch
   runs ended unsettled, the first at tt, VIN 0.7 V, 1 mA, sample 1 (trip
   points -18.58 and +19.12 mV). Run again alone, every run from the second
   on started 0.5 us before the high trip point and held code 92 for 55
   cycles while its equilibrium came out at 519.44 to 519.68 mV, 0.3 to
   0.5 mV past the trip point that the ramp had found. The ramp has no
   ripple and steps 0.5 mV a cycle, so it places the edge only to within the
   ripple that the loop itself adds, and the rule that the equilibrium lie
   inside both trip points restarted the same path until the limit. A run
   that started on the path to a trip point and held its code through, with
   the equilibrium beyond that same trip point and moved less than 1 mV, now
   counts as settled at that trip point and says so; the equilibrium row
   still judges its figure.

Frozen counter settled at a trip point
   The first form of that rule set no bound on how far beyond the trip
   point the equilibrium lay. ``make regulation-frozen`` then ended
   "settled at the high trip point" with the counter's outputs frozen at
   code 12 and the equilibrium 31.6 mV beyond it, and its error and hold
   rows passed. The equilibrium may now lie at most 1 mV beyond the trip
   point, the bench's own resolution, and no comparator flag may be set at
   any edge of the run, since a held code under a flag is a counter that
   ignored it.

Kick at release taken for a missed preset
   In the first fast-corner yield run from above (sample 10) the first run ended
   while ABOVE was set, so the next run went on from the count (14) with
   VOUT beyond the high trip point. The comparators set ABOVE again during
   reset, CODE showed the kick (7) from the release on, and the check that
   CODE equals PRESET, which read CODE at the first clock edge after the
   release, failed the point. CODE is now read 1 ns before the release,
   where it shows what the counter holds, and a run holds its code only if
   every edge shows PRESET.

Count lost under a kick
   In the sign-off run of commit 06359f5 the fast point at VIN 0.7 V and
   1 mA never settled: code 83's equilibrium lay 1 mV past the high trip
   point, each run on the path to it ended while ABOVE was set, and the
   count handed on was the one CODE showed at the last edge before the
   flag (83). The counter had already moved its count under the kick (to
   81, which CODE, showing the kick of 41, does not tell), so every next
   run started from 83 again and the point ran to its limit of runs. The
   count handed on is now followed from that edge through every falling
   clock edge by the counter's own rule (rtl/gaubrel_counter.sv), and a
   CODE that the rule does not give fails the run; on four records of
   that run and the yield run the rule gave every CODE, and the point, run
   alone, settled at code 82 after five runs.

Approach from below started on the kept code
   The yield run first started its approach two codes beyond the
   technique's own code. At fast, VIN 0.8 V and 0.2 mA that code is 12
   and the loop keeps 10, so the approach from below started on code 10,
   whose equilibrium lies 4.7 mV above VREF: all 21 runs of make
   yield-below settled at code 10, the code they started on, in two runs
   each, and the low edge of no sample's window was met. Both approaches now start four codes
   beyond the technique's own (16 and 8), each with its equilibrium
   outside the window.

Sign-off run over its time budget
   CI's run of the version before shared trip ramps took 4,214 s, over
   the 60 minutes of the architecture's CPU table: every one of the 32
   regulation runs ramped its own trip points (about 110 CPU s each) and the unsettled samples ran to
   the limit of runs. The four points of one corner and sample now share
   their trip points, which the ramp finds with the array off, so that VIN
   does not enter. The first form of the shared ramp still carried the load
   of whichever point ramped first, since the point's header sets it, and
   the earlier per-point ramps at tt had read the trip points of 0.2 and
   1 mA one 0.5 mV step apart (-20.78 and -20.58 mV); a source beside the
   load now returns its current to VOUT during the ramp. A run that only
   goes on from where the counting loop stood lasts 0.8 us: 40 cycles cannot
   hold a code for the 50 judged ones, so such a run is never the one that
   settles.
   With both changes the sign-off run of commit b1ebc2e, on a clean clone
   on an eight-core machine, took 64 minutes 52 seconds and 464 CPU
   minutes, of which the regulation bench took 6.1 hours in 143 ngspice
   runs against its 3.1 hours: still over, and open in the pending list.
   With the model, logic, flow and faults the run of 3afad57 took 69
   minutes 8 seconds and 508 CPU minutes. The start-up record was then
   checked every 0.5 us from 5.5 us on instead of every 4 us from 8 us, so
   that slow stops at 5.5 us and fast at 6.5 us with the same settle_us,
   and the regulation bench was listed last in the configuration so that
   the step and model runs would start before the regulation points. The
   run of 053a3b2 took 67 minutes 22 seconds and 489 CPU minutes: the
   start-up saved about 11 CPU minutes, but signoff still started the
   regulation points before the step and model runs: the order of the
   file does not decide the order of the runs. The rest lies in the
   regulation bench's 4.5 runs a point, and the budget stays open.
   The budget was then cut to 30 minutes and 200 CPU minutes. The first
   regulation run now starts at the code and equilibrium predicted from the
   array at the corner and sample, the trip points come from a short bench of
   the comparators, and the loop decks run with KLU. The run of 9f3883f took
   33 minutes 22 seconds and 205.7 CPU minutes, with 1.28 loop runs a
   regulation point. Its benches start in the order of the specification's
   rows, so the step and model runs begin after the regulation points and the
   slow step ends the run, and the three start-up runs take 44 CPU minutes.
   The CI run of c127457, the same simulation with every figure the same,
   took 29 minutes 22 seconds and 188.7 CPU minutes, inside the budget by less
   than the machine's speed varies from run to run.
   Once every point ran its own short benches, with the trip bench in one run
   and the code bench mended so that every point settled in its first loop
   run, the run of bae54f7 took 35 minutes 33 seconds and 222.5 CPU minutes on
   a machine whose unchanged start-up runs were 7 to 13% slower. The short
   benches cost 66 CPU s a point, about what the second runs and the shared
   benches cost before, and the budget stays open.

Segments alone mispredict the held equilibrium
   The first form of the predicted start took each code's current from the
   sum of its segments, each measured switching alone for one cycle with
   VOUT forced through 0.5 ohm. The loop then settled 5.6 mV above the
   prediction at fast, VIN 0.8 V, 0.2 mA, 3.1 mV above it at fast, VIN 0.7 V,
   1 mA (past the high trip point, so the predicted code was wrong) and
   1.2 mV below it at slow, VIN 0.7 V, 1 mA, because in the loop every
   enabled segment flips at once from VIN through its 0.5 ohm onto the 5 nF.
   The predicted code is now measured with its segments switching together
   on the load capacitor (benches/array_code.sp), which brought those points
   to within 0.4 mV.

Code bench below the loop at tt
   In the sign-off run of 9f3883f the code bench put the held equilibrium
   within 0.2 mV of the loop's at fast and 0.1 to 1.2 mV below it at slow,
   but 0.2 to 1.8 mV below it at every tt point, so the first run at nine of
   the twenty-four tt points ended more than 1 mV from its equilibrium and took a
   second run. The segments' sum was within 0.8 mV at tt. Neither the
   capacitor's charge correction (removing it moved the figure by under
   0.05 mV) nor the comparators' clock and supply load (added to the bench at
   four points, under 0.2 mV) explains it.
   Changing the differences between the bench and the loop deck one at a
   time at tt, VIN 0.7 V, 1 mA found the cause. The bench held VOUT at each
   level through 0.5 ohm while it measured, so the capacitors let go with
   VOUT at that level, whereas in the loop VOUT falls along its sawtooth
   under the load and the switches open at its bottom. Releasing VOUT moved
   the bench by +0.70 mV there. The held bench also read its current as the
   average of a spiky source current, which moved by up to 0.6 mV with the
   time-step setting, and it ran at ngspice's default trtol of 7 while the
   loop decks run at 1 because they hold XSPICE devices. The bench now
   releases VOUT 1 ns before each window, so VOUT rides on the 5 nF with the
   load sink, and reads the current from the sink and the capacitor's charge
   change, at trtol=1. At slow the array's current bends with VOUT, and the
   line through levels 10 mV either side of the prediction put the
   equilibrium 0.5 mV low, so the levels now lie 3 mV either side. The bench
   meets the loop within 0.15 mV at all twelve nominal points (make
   code-check, results/code_bench.txt).

Code bench across its own VOUT step
   The first form of benches/array_code.sp measured its low level over three
   cycles that ended 4 ns after the VOUT source stepped up, and read 2.28 mS
   for code 10 instead of 0.64 mS. The step now comes 1 ns after the low
   window.

Restart start below the requested mean
   A run started with VOUT at the requested mean fell 1.1 to 2 mV below it
   over its first cycles at 1 mA. The first flip comes only at the first
   rising clock edge, so the start is the top of the ripple, whose mean lies
   about half the ripple lower. The deck now starts VOUT I·T/4C higher.
   At fast, VIN 0.8 V, 1 mA that still left the mean 0.31 mV low, so a point
   held 0.05 mV past its trip point ran four times without VOUT coming
   within 0.1 mV of its equilibrium. Every restart now takes off the offset
   that the run before it showed over its first four cycles.

Trip bench without the load capacitor
   The first form of benches/trips.sp forced VOUT through 1 ohm with only the
   sense line's 20 fF on it. Its low trip point at fast lay 0.18 mV below the
   whole loop's (-21.14 against -20.96 mV, make trip-check), over the 0.1 mV
   that the bench must meet, because the comparators' kick moved VOUT through
   the 1 ohm while the loop's 5 nF takes it. With the load capacitor on VOUT
   the bench meets the loop within 0.03 mV there.

Short benches stopped by a time step too small
   Two of five fixed-seed samples at fast, VIN 0.7 V, 0.2 mA stopped the fine
   trip ramp with a time step too small at node vdd, and in the first whole
   CI run of the new bench the array bench of sample 5 at tt, VIN 0.8 V
   stopped so at node vin, which left two error_mismatch points without a
   value and the run in SIGNOFF FAIL. Each short bench of the settled bench
   that stops so is now run again at a relative tolerance of 1e-4, which
   completed all three.

Points that read each other's records
   The settled bench kept each corner and sample's trip points, array fit
   and comparator noise in a store beside the points' run folders, with a
   lock. In a whole sign-off run of c297353, tt, VIN 0.7 V, 0.2 mA read its
   comparator noise from the record of another point, and tt, VIN 0.8 V,
   0.2 mA its trip points from another point's ramp. A point's figures then
   came from another bench's simulations, a planted fault's rerun could read
   them, and the points that waited on the lock held their cores idle. The
   store and the lock are gone. Every point runs its own trip, array, noise
   and code benches in its own folder, and tests/test_settle_isolation.py
   fails if a point opens a file outside it.

Code bench simulated twice
   benches/array_code.sp ran its transient twice in one ngspice process:
   once for its .meas lines, which ngspice in batch mode runs from the
   netlist, and once more for the ``run`` of its control block. A deck
   whose .meas lines are all ``param=`` (the loop decks) runs once, so only
   the code bench paid it, about half of its CPU at every point.

Trip ramps finer than 0.5 mV a cycle at tt
   The one-run trip bench at 0.25 and 0.1 mV a cycle (schematic comparators
   and clock network) stopped at tt, VIN 0.8 V, 0.2 mA with a time step too
   small at node vdd (0.25 mV at 452 ns, neither comparator near its edge),
   and completed only on its rerun at a relative tolerance of 1e-4, at about
   twice the CPU. At 0.5 mV a cycle the
   same point completed at the first try in 11 CPU s.

Truncation tolerance of 2 with KLU
   KLU with ``set xtrtol=2`` ran the loop 1.4 times faster and had met the
   limits at tt, 1 mA, but at slow, VIN 0.8 V, 0.2 mA it moved IVDD by 0.99%,
   at fast, 0.2 mA IVIN by 0.47%, and in the start-up it changed the code at
   two clock edges (make sim-settings, results/sim_settings.txt). The loop
   decks use KLU alone, 1.15 times faster with every current within 0.01%.

Model bench stopped by the comparator fault
   In the sign-off run of 3afad57 the planted comparator fault
   (comparator_finger_width) failed model_error at tt and slow but stopped the
   range bench at fast, so signoff counted no catch. The faulted comparator's
   trip point lay about 190 mV below its reference there, and the fine ramp,
   5.5 mV either side of the coarse trip point, began past the trip point
   after the coarse ramp's 8 mV steps had read it from the other side. With
   the fine ramp 12 mV either side the block bench measured trip points of
   -177 and -174 mV, and the model then hunted between codes 8 and 10 in a
   37 mV window near 0.32 V and never held a code, which the bench also took
   for a failed run. A run that does not hold its code now gives its error
   over its last cycles and counts as unsettled, and a row of our own
   (model_settled) holds the count of such runs at zero.

Window comparator
-----------------

Wider input pair against an unchanged REF capacitor
   At two to four times the input area the extra channel charge left REF 4 to
   9 mV below its source at the sampling edge at ff, more than the 2 mV
   overdrive, so HI stayed set with SIG below REF. The width alone was
   doubled, and an NMOS gate capacitor on REF takes the larger kick.

Longer cross-coupled PMOS
   At 4 um by 0.6 um the decision at ss, 0 C took 4.39 ns, and at 2 um by
   0.6 um the offset moved onto the NMOS latch and grew. The pair is wide and
   short (4 um by 0.3 um), so it acts as a switch and the input pair sets the
   current split.

Longer input pair
   An input pair of 1.2 um by 2.4 um pushed the slow-corner decision to 5.6 to
   6.8 ns and was dropped for the wider one.

Drawn array
-----------

Open side of the isolbox ring
   The kit's isolbox with cont_ring left the top side of its ring without
   Metal1 or contacts (V1.c1 and LU.d), and the wells were untied in LVS. The
   layout script draws and contacts that side.

Buried-layer notch at the PMOS well
   The PMOS NWell joined to the ring grew a generated buried layer 0.35 um
   from the box's own (NBL.b). The drawn buried layer now continues under the
   PMOS well.

Gate-line wiring of the first layout
   Full-length gate and plate lines at minimum spacing gave 29.6 pF of wiring,
   0.6 pF between neighbouring lines and 78 fF on segment 0's lines, which its
   weight-1 generator could not drive at slow (23.8 uS per unit, row
   unit_conductance failed). Lines now run only through the rows that hold
   their segment and only to its last unit, neighbours move the same way (PA
   beside NB, PB beside NA) with an empty slot between the groups, at 0.7 um
   pitch: 35 fF on segment 0 and 8.0 pF in all.

Merged netlist fed back into the extraction
   With extracted set, signoff extract wrote the project's merged netlist back
   out and the merge script refused it ("already has m=212"). make
   array-extracted blanks it with -D merged=.

Compact array
-------------

Trunk of a segment in one row
   Segment 0 sits in one row, so its gate and plate trunks were a single via
   landing, under the Metal3 area of 0.144 um² (M3.d). Every trunk now runs
   0.5 um past its lowest line.

Plate lines under other segments' plates
   The first compact draft ran each row's plate lines on Metal4 to trunks at
   the right edge, under the Metal5 plates of the other segments in that row.
   Segments 1 and 2, whose units sat far from the trunks, carried about 20 fF
   a plate a unit to other plates against 2 fF for segment 6, and their
   conductance per unit at tt was 60.5 and 60.2 uS against 55.0 to 55.5 uS for
   segments 3 to 6 (sc_array bench, extracted). Removing groups of capacitors
   from the merged extraction found the larger cause. Without the gate lines'
   capacitors the segments gave 53.3 to 55.2 uS, and without the plates'
   53.0 to 56.9 uS (sc_array bench at tt on the edited merged extraction). The NA and NB lines swing between VDD and VOUT, and their
   drivers return the line's charge into VOUT, so every femtofarad of their
   wiring adds f·(VDD − VOUT) of current into VOUT and a slope of f. A unit
   of a small segment in a shared row carried up to 73 fF of NA and NB line.
   The two centre rows now share one line band (the lower row is turned
   over), the small segments' plates are joined there without trunks, and the
   three large segments fill whole rows with the smallest nearest the centre,
   so their trunks come to the same length per unit. Segments 3 to 6 now
   carry 7.4 to 8.9 fF of NA and NB line a unit (make array-wiring) and their
   conductance per unit at tt lies within 1.6% (make segments,
   results/segments.txt, extracted).

Top-plate strap beside the turned row
   Dummies in the turned row were first mirrored in y only, which left their
   TopMetal1 strap 1.56 um from the next unit's, turned by 180 degrees
   (TM1.b). They now turn with the units. The rails' TopVia2 cuts then sat
   0.16 um inside the turned plates (TV2.c) and are now placed about each
   plate's centre.

Dummy island without a landing
   A dummy's island kept the unit's Via4, which found no Metal4 below it
   (V4.c1), and the first Metal5 join to the plate left a 0.15 um notch
   (M5.b). The island now joins its own bottom plate in Metal5 and carries no
   Via4.
