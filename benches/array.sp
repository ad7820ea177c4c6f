unit conductance of every segment of the array, each driven by its own phase generator
.include $ROOT/circuits/nol_gen.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* One segment switches at a time, for four cycles, first with VOUT at 0.48 V and
* then at 0.52 V. The others rest in phase B with their clock gated low.
.param period=20n window=80n

* supplies from 0.5 ohm, ramped so the run starts from zero
VDD vdd_source 0 pwl(0 0 2n {vdd})
RDD vdd_source vdd 0.5
VIN vin_source 0 pwl(0 0 2n {vin})
RIN vin_source vin 0.5
VOUT vout_source 0 pwl(0 0 2n 0.48 {15n + 7*window} 0.48 {15n + 7*window + 1n} 0.52)
ROUT vout vout_source 0.5

* clock from 50 ohm with 200 ps edges, through a kit buffer
VCLK clock_source 0 pulse(0 {vdd} 4n 200p 200p {period/2-200p} {period})
RCLK clock_source clock_in 50
XCKBUF clock clock_in vdd 0 sg13g2_buf_2

* enables change while the clock is low, each high for one window per VOUT level
.func enable_start(k) {15n + k*window}
VEN0 en0 0 pwl(0 0 {enable_start(0)} 0 {enable_start(0)+200p} {vdd} {enable_start(1)} {vdd} {enable_start(1)+200p} 0
+ {enable_start(7)} 0 {enable_start(7)+200p} {vdd} {enable_start(8)} {vdd} {enable_start(8)+200p} 0)
VEN1 en1 0 pwl(0 0 {enable_start(1)} 0 {enable_start(1)+200p} {vdd} {enable_start(2)} {vdd} {enable_start(2)+200p} 0
+ {enable_start(8)} 0 {enable_start(8)+200p} {vdd} {enable_start(9)} {vdd} {enable_start(9)+200p} 0)
VEN2 en2 0 pwl(0 0 {enable_start(2)} 0 {enable_start(2)+200p} {vdd} {enable_start(3)} {vdd} {enable_start(3)+200p} 0
+ {enable_start(9)} 0 {enable_start(9)+200p} {vdd} {enable_start(10)} {vdd} {enable_start(10)+200p} 0)
VEN3 en3 0 pwl(0 0 {enable_start(3)} 0 {enable_start(3)+200p} {vdd} {enable_start(4)} {vdd} {enable_start(4)+200p} 0
+ {enable_start(10)} 0 {enable_start(10)+200p} {vdd} {enable_start(11)} {vdd} {enable_start(11)+200p} 0)
VEN4 en4 0 pwl(0 0 {enable_start(4)} 0 {enable_start(4)+200p} {vdd} {enable_start(5)} {vdd} {enable_start(5)+200p} 0
+ {enable_start(11)} 0 {enable_start(11)+200p} {vdd} {enable_start(12)} {vdd} {enable_start(12)+200p} 0)
VEN5 en5 0 pwl(0 0 {enable_start(5)} 0 {enable_start(5)+200p} {vdd} {enable_start(6)} {vdd} {enable_start(6)+200p} 0
+ {enable_start(12)} 0 {enable_start(12)+200p} {vdd} {enable_start(13)} {vdd} {enable_start(13)+200p} 0)
VEN6 en6 0 pwl(0 0 {enable_start(6)} 0 {enable_start(6)+200p} {vdd} {enable_start(7)} {vdd} {enable_start(7)+200p} 0
+ {enable_start(13)} 0 {enable_start(13)+200p} {vdd} {enable_start(14)} {vdd} {enable_start(14)+200p} 0)

* gated clocks from kit AND gates, and one phase generator per segment as in the loop
XG0 gclk0 clock en0 vdd 0 sg13g2_and2_1
XG1 gclk1 clock en1 vdd 0 sg13g2_and2_1
XG2 gclk2 clock en2 vdd 0 sg13g2_and2_1
XG3 gclk3 clock en3 vdd 0 sg13g2_and2_1
XG4 gclk4 clock en4 vdd 0 sg13g2_and2_1
XG5 gclk5 clock en5 vdd 0 sg13g2_and2_1
XG6 gclk6 clock en6 vdd 0 sg13g2_and2_1
XNG0 gclk0 pa0 pb0 na0 nb0 vin vdd vout 0 nol_gen weight=1
XNG1 gclk1 pa1 pb1 na1 nb1 vin vdd vout 0 nol_gen weight=2
XNG2 gclk2 pa2 pb2 na2 nb2 vin vdd vout 0 nol_gen weight=4
XNG3 gclk3 pa3 pb3 na3 nb3 vin vdd vout 0 nol_gen weight=8
XNG4 gclk4 pa4 pb4 na4 nb4 vin vdd vout 0 nol_gen weight=16
XNG5 gclk5 pa5 pb5 na5 nb5 vin vdd vout 0 nol_gen weight=32
XNG6 gclk6 pa6 pb6 na6 nb6 vin vdd vout 0 nol_gen weight=64

XARR vin vout vdd 0
+ pa0 pb0 na0 nb0 pa1 pb1 na1 nb1 pa2 pb2 na2 nb2 pa3 pb3 na3 nb3
+ pa4 pb4 na4 nb4 pa5 pb5 na5 nb5 pa6 pb6 na6 nb6 sc_array

.control
save i(VOUT) vin
tran 50p 1135n 0 100p uic

* two whole cycles from the second rising edge of each window
let g_unit = 1e9
let k = 0
while k < 7
  let low_start = 15e-9 + k*80e-9 + 29e-9
  let high_start = low_start + 560e-9
  let low_end = low_start + 40e-9
  let high_end = high_start + 40e-9
  meas tran i_low avg i(VOUT) from=$&low_start to=$&low_end
  meas tran i_high avg i(VOUT) from=$&high_start to=$&high_end
  let g_segment = (i_low - i_high)/0.04/(2^k)*1e6
  echo "g_us_segment_$&k = $&g_segment"
  if g_segment < g_unit
    let g_unit = g_segment
  end
  let k = k + 1
end
echo "g_unit_us = $&g_unit"
.endc
.end
