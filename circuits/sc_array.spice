* Binary-weighted switched-capacitor array

* One segment of weight units. The VOUT switches sit in an isolated p-well on
* PWELL, which sc_array ties to VOUT, so they carry no body bias. The isolbox
* itself is drawn in the layout but not written here, because the LVS flow can
* neither read nor extract it; its wells carry no current in normal operation.
.subckt sc_segment VIN VOUT VDD VSS PA PB NA NB PWELL weight=1 wn=4u wp=2u
.param fingers_n={max(1, floor(wn/2u + 0.5))}
.param fingers_p={max(1, floor(wp/2u + 0.5))}

XC top bottom cap_cmim w=12.91u l=12.91u m={weight}  $ 0.25 pF at 1.5 fF/um2

* switches
XPA top PA VIN VIN sg13_lv_pmos w={wp} l=0.13u ng={fingers_p} m={weight}         $ 90% transfer at ss, 0 C
XNA bottom NA VOUT PWELL sg13_lv_nmos w={wn} l=0.13u ng={fingers_n} m={weight}   $ 90% transfer at ss, 0 C, VOUT 0.48 V
XPB bottom PB VIN VIN sg13_lv_pmos w={wp} l=0.13u ng={fingers_p} m={weight}  $ as XPA
XNB top NB VOUT PWELL sg13_lv_nmos w={wn} l=0.13u ng={fingers_n} m={weight}  $ as XNA
.ends sc_segment

* VDD and VSS reach no device: the isolbox's n-side is on VIN, and VSS only
* ties the substrate at the array's edge. Both stay ports for the level above.
.subckt sc_array VIN VOUT VDD VSS PA0 PB0 NA0 NB0 PA1 PB1 NA1 NB1 PA2 PB2 NA2 NB2
+ PA3 PB3 NA3 NB3 PA4 PB4 NA4 NB4 PA5 PB5 NA5 NB5 PA6 PB6 NA6 NB6
XS0 VIN VOUT VDD VSS PA0 PB0 NA0 NB0 VOUT sc_segment weight=1
XS1 VIN VOUT VDD VSS PA1 PB1 NA1 NB1 VOUT sc_segment weight=2
XS2 VIN VOUT VDD VSS PA2 PB2 NA2 NB2 VOUT sc_segment weight=4
XS3 VIN VOUT VDD VSS PA3 PB3 NA3 NB3 VOUT sc_segment weight=8
XS4 VIN VOUT VDD VSS PA4 PB4 NA4 NB4 VOUT sc_segment weight=16
XS5 VIN VOUT VDD VSS PA5 PB5 NA5 NB5 VOUT sc_segment weight=32
XS6 VIN VOUT VDD VSS PA6 PB6 NA6 NB6 VOUT sc_segment weight=64
.ends sc_array
