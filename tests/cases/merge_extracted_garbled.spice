* a capacitor without its value
.subckt seg VIN VOUT G
X0 top G VIN VIN sg13_lv_pmos w=2u l=0.13u
Cw0 top G
.ends seg
