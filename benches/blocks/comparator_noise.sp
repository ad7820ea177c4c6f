window comparator: input-referred noise of both comparators, estimate from .noise (schematic)
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/circuits/window_comparator.spice

* ngspice refuses .noise under KLU, so the deck asks for Sparse itself in case
* a header selects KLU.
.option sparse

VDD vddsrc 0 {vdd}
RDD vddsrc vdd 0.5
VDDC vddcsrc 0 {vdd}
RDDC vddcsrc vddc 0.5

* 50 MHz clock through the kit buffer
VCK ckin 0 PULSE(0 {vdd} 5n 200p 200p 9.8n 20n)
RCK ckin ckbuf 50
XCKB clk ckbuf vddc 0 sg13g2_buf_4

* both comparators, SIG 1 mV above its reference
VREFH refh_source 0 0.52
RREFH refh_source refh 5k
VREFL refl_source 0 0.48
RREFL refl_source refl 5k
VSIGH sigh_source 0 0.521
RSIGH sigh_source sigh 1
VSIGL sigl_source 0 0.481
RSIGL sigl_source sigl 1

XCMPH sigh refh clk above above_n vdd 0 window_comparator
XCMPL sigl refl clk inside_low below vdd 0 window_comparator
XBAB above_cnt above vdd 0 sg13g2_buf_1
XBBE below_cnt below vdd 0 sg13g2_buf_1
.ic v(above)=0 v(above_n)={vdd} v(inside_low)={vdd} v(below)=0

* tail switch, input pair and REF decoupling of one comparator, with the
* device sizes of circuits/window_comparator.spice
.subckt comparator_input_pair SIG REF PS PR VDD VSS
XTAIL TAIL VSS VDD VDD sg13_lv_pmos w=2u l=0.13u
XINS PS SIG TAIL VDD sg13_lv_pmos w=16u l=1.2u ng=8
XINR PR REF TAIL VDD sg13_lv_pmos w=16u l=1.2u ng=8
XCREF REF VSS cap_cmim w=73u l=73u
XMREF VSS REF VSS VSS sg13_lv_nmos w=5u l=2u m=160
.ends comparator_input_pair

* noise copies at balance, the drains held through sense sources and their
* difference current turned into a voltage by noiseless controlled sources
VNSIGH nsigh_source 0 dc 0.52 ac 1
RNSIGH nsigh_source nsigh 1
VNREFH nrefh_source 0 0.52
RNREFH nrefh_source nrefh 5k
XNPH nsigh nrefh ndsh ndrh vdd 0 comparator_input_pair
VSENSEH_S ndsh npsh 0
VSENSEH_R ndrh nprh 0
VHOLDH_S npsh 0 0.5
VHOLDH_R nprh 0 0.5
HOUTH outh 0 poly(2) VSENSEH_S VSENSEH_R 0 1k -1k

VNSIGL nsigl_source 0 dc 0.48 ac 1
RNSIGL nsigl_source nsigl 1
VNREFL nrefl_source 0 0.48
RNREFL nrefl_source nrefl 5k
XNPL nsigl nrefl ndsl ndrl vdd 0 comparator_input_pair
VSENSEL_S ndsl npsl 0
VSENSEL_R ndrl nprl 0
VHOLDL_S npsl 0 0.5
VHOLDL_R nprl 0 0.5
HOUTL outl 0 poly(2) VSENSEL_S VSENSEL_R 0 1k -1k

* temperature for the 4kT figure
BTEMP temp_c 0 V=temper

.control
* threshold of the latch NMOS, reset state
op
let vtn = @n.xcmph.xlns.nsg13_lv_nmos[vth]
set vtn_52 = "$&vtn"
let vtn = @n.xcmpl.xlns.nsg13_lv_nmos[vth]
set vtn_48 = "$&vtn"
let temp_c = v(temp_c)
set temp_c = "$&temp_c"
echo "temp_c = $&temp_c"

