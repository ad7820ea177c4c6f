* Gaubrel top level

* Wire loads at 0.18 fF/um of Metal2 (nol_gen.spice), with the lengths of the
* compact floor plan: the control blocks in a strip about 20 um wide along the
* array's left side, each phase generator beside the rows of its segment. The
* clock, its inverse and the sense line keep their earlier 0.1 fF/um estimates.
.subckt gaubrel VIN VDD VSS VOUT VREFH VREFL CLK RESET_N
+ PRESET0 PRESET1 PRESET2 PRESET3 PRESET4 PRESET5 PRESET6
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6

* clock buffer
* ngspice folds case, so no inner net may take a port's name.
XCKB clk_buffered CLK VDD VSS sg13g2_buf_4  $ 2 comparators, 7 clock gates, their inverse and the counter, about 70 fF
XWCK clk_buffered VSS cparasitic c=40f      $ clock spine, about 400 um of Metal2
XCKI clkb clk_buffered VDD VSS sg13g2_inv_2 $ shared inverse for the seven clock gates, about 25 fF
XWCKB clkb VSS cparasitic c=30f             $ runs beside the spine

* window comparators
XCMPH VOUT VREFH clk_buffered above above_n VDD VSS window_comparator
XCMPL VOUT VREFL clk_buffered inside_low below VDD VSS window_comparator
XWSENSE VOUT VSS cparasitic c=20f             $ sense line from the array edge to both comparators

* counter inputs, kit cells ahead of the bridges
XBCK clk_cnt clk_buffered VDD VSS sg13g2_buf_1  $ smallest buffer, it only feeds the bridge
XBAB above_cnt above VDD VSS sg13g2_buf_1  $ one flip-flop input of load on the latch
XBBE below_cnt below VDD VSS sg13g2_buf_1  $ as XBAB
* routed counter's pin loads: the cell input from the typical Liberty and the
* pin's wire from the routed SPEF (make flow)
XWCKC clk_cnt VSS cparasitic c=5.3f  $ CLK drives one sg13g2_inv_1 A (2.87 fF) through 2.46 fF of routed wire
XWABC above_cnt VSS cparasitic c=5.6f  $ ABOVE drives one sg13g2_buf_1 A (2.26 fF) through 3.34 fF of routed wire
XWBEC below_cnt VSS cparasitic c=6.1f  $ BELOW drives one sg13g2_buf_1 A (2.26 fF) through 3.80 fF of routed wire

* counter, simulated by Verilator through d_cosim, vectors most significant bit first
AIN [PRESET6 PRESET5 PRESET4 PRESET3 PRESET2 PRESET1 PRESET0 below_cnt above_cnt RESET_N clk_cnt]
+ [d_p6 d_p5 d_p4 d_p3 d_p2 d_p1 d_p0 d_below d_above d_reset_n d_clk] gaubrel_to_logic
ACNT [d_p6 d_p5 d_p4 d_p3 d_p2 d_p1 d_p0 d_below d_above d_reset_n d_clk]
+ [d_cken d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] gaubrel_counter_model
AOUT [d_cken ~d_c6 ~d_c5 ~d_c4 ~d_c3 ~d_c2 ~d_c1 ~d_c0]
+ [cken code_n6 code_n5 code_n4 code_n3 code_n2 code_n1 code_n0] gaubrel_to_analog

* counter outputs: the code pins and the clock gate enables
XIC0 CODE0 code_n0 VDD VSS sg13g2_inv_1  $ a clock gate's enable (7 to 12 fF with its latch open) and the pin, about 20 fF
XIC1 CODE1 code_n1 VDD VSS sg13g2_inv_1  $ as XIC0
XIC2 CODE2 code_n2 VDD VSS sg13g2_inv_1  $ as XIC0
XIC3 CODE3 code_n3 VDD VSS sg13g2_inv_1  $ as XIC0
XIC4 CODE4 code_n4 VDD VSS sg13g2_inv_1  $ as XIC0
XIC5 CODE5 code_n5 VDD VSS sg13g2_inv_1  $ as XIC0
XIC6 CODE6 code_n6 VDD VSS sg13g2_inv_1  $ as XIC0

