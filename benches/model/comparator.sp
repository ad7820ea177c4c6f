Gaubrel model bench: both window comparators on ramps of VOUT, with their references from 5 kohm
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* scripts/model_bench.py adds the sources VSIGH and VSIGL, one ramp for each
* comparator, and sets tstop. The comparators and their output buffers have
* their own supply, and the clock buffer has another.
.param vref=0.5 window=0.02

VVDD vdd_source 0 {vdd}
RVDD vdd_source vdd 0.5
VVDDC clock_supply 0 {vdd}
RVDDC clock_supply vddc 0.5

* clock from 50 ohm with 200 ps edges, through the top level's clock buffer
VCLK clk_source 0 pulse(0 {vdd} 10n 200p 200p 9.8n 20n)
RCLK clk_source clk_pin 50
XCKB clk clk_pin vddc 0 sg13g2_buf_4

VREFH refh_source 0 {vref + window}
RREFH refh_source refh 5k
VREFL refl_source 0 {vref - window}
RREFL refl_source refl 5k

* VOUT of each comparator through 1 ohm of metal
RSIGH sigh_source sigh 1
RSIGL sigl_source sigl 1

* as in the top level, each flag loaded by the counter's input buffer and the
* buffer by the routed counter's pin
XCMPH sigh refh clk above above_n vdd 0 window_comparator
XCMPL sigl refl clk inside_low below vdd 0 window_comparator
XBAB above_cnt above vdd 0 sg13g2_buf_1
XBBE below_cnt below vdd 0 sg13g2_buf_1
XWABC above_cnt 0 cparasitic c=5.6f
XWBEC below_cnt 0 cparasitic c=6.1f
.ic v(above)=0 v(above_n)={vdd} v(inside_low)={vdd} v(below)=0

.save v(clk_pin) v(clk) v(sigh) v(sigl) v(above_cnt) v(below_cnt) i(vvdd)
.tran 0.1n {tstop}
.control
run
rusage time
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata comparators.txt v(clk_pin) v(clk) v(sigh) v(sigl) v(above_cnt) v(below_cnt) i(vvdd)
.endc
.end
