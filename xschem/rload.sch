v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rload: the two on-chip output loads, 250 ohm rppd from each output to VSS (specification, section 1).} -200 -260 0 0 0.3 0.3 {}
T {R1, R2: w 4u, l 3.59u gives 250.0 ohm at res_typ (260 ohm/sq plus two 35 ohm.um heads), 276.1 ohm at ss_hot (wcs, 105 C; bench kit_numbers).} -200 -230 0 0 0.25 0.25 {}
T {w 4u: wide enough that the 0.01 um edge sigma and the heads stay under 0.3 % of R (error budget, kit figures).} -200 -205 0 0 0.25 0.25 {}
T {The substrate terminal goes to VSS; both resistors are one size, drawn side by side so that the sides track.} -200 -180 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=4u l=3.59u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R2 w=4u l=3.59u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l3 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 200 30 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {iopin.sym} -180 -120 0 0 {name=p1 lab=OUTP}
C {iopin.sym} -180 -100 0 0 {name=p2 lab=OUTN}
C {iopin.sym} -180 -80 0 0 {name=p3 lab=VSS}
