Gaubrel model bench: the transistor load step from 0.2 to 0.8 mA with a 100 ns edge
.include $ROOT/circuits/gaubrel.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* From the technique's own code with VOUT at VREF. The step starts 20 cycles
* after reset lets go, four time constants of the references' 5 kohm, and the
* record ends 2 us after it at the latest.
.param vref=0.5 cload=5n treset=100n tstep=0.5u tedge=100n ilight=0.2m iheavy=0.8m
.param tlast={tstep + 2u} rise_hold=0.2u rise_margin=3m
.csparam tstep={tstep} tedge={tedge} tlast={tlast} rise_hold={rise_hold} rise_margin={rise_margin}
.param preset = {floor(ilight * 20n / (4 * 0.25p * cap_carea / 1.5f * (vin - vref)) + 0.5)}
.include $ROOT/benches/loop_harness.spice
ILOAD vout 0 pwl(0 {ilight} {tstep} {ilight} {tstep + tedge} {iheavy})
.ic v(vout)={vref}

.meas tran bench_vdd param='vdd'
.meas tran bench_vin param='vin'
.meas tran bench_vref param='vref'
.meas tran bench_cload param='cload'
.meas tran bench_treset param='treset'
.meas tran bench_tstep param='tstep'
.meas tran bench_tedge param='tedge'
.meas tran bench_ilight param='ilight'
.meas tran bench_iheavy param='iheavy'
.meas tran bench_preset param='preset'
.meas tran bench_tlast param='tlast'
.meas tran bench_rise_hold param='rise_hold'
.save v(vout) v(clk) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
* KLU moves no current by more than 0.01% (make sim-settings)
.options klu
.tran 0.5n {tlast}
.control

* Only the undershoot is measured, so the record stops once VOUT has stayed
* more than rise_margin above its lowest point since the step for the last
* rise_hold, checked every 50 ns. The margin is above the 1 to 2 mV switching
* ripple, so a ripple trough near the bottom never looks like the way back up.
let every = 50n
let tnext = tstep + tedge + rise_hold
stop when time > $&tnext
run
let done = 0
while done = 0
  let tnow = time[length(time) - 1] - 1n
  let tfrom = tnow - rise_hold
  let dip_lowest = 1
  let dip_recent = 0
  meas tran dip_lowest min v(vout) from=$&tstep to=$&tnow
  meas tran dip_recent min v(vout) from=$&tfrom to=$&tnow
  if dip_recent > dip_lowest + rise_margin
    let done = 1
  else
    let tnext = tnext + every
    delete all
    if tnext < tlast
      stop when time > $&tnext
    else
      let done = 1
    end
    resume
  end
end
rusage time
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata loop.txt v(vout) v(clk) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
.endc
.end
