* dac_array: bias, sources, switches and loads with no clocked part (design review R1)
.subckt dac_array VDDA VDDD VSS GP18 GP17 GP16 GP15 GP14 GP13 GP12 GP11 GP10 GP9 GP8 GP7 GP6 GP5 GP4 GP3 GP2 GP1 GP0 GN18 GN17 GN16 GN15 GN14 GN13 GN12 GN11 GN10 GN9 GN8 GN7 GN6 GN5 GN4 GN3 GN2 GN1 GN0 IREF OUTP OUTN VDDL
Xbias VDDA VSS IREF VBP VBC IBIAS bias_mirror
* the drivers' low rail; its decoupling sits in each latch_driver
Xvddl VDDD VSS IBIAS VDDL vddl_gen
Xarray VDDA VBP VBC CS18 CS17 CS16 CS15 CS14 CS13 CS12 CS11 CS10 CS9 CS8 CS7 CS6 CS5 CS4 CS3 CS2 CS1 CS0 cs_array
* cs_array ports C14..C0 are cells 18..4 (CS18..CS4), CB3..CB0 are cells 3..0
Xload OUTP OUTN VSS rload
* switch pairs: unary cells weight 16, binary 8, 4, 2, 1
Xsw18 VDDA CS18 GP18 GN18 OUTP OUTN sw_pair wt=16
Xsw17 VDDA CS17 GP17 GN17 OUTP OUTN sw_pair wt=16
Xsw16 VDDA CS16 GP16 GN16 OUTP OUTN sw_pair wt=16
Xsw15 VDDA CS15 GP15 GN15 OUTP OUTN sw_pair wt=16
Xsw14 VDDA CS14 GP14 GN14 OUTP OUTN sw_pair wt=16
Xsw13 VDDA CS13 GP13 GN13 OUTP OUTN sw_pair wt=16
Xsw12 VDDA CS12 GP12 GN12 OUTP OUTN sw_pair wt=16
Xsw11 VDDA CS11 GP11 GN11 OUTP OUTN sw_pair wt=16
Xsw10 VDDA CS10 GP10 GN10 OUTP OUTN sw_pair wt=16
Xsw9 VDDA CS9 GP9 GN9 OUTP OUTN sw_pair wt=16
Xsw8 VDDA CS8 GP8 GN8 OUTP OUTN sw_pair wt=16
Xsw7 VDDA CS7 GP7 GN7 OUTP OUTN sw_pair wt=16
Xsw6 VDDA CS6 GP6 GN6 OUTP OUTN sw_pair wt=16
Xsw5 VDDA CS5 GP5 GN5 OUTP OUTN sw_pair wt=16
Xsw4 VDDA CS4 GP4 GN4 OUTP OUTN sw_pair wt=16
Xsw3 VDDA CS3 GP3 GN3 OUTP OUTN sw_pair wt=8
Xsw2 VDDA CS2 GP2 GN2 OUTP OUTN sw_pair wt=4
Xsw1 VDDA CS1 GP1 GN1 OUTP OUTN sw_pair wt=2
Xsw0 VDDA CS0 GP0 GN0 OUTP OUTN sw_pair wt=1
* dummy gate load of the binary cells, 0.7 of the missing switch width
* With the low-swing driver, half the width made the binary gates lead too far (16->15 and 239->240 worst,
* 0.83 pV s at ss_cold) and the full width made them lag (15->16 and 240->239, 0.82); 0.7 balances the
* two directions (error budget, glitch).
XdumP3 VDDA GP3 VDDA VDDA sg13_lv_pmos w=4.5u l=0.18u ng=2 m=1
XdumN3 VDDA GN3 VDDA VDDA sg13_lv_pmos w=4.5u l=0.18u ng=2 m=1
XdumP2 VDDA GP2 VDDA VDDA sg13_lv_pmos w=6.7u l=0.18u ng=3 m=1
XdumN2 VDDA GN2 VDDA VDDA sg13_lv_pmos w=6.7u l=0.18u ng=3 m=1
XdumP1 VDDA GP1 VDDA VDDA sg13_lv_pmos w=7.8u l=0.18u ng=3 m=1
XdumN1 VDDA GN1 VDDA VDDA sg13_lv_pmos w=7.8u l=0.18u ng=3 m=1
XdumP0 VDDA GP0 VDDA VDDA sg13_lv_pmos w=8.4u l=0.18u ng=3 m=1
XdumN0 VDDA GN0 VDDA VDDA sg13_lv_pmos w=8.4u l=0.18u ng=3 m=1
* estimated wire: output buses 60 fF, gate lines 10 fF, common-source nodes 5 fF to the drawn array
Cw_outp OUTP VSS 60f
Cw_outn OUTN VSS 60f
Cw_gp18 GP18 VSS 10f
Cw_gn18 GN18 VSS 10f
Cw_cs18 CS18 VSS 5f
Cw_gp17 GP17 VSS 10f
Cw_gn17 GN17 VSS 10f
Cw_cs17 CS17 VSS 5f
Cw_gp16 GP16 VSS 10f
Cw_gn16 GN16 VSS 10f
Cw_cs16 CS16 VSS 5f
Cw_gp15 GP15 VSS 10f
Cw_gn15 GN15 VSS 10f
Cw_cs15 CS15 VSS 5f
Cw_gp14 GP14 VSS 10f
Cw_gn14 GN14 VSS 10f
Cw_cs14 CS14 VSS 5f
Cw_gp13 GP13 VSS 10f
Cw_gn13 GN13 VSS 10f
Cw_cs13 CS13 VSS 5f
Cw_gp12 GP12 VSS 10f
Cw_gn12 GN12 VSS 10f
Cw_cs12 CS12 VSS 5f
Cw_gp11 GP11 VSS 10f
Cw_gn11 GN11 VSS 10f
Cw_cs11 CS11 VSS 5f
Cw_gp10 GP10 VSS 10f
Cw_gn10 GN10 VSS 10f
Cw_cs10 CS10 VSS 5f
Cw_gp9 GP9 VSS 10f
Cw_gn9 GN9 VSS 10f
Cw_cs9 CS9 VSS 5f
Cw_gp8 GP8 VSS 10f
Cw_gn8 GN8 VSS 10f
Cw_cs8 CS8 VSS 5f
Cw_gp7 GP7 VSS 10f
Cw_gn7 GN7 VSS 10f
Cw_cs7 CS7 VSS 5f
Cw_gp6 GP6 VSS 10f
Cw_gn6 GN6 VSS 10f
Cw_cs6 CS6 VSS 5f
Cw_gp5 GP5 VSS 10f
Cw_gn5 GN5 VSS 10f
Cw_cs5 CS5 VSS 5f
Cw_gp4 GP4 VSS 10f
Cw_gn4 GN4 VSS 10f
Cw_cs4 CS4 VSS 5f
Cw_gp3 GP3 VSS 10f
Cw_gn3 GN3 VSS 10f
Cw_cs3 CS3 VSS 5f
Cw_gp2 GP2 VSS 10f
Cw_gn2 GN2 VSS 10f
Cw_cs2 CS2 VSS 5f
Cw_gp1 GP1 VSS 10f
Cw_gn1 GN1 VSS 10f
Cw_cs1 CS1 VSS 5f
Cw_gp0 GP0 VSS 10f
Cw_gn0 GN0 VSS 10f
Cw_cs0 CS0 VSS 5f
.ends dac_array
