v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDDD}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -140 0 0 {name=p3 lab=IBIAS}
C {iopin.sym} -400 -110 0 0 {name=p4 lab=VDDL}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=1u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l_20_-30 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 20 0 0 1 {name=l_20_0 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP2 l=1u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l_220_-30 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 220 0 0 1 {name=l_220_0 sig_type=std_logic lab=VDDD}
N -20 0 -40 0 {lab=PB}
N -40 0 -40 60 {lab=PB}
N -40 60 20 60 {lab=PB}
N 20 30 20 60 {lab=PB}
N 20 60 160 60 {lab=PB}
N 160 60 160 0 {lab=PB}
N 160 0 180 0 {lab=PB}
N 20 60 20 270 {lab=PB}
N 220 30 220 150 {lab=G}
N 220 150 220 240 {lab=G}
N 220 240 220 270 {lab=G}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MD l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 330 0 1 {name=l_220_330 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 300 0 1 {name=l_220_300 sig_type=std_logic lab=VSS}
N 180 300 160 300 {lab=G}
N 160 300 160 240 {lab=G}
N 160 240 220 240 {lab=G}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 150 0 0 {name=MF l=0.5u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 120 0 1 {name=l_420_120 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 420 150 0 1 {name=l_420_150 sig_type=std_logic lab=VSS}
N 220 150 380 150 {lab=G}
N 420 180 420 220 {lab=VDDL}
N 420 220 420 270 {lab=VDDL}
N 420 220 600 220 {lab=VDDL}
C {lab_pin.sym} 600 220 0 1 {name=l_600_220 sig_type=std_logic lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 300 0 0 {name=MN1 l=1u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 330 0 1 {name=l_-180_330 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 300 0 1 {name=l_-180_300 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 100 0 0 {name=l_-180_100 sig_type=std_logic lab=IBIAS}
N -180 100 -180 240 {lab=NB}
N -180 240 -180 270 {lab=NB}
N -220 300 -240 300 {lab=NB}
N -240 300 -240 240 {lab=NB}
N -240 240 -180 240 {lab=NB}
N -240 300 -240 380 {lab=NB}
N -240 380 -40 380 {lab=NB}
N -40 380 360 380 {lab=NB}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN3 l=1u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l_20_330 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l_20_300 sig_type=std_logic lab=VSS}
N -40 380 -40 300 {lab=NB}
N -40 300 -20 300 {lab=NB}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MN2 l=1u w=2u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 1 {name=l_420_330 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 300 0 1 {name=l_420_300 sig_type=std_logic lab=VSS}
N 360 380 360 300 {lab=NB}
N 360 300 380 300 {lab=NB}
T {vddl_gen: the low rail of the latch drivers' output stage, made from IBIAS (7.84 uA from bias_mirror).} -400 -420 0 0 0.22 0.22 {}
T {VDDL = V_GS(MD) - V_GS(MF): MD runs at about 160 times MF's current density, so the difference rises with temperature} -400 -396 0 0 0.22 0.22 {}
T {(about 1.3 mV/K) as the off-switch floor does (0.9 mV/K), and NMOS process shifts cancel to first order.} -400 -372 0 0 0.22 0.22 {}
T {MD l=2u w=0.5u at 7.84 uA: sets the level, VDDL 0.35 V at ss_cold, 0.45 V at tt, 0.53 V at ss_hot, 75-90 mV above the floor cold (error budget, VDDL).} -400 -348 0 0 0.22 0.22 {}
T {MF w=100u l=0.5u: weak inversion at 39 uA, so 30 uA of average load moves VDDL by only 15-22 mV; bulk at VSS, its body effect is part of the level.} -400 -324 0 0 0.22 0.22 {}
T {MN2 m=20 (39.2 uA): follower bias, more than the 19 drivers' average gate current with every bit toggling (about 28 uA), so MF never cuts off.} -400 -300 0 0 0.22 0.22 {}
T {MN1, MN3 m=4 and MP1, MP2 m=2: unity mirrors of IBIAS; MN1 at low density keeps IBIAS near 0.3-0.4 V, inside the cascoded branch's range.} -400 -276 0 0 0.22 0.22 {}
T {No feedback loop and no self-biased node: no stability or start-up row applies. The decoupling MIM sits in each latch_driver.} -400 -252 0 0 0.22 0.22 {}
C {lab_pin.sym} -40 60 0 0 {name=l_-40_60 sig_type=std_logic lab=PB}
C {lab_pin.sym} 160 240 0 0 {name=l_160_240 sig_type=std_logic lab=G}
