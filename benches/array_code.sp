Gaubrel array at one code: the current into VOUT at two VOUT levels
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* scripts/settle.py includes the cells and sets code, vlow, vhigh and cload,
* and the header sets iload. Every enabled segment switches at once from VIN
* through its 0.5 ohm onto the load capacitor.
.param first=30n cycles=3 window=20n
.param step_at={first + cycles*window + 6n}
.param second={first + (cycles + 2)*window}

* supplies from 0.5 ohm
VVIN vin_source 0 {vin}
RVIN vin_source vin 0.5
VVDD vdd_source 0 {vdd}
RVDD vdd_source vdd 0.5

* VOUT on the off-chip capacitor with the load sink
CLOAD vout esr {cload}
RESR esr 0 10m
VSINK vout sink 0
ISINK sink 0 {iload}

* The level source holds VOUT only between the windows and lets go 1 ns before
* each, so the array sees the loop's sawtooth and its switches open at the
* bottom of the ripple. With VOUT held through 0.5 ohm in the windows the bench
* read less current than the loop delivers.
VOUT vout_source 0 pwl(0 {vlow} {step_at} {vlow} {step_at + 1n} {vhigh})
ROUT vout_source vout_held 0.5
SOUT vout_held vout hold 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=1m roff=1e12
VHOLD hold 0 pwl(0 1 {first + 4n} 1 {first + 4.2n} 0 {step_at} 0 {step_at + 0.2n} 1
+ {second + 4n} 1 {second + 4.2n} 0)

* clock network of the top level, clock from 50 ohm with 200 ps edges
VCLK clk_source 0 pulse(0 {vdd} 10n 200p 200p 9.8n 20n)
RCLK clk_source clk_pin 50
XCKB clk clk_pin vdd 0 sg13g2_buf_4
XWCK clk 0 cparasitic c=40f
XCKI clkb clk vdd 0 sg13g2_inv_2
XWCKB clkb 0 cparasitic c=30f
XBCK clk_cnt clk vdd 0 sg13g2_buf_1
XWCKC clk_cnt 0 cparasitic c=5.3f

* the code's enables through the code inverters, held from the start
VEN0 code_n0 0 {vdd * (1 - (floor(code / 1) - 2 * floor(code / 2)))}
VEN1 code_n1 0 {vdd * (1 - (floor(code / 2) - 2 * floor(code / 4)))}
VEN2 code_n2 0 {vdd * (1 - (floor(code / 4) - 2 * floor(code / 8)))}
VEN3 code_n3 0 {vdd * (1 - (floor(code / 8) - 2 * floor(code / 16)))}
VEN4 code_n4 0 {vdd * (1 - (floor(code / 16) - 2 * floor(code / 32)))}
VEN5 code_n5 0 {vdd * (1 - (floor(code / 32) - 2 * floor(code / 64)))}
VEN6 code_n6 0 {vdd * (1 - (floor(code / 64) - 2 * floor(code / 128)))}
XIC0 code0 code_n0 vdd 0 sg13g2_inv_1
XIC1 code1 code_n1 vdd 0 sg13g2_inv_1
XIC2 code2 code_n2 vdd 0 sg13g2_inv_1
XIC3 code3 code_n3 vdd 0 sg13g2_inv_1
XIC4 code4 code_n4 vdd 0 sg13g2_inv_1
XIC5 code5 code_n5 vdd 0 sg13g2_inv_1
XIC6 code6 code_n6 vdd 0 sg13g2_inv_1

