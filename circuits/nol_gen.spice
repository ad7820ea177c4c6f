* Two-phase non-overlap generator and gate drivers for one array segment

.subckt nol_gen GCLK PA PB NA NB VIN VDD VOUT VSS weight=1
.param stage={max(1, weight/8)}

* clock inversion
XCKP gclk_b GCLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ loads only the B-side NAND
XCKN gclk_b GCLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ half the PMOS

* cross-coupled NANDs
* A phase starts once drive_b is high and PB has risen. PB swings 0..VIN, so it is
* sensed by a stacked NMOS only, and the clock PMOS is the only pull-up. start_a
* floats high only while it waits for the other phase to let go.
XSAP start_a GCLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u      $ drives the pre-driver, fan-out near 6 at weight 64
XSAN1 start_a drive_b stack_a1 VSS sg13_lv_nmos w=0.6u l=0.13u  $ stack of three, twice the inverter NMOS
XSAN2 stack_a1 PB stack_a2 VSS sg13_lv_nmos w=1.5u l=0.13u  $ wide, so it fires early in the PB rise
XSAN3 stack_a2 GCLK VSS VSS sg13_lv_nmos w=0.6u l=0.13u    $ as XSAN1

XSBP start_b gclk_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u     $ as the A side
XSBN1 start_b drive_a stack_b1 VSS sg13_lv_nmos w=0.6u l=0.13u  $ as the A side
XSBN2 stack_b1 PA stack_b2 VSS sg13_lv_nmos w=1.5u l=0.13u  $ as the A side
XSBN3 stack_b2 gclk_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u  $ as the A side

* phase A pre-drivers
XA1P phase_a start_a VDD VDD sg13_lv_pmos w=0.6u l=0.13u m={stage}  $ fan-out near 8 into the final stage
XA1N phase_a start_a VSS VSS sg13_lv_nmos w=0.3u l=0.13u m={stage}  $ half the PMOS
XA2P drive_a phase_a VDD VDD sg13_lv_pmos w=0.6u l=0.13u m={stage}  $ as XA1P
XA2N drive_a phase_a VSS VSS sg13_lv_nmos w=0.3u l=0.13u m={stage}  $ half the PMOS

* phase B pre-drivers
XB1P phase_b start_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u m={stage}  $ as phase A
XB1N phase_b start_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u m={stage}  $ as phase A
XB2P drive_b phase_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u m={stage}  $ as phase A
XB2N drive_b phase_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u m={stage}  $ as phase A

* PMOS gate drivers, 0..VIN
XPAP PA phase_a VIN VIN sg13_lv_pmos w=0.4u l=0.13u m={weight}   $ its rise sets the dead time
XPAN PA phase_a VSS VSS sg13_lv_nmos w=0.15u l=0.13u m={weight}  $ minimum, full VDD drive
XPBP PB phase_b VIN VIN sg13_lv_pmos w=0.4u l=0.13u m={weight}  $ as XPAP
XPBN PB phase_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u m={weight}  $ as XPAN

* NMOS gate drivers, VDD to VOUT
* The NMOS to VOUT only gets VDD - VOUT of drive, so a PMOS with its gate at 0 V
* takes the line most of the way down and the NMOS settles it at VOUT.
XNAU NA drive_a VDD VDD sg13_lv_pmos w=0.4u l=0.13u m={weight}   $ 0.15 ns rise into 4 um at slow
XNAD VOUT phase_a NA VDD sg13_lv_pmos w=0.3u l=0.13u m={weight}  $ fast fall to about VOUT + 0.2 V
XNAN NA drive_a VOUT VSS sg13_lv_nmos w=0.2u l=0.13u m={weight}  $ keeper at VOUT
XNBU NB drive_b VDD VDD sg13_lv_pmos w=0.4u l=0.13u m={weight}  $ as XNAU
XNBD VOUT phase_b NB VDD sg13_lv_pmos w=0.3u l=0.13u m={weight}  $ as XNAD
XNBN NB drive_b VOUT VSS sg13_lv_nmos w=0.2u l=0.13u m={weight}  $ as XNAN
.ends nol_gen
