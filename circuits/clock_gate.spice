* Gaubrel segment clock gate

* Wire loads at 0.18 fF/um of Metal1 or Metal2, as in nol_gen.spice

.subckt clock_gate CLK CLKB EN GCLK VDD VSS

* enable latch, transparent while CLK is low
XPTG EN CLK latch VDD sg13_lv_pmos w=0.5u l=0.13u     $ pass gate, the enable settles 8 ns before the edge
XNTG EN CLKB latch VSS sg13_lv_nmos w=0.3u l=0.13u  $ minimum, the PMOS passes the high level
XPI latchb latch VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ drives the keeper and two gate inputs
XNI latchb latch VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ minimum

* The keeper is always on and long, so the pass gate overwrites it
* while CLK is low and it holds the latch through the high phase.
XPK latch latchb VDD VDD sg13_lv_pmos w=0.3u l=1u  $ 1 um long, a tenth of the pass gate
XNK latch latchb VSS VSS sg13_lv_nmos w=0.3u l=1u  $ as the PMOS keeper

* GCLK = CLK and latch
XPN1 norm CLKB VDD VDD sg13_lv_pmos w=1.2u l=0.13u     $ series pair, rise matches the fall
XPN2 GCLK latchb norm VDD sg13_lv_pmos w=1.2u l=0.13u  $ as XPN1
XNN1 GCLK CLKB VSS VSS sg13_lv_nmos w=0.4u l=0.13u      $ drives the phase generator input, about 5 fF
XNN2 GCLK latchb VSS VSS sg13_lv_nmos w=0.4u l=0.13u  $ as XNN1

* wire loads
XWLAT latch VSS cparasitic c=0.54f  $ 3 um of Metal1: pass gate, inverter gates, keeper drains
XWLATB latchb VSS cparasitic c=0.54f  $ 3 um of Metal1: inverter out, keeper gates, XPN2 and XNN2 gates
XWNORM norm VSS cparasitic c=0.09f  $ shared active of the series PMOS, 0.5 um of Metal1 at most
XWGCLK GCLK VSS cparasitic c=1.8f  $ 2 um of Metal1 out of the gate, 5 um of Metal2 to its generator beside it, 3 um of Metal1 across the generator's four gates on GCLK
.ends clock_gate
