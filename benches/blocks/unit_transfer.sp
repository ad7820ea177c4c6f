unit transfer of one switched-capacitor unit with its own drivers
.include $ROOT/circuits/sc_array.spice
.include $ROOT/circuits/nol_gen.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param period=20n

* Supplies ramp up, so the run starts from zero without an operating point.
* Every supply and VOUT is reached through 0.5 ohm.
VDD vdd_source 0 pwl(0 0 2n {vdd})
RVDD vdd_source vdd 0.5
VCK vdd_clock_source 0 pwl(0 0 2n {vdd})
RVCK vdd_clock_source vdd_clock 0.5
VCLK clock_source 0 pulse(0 {vdd} 4n 200p 200p {period/2-200p} {period})
RCLK clock_source clock_in 50
XCKBUF gclk clock_in vdd_clock 0 sg13g2_buf_2

* reference unit ramped at 10 V/us for the corner's own Co
VRAMP ramp 0 pwl(0 0 4n 0 104n 1)
XCREF ramp 0 cap_cmim w=12.91u l=12.91u

* unit with its VOUT source at 0.48 V
VIN1 vin_1_source 0 pwl(0 0 2n {vin})
RVIN1 vin_1_source vin_1 0.5
VDRV1 vin_drive_1_source 0 pwl(0 0 2n {vin})
RVDRV1 vin_drive_1_source vin_drive_1 0.5
VOUT1 vout_1_source 0 pwl(0 0 2n 0.48)
RVOUT1 vout_1_source vout_1 0.5
XGEN1 gclk pa_1 pb_1 na_1 nb_1 vin_drive_1 vdd vout_1 0 nol_gen weight=1
XSEG1 vin_1 vout_1 vdd 0 pa_1 pb_1 na_1 nb_1 vout_1 sc_segment weight=1

* unit with its VOUT source at 0.52 V
VIN2 vin_2_source 0 pwl(0 0 2n {vin})
RVIN2 vin_2_source vin_2 0.5
VDRV2 vin_drive_2_source 0 pwl(0 0 2n {vin})
RVDRV2 vin_drive_2_source vin_drive_2 0.5
VOUT2 vout_2_source 0 pwl(0 0 2n 0.52)
RVOUT2 vout_2_source vout_2 0.5
XGEN2 gclk pa_2 pb_2 na_2 nb_2 vin_drive_2 vdd vout_2 0 nol_gen weight=1
XSEG2 vin_2 vout_2 vdd 0 pa_2 pb_2 na_2 nb_2 vout_2 sc_segment weight=1

.control
save i(VIN1) i(VIN2) i(VRAMP) vin_1 vout_1 vin_2 vout_2 xseg1.top xseg1.bottom xseg2.top xseg2.bottom
tran 10p 244n 0 20p uic

meas tran iramp avg i(VRAMP) from=24n to=104n
let co = -iramp/1e7

* five cycles after start-up, from VIN current
* The headroom is taken from the unit's own pins, which sit one IR drop
* inside the sources, so the ideal current is that of the voltages it sees.
meas tran iin1 avg i(VIN1) from=144n to=244n
meas tran iin2 avg i(VIN2) from=144n to=244n
meas tran vin_1_level avg v(vin_1) from=144n to=244n
meas tran vout_1_level avg v(vout_1) from=144n to=244n
meas tran vin_2_level avg v(vin_2) from=144n to=244n
meas tran vout_2_level avg v(vout_2) from=144n to=244n
let headroom_048 = vin_1_level - vout_1_level
let headroom_052 = vin_2_level - vout_2_level
let transfer_048 = -iin1*20e-9/(4*co*headroom_048)
let transfer_052 = -iin2*20e-9/(4*co*headroom_052)

* The capacitor's own settling, from its voltage at the ends of the last
* phases against the headroom at its pins at the same instants. The mean
* headroom would put the final value above 1, because the IR drop has gone
* by the end of a phase.
let vcap1 = v(xseg1.top) - v(xseg1.bottom)
let vcap2 = v(xseg2.top) - v(xseg2.bottom)
meas tran cap1_a find vcap1 at=233.9n
meas tran cap1_b find vcap1 at=243.9n
meas tran cap2_a find vcap2 at=233.9n
meas tran cap2_b find vcap2 at=243.9n
let pins1 = v(vin_1) - v(vout_1)
let pins2 = v(vin_2) - v(vout_2)
meas tran pins1_a find pins1 at=233.9n
meas tran pins1_b find pins1 at=243.9n
meas tran pins2_a find pins2 at=233.9n
meas tran pins2_b find pins2 at=243.9n
let settle_048 = (cap1_a - cap1_b)/(pins1_a + pins1_b)
let settle_052 = (cap2_a - cap2_b)/(pins2_a + pins2_b)

* plate excursions past the rails during flips
meas tran top_max max v(xseg1.top) from=144n to=244n
meas tran bottom_max max v(xseg1.bottom) from=144n to=244n
meas tran top_min min v(xseg1.top) from=144n to=244n
meas tran bottom_min min v(xseg1.bottom) from=144n to=244n
let overshoot_mv = 1e3*(max(top_max, bottom_max) - vin_1_level)
let undershoot_mv = 1e3*(vout_1_level - min(top_min, bottom_min))

let co_ff = co*1e15
echo "co_ff = $&co_ff"
echo "transfer_048 = $&transfer_048"
echo "transfer_052 = $&transfer_052"
echo "settle_048 = $&settle_048"
echo "settle_052 = $&settle_052"
echo "overshoot_mv = $&overshoot_mv"
echo "undershoot_mv = $&undershoot_mv"
.endc
.end
