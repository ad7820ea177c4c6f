* three fingers in parallel, one turned round, and a dummy
.subckt seg VIN VOUT G
X0 top G VIN VIN sg13_lv_pmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X1 VIN G top VIN sg13_lv_pmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X2 top G VIN VIN sg13_lv_pmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u
+ l=0.13u pre_layout=0
X3 top bottom cap_cmim l=12.91u w=12.91u
X4 top bottom cap_cmim l=12.91u w=12.91u
X5 VOUT VOUT VOUT VOUT sg13_lv_nmos ad=0 pd=0 as=0 ps=0 w=2u l=0.13u pre_layout=0
Cw0 top G 1.5e-16
Cw1 G top 2.5e-16
Cw2 bottom VIN 1f
Rfloat0 lonely 0 1e15
.ends seg
