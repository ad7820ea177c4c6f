whole current of one unit into VOUT, its slope and the code step, NMOS body at VOUT and at VSS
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
VIN vin_source 0 pwl(0 0 2n {vin})
RVIN vin_source vin 0.5
VDRV vin_drive_source 0 pwl(0 0 2n {vin})
RVDRV vin_drive_source vin_drive 0.5
VCLK clock_source 0 pulse(0 {vdd} 4n 200p 200p {period/2-200p} {period})
RCLK clock_source clock_in 50
XCKBUF gclk clock_in vdd_clock 0 sg13g2_buf_2

* body at VOUT, VOUT sources at 0.49 and 0.51 V
VOUT1 vout_1_source 0 pwl(0 0 2n 0.49)
RVOUT1 vout_1_source vout_1 0.5
XGEN1 gclk pa_1 pb_1 na_1 nb_1 vin_drive vdd vout_1 0 nol_gen weight={drive_vout}
XSEG1 vin vout_1 vdd 0 pa_1 pb_1 na_1 nb_1 vout_1 sc_segment weight=1 wn={wn_vout} wp={wp_unit}
VOUT2 vout_2_source 0 pwl(0 0 2n 0.51)
RVOUT2 vout_2_source vout_2 0.5
XGEN2 gclk pa_2 pb_2 na_2 nb_2 vin_drive vdd vout_2 0 nol_gen weight={drive_vout}
XSEG2 vin vout_2 vdd 0 pa_2 pb_2 na_2 nb_2 vout_2 sc_segment weight=1 wn={wn_vout} wp={wp_unit}

* body at VSS, VOUT sources at 0.49 and 0.51 V
VOUT3 vout_3_source 0 pwl(0 0 2n 0.49)
RVOUT3 vout_3_source vout_3 0.5
XGEN3 gclk pa_3 pb_3 na_3 nb_3 vin_drive vdd vout_3 0 nol_gen weight={drive_vss}
XSEG3 vin vout_3 vdd 0 pa_3 pb_3 na_3 nb_3 0 sc_segment weight=1 wn={wn_vss} wp={wp_unit}
VOUT4 vout_4_source 0 pwl(0 0 2n 0.51)
RVOUT4 vout_4_source vout_4 0.5
XGEN4 gclk pa_4 pb_4 na_4 nb_4 vin_drive vdd vout_4 0 nol_gen weight={drive_vss}
XSEG4 vin vout_4 vdd 0 pa_4 pb_4 na_4 nb_4 0 sc_segment weight=1 wn={wn_vss} wp={wp_unit}

.control
save i(VOUT1) i(VOUT2) i(VOUT3) i(VOUT4) vout_1 vout_2 vout_3 vout_4
let load = 0.2e-3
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

  * five whole cycles after start-up
  meas tran i1 avg i(VOUT1) from=144n to=244n
  meas tran i2 avg i(VOUT2) from=144n to=244n
  meas tran i3 avg i(VOUT3) from=144n to=244n
  meas tran i4 avg i(VOUT4) from=144n to=244n

  * slope over the VOUT the units saw, one IR drop from their sources
  meas tran level_1 avg v(vout_1) from=144n to=244n
  meas tran level_2 avg v(vout_2) from=144n to=244n
  meas tran level_3 avg v(vout_3) from=144n to=244n
  meas tran level_4 avg v(vout_4) from=144n to=244n
  let iu_vout = (i1 + i2)/2
  let g_vout = (i1 - i2)/(level_2 - level_1)
  let step_vout = iu_vout^2/(g_vout*load)
  let iu_vss = (i3 + i4)/2
  let g_vss = (i3 - i4)/(level_4 - level_3)
  let step_vss = iu_vss^2/(g_vss*load)

  let iu_ua = iu_vout*1e6
  let g_us = g_vout*1e6
  let step_mv = step_vout*1e3
  echo "iu_ua_body_vout_wn_$&wv = $&iu_ua"
  echo "g_us_body_vout_wn_$&wv = $&g_us"
  echo "step_mv_body_vout_wn_$&wv = $&step_mv"
  let iu_ua = iu_vss*1e6
  let g_us = g_vss*1e6
  let step_mv = step_vss*1e3
  echo "iu_ua_body_vss_wn_$&ws = $&iu_ua"
  echo "g_us_body_vss_wn_$&ws = $&g_us"
  echo "step_mv_body_vss_wn_$&ws = $&step_mv"
  let index = index + 1
end
.endc
.end
