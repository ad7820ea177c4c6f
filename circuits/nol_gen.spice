* Two-phase non-overlap generator and gate drivers for one array segment

* Wire loads are 0.18 fF/um, a minimum-width Metal1 or Metal2 line with one
* neighbour at twice the minimum spacing (the kit's Magic extraction rules).
* A driver net runs about 1 um of Metal1 for each finger column it drives, at
* the 0.51 um contacted gate pitch, so those loads grow with the weight.

.subckt nol_gen GCLK PA PB NA NB VIN VDD VOUT VSS weight=1
.param stage={max(1, weight/8)}
.param cwire=0.18e-15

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

* wire loads, w = weight and s = stage columns
XWGCB gclk_b VSS cparasitic c=0.54f  $ 3 um of Metal1 in the NAND core, to the clock inputs of the B-side NAND
XWSA start_a VSS cparasitic c={cwire*(2 + 0.8*stage)}  $ 2 um in the core and 0.8 um per pre-driver column (XA1), Metal1
XWSB start_b VSS cparasitic c={cwire*(2 + 0.8*stage)}  $ as start_a
XWSA1 stack_a1 VSS cparasitic c=0.09f  $ shared active in the stack, 0.5 um of Metal1 at most where the width steps
XWSA2 stack_a2 VSS cparasitic c=0.09f  $ as stack_a1
XWSB1 stack_b1 VSS cparasitic c=0.09f  $ as stack_a1
XWSB2 stack_b2 VSS cparasitic c=0.09f  $ as stack_a1
XWPHA phase_a VSS cparasitic c={cwire*(5 + 1.8*stage + 1.3*weight)}  $ XA1 out and XA2 in (1 + 0.8 um a column of s), PA stage gates (0.8 um of w), XNAD gates (0.5 um of w), 5 um pre-driver to driver rows, Metal1
XWPHB phase_b VSS cparasitic c={cwire*(5 + 1.8*stage + 1.3*weight)}  $ as phase_a
XWDRA drive_a VSS cparasitic c={cwire*(5 + stage + 0.8*weight)}  $ XA2 out (1 um of s), NA stage gates (0.8 um of w), 5 um back to the B-side NAND, Metal1
XWDRB drive_b VSS cparasitic c={cwire*(5 + stage + 0.8*weight)}  $ as drive_a
XWPA PA VSS cparasitic c={cwire*(6 + weight)}  $ PA stage out (1 um of w), 3 um to the edge facing the array, 3 um back to the B-side stack, Metal1
XWPB PB VSS cparasitic c={cwire*(6 + weight)}  $ as PA
XWNA NA VSS cparasitic c={cwire*(3 + 1.5*weight)}  $ NA stage out (1 um of w), XNAD row (0.5 um of w), 3 um to the edge facing the array, Metal1
XWNB NB VSS cparasitic c={cwire*(3 + 1.5*weight)}  $ as NA
.ends nol_gen
