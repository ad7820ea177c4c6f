current lost to ground per enabled unit, weight 1 and 64, PMOS gates swung to VIN and to VDD
.include $ROOT/circuits/sc_array.spice
.include $ROOT/circuits/nol_gen.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param period=20n

* clock and its buffers on their own supply
VCK vdd_clock_source 0 pwl(0 0 2n {vdd})
RVCK vdd_clock_source vdd_clock 0.5
VCLK clock_source 0 pulse(0 {vdd} 4n 200p 200p {period/2-200p} {period})
RCLK clock_source clock_in 50
XCKBUF1 gclk_1 clock_in vdd_clock 0 sg13g2_buf_2
XCKBUF2 gclk_2 clock_in vdd_clock 0 sg13g2_buf_2
XCKBUF3 gclk_3 clock_in vdd_clock 0 sg13g2_buf_2
XCKBUF4 gclk_4 clock_in vdd_clock 0 sg13g2_buf_2

* Each copy has its own VIN, VDD, VOUT and ground sources, all ramped from zero
* and, except ground, reached through 0.5 ohm. Copies 3 and 4 tie the
* generator's VIN pin to VDD, so the PMOS gates swing 0..VDD.

* weight 1, PMOS gates 0..VIN
VIN1 vin_1_source 0 pwl(0 0 2n {vin})
RVIN1 vin_1_source vin_1 0.5
VDD1 vdd_1_source 0 pwl(0 0 2n {vdd})
RVDD1 vdd_1_source vdd_1 0.5
VOUT1 vout_1_source 0 pwl(0 0 2n 0.5)
RVOUT1 vout_1_source vout_1 0.5
VSS1 vss_1 0 0
XGEN1 gclk_1 pa_1 pb_1 na_1 nb_1 vin_1 vdd_1 vout_1 vss_1 nol_gen weight=1
XSEG1 vin_1 vout_1 vdd_1 vss_1 pa_1 pb_1 na_1 nb_1 vout_1 sc_segment weight=1

* weight 64, PMOS gates 0..VIN
VIN2 vin_2_source 0 pwl(0 0 2n {vin})
RVIN2 vin_2_source vin_2 0.5
VDD2 vdd_2_source 0 pwl(0 0 2n {vdd})
RVDD2 vdd_2_source vdd_2 0.5
VOUT2 vout_2_source 0 pwl(0 0 2n 0.5)
RVOUT2 vout_2_source vout_2 0.5
VSS2 vss_2 0 0
XGEN2 gclk_2 pa_2 pb_2 na_2 nb_2 vin_2 vdd_2 vout_2 vss_2 nol_gen weight=64
XSEG2 vin_2 vout_2 vdd_2 vss_2 pa_2 pb_2 na_2 nb_2 vout_2 sc_segment weight=64

* weight 1, PMOS gates 0..VDD
VIN3 vin_3_source 0 pwl(0 0 2n {vin})
RVIN3 vin_3_source vin_3 0.5
VDD3 vdd_3_source 0 pwl(0 0 2n {vdd})
RVDD3 vdd_3_source vdd_3 0.5
VOUT3 vout_3_source 0 pwl(0 0 2n 0.5)
RVOUT3 vout_3_source vout_3 0.5
VSS3 vss_3 0 0
XGEN3 gclk_3 pa_3 pb_3 na_3 nb_3 vdd_3 vdd_3 vout_3 vss_3 nol_gen weight=1
XSEG3 vin_3 vout_3 vdd_3 vss_3 pa_3 pb_3 na_3 nb_3 vout_3 sc_segment weight=1

* weight 64, PMOS gates 0..VDD
VIN4 vin_4_source 0 pwl(0 0 2n {vin})
RVIN4 vin_4_source vin_4 0.5
VDD4 vdd_4_source 0 pwl(0 0 2n {vdd})
RVDD4 vdd_4_source vdd_4 0.5
VOUT4 vout_4_source 0 pwl(0 0 2n 0.5)
RVOUT4 vout_4_source vout_4 0.5
VSS4 vss_4 0 0
XGEN4 gclk_4 pa_4 pb_4 na_4 nb_4 vdd_4 vdd_4 vout_4 vss_4 nol_gen weight=64
XSEG4 vin_4 vout_4 vdd_4 vss_4 pa_4 pb_4 na_4 nb_4 vout_4 sc_segment weight=64

.control
save i(VIN1) i(VDD1) i(VOUT1) i(VSS1) i(VIN2) i(VDD2) i(VOUT2) i(VSS2)
+ i(VIN3) i(VDD3) i(VOUT3) i(VSS3) i(VIN4) i(VDD4) i(VOUT4) i(VSS4)
tran 10p 244n 0 20p uic

* five whole cycles after start-up
* loss is what VIN and VDD give that does not reach VOUT, per unit of the segment
meas tran iin1 avg i(VIN1) from=144n to=244n
meas tran idd1 avg i(VDD1) from=144n to=244n
meas tran iout1 avg i(VOUT1) from=144n to=244n
meas tran iss1 avg i(VSS1) from=144n to=244n
let value = (-iin1 - idd1 - iout1)*1e6/1
echo "loss_ua_per_unit_w1_gate_vin = $&value"
let value = iss1*1e6/1
echo "ground_ua_per_unit_w1_gate_vin = $&value"
let value = iout1*1e6/1
echo "vout_ua_per_unit_w1_gate_vin = $&value"
let value = -idd1*1e6
echo "vdd_ua_w1_gate_vin = $&value"

meas tran iin2 avg i(VIN2) from=144n to=244n
meas tran idd2 avg i(VDD2) from=144n to=244n
meas tran iout2 avg i(VOUT2) from=144n to=244n
meas tran iss2 avg i(VSS2) from=144n to=244n
let value = (-iin2 - idd2 - iout2)*1e6/64
echo "loss_ua_per_unit_w64_gate_vin = $&value"
let value = iss2*1e6/64
echo "ground_ua_per_unit_w64_gate_vin = $&value"
let value = iout2*1e6/64
echo "vout_ua_per_unit_w64_gate_vin = $&value"
let value = -idd2*1e6
echo "vdd_ua_w64_gate_vin = $&value"

meas tran iin3 avg i(VIN3) from=144n to=244n
meas tran idd3 avg i(VDD3) from=144n to=244n
meas tran iout3 avg i(VOUT3) from=144n to=244n
meas tran iss3 avg i(VSS3) from=144n to=244n
let value = (-iin3 - idd3 - iout3)*1e6/1
echo "loss_ua_per_unit_w1_gate_vdd = $&value"
let value = iss3*1e6/1
echo "ground_ua_per_unit_w1_gate_vdd = $&value"
let value = iout3*1e6/1
echo "vout_ua_per_unit_w1_gate_vdd = $&value"
let value = -idd3*1e6
echo "vdd_ua_w1_gate_vdd = $&value"

meas tran iin4 avg i(VIN4) from=144n to=244n
meas tran idd4 avg i(VDD4) from=144n to=244n
meas tran iout4 avg i(VOUT4) from=144n to=244n
meas tran iss4 avg i(VSS4) from=144n to=244n
let value = (-iin4 - idd4 - iout4)*1e6/64
echo "loss_ua_per_unit_w64_gate_vdd = $&value"
let value = iss4*1e6/64
echo "ground_ua_per_unit_w64_gate_vdd = $&value"
let value = iout4*1e6/64
echo "vout_ua_per_unit_w64_gate_vdd = $&value"
let value = -idd4*1e6
echo "vdd_ua_w64_gate_vdd = $&value"

.endc
.end
