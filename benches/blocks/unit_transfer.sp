unit transfer of one switched-capacitor unit with its own drivers
.include $ROOT/circuits/sc_array.spice
.include $ROOT/circuits/nol_gen.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param period=20n

* supplies ramp up, so the run starts from zero without an operating point
VDD vdd 0 pwl(0 0 2n {vdd})
VCK vdd_clock 0 pwl(0 0 2n {vdd})
VCLK clock_source 0 pulse(0 {vdd} 4n 200p 200p {period/2-200p} {period})
RCLK clock_source clock_in 50
XCKBUF gclk clock_in vdd_clock 0 sg13g2_buf_2

* reference unit ramped at 10 V/us for the corner's own Co
VRAMP ramp 0 pwl(0 0 4n 0 104n 1)
XCREF ramp 0 cap_cmim w=12.91u l=12.91u

* unit with VOUT held at 0.48 V
VIN1 vin_1 0 pwl(0 0 2n {vin})
VDRV1 vin_drive_1 0 pwl(0 0 2n {vin})
VOUT1 vout_1 0 pwl(0 0 2n 0.48)
XGEN1 gclk pa_1 pb_1 na_1 nb_1 vin_drive_1 vdd vout_1 0 nol_gen weight=1
XSEG1 vin_1 vout_1 vdd 0 pa_1 pb_1 na_1 nb_1 vout_1 sc_segment weight=1

* unit with VOUT held at 0.52 V
VIN2 vin_2 0 pwl(0 0 2n {vin})
VDRV2 vin_drive_2 0 pwl(0 0 2n {vin})
VOUT2 vout_2 0 pwl(0 0 2n 0.52)
XGEN2 gclk pa_2 pb_2 na_2 nb_2 vin_drive_2 vdd vout_2 0 nol_gen weight=1
XSEG2 vin_2 vout_2 vdd 0 pa_2 pb_2 na_2 nb_2 vout_2 sc_segment weight=1

.control
save i(VIN1) i(VIN2) i(VRAMP) vin_1 xseg1.top xseg1.bottom xseg2.top xseg2.bottom
tran 10p 244n 0 20p uic

meas tran iramp avg i(VRAMP) from=24n to=104n
let co = -iramp/1e7
let vin_level = v(vin_1)[length(vin_1) - 1]

* five cycles after start-up, from VIN current
meas tran iin1 avg i(VIN1) from=144n to=244n
meas tran iin2 avg i(VIN2) from=144n to=244n
let transfer_048 = -iin1*20e-9/(4*co*(vin_level - 0.48))
let transfer_052 = -iin2*20e-9/(4*co*(vin_level - 0.52))

* the capacitor's own settling, from its voltage at the ends of the last phases
let vcap1 = v(xseg1.top) - v(xseg1.bottom)
let vcap2 = v(xseg2.top) - v(xseg2.bottom)
meas tran cap1_a find vcap1 at=233.9n
meas tran cap1_b find vcap1 at=243.9n
meas tran cap2_a find vcap2 at=233.9n
meas tran cap2_b find vcap2 at=243.9n
let settle_048 = (cap1_a - cap1_b)/(2*(vin_level - 0.48))
let settle_052 = (cap2_a - cap2_b)/(2*(vin_level - 0.52))

* plate excursions past the rails during flips
meas tran top_max max v(xseg1.top) from=144n to=244n
meas tran bottom_max max v(xseg1.bottom) from=144n to=244n
meas tran top_min min v(xseg1.top) from=144n to=244n
meas tran bottom_min min v(xseg1.bottom) from=144n to=244n
let overshoot_mv = 1e3*(max(top_max, bottom_max) - vin_level)
let undershoot_mv = 1e3*(0.48 - min(top_min, bottom_min))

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
