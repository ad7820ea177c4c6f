Gaubrel regulation at a held load, one run of the settled bench
.include $ROOT/circuits/gaubrel.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* scripts/settle.py sets preset_given, vstart, trecord and iload for each run.
* A negative preset_given asks for the technique's own code at the corner's
* MIM value.
.param vref=0.5 cload=5n treset=100n
.param co = {0.25p * cap_carea / 1.5f}
.param preset = {preset_given < 0 ? min(127, floor(iload * 20n / (4 * co * (vin - vref)) + 0.5)) : preset_given}
.include $ROOT/benches/loop_harness.spice
ILOAD vout 0 {iload}
* The first flip comes only at the first rising clock edge, so VOUT starts at
* the top of its ripple, I Tclk / 4C above the mean that vstart names.
.ic v(vout)={vstart + iload * 5n / cload}

.meas tran bench_vdd param='vdd'
.meas tran bench_vref param='vref'
.meas tran bench_iload param='iload'
.meas tran bench_vin param='vin'
.meas tran bench_cload param='cload'
.meas tran bench_treset param='treset'
.meas tran bench_preset param='preset'
.meas tran bench_vstart param='vstart'
.meas tran bench_co param='co'
.save v(vout) v(clk) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
+ v(xdut.cken) v(xdut.above) v(xdut.below) i(vvin) i(vvdd)
* KLU moves no current by more than 0.01% (make sim-settings)
.options klu
.tran 0.5n {trecord}
.control
run
rusage time
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata loop.txt v(vout) v(clk) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(xdut.cken) v(xdut.above) v(xdut.below) i(vvin) i(vvdd)
.endc
.end
