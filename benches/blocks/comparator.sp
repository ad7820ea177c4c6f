window comparator: decision time, supply current and REF kick
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/circuits/window_comparator.spice

* supplies from 0.5 Ohm, one each for the comparator, the clock buffer and the loads
VDD vddsrc 0 {vdd}
RDD vddsrc vdd 0.5
VDDC vddcsrc 0 {vdd}
RDDC vddcsrc vddc 0.5
VDDL vddlsrc 0 {vdd}
RDDL vddlsrc vddl 0.5

* 50 MHz clock, 200 ps edges from 50 Ohm into the kit buffer
VCK ckin 0 PULSE(0 {vdd} 5n 200p 200p 9.8n 20n)
RCK ckin ckbuf 50
XCKB clk ckbuf vddc 0 sg13g2_buf_4

* reference from 5 kOhm
VREF refsrc 0 0.52
RREF refsrc ref 5k

* SIG is the 5 nF output node reached through about 1 Ohm of metal. It steps
* by +/-2 mV around the reference 4 ns after each falling edge (odd edges +,
* even edges -).
VSIG sigsrc 0 PULSE(0.522 0.518 19n 100p 100p 19.9n 40n)
RSIG sigsrc sig 1

XDUT sig ref clk hi lo vdd 0 window_comparator
XLDH hibuf hi vddl 0 sg13g2_buf_1
XLDL lobuf lo vddl 0 sg13g2_buf_1
.ic v(hi)=0 v(lo)={vdd}

.control
save clk hi lo ref refsrc vdd i(VDD)

* passes 1 and 2: alternating decisions at both ends of the input range,
* timed at edge 10 (LO rises) and edge 11 (HI rises)
foreach cm 0.52 0.48
  alter VREF dc = $cm
  let vhi = $cm + 0.002
  let vlo = $cm - 0.002
  alter @VSIG[pulse] = [ $&vhi $&vlo 19n 100p 100p 19.9n 40n ]
  tran 50p 260n
  let half = 0.5 * v(vdd)[0]
  meas tran t10 when v(clk)=$&half rise=10
  meas tran t11 when v(clk)=$&half rise=11
  meas tran t12 when v(clk)=$&half rise=12
  meas tran tlo when v(lo)=$&half rise=1 from=$&t10
  meas tran thi when v(hi)=$&half rise=1 from=$&t11
  let td_lo = (tlo - t10) * 1e9
  let td_hi = (thi - t11) * 1e9
  let tag = 100 * $cm
  echo "td_hi_ns_$&tag = $&td_hi"
  echo "td_lo_ns_$&tag = $&td_lo"
  if $cm = 0.52
    meas tran itog avg i(VDD) from=$&t10 to=$&t12
    let idd_toggle_ua = -itog * 1e6
    echo "idd_toggle_ua = $&idd_toggle_ua"
  end
end

* pass 3: steady decision (SIG 2 mV below REF), the usual state inside the
* window, 520 ns so that REF is 10 time constants into its periodic steady state
alter VREF dc = 0.52
alter @VSIG[pulse] = [ 0.518 0.518 19n 100p 100p 19.9n 40n ]
tran 50p 520n
let half = 0.5 * v(vdd)[0]
meas tran t20 when v(clk)=$&half rise=20
meas tran t22 when v(clk)=$&half rise=22
meas tran t24 when v(clk)=$&half rise=24
meas tran ista avg i(VDD) from=$&t20 to=$&t24
let idd_ua = -ista * 1e6

* REF against its source: mean, value at the sampling edge, ripple, and the
* change of the edge value over two cycles (zero once settled)
let dref = v(ref) - v(refsrc)
meas tran ref_mean avg dref from=$&t20 to=$&t24
meas tran ref_edge22 find dref at=$&t22
meas tran ref_edge24 find dref at=$&t24
meas tran ref_peak max dref from=$&t20 to=$&t24
meas tran ref_min min dref from=$&t20 to=$&t24
let ref_mean_uv = ref_mean * 1e6
let ref_edge_mv = ref_edge24 * 1e3
let ref_edge_drift_uv = (ref_edge24 - ref_edge22) * 1e6
let ref_pkpk_mv = (ref_peak - ref_min) * 1e3
let hi_end = v(hi)[length(v(hi)) - 1]

echo "idd_ua = $&idd_ua"
echo "ref_mean_uv = $&ref_mean_uv"
echo "ref_edge_mv = $&ref_edge_mv"
echo "ref_edge_drift_uv = $&ref_edge_drift_uv"
echo "ref_pkpk_mv = $&ref_pkpk_mv"
echo "hi_steady = $&hi_end"
* simulated length of the three passes
echo "sim_us = 1.04"
.endc
.end
