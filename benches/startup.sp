Gaubrel start-up from a cold reset at 1 mA
.include $ROOT/circuits/gaubrel.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vref=0.5 cload=5n treset=100n preset=0 iload_startup=1m
.include $ROOT/benches/loop_harness.spice
ILOAD vout 0 {iload_startup}
.ic v(vout)=0

.meas tran bench_vdd param='vdd'
.meas tran bench_vref param='vref'
.meas tran bench_treset param='treset'
.save v(vout) v(clk) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
.tran 0.1n 22u
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata loop.txt v(vout) v(clk) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
.endc
.end
