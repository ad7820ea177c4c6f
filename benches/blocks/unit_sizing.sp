switch sizing of one unit at VOUT 0.48 and 0.52 V, NMOS body at VOUT and at VSS
.include $ROOT/circuits/sc_array.spice
.include $ROOT/circuits/nol_gen.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* switch widths under test; the unit's drivers grow with its NMOS, one weight per 4 um
.param wn_vout=4u wn_vss=8u wp_unit=2u
.param drive_vout={max(1, floor(wn_vout/4u + 0.5))}
.param drive_vss={max(1, floor(wn_vss/4u + 0.5))}
.param period=20n

* Supplies ramp up, so the run starts from zero without an operating point.
* Every supply and VOUT is reached through 0.5 ohm.
VDD vdd_source 0 pwl(0 0 2n {vdd})
RVDD vdd_source vdd 0.5
VCK vdd_clock_source 0 pwl(0 0 2n {vdd})
RVCK vdd_clock_source vdd_clock 0.5
VDRV vin_drive_source 0 pwl(0 0 2n {vin})
RVDRV vin_drive_source vin_drive 0.5
VCLK clock_source 0 pulse(0 {vdd} 4n 200p 200p {period/2-200p} {period})
RCLK clock_source clock_in 50
XCKBUF gclk clock_in vdd_clock 0 sg13g2_buf_2

* corner's own Co from a unit ramped at 10 V/us
VRAMP ramp 0 pwl(0 0 4n 0 104n 1)
XCREF ramp 0 cap_cmim w=12.91u l=12.91u

* body at VOUT
VIN1 vin_1_source 0 pwl(0 0 2n {vin})
RVIN1 vin_1_source vin_1 0.5
VOUT1 vout_1_source 0 pwl(0 0 2n 0.48)
RVOUT1 vout_1_source vout_1 0.5
XGEN1 gclk pa_1 pb_1 na_1 nb_1 vin_drive vdd vout_1 0 nol_gen weight={drive_vout}
XSEG1 vin_1 vout_1 vdd 0 pa_1 pb_1 na_1 nb_1 vout_1 sc_segment weight=1 wn={wn_vout} wp={wp_unit}
VIN2 vin_2_source 0 pwl(0 0 2n {vin})
RVIN2 vin_2_source vin_2 0.5
VOUT2 vout_2_source 0 pwl(0 0 2n 0.52)
RVOUT2 vout_2_source vout_2 0.5
XGEN2 gclk pa_2 pb_2 na_2 nb_2 vin_drive vdd vout_2 0 nol_gen weight={drive_vout}
XSEG2 vin_2 vout_2 vdd 0 pa_2 pb_2 na_2 nb_2 vout_2 sc_segment weight=1 wn={wn_vout} wp={wp_unit}

* body at VSS
VIN3 vin_3_source 0 pwl(0 0 2n {vin})
RVIN3 vin_3_source vin_3 0.5
VOUT3 vout_3_source 0 pwl(0 0 2n 0.48)
RVOUT3 vout_3_source vout_3 0.5
XGEN3 gclk pa_3 pb_3 na_3 nb_3 vin_drive vdd vout_3 0 nol_gen weight={drive_vss}
XSEG3 vin_3 vout_3 vdd 0 pa_3 pb_3 na_3 nb_3 0 sc_segment weight=1 wn={wn_vss} wp={wp_unit}
VIN4 vin_4_source 0 pwl(0 0 2n {vin})
RVIN4 vin_4_source vin_4 0.5
VOUT4 vout_4_source 0 pwl(0 0 2n 0.52)
RVOUT4 vout_4_source vout_4 0.5
XGEN4 gclk pa_4 pb_4 na_4 nb_4 vin_drive vdd vout_4 0 nol_gen weight={drive_vss}
XSEG4 vin_4 vout_4 vdd 0 pa_4 pb_4 na_4 nb_4 0 sc_segment weight=1 wn={wn_vss} wp={wp_unit}

