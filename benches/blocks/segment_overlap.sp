gate edges and non-overlap of the weight-64 generator driving segment 6
.include $ROOT/circuits/sc_array.spice
.include $ROOT/circuits/nol_gen.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param period=20n vout_level=0.5

* Supplies ramp up, so the run starts from zero without an operating point.
* Every supply and VOUT is reached through 0.5 ohm.
VDD vdd_source 0 pwl(0 0 2n {vdd})
RVDD vdd_source vdd 0.5
VCK vdd_clock_source 0 pwl(0 0 2n {vdd})
RVCK vdd_clock_source vdd_clock 0.5
VIN vin_source 0 pwl(0 0 2n {vin})
RVIN vin_source vin 0.5
VOUT vout_source 0 pwl(0 0 2n {vout_level})
RVOUT vout_source vout 0.5
VCLK clock_source 0 pulse(0 {vdd} 4n 200p 200p {period/2-200p} {period})
RCLK clock_source clock_in 50
XCKBUF gclk clock_in vdd_clock 0 sg13g2_buf_2

* corner's own Co from a unit ramped at 10 V/us
VRAMP ramp 0 pwl(0 0 4n 0 104n 1)
XCREF ramp 0 cap_cmim w=12.91u l=12.91u

XGEN gclk pa pb na nb vin vdd vout 0 nol_gen weight=64
XSEG vin vout vdd 0 pa pb na nb vout sc_segment weight=64

.control
save gclk pa pb na nb vin vdd vout i(VIN) i(VRAMP)
tran 10p 244n 0 10p uic

* rail levels at the segment's pins over five whole cycles
meas tran vin_level avg v(vin) from=144n to=244n
meas tran vdd_level avg v(vdd) from=144n to=244n
meas tran vout_level avg v(vout) from=144n to=244n

* A switch counts as off once its gate is within 0.2 V of its off rail
* (VIN for the PMOS, VOUT for the NMOS), and as on beyond that.
let p_edge = vin_level - 0.2
let n_edge = vout_level + 0.2

* B to A at 204 ns, A to B at 214 ns
meas tran gap_top_ba_s trig v(nb) val=$&n_edge fall=1 td=200n targ v(pa) val=$&p_edge fall=1 td=200n
meas tran gap_bottom_ba_s trig v(pb) val=$&p_edge rise=1 td=200n targ v(na) val=$&n_edge rise=1 td=200n
meas tran gap_vout_ba_s trig v(nb) val=$&n_edge fall=1 td=200n targ v(na) val=$&n_edge rise=1 td=200n
meas tran gap_vin_ba_s trig v(pb) val=$&p_edge rise=1 td=200n targ v(pa) val=$&p_edge fall=1 td=200n
meas tran gap_top_ab_s trig v(pa) val=$&p_edge rise=1 td=210n targ v(nb) val=$&n_edge rise=1 td=210n
meas tran gap_bottom_ab_s trig v(na) val=$&n_edge fall=1 td=210n targ v(pb) val=$&p_edge fall=1 td=210n
meas tran gap_vout_ab_s trig v(na) val=$&n_edge fall=1 td=210n targ v(nb) val=$&n_edge rise=1 td=210n
meas tran gap_vin_ab_s trig v(pa) val=$&p_edge rise=1 td=210n targ v(pb) val=$&p_edge fall=1 td=210n

* 10 to 90% edges of the gate lines
let p_lo = 0.1*vin_level
let p_hi = 0.9*vin_level
let n_lo = vout_level + 0.1*(vdd_level - vout_level)
let n_hi = vout_level + 0.9*(vdd_level - vout_level)
meas tran pa_fall_s trig v(pa) val=$&p_hi fall=1 td=200n targ v(pa) val=$&p_lo fall=1 td=200n
meas tran pa_rise_s trig v(pa) val=$&p_lo rise=1 td=210n targ v(pa) val=$&p_hi rise=1 td=210n
meas tran na_rise_s trig v(na) val=$&n_lo rise=1 td=200n targ v(na) val=$&n_hi rise=1 td=200n
meas tran na_fall_s trig v(na) val=$&n_hi fall=1 td=210n targ v(na) val=$&n_lo fall=1 td=210n

* transfer of the whole segment against 64 ideal units
meas tran iramp avg i(VRAMP) from=24n to=104n
meas tran iin avg i(VIN) from=144n to=244n
let co = -iramp/1e7
let transfer_w64 = -iin*20e-9/(64*4*co*(vin_level - vout_level))

let gaps = vector(8)
let gaps[0] = gap_top_ba_s
let gaps[1] = gap_bottom_ba_s
let gaps[2] = gap_vout_ba_s
let gaps[3] = gap_vin_ba_s
let gaps[4] = gap_top_ab_s
let gaps[5] = gap_bottom_ab_s
let gaps[6] = gap_vout_ab_s
let gaps[7] = gap_vin_ab_s
let gap_min_ps = 1e12*vecmin(gaps)
let value = 1e12*gap_top_ba_s
echo "gap_top_ba_ps = $&value"
let value = 1e12*gap_bottom_ba_s
echo "gap_bottom_ba_ps = $&value"
let value = 1e12*gap_vout_ba_s
echo "gap_vout_ba_ps = $&value"
let value = 1e12*gap_vin_ba_s
echo "gap_vin_ba_ps = $&value"
let value = 1e12*gap_top_ab_s
echo "gap_top_ab_ps = $&value"
let value = 1e12*gap_bottom_ab_s
echo "gap_bottom_ab_ps = $&value"
let value = 1e12*gap_vout_ab_s
echo "gap_vout_ab_ps = $&value"
let value = 1e12*gap_vin_ab_s
echo "gap_vin_ab_ps = $&value"
echo "gap_min_ps = $&gap_min_ps"
let value = 1e12*pa_fall_s
echo "pa_fall_ps = $&value"
let value = 1e12*pa_rise_s
echo "pa_rise_ps = $&value"
let value = 1e12*na_rise_s
echo "na_rise_ps = $&value"
let value = 1e12*na_fall_s
echo "na_fall_ps = $&value"
echo "transfer_w64 = $&transfer_w64"
.endc
.end
