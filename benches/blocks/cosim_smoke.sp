counter through d_cosim: reset load, kick, rate limit, hold and return to N

VDD vdd 0 {vdd}

* counter input vector, most significant bit first: PRESET[6:0] BELOW ABOVE RESET_N CLK
VCK ck 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
VRST rst_n 0 pwl(0 0 25n 0 25.1n {vdd})
VBEL below 0 pwl(0 0 31n 0 31.1n {vdd} 71n {vdd} 71.1n 0 151n 0 151.1n {vdd} 191n {vdd} 191.1n 0)
VABV above 0 pwl(0 0 91n 0 91.1n {vdd} 131n {vdd} 131.1n 0 171n 0 171.1n {vdd} 191n {vdd} 191.1n 0)
VP6 p6 0 0
VP5 p5 0 {vdd}
VP4 p4 0 0
VP3 p3 0 0
VP2 p2 0 {vdd}
VP1 p1 0 0
VP0 p0 0 {vdd}

AIN [p6 p5 p4 p3 p2 p1 p0 below above rst_n ck]
+ [d_p6 d_p5 d_p4 d_p3 d_p2 d_p1 d_p0 d_below d_above d_rst_n d_ck] to_logic
ACNT [d_p6 d_p5 d_p4 d_p3 d_p2 d_p1 d_p0 d_below d_above d_rst_n d_ck]
+ [d_cken d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] counter
AOUT [d_cken d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] [cken c6 c5 c4 c3 c2 c1 c0] to_analog

* every bridge and the d_cosim output get explicit delays, XSPICE defaults to 1 ns
.model to_logic adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=50p fall_delay=50p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
.model counter d_cosim simulation="$ROOT/build/cosim/gaubrel_cosim.so" delay=200p

.tran 50p 240n
.control
run
let code = (v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3) + 16*v(c4) + 32*v(c5) + 64*v(c6)) / v(vdd)
meas tran code_reset find code at=10n
meas tran code_up1 find code at=50n
meas tran code_up2 find code at=70n
meas tran code_back1 find code at=90n
meas tran code_down1 find code at=110n
meas tran code_down2 find code at=130n
meas tran code_back2 find code at=150n
meas tran code_up3 find code at=170n
meas tran code_both find code at=190n
meas tran code_back3 find code at=210n
meas tran code_idle find code at=235n
meas tran enable_flag find v(cken) at=35n
meas tran enable_idle find v(cken) at=235n
let expected = vector(11)
let got = vector(11)
let expected[0] = 37
let expected[1] = 57
let expected[2] = 58
let expected[3] = 39
let expected[4] = 19
let expected[5] = 19
let expected[6] = 38
let expected[7] = 58
let expected[8] = 58
let expected[9] = 39
let expected[10] = 39
let got[0] = code_reset
let got[1] = code_up1
let got[2] = code_up2
let got[3] = code_back1
let got[4] = code_down1
let got[5] = code_down2
let got[6] = code_back2
let got[7] = code_up3
let got[8] = code_both
let got[9] = code_back3
let got[10] = code_idle
let failures = 0
let k = 0
while k < 11
  if abs(got[k] - expected[k]) > 0.1
    let failures = failures + 1
  end
  let k = k + 1
end
if enable_flag < 0.9 * v(vdd)[0]
  let failures = failures + 1
end
if enable_idle > 0.1 * v(vdd)[0]
  let failures = failures + 1
end
echo "code_reset = $&code_reset"
echo "code_after_below = $&code_up2"
echo "code_after_above = $&code_down2"
echo "code_both_flags = $&code_both"
echo "code_idle = $&code_idle"
echo "failures = $&failures"
.endc
.end