.control
save i(VIN1) i(VIN2) i(VIN3) i(VIN4) i(VRAMP) vin_1 vin_2 vin_3 vin_4 vout_1 vout_2 vout_3 vout_4 xseg1.top xseg1.bottom xseg2.top xseg2.bottom xseg3.top xseg3.bottom xseg4.top xseg4.bottom
let widths_vout = vector(4)
let widths_vss = vector(4)
compose widths_vout values 2 3 4 6
compose widths_vss values 6 8 12 16
let index = 0
while index < 4
  let wv = widths_vout[index]
  let ws = widths_vss[index]
  let wv_m = wv*1e-6
  let ws_m = ws*1e-6
  alterparam wn_vout=$&wv_m
  alterparam wn_vss=$&ws_m
  reset
  tran 10p 244n 0 20p uic

  meas tran iramp avg i(VRAMP) from=24n to=104n
  let co = -iramp/1e7

  * five whole cycles after start-up
  meas tran i1 avg i(VIN1) from=144n to=244n
  meas tran i2 avg i(VIN2) from=144n to=244n
  meas tran i3 avg i(VIN3) from=144n to=244n
  meas tran i4 avg i(VIN4) from=144n to=244n

  * headroom at each unit's pins, one IR drop inside its sources
  meas tran pin_vin_1 avg v(vin_1) from=144n to=244n
  meas tran pin_vin_2 avg v(vin_2) from=144n to=244n
  meas tran pin_vin_3 avg v(vin_3) from=144n to=244n
  meas tran pin_vin_4 avg v(vin_4) from=144n to=244n
  meas tran pin_vout_1 avg v(vout_1) from=144n to=244n
  meas tran pin_vout_2 avg v(vout_2) from=144n to=244n
  meas tran pin_vout_3 avg v(vout_3) from=144n to=244n
  meas tran pin_vout_4 avg v(vout_4) from=144n to=244n
  let headroom1 = pin_vin_1 - pin_vout_1
  let headroom2 = pin_vin_2 - pin_vout_2
  let headroom3 = pin_vin_3 - pin_vout_3
  let headroom4 = pin_vin_4 - pin_vout_4

  * capacitor voltage and pin headroom at the ends of the last two phases
  let vcap1 = v(xseg1.top) - v(xseg1.bottom)
  let vcap2 = v(xseg2.top) - v(xseg2.bottom)
  let vcap3 = v(xseg3.top) - v(xseg3.bottom)
  let vcap4 = v(xseg4.top) - v(xseg4.bottom)
  meas tran c1a find vcap1 at=233.9n
  meas tran c1b find vcap1 at=243.9n
  meas tran c2a find vcap2 at=233.9n
  meas tran c2b find vcap2 at=243.9n
  meas tran c3a find vcap3 at=233.9n
  meas tran c3b find vcap3 at=243.9n
  meas tran c4a find vcap4 at=233.9n
  meas tran c4b find vcap4 at=243.9n
  let pins1 = v(vin_1) - v(vout_1)
  let pins2 = v(vin_2) - v(vout_2)
  let pins3 = v(vin_3) - v(vout_3)
  let pins4 = v(vin_4) - v(vout_4)
  meas tran p1a find pins1 at=233.9n
  meas tran p1b find pins1 at=243.9n
  meas tran p2a find pins2 at=233.9n
  meas tran p2b find pins2 at=243.9n
  meas tran p3a find pins3 at=233.9n
  meas tran p3b find pins3 at=243.9n
  meas tran p4a find pins4 at=233.9n
  meas tran p4b find pins4 at=243.9n

  let value = -i1*20e-9/(4*co*headroom1)
  echo "transfer_048_body_vout_wn_$&wv = $&value"
  let value = -i2*20e-9/(4*co*headroom2)
  echo "transfer_052_body_vout_wn_$&wv = $&value"
  let value = (c1a - c1b)/(p1a + p1b)
  echo "settle_048_body_vout_wn_$&wv = $&value"
  let value = (c2a - c2b)/(p2a + p2b)
  echo "settle_052_body_vout_wn_$&wv = $&value"
  let value = -i3*20e-9/(4*co*headroom3)
  echo "transfer_048_body_vss_wn_$&ws = $&value"
  let value = -i4*20e-9/(4*co*headroom4)
  echo "transfer_052_body_vss_wn_$&ws = $&value"
  let value = (c3a - c3b)/(p3a + p3b)
  echo "settle_048_body_vss_wn_$&ws = $&value"
  let value = (c4a - c4b)/(p4a + p4b)
  echo "settle_052_body_vss_wn_$&ws = $&value"
  let index = index + 1
end
.endc
.end
