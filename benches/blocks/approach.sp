Gaubrel light-load approach to 0.2 mA from one side of the window
.include $ROOT/circuits/gaubrel.spice
.include $ROOT/circuits/sc_array.spice
.include $ROOT/circuits/nol_gen.spice
.include $ROOT/circuits/window_comparator.spice
.include $ROOT/circuits/clock_gate.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* starts 25% above (side = 1) or below (side = -1) the equilibrium code with
* VOUT 40 mV off on the same side, side given by the runner
.param vref=0.5 cload=5n treset=100n iload=0.2m
.param preset = {min(127, floor((1 + 0.25 * side) * iload * 20n / (4 * 0.25p * cap_carea / 1.5f * (vin - vref)) + 0.5))}
.include $ROOT/benches/loop_harness.spice
ILOAD vout 0 {iload}
.ic v(vout)={vref + 0.04 * side}

.meas tran bench_vdd param='vdd'
.meas tran bench_vref param='vref'
.meas tran bench_treset param='treset'
.meas tran bench_preset param='preset'
.save v(vout) v(clk) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
* the block header asks for reltol=1e-4, which the 30 us record cannot afford
.option reltol=1e-3
.tran 0.5n 30u
.control
run
rusage time
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata loop.txt v(vout) v(clk) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
.endc
.end
