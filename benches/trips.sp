Gaubrel trip points: both window comparators with the top level's clock network and loads
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* scripts/settle.py includes the cells, adds the forcing sources VFORCEH and
* VFORCEL and sets tstop and cload. The rest of the loop is left out: during a
* trip ramp the code is 0, so the array and its phase generators rest, and only
* the comparators and the clock decide.
.param vref=0.5

* supplies through 0.5 ohm
VVDD vdd_source 0 {vdd}
RVDD vdd_source vdd 0.5

* window references from 5 kohm
VREFH refh_source 0 {vref + 0.02}
RREFH refh_source refh 5k
VREFL refl_source 0 {vref - 0.02}
RREFL refl_source refl 5k

* 50 MHz clock from 50 ohm with 200 ps edges
VCLK clk_source 0 pulse(0 {vdd} 10n 200p 200p 9.8n 20n)
RCLK clk_source clk 50

* Each comparator has a VOUT of its own, forced through 1 ohm onto its own
* copy of the off-chip capacitor, which takes the kick as it does in the loop,
* so both edges are ramped in the same run.
RFORCEH force_high vout_high 1
CLOADH vout_high esr_high {cload}
RESRH esr_high 0 10m
RFORCEL force_low vout_low 1
CLOADL vout_low esr_low {cload}
RESRL esr_low 0 10m

* clock network of the top level
XCKB clk_buffered clk vdd 0 sg13g2_buf_4
XWCK clk_buffered 0 cparasitic c=40f
XCKI clkb clk_buffered vdd 0 sg13g2_inv_2
XWCKB clkb 0 cparasitic c=30f
XBCK clk_cnt clk_buffered vdd 0 sg13g2_buf_1
XWCKC clk_cnt 0 cparasitic c=5.3f

* the seven clock gates, held off as at code 0
VCODEN code_n_source 0 {vdd}
XIC0 code0 code_n_source vdd 0 sg13g2_inv_1
XIC1 code1 code_n_source vdd 0 sg13g2_inv_1
XIC2 code2 code_n_source vdd 0 sg13g2_inv_1
XIC3 code3 code_n_source vdd 0 sg13g2_inv_1
XIC4 code4 code_n_source vdd 0 sg13g2_inv_1
XIC5 code5 code_n_source vdd 0 sg13g2_inv_1
XIC6 code6 code_n_source vdd 0 sg13g2_inv_1
XCG0 clk_buffered clkb code0 gclk0 vdd 0 clock_gate
XCG1 clk_buffered clkb code1 gclk1 vdd 0 clock_gate
XCG2 clk_buffered clkb code2 gclk2 vdd 0 clock_gate
XCG3 clk_buffered clkb code3 gclk3 vdd 0 clock_gate
XCG4 clk_buffered clkb code4 gclk4 vdd 0 clock_gate
XCG5 clk_buffered clkb code5 gclk5 vdd 0 clock_gate
XCG6 clk_buffered clkb code6 gclk6 vdd 0 clock_gate

* comparators with the sense line and the counter's input buffers
XCMPH vout_high refh clk_buffered above above_n vdd 0 window_comparator
XCMPL vout_low refl clk_buffered inside_low below vdd 0 window_comparator
XWSENSEH vout_high 0 cparasitic c=20f
XWSENSEL vout_low 0 cparasitic c=20f
XBAB above_cnt above vdd 0 sg13g2_buf_1
XBBE below_cnt below vdd 0 sg13g2_buf_1
XWABC above_cnt 0 cparasitic c=5.6f
XWBEC below_cnt 0 cparasitic c=6.1f

.meas tran bench_vdd param='vdd'
.save v(vout_high) v(vout_low) v(clk) v(above) v(below)
* KLU gives the same trip points, 1.13 times faster
.options klu
.tran 0.5n {tstop}
.control
run
rusage time
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata loop.txt v(vout_high) v(vout_low) v(clk) v(above) v(below)
.endc
.end
