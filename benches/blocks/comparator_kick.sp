window comparator: threshold shift from the REF kick
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/circuits/window_comparator.spice

VDD vddsrc 0 {vdd}
RDD vddsrc vdd 0.5
VDDC vddcsrc 0 {vdd}
RDDC vddcsrc vddc 0.5

VCK ckin 0 PULSE(0 {vdd} 5n 200p 200p 9.8n 20n)
RCK ckin ckbuf 50
XCKB clk ckbuf vddc 0 sg13g2_buf_4

* two copies on the same SIG: one with REF from 5 kOhm, one held by an
* ideal source, so the difference of their thresholds is the kick error
VREF refsrc 0 0.52
RREF refsrc ref 5k

* SIG - REF ramps from -2 mV to +2 mV and back, 0.05 mV per clock cycle
VSIG sigsrc 0 PWL(0 0.518 200n 0.518 1800n 0.522 3400n 0.518)
RSIG sigsrc sig 1

XDUT sig ref clk hi lo vdd 0 window_comparator
XIDL sig refsrc clk hii loi vdd 0 window_comparator
XLDH hibuf hi vddc 0 sg13g2_buf_1
XLDL lobuf lo vddc 0 sg13g2_buf_1
XLIH hiibuf hii vddc 0 sg13g2_buf_1
XLIL loibuf loi vddc 0 sg13g2_buf_1
.ic v(hi)=0 v(lo)={vdd} v(hii)=0 v(loi)={vdd}

.control
save clk hi hii sig refsrc vddc
tran 50p 3420n
let half = 0.5 * v(vddc)[0]
let diff = v(sig) - v(refsrc)
meas tran tfirst when v(clk)=$&half rise=1

* thresholds found as in the offset bench, halfway between the deciding
* edge and the edge before (0.025 mV step)
foreach out hi hii
  meas tran tup when v($out)=$&half rise=1 from=200n to=1800n
  let edge = tfirst + floor((tup - tfirst) / 20n) * 20n
  let edge_before = edge - 20n
  meas tran va find diff at=$&edge
  meas tran vb find diff at=$&edge_before
  let up_$out = 500 * (va + vb)
  meas tran tdown when v($out)=$&half fall=1 from=1800n to=3400n
  let edge = tfirst + floor((tdown - tfirst) / 20n) * 20n
  let edge_before = edge - 20n
  meas tran va find diff at=$&edge
  meas tran vb find diff at=$&edge_before
  let down_$out = 500 * (va + vb)
end

let shift_up_mv = up_hi - up_hii
let shift_down_mv = down_hi - down_hii
let shift_mv = 0.5 * (shift_up_mv + shift_down_mv)
let offset_ideal_mv = 0.5 * (up_hii + down_hii)
echo "shift_up_mv = $&shift_up_mv"
echo "shift_down_mv = $&shift_down_mv"
echo "shift_mv = $&shift_mv"
echo "offset_ideal_mv = $&offset_ideal_mv"
.endc
.end
