v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cs_array: the cascoded PMOS current sources, 15 unary cells of 16 units (C14..C0) and binary cells of 8, 4, 2, 1 units (CB3..CB0).} -400 -460 0 0 0.3 0.3 {}
T {MS*: the unit source is w 8u, l 2u (4u fingers), m = the cell's weight. 16 um2 of gate gives sigma(I)/I = 0.70 % per unit at V_ov 0.16 V} -400 -430 0 0 0.25 0.25 {}
T {(A_VT 2.2 mV.um and A_beta 0.33 %.um, g_m/I 12.6 /V): under the 1.0 % target, and V_ov 0.16 V leaves the stack its 50 mV at ss_cold (error budget, matching; headroom).} -400 -410 0 0 0.25 0.25 {}
T {One instance per cell with m copies shares one mismatch draw at sigma/sqrt(m): the cell's statistics are right; the drawn array has one instance per unit.} -400 -390 0 0 0.25 0.25 {}
T {MC*: one cascode per cell, w = 4u per unit, l 0.3u: V_ov near 0.1 V keeps V_DSAT small (headroom) while g_m r_o > 30 lifts the cell's output impedance} -400 -370 0 0 0.25 0.25 {}
T {(error budget, output impedance); l 0.3u rather than 0.13u for r_o and for its drain capacitance on the common-source node.} -400 -350 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MS14 l=2u w=8u ng=2 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=lsg14 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 -30 0 0 {name=lss14 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 30 0 0 {name=lsd14 sig_type=std_logic lab=Y14}
C {lab_pin.sym} 20 0 0 0 {name=lsb14 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MC14 l=0.3u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=lcg14 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 20 170 0 0 {name=lcs14 sig_type=std_logic lab=Y14}
C {lab_pin.sym} 20 230 0 0 {name=lcd14 sig_type=std_logic lab=C14}
C {lab_pin.sym} 20 200 0 0 {name=lcb14 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 0 0 0 {name=MS13 l=2u w=8u ng=2 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 0 0 0 {name=lsg13 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 180 -30 0 0 {name=lss13 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 180 30 0 0 {name=lsd13 sig_type=std_logic lab=Y13}
C {lab_pin.sym} 180 0 0 0 {name=lsb13 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 200 0 0 {name=MC13 l=0.3u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 200 0 0 {name=lcg13 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 180 170 0 0 {name=lcs13 sig_type=std_logic lab=Y13}
C {lab_pin.sym} 180 230 0 0 {name=lcd13 sig_type=std_logic lab=C13}
C {lab_pin.sym} 180 200 0 0 {name=lcb13 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=MS12 l=2u w=8u ng=2 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 0 0 0 {name=lsg12 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 340 -30 0 0 {name=lss12 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 340 30 0 0 {name=lsd12 sig_type=std_logic lab=Y12}
C {lab_pin.sym} 340 0 0 0 {name=lsb12 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 200 0 0 {name=MC12 l=0.3u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 200 0 0 {name=lcg12 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 340 170 0 0 {name=lcs12 sig_type=std_logic lab=Y12}
C {lab_pin.sym} 340 230 0 0 {name=lcd12 sig_type=std_logic lab=C12}
C {lab_pin.sym} 340 200 0 0 {name=lcb12 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=MS11 l=2u w=8u ng=2 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 0 0 0 {name=lsg11 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 500 -30 0 0 {name=lss11 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 500 30 0 0 {name=lsd11 sig_type=std_logic lab=Y11}
C {lab_pin.sym} 500 0 0 0 {name=lsb11 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 200 0 0 {name=MC11 l=0.3u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 200 0 0 {name=lcg11 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 500 170 0 0 {name=lcs11 sig_type=std_logic lab=Y11}
C {lab_pin.sym} 500 230 0 0 {name=lcd11 sig_type=std_logic lab=C11}
C {lab_pin.sym} 500 200 0 0 {name=lcb11 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=MS10 l=2u w=8u ng=2 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 0 0 0 {name=lsg10 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 660 -30 0 0 {name=lss10 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 660 30 0 0 {name=lsd10 sig_type=std_logic lab=Y10}
C {lab_pin.sym} 660 0 0 0 {name=lsb10 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 200 0 0 {name=MC10 l=0.3u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 200 0 0 {name=lcg10 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 660 170 0 0 {name=lcs10 sig_type=std_logic lab=Y10}
C {lab_pin.sym} 660 230 0 0 {name=lcd10 sig_type=std_logic lab=C10}
C {lab_pin.sym} 660 200 0 0 {name=lcb10 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MS9 l=2u w=8u ng=2 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=lsg9 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 820 -30 0 0 {name=lss9 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 820 30 0 0 {name=lsd9 sig_type=std_logic lab=Y9}
C {lab_pin.sym} 820 0 0 0 {name=lsb9 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MC9 l=0.3u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 200 0 0 {name=lcg9 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 820 170 0 0 {name=lcs9 sig_type=std_logic lab=Y9}
C {lab_pin.sym} 820 230 0 0 {name=lcd9 sig_type=std_logic lab=C9}
C {lab_pin.sym} 820 200 0 0 {name=lcb9 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MS8 l=2u w=8u ng=2 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 0 0 0 {name=lsg8 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 980 -30 0 0 {name=lss8 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 980 30 0 0 {name=lsd8 sig_type=std_logic lab=Y8}
C {lab_pin.sym} 980 0 0 0 {name=lsb8 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 200 0 0 {name=MC8 l=0.3u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 200 0 0 {name=lcg8 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 980 170 0 0 {name=lcs8 sig_type=std_logic lab=Y8}
C {lab_pin.sym} 980 230 0 0 {name=lcd8 sig_type=std_logic lab=C8}
C {lab_pin.sym} 980 200 0 0 {name=lcb8 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 0 0 0 {name=MS7 l=2u w=8u ng=2 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 0 0 0 {name=lsg7 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1140 -30 0 0 {name=lss7 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1140 30 0 0 {name=lsd7 sig_type=std_logic lab=Y7}
C {lab_pin.sym} 1140 0 0 0 {name=lsb7 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 200 0 0 {name=MC7 l=0.3u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 200 0 0 {name=lcg7 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 1140 170 0 0 {name=lcs7 sig_type=std_logic lab=Y7}
C {lab_pin.sym} 1140 230 0 0 {name=lcd7 sig_type=std_logic lab=C7}
C {lab_pin.sym} 1140 200 0 0 {name=lcb7 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=MS6 l=2u w=8u ng=2 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 0 0 0 {name=lsg6 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1300 -30 0 0 {name=lss6 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1300 30 0 0 {name=lsd6 sig_type=std_logic lab=Y6}
C {lab_pin.sym} 1300 0 0 0 {name=lsb6 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 200 0 0 {name=MC6 l=0.3u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 200 0 0 {name=lcg6 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 1300 170 0 0 {name=lcs6 sig_type=std_logic lab=Y6}
C {lab_pin.sym} 1300 230 0 0 {name=lcd6 sig_type=std_logic lab=C6}
C {lab_pin.sym} 1300 200 0 0 {name=lcb6 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=MS5 l=2u w=8u ng=2 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 0 0 0 {name=lsg5 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1460 -30 0 0 {name=lss5 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1460 30 0 0 {name=lsd5 sig_type=std_logic lab=Y5}
C {lab_pin.sym} 1460 0 0 0 {name=lsb5 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 200 0 0 {name=MC5 l=0.3u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 200 0 0 {name=lcg5 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 1460 170 0 0 {name=lcs5 sig_type=std_logic lab=Y5}
C {lab_pin.sym} 1460 230 0 0 {name=lcd5 sig_type=std_logic lab=C5}
C {lab_pin.sym} 1460 200 0 0 {name=lcb5 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MS4 l=2u w=8u ng=2 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=lsg4 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1620 -30 0 0 {name=lss4 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1620 30 0 0 {name=lsd4 sig_type=std_logic lab=Y4}
C {lab_pin.sym} 1620 0 0 0 {name=lsb4 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=MC4 l=0.3u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 200 0 0 {name=lcg4 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 1620 170 0 0 {name=lcs4 sig_type=std_logic lab=Y4}
C {lab_pin.sym} 1620 230 0 0 {name=lcd4 sig_type=std_logic lab=C4}
C {lab_pin.sym} 1620 200 0 0 {name=lcb4 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 0 0 0 {name=MS3 l=2u w=8u ng=2 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1740 0 0 0 {name=lsg3 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1780 -30 0 0 {name=lss3 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1780 30 0 0 {name=lsd3 sig_type=std_logic lab=Y3}
C {lab_pin.sym} 1780 0 0 0 {name=lsb3 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 200 0 0 {name=MC3 l=0.3u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1740 200 0 0 {name=lcg3 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 1780 170 0 0 {name=lcs3 sig_type=std_logic lab=Y3}
C {lab_pin.sym} 1780 230 0 0 {name=lcd3 sig_type=std_logic lab=C3}
C {lab_pin.sym} 1780 200 0 0 {name=lcb3 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 0 0 0 {name=MS2 l=2u w=8u ng=2 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 0 0 0 {name=lsg2 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1940 -30 0 0 {name=lss2 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1940 30 0 0 {name=lsd2 sig_type=std_logic lab=Y2}
C {lab_pin.sym} 1940 0 0 0 {name=lsb2 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 200 0 0 {name=MC2 l=0.3u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 200 0 0 {name=lcg2 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 1940 170 0 0 {name=lcs2 sig_type=std_logic lab=Y2}
C {lab_pin.sym} 1940 230 0 0 {name=lcd2 sig_type=std_logic lab=C2}
C {lab_pin.sym} 1940 200 0 0 {name=lcb2 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 0 0 0 {name=MS1 l=2u w=8u ng=2 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 0 0 0 {name=lsg1 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2100 -30 0 0 {name=lss1 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2100 30 0 0 {name=lsd1 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 2100 0 0 0 {name=lsb1 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 200 0 0 {name=MC1 l=0.3u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 200 0 0 {name=lcg1 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 2100 170 0 0 {name=lcs1 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 2100 230 0 0 {name=lcd1 sig_type=std_logic lab=C1}
C {lab_pin.sym} 2100 200 0 0 {name=lcb1 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 0 0 0 {name=MS0 l=2u w=8u ng=2 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 0 0 0 {name=lsg0 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2260 -30 0 0 {name=lss0 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2260 30 0 0 {name=lsd0 sig_type=std_logic lab=Y0}
C {lab_pin.sym} 2260 0 0 0 {name=lsb0 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 200 0 0 {name=MC0 l=0.3u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 200 0 0 {name=lcg0 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 2260 170 0 0 {name=lcs0 sig_type=std_logic lab=Y0}
C {lab_pin.sym} 2260 230 0 0 {name=lcd0 sig_type=std_logic lab=C0}
C {lab_pin.sym} 2260 200 0 0 {name=lcb0 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MSB3 l=2u w=8u ng=2 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 0 0 0 {name=lbsg3 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2420 -30 0 0 {name=lbss3 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2420 30 0 0 {name=lbsd3 sig_type=std_logic lab=YB3}
C {lab_pin.sym} 2420 0 0 0 {name=lbsb3 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 200 0 0 {name=MCB3 l=0.3u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 200 0 0 {name=lbcg3 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 2420 170 0 0 {name=lbcs3 sig_type=std_logic lab=YB3}
C {lab_pin.sym} 2420 230 0 0 {name=lbcd3 sig_type=std_logic lab=CB3}
C {lab_pin.sym} 2420 200 0 0 {name=lbcb3 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 0 0 0 {name=MSB2 l=2u w=8u ng=2 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 0 0 0 {name=lbsg2 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2580 -30 0 0 {name=lbss2 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2580 30 0 0 {name=lbsd2 sig_type=std_logic lab=YB2}
C {lab_pin.sym} 2580 0 0 0 {name=lbsb2 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 200 0 0 {name=MCB2 l=0.3u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 200 0 0 {name=lbcg2 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 2580 170 0 0 {name=lbcs2 sig_type=std_logic lab=YB2}
C {lab_pin.sym} 2580 230 0 0 {name=lbcd2 sig_type=std_logic lab=CB2}
C {lab_pin.sym} 2580 200 0 0 {name=lbcb2 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 0 0 0 {name=MSB1 l=2u w=8u ng=2 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2700 0 0 0 {name=lbsg1 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2740 -30 0 0 {name=lbss1 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2740 30 0 0 {name=lbsd1 sig_type=std_logic lab=YB1}
C {lab_pin.sym} 2740 0 0 0 {name=lbsb1 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 200 0 0 {name=MCB1 l=0.3u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2700 200 0 0 {name=lbcg1 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 2740 170 0 0 {name=lbcs1 sig_type=std_logic lab=YB1}
C {lab_pin.sym} 2740 230 0 0 {name=lbcd1 sig_type=std_logic lab=CB1}
C {lab_pin.sym} 2740 200 0 0 {name=lbcb1 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 0 0 0 {name=MSB0 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2860 0 0 0 {name=lbsg0 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2900 -30 0 0 {name=lbss0 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2900 30 0 0 {name=lbsd0 sig_type=std_logic lab=YB0}
C {lab_pin.sym} 2900 0 0 0 {name=lbsb0 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 200 0 0 {name=MCB0 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2860 200 0 0 {name=lbcg0 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 2900 170 0 0 {name=lbcs0 sig_type=std_logic lab=YB0}
C {lab_pin.sym} 2900 230 0 0 {name=lbcd0 sig_type=std_logic lab=CB0}
C {lab_pin.sym} 2900 200 0 0 {name=lbcb0 sig_type=std_logic lab=VDDA}
C {iopin.sym} -380 -120 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -380 -100 0 0 {name=p2 lab=VBP}
C {iopin.sym} -380 -80 0 0 {name=p3 lab=VBC}
C {iopin.sym} -380 -60 0 0 {name=p4 lab=C14}
C {iopin.sym} -380 -40 0 0 {name=p5 lab=C13}
C {iopin.sym} -380 -20 0 0 {name=p6 lab=C12}
C {iopin.sym} -380 0 0 0 {name=p7 lab=C11}
C {iopin.sym} -380 20 0 0 {name=p8 lab=C10}
C {iopin.sym} -380 40 0 0 {name=p9 lab=C9}
C {iopin.sym} -380 60 0 0 {name=p10 lab=C8}
C {iopin.sym} -380 80 0 0 {name=p11 lab=C7}
C {iopin.sym} -380 100 0 0 {name=p12 lab=C6}
C {iopin.sym} -380 120 0 0 {name=p13 lab=C5}
C {iopin.sym} -380 140 0 0 {name=p14 lab=C4}
C {iopin.sym} -380 160 0 0 {name=p15 lab=C3}
C {iopin.sym} -380 180 0 0 {name=p16 lab=C2}
C {iopin.sym} -380 200 0 0 {name=p17 lab=C1}
C {iopin.sym} -380 220 0 0 {name=p18 lab=C0}
C {iopin.sym} -380 240 0 0 {name=p19 lab=CB3}
C {iopin.sym} -380 260 0 0 {name=p20 lab=CB2}
C {iopin.sym} -380 280 0 0 {name=p21 lab=CB1}
C {iopin.sym} -380 300 0 0 {name=p22 lab=CB0}