* clock gates, phase generators and the array, as in the top level
XCG0 clk clkb code0 gclk0 vdd 0 clock_gate
XCG1 clk clkb code1 gclk1 vdd 0 clock_gate
XCG2 clk clkb code2 gclk2 vdd 0 clock_gate
XCG3 clk clkb code3 gclk3 vdd 0 clock_gate
XCG4 clk clkb code4 gclk4 vdd 0 clock_gate
XCG5 clk clkb code5 gclk5 vdd 0 clock_gate
XCG6 clk clkb code6 gclk6 vdd 0 clock_gate
XNG0 gclk0 pa0 pb0 na0 nb0 vin vdd vout 0 nol_gen weight=1
XNG1 gclk1 pa1 pb1 na1 nb1 vin vdd vout 0 nol_gen weight=2
XNG2 gclk2 pa2 pb2 na2 nb2 vin vdd vout 0 nol_gen weight=4
XNG3 gclk3 pa3 pb3 na3 nb3 vin vdd vout 0 nol_gen weight=8
XNG4 gclk4 pa4 pb4 na4 nb4 vin vdd vout 0 nol_gen weight=16
XNG5 gclk5 pa5 pb5 na5 nb5 vin vdd vout 0 nol_gen weight=32
XNG6 gclk6 pa6 pb6 na6 nb6 vin vdd vout 0 nol_gen weight=64
* generator-to-array lines, as in the top level (15 um of Metal2 each)
XWPA0 pa0 0 cparasitic c=2.7f
XWPB0 pb0 0 cparasitic c=2.7f
XWNA0 na0 0 cparasitic c=2.7f
XWNB0 nb0 0 cparasitic c=2.7f
XWPA1 pa1 0 cparasitic c=2.7f
XWPB1 pb1 0 cparasitic c=2.7f
XWNA1 na1 0 cparasitic c=2.7f
XWNB1 nb1 0 cparasitic c=2.7f
XWPA2 pa2 0 cparasitic c=2.7f
XWPB2 pb2 0 cparasitic c=2.7f
XWNA2 na2 0 cparasitic c=2.7f
XWNB2 nb2 0 cparasitic c=2.7f
XWPA3 pa3 0 cparasitic c=2.7f
XWPB3 pb3 0 cparasitic c=2.7f
XWNA3 na3 0 cparasitic c=2.7f
XWNB3 nb3 0 cparasitic c=2.7f
XWPA4 pa4 0 cparasitic c=2.7f
XWPB4 pb4 0 cparasitic c=2.7f
XWNA4 na4 0 cparasitic c=2.7f
XWNB4 nb4 0 cparasitic c=2.7f
XWPA5 pa5 0 cparasitic c=2.7f
XWPB5 pb5 0 cparasitic c=2.7f
XWNA5 na5 0 cparasitic c=2.7f
XWNB5 nb5 0 cparasitic c=2.7f
XWPA6 pa6 0 cparasitic c=2.7f
XWPB6 pb6 0 cparasitic c=2.7f
XWNA6 na6 0 cparasitic c=2.7f
XWNB6 nb6 0 cparasitic c=2.7f
XARR vin vout vdd 0
+ pa0 pb0 na0 nb0 pa1 pb1 na1 nb1 pa2 pb2 na2 nb2 pa3 pb3 na3 nb3
+ pa4 pb4 na4 nb4 pa5 pb5 na5 nb5 pa6 pb6 na6 nb6 sc_array

* whole cycles from mid phase A with VOUT free, the sink plus the capacitor's charge change
.meas tran low_source avg i(vsink) from={first + 5n} to={first + cycles*window + 5n}
.meas tran low_vout_start find v(vout) at={first + 5n}
.meas tran low_vout_end find v(vout) at={first + cycles*window + 5n}
.meas tran low_vin avg v(vin) from={first + 5n} to={first + cycles*window + 5n}
.meas tran low_vout avg v(vout) from={first + 5n} to={first + cycles*window + 5n}
.meas tran high_source avg i(vsink) from={second + 5n} to={second + cycles*window + 5n}
.meas tran high_vout_start find v(vout) at={second + 5n}
.meas tran high_vout_end find v(vout) at={second + cycles*window + 5n}
.meas tran high_vin avg v(vin) from={second + 5n} to={second + cycles*window + 5n}
.meas tran high_vout avg v(vout) from={second + 5n} to={second + cycles*window + 5n}
.save i(vsink) v(vout) v(vin)

* The loop decks hold XSPICE devices, so ngspice runs them at trtol=1. This
* deck has none and takes the same setting, because the default of 7 reads the
* current low at 0.2 mA.
.options trtol=1
* No control block: ngspice in batch mode runs the .tran for the .meas lines,
* and a run command there would simulate it a second time.
.tran 0.5n {second + cycles*window + 6n}
.end
