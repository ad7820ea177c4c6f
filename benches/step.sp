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
+ v(refh_source) v(refl_source) v(vdd_source)
* KLU moves no current by more than 0.01% (make sim-settings)
.options klu
.tran 0.5n 10u
.control

* The record stops once VOUT has stayed inside the window with the code
* unchanged for the last 50 cycles, checked every 0.1 us from 2 us after the
* step, and otherwise ends at its last check, about 10 us.
let tnext = 3.5u
stop when time > $&tnext
run
let done = 0
while done = 0
  let tnow = time[length(time) - 1] - 1n
  let tfrom = tnow - 1.04u
  let half = v(vdd_source) / 2
  let code = (v(code0) gt half) + 2 * (v(code1) gt half) + 4 * (v(code2) gt half) + 8 * (v(code3) gt half)
  let code = code + 16 * (v(code4) gt half) + 32 * (v(code5) gt half) + 64 * (v(code6) gt half)
  meas tran held_vmax max v(vout) from=$&tfrom to=$&tnow
  meas tran held_vmin min v(vout) from=$&tfrom to=$&tnow
  meas tran held_cmax max code from=$&tfrom to=$&tnow
  meas tran held_cmin min code from=$&tfrom to=$&tnow
  meas tran held_high find v(refh_source) at=$&tnow
  meas tran held_low find v(refl_source) at=$&tnow
  if held_vmax < held_high & held_vmin > held_low & held_cmax - held_cmin < 0.5
    let done = 1
  else
    let tnext = tnext + 0.1u
    delete all
    if tnext < 10u
      stop when time > $&tnext
      resume
    else
      let done = 1
    end
  end
end

set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata loop.txt v(vout) v(clk) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
.endc
.end
