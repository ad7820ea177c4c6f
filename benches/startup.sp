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
+ v(refh_source) v(refl_source) v(vdd_source)
* KLU moves no current by more than 0.01% (make sim-settings)
.options klu
.tran 0.5n 22u
.control

* The record stops early once VOUT has stayed inside the window with the code
* unchanged for the last 2 us (100 cycles), checked every 0.1 us from 5 us on,
* because the whole 22 us costs about 40 CPU minutes.
let tnext = 5u
stop when time > $&tnext
run
let done = 0
while done = 0
  let tnow = time[length(time) - 1] - 1n
  let tfrom = tnow - 2u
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
    if tnext < 22u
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
