simulation cost of the weight-64 generator with segment 6 over 1 us
.include $ROOT/circuits/sc_array.spice
.include $ROOT/circuits/nol_gen.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param period=20n

* supplies ramp up, so the run starts from zero without an operating point
VDD vdd 0 pwl(0 0 2n {vdd})
VCK vdd_clock 0 pwl(0 0 2n {vdd})
VIN vin 0 pwl(0 0 2n {vin})
VOUT vout 0 pwl(0 0 2n 0.5)
VCLK clock_source 0 pulse(0 {vdd} 4n 200p 200p {period/2-200p} {period})
RCLK clock_source clock_in 50
XCKBUF gclk clock_in vdd_clock 0 sg13g2_buf_2

XGEN gclk pa pb na nb vin vdd vout 0 nol_gen weight=64
XSEG vin vout vdd 0 pa pb na nb vout sc_segment weight=64

.control
save i(VIN)
tran 100p 1004n uic
meas tran iin avg i(VIN) from=204n to=1004n
let iin_ua = -iin*1e6
echo "iin_ua = $&iin_ua"
echo "simulated_us = 1.004"
.endc
.end
