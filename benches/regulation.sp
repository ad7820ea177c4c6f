Gaubrel regulation at a held load
.include $ROOT/circuits/gaubrel.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The loop starts from the technique's own equilibrium code at the corner's
* MIM value, with VOUT at VREF, and must correct the rest by itself.
.param vref=0.5 cload=5n treset=100n
.param preset = {min(127, floor(iload * 20n / (4 * 0.25p * cap_carea / 1.5f * (vin - vref)) + 0.5))}
.include $ROOT/benches/loop_harness.spice
ILOAD vout 0 {iload}
.ic v(vout)={vref}

.meas tran bench_vdd param='vdd'
.meas tran bench_vref param='vref'
.meas tran bench_iload param='iload'
.meas tran bench_cload param='cload'
.meas tran bench_preset param='preset'
.meas tran bench_co param='0.25p * cap_carea / 1.5f'
.save v(vout) v(clk) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(xdut.cken) i(vvin) i(vvdd)
.tran 0.5n 4u
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata loop.txt v(vout) v(clk) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(xdut.cken) i(vvin) i(vvdd)
.endc
.end
