Gaubrel model bench: current of each array segment switching alone at two VOUT levels
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Windows of one cycle start 1 ns after a falling edge. Window 0 has every
* enable low and window k + 1 enables segment k, with VOUT at 0.48 V. Window 8
* is idle while VOUT moves to 0.52 V, and windows 9 to 16 repeat the first eight.
* Each measured cycle also holds the next window's enable edges, a one-off
* charge of a few fC in a clock gate, which we leave in.
.param window=20n first=21n vlow=0.48 vhigh=0.52
.func window_start(j) {first + j*window}
.func edge_end(j) {window_start(j) + 100p}

* supplies from 0.5 ohm, VOUT forced through 0.5 ohm
VVIN vin_source 0 {vin}
RVIN vin_source vin 0.5
VVDD vdd_source 0 {vdd}
RVDD vdd_source vdd 0.5
VOUT vout_source 0 pwl(0 {vlow} {window_start(8)+10n} {vlow} {window_start(8)+11n} {vhigh})
ROUT vout_source vout 0.5

* clock network of the top level, clock from 50 ohm with 200 ps edges
VCLK clk_source 0 pulse(0 {vdd} 10n 200p 200p 9.8n 20n)
RCLK clk_source clk_pin 50
XCKB clk clk_pin vdd 0 sg13g2_buf_4
XWCK clk 0 cparasitic c=40f
XCKI clkb clk vdd 0 sg13g2_inv_2
XWCKB clkb 0 cparasitic c=30f
XBCK clk_cnt clk vdd 0 sg13g2_buf_1
XWCKC clk_cnt 0 cparasitic c=5.3f

* inverted enables, as the counter's bridge drives the code inverters
VEN0 code_n0 0 pwl(0 {vdd} {window_start(1)} {vdd} {edge_end(1)} 0 {window_start(2)} 0 {edge_end(2)} {vdd}
+ {window_start(10)} {vdd} {edge_end(10)} 0 {window_start(11)} 0 {edge_end(11)} {vdd})
VEN1 code_n1 0 pwl(0 {vdd} {window_start(2)} {vdd} {edge_end(2)} 0 {window_start(3)} 0 {edge_end(3)} {vdd}
+ {window_start(11)} {vdd} {edge_end(11)} 0 {window_start(12)} 0 {edge_end(12)} {vdd})
VEN2 code_n2 0 pwl(0 {vdd} {window_start(3)} {vdd} {edge_end(3)} 0 {window_start(4)} 0 {edge_end(4)} {vdd}
+ {window_start(12)} {vdd} {edge_end(12)} 0 {window_start(13)} 0 {edge_end(13)} {vdd})
VEN3 code_n3 0 pwl(0 {vdd} {window_start(4)} {vdd} {edge_end(4)} 0 {window_start(5)} 0 {edge_end(5)} {vdd}
+ {window_start(13)} {vdd} {edge_end(13)} 0 {window_start(14)} 0 {edge_end(14)} {vdd})
VEN4 code_n4 0 pwl(0 {vdd} {window_start(5)} {vdd} {edge_end(5)} 0 {window_start(6)} 0 {edge_end(6)} {vdd}
+ {window_start(14)} {vdd} {edge_end(14)} 0 {window_start(15)} 0 {edge_end(15)} {vdd})
VEN5 code_n5 0 pwl(0 {vdd} {window_start(6)} {vdd} {edge_end(6)} 0 {window_start(7)} 0 {edge_end(7)} {vdd}
+ {window_start(15)} {vdd} {edge_end(15)} 0 {window_start(16)} 0 {edge_end(16)} {vdd})
VEN6 code_n6 0 pwl(0 {vdd} {window_start(7)} {vdd} {edge_end(7)} 0 {window_start(8)} 0 {edge_end(8)} {vdd}
+ {window_start(16)} {vdd} {edge_end(16)} 0 {window_start(17)} 0 {edge_end(17)} {vdd})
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

.control
save i(vvin) i(vvdd) i(vout) vin vout
tran 0.5n 371n
rusage time
let headroom = v(vin) - v(vout)

* the cycle of each window, from its rising edge at the pin
let j = 0
while j < 17
  let from = 21n + j * 20n + 9.1n
  let to = from + 20n
  meas tran vin_avg avg i(vvin) from=$&from to=$&to
  meas tran headroom_avg avg headroom from=$&from to=$&to
  meas tran vdd_avg avg i(vvdd) from=$&from to=$&to
  meas tran out_avg avg i(vout) from=$&from to=$&to
  let supply_vin = -vin_avg
  let supply_vdd = -vdd_avg
  echo "window_$&j = $&supply_vin $&supply_vdd $&out_avg $&headroom_avg"
  let j = j + 1
end
.endc
.end
