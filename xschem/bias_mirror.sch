v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_mirror: cascode bias for the array from the bench reference IREF = 31.37 uA (8 units) sunk from IREF to VSS.} -400 -420 0 0 0.3 0.3 {}
T {M1: 8 units, each the array's unit source (w 8u, l 2u, 4u fingers): the array copies it 16:8 per unary cell and w:8 per binary cell (error budget, matching).} -400 -390 0 0 0.25 0.25 {}
T {M2: the reference cascode, half a unary cell's (w 32u, l 0.3u, 4u fingers), so M1 and the array's sources see one drain voltage.} -400 -370 0 0 0.25 0.25 {}
T {R1 (VBP to VBC, w 0.5u, l 15u, 7.8 kohm typ): IREF x R1 = 0.25 V puts VBC so low that the sources keep V_SD = V_DSAT + 50 mV or more at ss_cold} -400 -350 0 0 0.25 0.25 {}
T {and ss_hot; it tracks the rppd corners, which the stack tolerates (error budget, headroom: 58 mV margin at ss_cold).} -400 -330 0 0 0.25 0.25 {}
T {R2 (VBC to IREF, w 0.5u, l 5u, 2.7 kohm): keeps the pin apart from the cascode bias line; with C2 it filters what the pin brings (pole 29 MHz).} -400 -310 0 0 0.25 0.25 {}
T {C1 (VBP to VDDA, 26u x 26u cmim, 1.0 pF) and C2 (VBC to VDDA, 36u x 36u cmim, 1.9 pF): decouple the bias lines against switching kickback,} -400 -290 0 0 0.25 0.25 {}
T {referred to VDDA as the gates are (error budget, bias lines: kickback <= 0.1 LSB). VBP also carries the array's 32.5 pF of source gates.} -400 -270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=2u w=8u ng=2 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 -30 0 0 {name=l2 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M2 l=0.3u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l5 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 20 170 0 0 {name=l6 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 230 0 0 {name=l7 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 200 0 0 {name=l8 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=R1 w=0.5u l=15u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 170 0 0 {name=l9 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 200 230 0 0 {name=l10 sig_type=std_logic lab=VBC}
C {sg13g2_pr/rppd.sym} 200 400 0 0 {name=R2 w=0.5u l=5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 370 0 0 {name=l11 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 200 430 0 0 {name=l12 sig_type=std_logic lab=IREF}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l13 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 400 30 0 0 {name=l14 sig_type=std_logic lab=VBP}
C {sg13g2_pr/cap_cmim.sym} 400 200 0 0 {name=C2 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 170 0 0 {name=l15 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 400 230 0 0 {name=l16 sig_type=std_logic lab=VBC}
C {iopin.sym} -380 -120 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -380 -100 0 0 {name=p2 lab=VSS}
C {iopin.sym} -380 -80 0 0 {name=p3 lab=IREF}
C {iopin.sym} -380 -60 0 0 {name=p4 lab=VBP}
C {iopin.sym} -380 -40 0 0 {name=p5 lab=VBC}
C {iopin.sym} -380 -20 0 0 {name=p6 lab=IBIAS}
T {M3, M4: the IBIAS branch for vddl_gen, two units (7.84 uA) at the array's densities (M3 as M1, M4 as M2, 4u of cascode a unit), so it adds only gate load to VBP and VBC.} -400 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M3 l=2u w=8u ng=2 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l17 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 620 -30 0 0 {name=l18 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 620 30 0 0 {name=l19 sig_type=std_logic lab=Y}
C {lab_pin.sym} 620 0 0 0 {name=l20 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=M4 l=0.3u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l21 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 620 170 0 0 {name=l22 sig_type=std_logic lab=Y}
C {lab_pin.sym} 620 230 0 0 {name=l23 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 620 200 0 0 {name=l24 sig_type=std_logic lab=VDDA}
