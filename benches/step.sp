Gaubrel load step from 0.2 to 0.8 mA with a 100 ns edge
.include $ROOT/circuits/gaubrel.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* held at 0.2 mA from its equilibrium code, then stepped
.param vref=0.5 cload=5n treset=100n tstep=1.5u ilight=0.2m iheavy=0.8m
.param preset = {floor(ilight * 20n / (4 * 0.25p * cap_carea / 1.5f * (vin - vref)) + 0.5)}
.include $ROOT/benches/loop_harness.spice
ILOAD vout 0 pwl(0 {ilight} {tstep} {ilight} {tstep + 100n} {iheavy})
.ic v(vout)={vref}

.meas tran bench_vdd param='vdd'
.meas tran bench_vref param='vref'
.meas tran bench_tstep param='tstep'
.save v(vout) v(clk) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
.tran 0.5n 10u
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata loop.txt v(vout) v(clk) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
.endc
.end
