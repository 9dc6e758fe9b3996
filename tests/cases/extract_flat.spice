* hand-written flat extraction of a two-cell array for tests/test_extract_array.py
.subckt cs_array VDDA VBP VBC C1 C0
X0 y1 VBP VDDA VDDA sg13_lv_pmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=2u pre_layout=0
X1 VDDA VBP y1 VDDA sg13_lv_pmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=2u pre_layout=0
X2 y1 VBP VDDA VDDA sg13_lv_pmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=2u pre_layout=0
X3 VDDA VBP y1 VDDA sg13_lv_pmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=2u pre_layout=0
X4 C1 VBC y1 VDDA sg13_lv_pmos ad=1.52p pd=8.76u as=0.76p ps=4.38u w=4u l=0.3u pre_layout=0
X5 y1 VBC C1 VDDA sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.3u pre_layout=0
X6 y0 VBP VDDA VDDA sg13_lv_pmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=2u pre_layout=0
X7 VDDA VBP y0 VDDA sg13_lv_pmos ad=0.76p pd=4.38u as=1.36p ps=8.68u
+ w=4u l=2u pre_layout=0
X8 C0 VBC y0 VDDA sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.3u pre_layout=0
X9 VDDA VDDA VDDA VDDA sg13_lv_pmos ad=0.76p pd=4.38u as=0 ps=0 w=4u l=2u pre_layout=0
Cw0 C0 C1 2e-16
Cw1 C1 VDDA 4.8e-15
Cw2 C1 y1 6.2e-15
Cw3 C0 untied_substrate 2e-17
Cw4 y1 VDDA 1.4e-13
Cw5 y0 VDDA 5e-14
Cw6 y0 VBP 0
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends cs_array