* segment clock gates
XCG0 clk_buffered clkb CODE0 gclk0 VDD VSS clock_gate
XCG1 clk_buffered clkb CODE1 gclk1 VDD VSS clock_gate
XCG2 clk_buffered clkb CODE2 gclk2 VDD VSS clock_gate
XCG3 clk_buffered clkb CODE3 gclk3 VDD VSS clock_gate
XCG4 clk_buffered clkb CODE4 gclk4 VDD VSS clock_gate
XCG5 clk_buffered clkb CODE5 gclk5 VDD VSS clock_gate
XCG6 clk_buffered clkb CODE6 gclk6 VDD VSS clock_gate

* phase generators, one per segment
XNG0 gclk0 pa0 pb0 na0 nb0 VIN VDD VOUT VSS nol_gen weight=1
XNG1 gclk1 pa1 pb1 na1 nb1 VIN VDD VOUT VSS nol_gen weight=2
XNG2 gclk2 pa2 pb2 na2 nb2 VIN VDD VOUT VSS nol_gen weight=4
XNG3 gclk3 pa3 pb3 na3 nb3 VIN VDD VOUT VSS nol_gen weight=8
XNG4 gclk4 pa4 pb4 na4 nb4 VIN VDD VOUT VSS nol_gen weight=16
XNG5 gclk5 pa5 pb5 na5 nb5 VIN VDD VOUT VSS nol_gen weight=32
XNG6 gclk6 pa6 pb6 na6 nb6 VIN VDD VOUT VSS nol_gen weight=64

* generator outputs to their trunks in the array's left column, 15 um of Metal2 each
XWPA0 pa0 VSS cparasitic c=2.7f  $ 15 um of Metal2 from generator 0 to its trunk
XWPB0 pb0 VSS cparasitic c=2.7f  $ as pa0
XWNA0 na0 VSS cparasitic c=2.7f  $ as pa0
XWNB0 nb0 VSS cparasitic c=2.7f  $ as pa0
XWPA1 pa1 VSS cparasitic c=2.7f  $ as pa0
XWPB1 pb1 VSS cparasitic c=2.7f  $ as pa0
XWNA1 na1 VSS cparasitic c=2.7f  $ as pa0
XWNB1 nb1 VSS cparasitic c=2.7f  $ as pa0
XWPA2 pa2 VSS cparasitic c=2.7f  $ as pa0
XWPB2 pb2 VSS cparasitic c=2.7f  $ as pa0
XWNA2 na2 VSS cparasitic c=2.7f  $ as pa0
XWNB2 nb2 VSS cparasitic c=2.7f  $ as pa0
XWPA3 pa3 VSS cparasitic c=2.7f  $ as pa0
XWPB3 pb3 VSS cparasitic c=2.7f  $ as pa0
XWNA3 na3 VSS cparasitic c=2.7f  $ as pa0
XWNB3 nb3 VSS cparasitic c=2.7f  $ as pa0
XWPA4 pa4 VSS cparasitic c=2.7f  $ as pa0
XWPB4 pb4 VSS cparasitic c=2.7f  $ as pa0
XWNA4 na4 VSS cparasitic c=2.7f  $ as pa0
XWNB4 nb4 VSS cparasitic c=2.7f  $ as pa0
XWPA5 pa5 VSS cparasitic c=2.7f  $ as pa0
XWPB5 pb5 VSS cparasitic c=2.7f  $ as pa0
XWNA5 na5 VSS cparasitic c=2.7f  $ as pa0
XWNB5 nb5 VSS cparasitic c=2.7f  $ as pa0
XWPA6 pa6 VSS cparasitic c=2.7f  $ as pa0
XWPB6 pb6 VSS cparasitic c=2.7f  $ as pa0
XWNA6 na6 VSS cparasitic c=2.7f  $ as pa0
XWNB6 nb6 VSS cparasitic c=2.7f  $ as pa0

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
