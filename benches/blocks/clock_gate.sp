clock gate: enable timing, glitch-free gating and supply current
.include $ROOT/circuits/clock_gate.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

VDD vdd 0 {vdd}
VSUP vdd vddg 0
VCK ckin 0 pulse(0 {vdd} 10n 200p 200p 9.8n 20n)
RCK ckin ckpin 50
XBUF ck ckpin vdd 0 sg13g2_buf_4
XINV ckb ck vdd 0 sg13g2_inv_2

* The source drives the inverted enable, as the counter's bridge does. The
* enable moves 1 ns after falling edges, and once while CLK is high (172 ns),
* which the latch must hold off until CLK is low again: four gated pulses.
* Each edge starts 0.1 ns early to make up for the inverter's delay.
VEN en_n 0 pwl(0 {vdd} 60.9n {vdd} 61.1n 0 103.9n 0 104.1n {vdd} 145.9n {vdd} 146.1n 0 171.9n 0 172.1n {vdd})

* code output inverter of the macro and its pin
XCODE en en_n vdd 0 sg13g2_inv_1
CPIN en 0 10f

XDUT ck ckb en gclk vddg 0 clock_gate

* the phase generator's input: an inverter and two NAND gates
XLOADP gout gclk vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XLOADN gout gclk 0 0 sg13_lv_nmos w=0.9u l=0.13u

.tran 20p 240n
.control
run
meas tran t_first_gclk when v(gclk)={vdd/2} rise=1
meas tran t_mid_fall when v(gclk)={vdd/2} fall=1
meas tran t_last_rise when v(gclk)={vdd/2} rise=4
meas tran t_last_fall when v(gclk)={vdd/2} fall=4
meas tran gclk_peak_tail max v(gclk) from=181n to=240n
meas tran gclk_peak_off max v(gclk) from=0 to=69n
meas tran gclk_peak_gap max v(gclk) from=110n to=149n
meas tran i_avg avg i(VSUP) from=10n to=240n
let first_edge_ns = t_first_gclk*1e9
let gated_pulse_ns = (t_mid_fall - t_first_gclk)*1e9
let off_peak_v = max(max(gclk_peak_off, gclk_peak_gap), gclk_peak_tail)
let held_pulse_ns = (t_last_fall - t_last_rise)*1e9
let supply_ua = i_avg*1e6
echo "first_edge_ns = $&first_edge_ns"
echo "gated_pulse_ns = $&gated_pulse_ns"
echo "held_pulse_ns = $&held_pulse_ns"
echo "off_peak_v = $&off_peak_v"
echo "supply_ua = $&supply_ua"
.endc
.end
