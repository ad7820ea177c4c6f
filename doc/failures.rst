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
   so the reset bench must give RESET_N a falling edge.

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
