* Gaubrel top level
.subckt gaubrel VIN VDD VSS VOUT VREFH VREFL CLK RESET_N
+ PRESET0 PRESET1 PRESET2 PRESET3 PRESET4 PRESET5 PRESET6
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6

* clock buffer
XCKB clk CLK VDD VSS sg13g2_buf_4            $ 2 comparators, 7 clock gates, their inverse and the counter, about 70 fF
XWCK clk VSS cparasitic c=40f                $ clock spine, about 400 um of Metal2
XCKI clkb clk VDD VSS sg13g2_inv_2           $ shared inverse for the seven clock gates, about 25 fF
XWCKB clkb VSS cparasitic c=30f              $ runs beside the spine

* window comparators
XCMPH VOUT VREFH clk above above_n VDD VSS window_comparator
XCMPL VOUT VREFL clk inside_low below VDD VSS window_comparator
XWSENSE VOUT VSS cparasitic c=20f             $ sense line from the array edge to both comparators

* counter inputs, kit cells ahead of the bridges
XBCK clk_cnt clk VDD VSS sg13g2_buf_1  $ smallest buffer, it only feeds the bridge
XBAB above_cnt above VDD VSS sg13g2_buf_1  $ one flip-flop input of load on the latch
XBBE below_cnt below VDD VSS sg13g2_buf_1  $ as XBAB

* counter, simulated by Verilator through d_cosim, vectors most significant bit first
AIN [PRESET6 PRESET5 PRESET4 PRESET3 PRESET2 PRESET1 PRESET0 below_cnt above_cnt RESET_N clk_cnt]
+ [d_p6 d_p5 d_p4 d_p3 d_p2 d_p1 d_p0 d_below d_above d_reset_n d_clk] gaubrel_to_logic
ACNT [d_p6 d_p5 d_p4 d_p3 d_p2 d_p1 d_p0 d_below d_above d_reset_n d_clk]
+ [d_cken d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] gaubrel_counter_model
AOUT [d_cken ~d_c6 ~d_c5 ~d_c4 ~d_c3 ~d_c2 ~d_c1 ~d_c0]
+ [cken code_n6 code_n5 code_n4 code_n3 code_n2 code_n1 code_n0] gaubrel_to_analog

* counter outputs: the code pins and the clock gate enables
XIC0 CODE0 code_n0 VDD VSS sg13g2_inv_1  $ a clock gate and the pin, about 15 fF
XIC1 CODE1 code_n1 VDD VSS sg13g2_inv_1  $ as XIC0
XIC2 CODE2 code_n2 VDD VSS sg13g2_inv_1  $ as XIC0
XIC3 CODE3 code_n3 VDD VSS sg13g2_inv_1  $ as XIC0
XIC4 CODE4 code_n4 VDD VSS sg13g2_inv_1  $ as XIC0
XIC5 CODE5 code_n5 VDD VSS sg13g2_inv_1  $ as XIC0
XIC6 CODE6 code_n6 VDD VSS sg13g2_inv_1  $ as XIC0

* segment clock gates
XCG0 clk clkb CODE0 gclk0 VDD VSS clock_gate
XCG1 clk clkb CODE1 gclk1 VDD VSS clock_gate
XCG2 clk clkb CODE2 gclk2 VDD VSS clock_gate
XCG3 clk clkb CODE3 gclk3 VDD VSS clock_gate
XCG4 clk clkb CODE4 gclk4 VDD VSS clock_gate
XCG5 clk clkb CODE5 gclk5 VDD VSS clock_gate
XCG6 clk clkb CODE6 gclk6 VDD VSS clock_gate

* phase generators, one per segment
XNG0 gclk0 pa0 pb0 na0 nb0 VIN VDD VOUT VSS nol_gen weight=1
XNG1 gclk1 pa1 pb1 na1 nb1 VIN VDD VOUT VSS nol_gen weight=2
XNG2 gclk2 pa2 pb2 na2 nb2 VIN VDD VOUT VSS nol_gen weight=4
XNG3 gclk3 pa3 pb3 na3 nb3 VIN VDD VOUT VSS nol_gen weight=8
XNG4 gclk4 pa4 pb4 na4 nb4 VIN VDD VOUT VSS nol_gen weight=16
XNG5 gclk5 pa5 pb5 na5 nb5 VIN VDD VOUT VSS nol_gen weight=32
XNG6 gclk6 pa6 pb6 na6 nb6 VIN VDD VOUT VSS nol_gen weight=64

* switched-capacitor array
XARR VIN VOUT VDD VSS
+ pa0 pb0 na0 nb0 pa1 pb1 na1 nb1 pa2 pb2 na2 nb2 pa3 pb3 na3 nb3
+ pa4 pb4 na4 nb4 pa5 pb5 na5 nb5 pa6 pb6 na6 nb6 sc_array

* The bridges switch at half the rail with explicit delays, because XSPICE
* defaults to 1 ns and the counter then looks slower than the kit's flip-flops.
.model gaubrel_to_logic adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=50p fall_delay=50p
.model gaubrel_to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
.model gaubrel_counter_model d_cosim simulation="$ROOT/build/cosim/gaubrel_cosim.so" delay=200p
.ends gaubrel
