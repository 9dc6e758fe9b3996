* schematic of the two-cell array of extract_flat.spice
.subckt cs_array VDDA VBP VBC C1 C0
XMS1 Y1 VBP VDDA VDDA sg13_lv_pmos w=8u l=2u ng=2 m=2
XMC1 C1 VBC Y1 VDDA sg13_lv_pmos w=8u l=0.3u ng=2 m=1
XMS0 Y0 VBP VDDA VDDA sg13_lv_pmos w=8u l=2u ng=2 m=1
XMC0 C0 VBC Y0 VDDA sg13_lv_pmos w=4u l=0.3u ng=1 m=1
.ends
