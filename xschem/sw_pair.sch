v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wt=@wt"
template="name=x1 wt=16"
}
V {}
S {}
E {}
T {sw_pair: the differential PMOS switch pair of one cell; wt is the cell's weight in units (16 unary; 8, 4, 2, 1 binary).} -300 -300 0 0 0.3 0.3 {}
T {M1, M2: w = wt x 0.8u, l 0.18u, 3.2u fingers: one unit's 3.92 uA at 0.8 um keeps every switch at the same current density,} -300 -270 0 0 0.25 0.25 {}
T {so every cell's common-source node sits at one V_SG (0.62 V ss_cold, 0.54 V tt) and all cells share one headroom stack.} -300 -250 0 0 0.25 0.25 {}
T {l 0.18u, not 0.13u: the common source moves 9 mV, not 13, as the output goes from low to high, and that step sets most of the glitch (error budget, glitch). The width buys headroom: at 12.8u the cascode keeps 58 mV at ss_cold.} -300 -230 0 0 0.25 0.25 {}
T {Bulk on the common source (own n-well per cell): no body effect, another 50 mV of V_SG saved (error budget, headroom).} -300 -210 0 0 0.25 0.25 {}
T {GP low steers the cell to OUTP; GN low to OUTN. VDDA is kept in the port list; no device here uses it.} -300 -190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.18u w='wt*0.8u' ng='max(1,floor(wt/4))' m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=GP}
C {lab_pin.sym} 20 -30 0 0 {name=l2 sig_type=std_logic lab=CS}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=CS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M2 l=0.18u w='wt*0.8u' ng='max(1,floor(wt/4))' m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l5 sig_type=std_logic lab=GN}
C {lab_pin.sym} 220 -30 0 0 {name=l6 sig_type=std_logic lab=CS}
C {lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=CS}
C {iopin.sym} -280 -120 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -280 -100 0 0 {name=p2 lab=CS}
C {iopin.sym} -280 -80 0 0 {name=p3 lab=GP}
C {iopin.sym} -280 -60 0 0 {name=p4 lab=GN}
C {iopin.sym} -280 -40 0 0 {name=p5 lab=OUTP}
C {iopin.sym} -280 -20 0 0 {name=p6 lab=OUTN}
