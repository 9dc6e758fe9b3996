v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -600 0 0 {name=p1 lab=VDDD}
C {iopin.sym} -200 -600 0 0 {name=p7 lab=VDDL}
C {iopin.sym} -300 -560 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -520 0 0 {name=p3 lab=CLK}
C {iopin.sym} -300 -480 0 0 {name=p4 lab=D}
C {iopin.sym} -300 -440 0 0 {name=p5 lab=GP}
C {iopin.sym} -300 -400 0 0 {name=p6 lab=GN}
T {latch_driver: master-slave latch and switch driver of one Finstep cell.} -300 -900 0 0 0.25 0.25 {}
T {Captures D at the falling edge of CLK: the master (M1-M8) is transparent while CLK is high, the slave (M11-M22) while CLK is low.} -300 -870 0 0 0.25 0.25 {}
T {Outputs GP = not D, GN = D, low swing VSS..VDDL, each into the gate of one PMOS switch (ON when low). With VDDL at 0 V both gates sit at 0 V: both switches on.} -300 -840 0 0 0.25 0.25 {}
T {Output stage: NMOS pull-downs to VSS and NMOS pull-ups from VDDL, each a series pair of one slave node and the inverse of the other,} -300 -810 0 0 0.25 0.25 {}
T {so a node's pull-up and pull-down never conduct together (no VDDL-to-VSS path); the pull-ups wait for a slow inverter, so the gate of the switch turning on falls first.} -300 -780 0 0 0.25 0.25 {}
T {A bench starts with CLK high, so that the master follows D and the first falling edge defines the outputs.} -300 -750 0 0 0.25 0.25 {}
T {Junction areas: the kit symbols emit no as/ad/ps/pd; the kit subcircuit then computes them from w and ng (its defaults, used knowingly). C1 decouples VDDL at the driver.} -300 -720 0 0 0.25 0.25 {}
T {All devices sg13_lv, bulks at VDDD (PMOS) and VSS (NMOS). 38 devices and one MIM.} -300 -690 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -400 0 0 {name=M1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -430 0 1 {name=l_120_-430 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 120 -370 0 1 {name=l_120_-370 sig_type=std_logic lab=HM}
C {lab_pin.sym} 120 -400 0 1 {name=l_120_-400 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 80 -400 0 0 {name=l_80_-400 sig_type=std_logic lab=D}
T {M1, M2: master clocked inverter, pull-up (D, CLKB), 1.5u each: writes MB high through the two in series past the feedback NMOS M8; setup 0.3-0.4 ns at ss_cold} 1720 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=M2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 1 {name=l_320_-430 sig_type=std_logic lab=HM}
C {lab_pin.sym} 320 -370 0 1 {name=l_320_-370 sig_type=std_logic lab=MB}
C {lab_pin.sym} 320 -400 0 1 {name=l_320_-400 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 280 -400 0 0 {name=l_280_-400 sig_type=std_logic lab=CLKB}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -400 0 0 {name=M3 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -430 0 1 {name=l_520_-430 sig_type=std_logic lab=MB}
C {lab_pin.sym} 520 -370 0 1 {name=l_520_-370 sig_type=std_logic lab=LM}
C {lab_pin.sym} 520 -400 0 1 {name=l_520_-400 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 -400 0 0 {name=l_480_-400 sig_type=std_logic lab=CLK}
T {M3, M4: master clocked inverter, pull-down (CLK, D), 0.7u each: same setup as the pull-up} 1720 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -400 0 0 {name=M4 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -430 0 1 {name=l_720_-430 sig_type=std_logic lab=LM}
C {lab_pin.sym} 720 -370 0 1 {name=l_720_-370 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -400 0 1 {name=l_720_-400 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 -400 0 0 {name=l_680_-400 sig_type=std_logic lab=D}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -180 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -210 0 1 {name=l_120_-210 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 120 -150 0 1 {name=l_120_-150 sig_type=std_logic lab=M}
C {lab_pin.sym} 120 -180 0 1 {name=l_120_-180 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 80 -180 0 0 {name=l_80_-180 sig_type=std_logic lab=MB}
T {M5, M6: master forward inverter MB -> M, 1u/0.5u: drives the 4.5 um of slave gate on M well inside the 5 ns setup} 1720 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -180 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -210 0 1 {name=l_320_-210 sig_type=std_logic lab=M}
C {lab_pin.sym} 320 -150 0 1 {name=l_320_-150 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -180 0 1 {name=l_320_-180 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 -180 0 0 {name=l_280_-180 sig_type=std_logic lab=MB}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -180 0 0 {name=M7 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -210 0 1 {name=l_520_-210 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 520 -150 0 1 {name=l_520_-150 sig_type=std_logic lab=MB}
C {lab_pin.sym} 520 -180 0 1 {name=l_520_-180 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 480 -180 0 0 {name=l_480_-180 sig_type=std_logic lab=M}
T {M7, M8: master feedback M -> MB, 0.15u/0.5u: long and narrow so that M1-M4 override it at ss_cold (at L 0.13u a 0.4 ns setup failed there)} 1720 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -180 0 0 {name=M8 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -210 0 1 {name=l_720_-210 sig_type=std_logic lab=MB}
C {lab_pin.sym} 720 -150 0 1 {name=l_720_-150 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -180 0 1 {name=l_720_-180 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 -180 0 0 {name=l_680_-180 sig_type=std_logic lab=M}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 40 0 0 {name=M9 l=0.13u w=2.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 10 0 1 {name=l_120_10 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 120 70 0 1 {name=l_120_70 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 120 40 0 1 {name=l_120_40 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 80 40 0 0 {name=l_80_40 sig_type=std_logic lab=CLK}
T {M9, M10: local clock inverter CLK -> CLKB, 2.8u/1.4u: its delay lags the slave pull-downs behind the pull-ups, which lowers the crossing; NMOS 0.7-1.4u swept at four corners on the 8u bench pair, 1.4u gave the least worst-corner common-source excursion} 1720 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 40 0 0 {name=M10 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 10 0 1 {name=l_320_10 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 320 70 0 1 {name=l_320_70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 40 0 1 {name=l_320_40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 40 0 0 {name=l_280_40 sig_type=std_logic lab=CLK}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 260 0 0 {name=M11 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 230 0 1 {name=l_120_230 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 120 290 0 1 {name=l_120_290 sig_type=std_logic lab=HX}
C {lab_pin.sym} 120 260 0 1 {name=l_120_260 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 80 260 0 0 {name=l_80_260 sig_type=std_logic lab=MB}
T {M11-M18: slave clocked inverters X = not MB, Y = not M (transparent with CLK low), PMOS 2.5u, NMOS 2u, clock devices on the X/Y side so that a master change while CLK is high does not reach X/Y; 2-3.5u and 1.5-2.5u swept at four corners on the 8u bench pair for the least common-source excursion} 1720 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 260 0 0 {name=M12 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 1 {name=l_320_230 sig_type=std_logic lab=HX}
C {lab_pin.sym} 320 290 0 1 {name=l_320_290 sig_type=std_logic lab=X}
C {lab_pin.sym} 320 260 0 1 {name=l_320_260 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 280 260 0 0 {name=l_280_260 sig_type=std_logic lab=CLK}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 260 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 230 0 1 {name=l_520_230 sig_type=std_logic lab=X}
C {lab_pin.sym} 520 290 0 1 {name=l_520_290 sig_type=std_logic lab=LX}
C {lab_pin.sym} 520 260 0 1 {name=l_520_260 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 260 0 0 {name=l_480_260 sig_type=std_logic lab=CLKB}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 260 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 230 0 1 {name=l_720_230 sig_type=std_logic lab=LX}
C {lab_pin.sym} 720 290 0 1 {name=l_720_290 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 260 0 1 {name=l_720_260 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 260 0 0 {name=l_680_260 sig_type=std_logic lab=MB}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 260 0 0 {name=M15 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 230 0 1 {name=l_920_230 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 920 290 0 1 {name=l_920_290 sig_type=std_logic lab=HY}
C {lab_pin.sym} 920 260 0 1 {name=l_920_260 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 880 260 0 0 {name=l_880_260 sig_type=std_logic lab=M}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 260 0 0 {name=M16 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 230 0 1 {name=l_1120_230 sig_type=std_logic lab=HY}
C {lab_pin.sym} 1120 290 0 1 {name=l_1120_290 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1120 260 0 1 {name=l_1120_260 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1080 260 0 0 {name=l_1080_260 sig_type=std_logic lab=CLK}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 260 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 230 0 1 {name=l_1320_230 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1320 290 0 1 {name=l_1320_290 sig_type=std_logic lab=LY}
C {lab_pin.sym} 1320 260 0 1 {name=l_1320_260 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 260 0 0 {name=l_1280_260 sig_type=std_logic lab=CLKB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 260 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 230 0 1 {name=l_1520_230 sig_type=std_logic lab=LY}
C {lab_pin.sym} 1520 290 0 1 {name=l_1520_290 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 260 0 1 {name=l_1520_260 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 260 0 0 {name=l_1480_260 sig_type=std_logic lab=M}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 480 0 0 {name=M19 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 450 0 1 {name=l_120_450 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 120 510 0 1 {name=l_120_510 sig_type=std_logic lab=X}
C {lab_pin.sym} 120 480 0 1 {name=l_120_480 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 80 480 0 0 {name=l_80_480 sig_type=std_logic lab=Y}
T {M19-M22: slave keeper X <-> Y at minimum width: holds X/Y while CLK is high (static cell), barely slows the slave} 1720 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 480 0 0 {name=M20 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 450 0 1 {name=l_320_450 sig_type=std_logic lab=X}
C {lab_pin.sym} 320 510 0 1 {name=l_320_510 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 480 0 1 {name=l_320_480 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 480 0 0 {name=l_280_480 sig_type=std_logic lab=Y}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 480 0 0 {name=M21 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 450 0 1 {name=l_520_450 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 520 510 0 1 {name=l_520_510 sig_type=std_logic lab=Y}
C {lab_pin.sym} 520 480 0 1 {name=l_520_480 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 480 480 0 0 {name=l_480_480 sig_type=std_logic lab=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 480 0 0 {name=M22 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 450 0 1 {name=l_720_450 sig_type=std_logic lab=Y}
C {lab_pin.sym} 720 510 0 1 {name=l_720_510 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 480 0 1 {name=l_720_480 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 480 0 0 {name=l_680_480 sig_type=std_logic lab=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 700 0 0 {name=M23 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 670 0 1 {name=l_120_670 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 120 730 0 1 {name=l_120_730 sig_type=std_logic lab=XB}
C {lab_pin.sym} 120 700 0 1 {name=l_120_700 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 80 700 0 0 {name=l_80_700 sig_type=std_logic lab=X}
T {M23-M26: fast inverters XB = not X, YB = not Y, 1.4u/0.7u: the late input of each pull-down pair, one gate after the slave} 1720 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 700 0 0 {name=M24 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 670 0 1 {name=l_320_670 sig_type=std_logic lab=XB}
C {lab_pin.sym} 320 730 0 1 {name=l_320_730 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 700 0 1 {name=l_320_700 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 700 0 0 {name=l_280_700 sig_type=std_logic lab=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 700 0 0 {name=M25 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 670 0 1 {name=l_520_670 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 520 730 0 1 {name=l_520_730 sig_type=std_logic lab=YB}
C {lab_pin.sym} 520 700 0 1 {name=l_520_700 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 480 700 0 0 {name=l_480_700 sig_type=std_logic lab=Y}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 700 0 0 {name=M26 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 670 0 1 {name=l_720_670 sig_type=std_logic lab=YB}
C {lab_pin.sym} 720 730 0 1 {name=l_720_730 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 700 0 1 {name=l_720_700 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 700 0 0 {name=l_680_700 sig_type=std_logic lab=Y}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 700 0 0 {name=M35 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 670 0 1 {name=l_920_670 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 920 730 0 1 {name=l_920_730 sig_type=std_logic lab=XS}
C {lab_pin.sym} 920 700 0 1 {name=l_920_700 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 880 700 0 0 {name=l_880_700 sig_type=std_logic lab=X}
T {M35-M38: slow inverters XS, YS, PMOS 0.5u/0.25u: the late input of each pull-up pair, so the rising gate starts about 30 ps after the falling one (crossing 60-95 mV, latch bench). At 0.4u/0.3u the node fell 36 mV at ff_wcs_hot in dac_core; at 0.6u/0.2u it fell 18 mV there but the more-on switch kept only 11 mV of drive above the off level}} 1720 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 700 0 0 {name=M36 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 670 0 1 {name=l_1120_670 sig_type=std_logic lab=XS}
C {lab_pin.sym} 1120 730 0 1 {name=l_1120_730 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 700 0 1 {name=l_1120_700 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 700 0 0 {name=l_1080_700 sig_type=std_logic lab=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 700 0 0 {name=M37 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 670 0 1 {name=l_1320_670 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1320 730 0 1 {name=l_1320_730 sig_type=std_logic lab=YS}
C {lab_pin.sym} 1320 700 0 1 {name=l_1320_700 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1280 700 0 0 {name=l_1280_700 sig_type=std_logic lab=Y}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 700 0 0 {name=M38 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 670 0 1 {name=l_1520_670 sig_type=std_logic lab=YS}
C {lab_pin.sym} 1520 730 0 1 {name=l_1520_730 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 700 0 1 {name=l_1520_700 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 700 0 0 {name=l_1480_700 sig_type=std_logic lab=Y}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 920 0 0 {name=M27 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 890 0 1 {name=l_120_890 sig_type=std_logic lab=GP}
C {lab_pin.sym} 120 950 0 1 {name=l_120_950 sig_type=std_logic lab=PD1}
C {lab_pin.sym} 120 920 0 1 {name=l_120_920 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 920 0 0 {name=l_80_920 sig_type=std_logic lab=X}
T {M27-M34: output pairs, all NMOS 3u. GP falls through M27 (X) and M28 (YB), rises from VDDL through M29 (XS) and M30 (Y); GN likewise with X and Y swapped. A pull-up holds Y where its pull-down holds YB (or X and XB), so the two never conduct together.} 1720 880 0 0 0.2 0.2 {}
T {The devices next to GP and GN take X and Y, which move in opposite senses at once, so their overlap kicks cancel on the output; with XB and YB there the held gate kicked 56 mV and the common-source node 35 mV. 3u pull-downs bring a gate down in 75-125 ps (10-90 % of VDDL); 4u pull-ups lifted the crossing to 85-95 mV and the node 28 mV at ss_hot (latch bench, ideal rail).} 1720 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 920 0 0 {name=M28 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 890 0 1 {name=l_320_890 sig_type=std_logic lab=PD1}
C {lab_pin.sym} 320 950 0 1 {name=l_320_950 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 920 0 1 {name=l_320_920 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 920 0 0 {name=l_280_920 sig_type=std_logic lab=YB}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 920 0 0 {name=M29 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 890 0 1 {name=l_520_890 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 520 950 0 1 {name=l_520_950 sig_type=std_logic lab=PU1}
C {lab_pin.sym} 520 920 0 1 {name=l_520_920 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 920 0 0 {name=l_480_920 sig_type=std_logic lab=XS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 920 0 0 {name=M30 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 890 0 1 {name=l_720_890 sig_type=std_logic lab=PU1}
C {lab_pin.sym} 720 950 0 1 {name=l_720_950 sig_type=std_logic lab=GP}
C {lab_pin.sym} 720 920 0 1 {name=l_720_920 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 920 0 0 {name=l_680_920 sig_type=std_logic lab=Y}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 920 0 0 {name=M31 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 890 0 1 {name=l_920_890 sig_type=std_logic lab=GN}
C {lab_pin.sym} 920 950 0 1 {name=l_920_950 sig_type=std_logic lab=ND1}
C {lab_pin.sym} 920 920 0 1 {name=l_920_920 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 920 0 0 {name=l_880_920 sig_type=std_logic lab=Y}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 920 0 0 {name=M32 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 890 0 1 {name=l_1120_890 sig_type=std_logic lab=ND1}
C {lab_pin.sym} 1120 950 0 1 {name=l_1120_950 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 920 0 1 {name=l_1120_920 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 920 0 0 {name=l_1080_920 sig_type=std_logic lab=XB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 920 0 0 {name=M33 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 890 0 1 {name=l_1320_890 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 1320 950 0 1 {name=l_1320_950 sig_type=std_logic lab=NU1}
C {lab_pin.sym} 1320 920 0 1 {name=l_1320_920 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 920 0 0 {name=l_1280_920 sig_type=std_logic lab=YS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 920 0 0 {name=M34 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 890 0 1 {name=l_1520_890 sig_type=std_logic lab=NU1}
C {lab_pin.sym} 1520 950 0 1 {name=l_1520_950 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1520 920 0 1 {name=l_1520_920 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 920 0 0 {name=l_1480_920 sig_type=std_logic lab=X}
C {sg13g2_pr/cap_cmim.sym} 100 1140 0 0 {name=C1 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 1110 0 1 {name=l_100_1110 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 100 1170 0 1 {name=l_100_1170 sig_type=std_logic lab=VSS}
T {C1: VDDL decoupling at the driver, 36u x 36u cmim (1.9 pF, 36 pF for 19 drivers): one event draws 12-20 fC per driver from VDDL (latch bench); with 30u x 30u VDDL fell 31.6 mV below rest at ff_wcs_hot with every bit toggling, and 33 mV at ss_hot with 25u x 25u}} 1720 1110 0 0 0.2 0.2 {}
