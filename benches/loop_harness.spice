* Gaubrel loop testbench harness: pins, sources and the off-chip load

* supplies through 0.5 ohm
VVIN vin_source 0 {vin}
RVIN vin_source vin 0.5
VVDD vdd_source 0 {vdd}
RVDD vdd_source vdd 0.5

* window references from 5 kohm
VREFH refh_source 0 {vref + 0.02}
RREFH refh_source refh 5k
VREFL refl_source 0 {vref - 0.02}
RREFL refl_source refl 5k

* 50 MHz clock from a clock-tree buffer
* The buffer has a rail of its own, so its current stays out of IVDD.
VTREE tree_source 0 {vdd}
RTREE tree_source tree 0.5
VEDGE edge 0 pulse(0 {vdd} 10n 200p 200p 9.8n 20n)
XLEAF clk edge tree 0 sg13g2_buf_1  $ the weakest kit buffer, as a clock-tree leaf may be
XROUTE clk 0 cparasitic c=9f  $ about 50 um of Metal2 from the buffer to the pin

* reset and preset from 1 kohm
VRST reset_source 0 pwl(0 0 {treset} 0 {treset + 200p} {vdd})
RRST reset_source reset_n 1k
VP0 p0_source 0 {vdd * (floor(preset / 1) - 2 * floor(preset / 2))}
VP1 p1_source 0 {vdd * (floor(preset / 2) - 2 * floor(preset / 4))}
VP2 p2_source 0 {vdd * (floor(preset / 4) - 2 * floor(preset / 8))}
VP3 p3_source 0 {vdd * (floor(preset / 8) - 2 * floor(preset / 16))}
VP4 p4_source 0 {vdd * (floor(preset / 16) - 2 * floor(preset / 32))}
VP5 p5_source 0 {vdd * (floor(preset / 32) - 2 * floor(preset / 64))}
VP6 p6_source 0 {vdd * (floor(preset / 64) - 2 * floor(preset / 128))}
RP0 p0_source p0 1k
RP1 p1_source p1 1k
RP2 p2_source p2 1k
RP3 p3_source p3 1k
RP4 p4_source p4 1k
RP5 p5_source p5 1k
RP6 p6_source p6 1k

* off-chip capacitor with its ESR, the load sink is in each bench
CLOAD vout esr {cload}
RESR esr 0 10m

XDUT vin vdd 0 vout refh refl clk reset_n p0 p1 p2 p3 p4 p5 p6
+ code0 code1 code2 code3 code4 code5 code6 gaubrel

* code pins drive about 10 fF each outside the macro
CC0 code0 0 10f
CC1 code1 0 10f
CC2 code2 0 10f
CC3 code3 0 10f
CC4 code4 0 10f
CC5 code5 0 10f
CC6 code6 0 10f
