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
+ v(refh_source) v(refl_source) v(vdd_source) v(co_probe) v(cload_probe)
.tran 0.5n 24u
.control

* At light load the output pole C/G is 4 to 8 us, so after 4 us VOUT can still
* be creeping towards a held code whose own equilibrium lies outside the window,
* and the loop has not acted yet. The record goes on in 4 us steps, up to 24 us,
* until the last 50 cycles hold one code whose equilibrium (the mean plus the
* drift over C/G) is inside the window.
let tnext = 4u
stop when time > $&tnext
run
let done = 0
while done = 0
  let tnow = time[length(time) - 1] - 1n
  let tfrom = tnow - 1u
  let code = v(code0) + 2 * v(code1) + 4 * v(code2) + 8 * v(code3) + 16 * v(code4) + 32 * v(code5) + 64 * v(code6)
  meas tran held_vmean avg v(vout) from=$&tfrom to=$&tnow
  meas tran held_vfirst find v(vout) at=$&tfrom
  meas tran held_vlast find v(vout) at=$&tnow
  meas tran held_cmax max code from=$&tfrom to=$&tnow
  meas tran held_cmin min code from=$&tfrom to=$&tnow
  meas tran held_high find v(refh_source) at=$&tnow
  meas tran held_low find v(refl_source) at=$&tnow
  meas tran held_vdd find v(vdd_source) at=$&tnow
  meas tran held_co find v(co_probe) at=$&tnow
  meas tran held_cload find v(cload_probe) at=$&tnow
  let held_code = held_cmax / held_vdd
  let held_g = held_code * 4 * held_co * 1e-12 / 20n
  let held_target = held_vmean + held_cload * 1e-9 / max(held_g, 1e-9) * (held_vlast - held_vfirst) / 1u
  if held_cmax - held_cmin < 0.5 * held_vdd & held_target < held_high & held_target > held_low
    let done = 1
  else
    let tnext = tnext + 4u
    delete all
    if tnext < 24u
      stop when time > $&tnext
    else
      let done = 1
    end
    resume
  end
end

set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata loop.txt v(vout) v(clk) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(xdut.cken) i(vvin) i(vvdd)
.endc
.end