* integration window at the fourth clock edge
* T_int runs from CLK crossing VDD/2 until the mean of OS and OR reaches the
* latch NMOS threshold, where the NMOS pair turns on and regeneration takes
* over from integration. With 1 mV of overdrive the common mode, and so
* T_int, hardly depends on the input.
save clk vdd xcmph.ps xcmph.pr xcmph.os xcmph.or xcmpl.ps xcmpl.pr xcmpl.os xcmpl.or
tran 10p 80n
let half = 0.5 * v(vdd)[0]
meas tran tedge when v(clk)=$&half rise=4
foreach name 52 48
  if $name = 52
    let cm = 0.5 * (v(xcmph.os) + v(xcmph.or))
    let ps = v(xcmph.ps)
    let pr = v(xcmph.pr)
    set vtn = $vtn_52
  else
    let cm = 0.5 * (v(xcmpl.os) + v(xcmpl.or))
    let ps = v(xcmpl.ps)
    let pr = v(xcmpl.pr)
    set vtn = $vtn_48
  end
  meas tran tlatch when cm=$vtn rise=1 from=$&tedge
  meas tran psmean avg ps from=$&tedge to=$&tlatch
  meas tran prmean avg pr from=$&tedge to=$&tlatch
  let tint = tlatch - tedge
  let hold = 0.5 * (psmean + prmean)
  set tint_$name = "$&tint"
  set hold_$name = "$&hold"
end

* The noise copies hold PS and PR at their mean over the integration window
* of the transient (together, the pair being at balance). The tail switch is
* fully on, as it is once TG has fallen, and OS and OR play no part because
* the drain current is taken at PS and PR.
alter VHOLDH_S dc = $hold_52
alter VHOLDH_R dc = $hold_52
alter VHOLDL_S dc = $hold_48
alter VHOLDL_R dc = $hold_48
op
let gm = @n.xnph.xins.nsg13_lv_pmos[gm]
set gm_52 = "$&gm"
let gm = @n.xnpl.xins.nsg13_lv_pmos[gm]
set gm_48 = "$&gm"
let id = @n.xnph.xins.nsg13_lv_pmos[ids]
set id_52 = "$&id"
let id = @n.xnpl.xins.nsg13_lv_pmos[ids]
set id_48 = "$&id"

* The save list of the transient would leave .noise with no vectors, so it
* is dropped first.
delete all

* Density averaged over 20 to 100 MHz, above the flicker corner and the
* REF network's pole near 2 MHz and well below 1/(2 T_int).
foreach name 52 48
  if $name = 52
    noise v(outh) VNSIGH lin 17 20e6 100e6
    set tint = $tint_52
    set gm = $gm_52
    set id = $id_52
    set vtn = $vtn_52
    set hold = $hold_52
  else
    noise v(outl) VNSIGL lin 17 20e6 100e6
    set tint = $tint_48
    set gm = $gm_48
    set id = $id_48
    set vtn = $vtn_48
    set hold = $hold_48
  end
  setplot previous
  let density = mean(inoise_spectrum * inoise_spectrum)
  let tint = $tint
  let gm = $gm
  let id = $id
  let vtn = $vtn
  let hold = $hold
  let sigma = sqrt(density / (2 * tint))
  let kt = 1.380649e-23 * ($temp_c + 273.15)
  let sigma_4kt = sqrt(4 * kt / (gm * tint))
  let gamma = (sigma / sigma_4kt)^2
  let tint_ns = tint * 1e9
  let gm_us = gm * 1e6
  let id_ua = id * 1e6
  let sigma_uv = sigma * 1e6
  let sigma_4kt_uv = sigma_4kt * 1e6
  echo "density_v2hz_$name = $&density"
  echo "gm_us_$name = $&gm_us"
  echo "id_ua_$name = $&id_ua"
  echo "tint_ns_$name = $&tint_ns"
  echo "vtn_v_$name = $&vtn"
  echo "hold_v_$name = $&hold"
  echo "sigma_uv_$name = $&sigma_uv"
  echo "sigma_4kt_uv_$name = $&sigma_4kt_uv"
  echo "gamma_$name = $&gamma"
end
.endc
.end
