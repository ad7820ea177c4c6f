window comparator: input offset by slow ramp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/circuits/window_comparator.spice

VDD vddsrc 0 {vdd}
RDD vddsrc vdd 0.5
VDDC vddcsrc 0 {vdd}
RDDC vddcsrc vddc 0.5

VCK ckin 0 PULSE(0 {vdd} 5n 200p 200p 9.8n 20n)
RCK ckin ckbuf 50
XCKB clk ckbuf vddc 0 sg13g2_buf_4

VREF refsrc 0 0.52
RREF refsrc ref 5k

* SIG - REF ramps from -8 mV to +8 mV and back, 0.2 mV per clock cycle,
* after 200 ns for REF to reach its periodic steady state
VSIG sigsrc 0 PWL(0 0.512 200n 0.512 1800n 0.528 3400n 0.512)
RSIG sigsrc sig 1

XDUT sig ref clk hi lo vdd 0 window_comparator
XLDH hibuf hi vddc 0 sg13g2_buf_1
XLDL lobuf lo vddc 0 sg13g2_buf_1
.ic v(hi)=0 v(lo)={vdd}

.control
save clk hi sig refsrc vddc
tran 50p 3420n
let half = 0.5 * v(vddc)[0]
let diff = v(sig) - v(refsrc)
meas tran tfirst when v(clk)=$&half rise=1

* The deciding edge is the last rising edge before HI moves, and the
* threshold is taken halfway between it and the edge before (0.1 mV step).
meas tran thi when v(hi)=$&half rise=1 from=200n to=1800n
let edge_up = tfirst + floor((thi - tfirst) / 20n) * 20n
meas tran vup find diff at=$&edge_up
let edge_up_before = edge_up - 20n
meas tran vup_before find diff at=$&edge_up_before
let offset_up_mv = 500 * (vup + vup_before)

meas tran tlo when v(hi)=$&half fall=1 from=1800n to=3400n
let edge_down = tfirst + floor((tlo - tfirst) / 20n) * 20n
meas tran vdown find diff at=$&edge_down
let edge_down_before = edge_down - 20n
meas tran vdown_before find diff at=$&edge_down_before
let offset_down_mv = 500 * (vdown + vdown_before)

let offset_mv = 0.5 * (offset_up_mv + offset_down_mv)
let hysteresis_mv = offset_up_mv - offset_down_mv
echo "offset_up_mv = $&offset_up_mv"
echo "offset_down_mv = $&offset_down_mv"
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
.endc
.end
