* dac_core: clock buffer, 19 latch drivers and dac_array
.subckt dac_core VDDA VDDD VSS CLK T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0 B3 B2 B1 B0
+ IREF OUTP OUTN
* clock buffer (pins X A VDD VSS): the kit's strongest, for 19 clock inputs of 15 fF and the spine
Xckbuf CLKL CLK VDDD VSS sg13g2_buf_16
* clock spine, estimated: about 200 um of Metal2 at 0.2 fF/um, lumped
Cw_clk CLKL VSS 40f
* latch drivers (ports VDDD VDDL VSS CLK D GP GN), low swing from VDDL made in dac_array
XL18 VDDD VDDL VSS CLKL T14 GP18 GN18 latch_driver
XL17 VDDD VDDL VSS CLKL T13 GP17 GN17 latch_driver
XL16 VDDD VDDL VSS CLKL T12 GP16 GN16 latch_driver
XL15 VDDD VDDL VSS CLKL T11 GP15 GN15 latch_driver
XL14 VDDD VDDL VSS CLKL T10 GP14 GN14 latch_driver
XL13 VDDD VDDL VSS CLKL T9 GP13 GN13 latch_driver
XL12 VDDD VDDL VSS CLKL T8 GP12 GN12 latch_driver
XL11 VDDD VDDL VSS CLKL T7 GP11 GN11 latch_driver
XL10 VDDD VDDL VSS CLKL T6 GP10 GN10 latch_driver
XL9 VDDD VDDL VSS CLKL T5 GP9 GN9 latch_driver
XL8 VDDD VDDL VSS CLKL T4 GP8 GN8 latch_driver
XL7 VDDD VDDL VSS CLKL T3 GP7 GN7 latch_driver
XL6 VDDD VDDL VSS CLKL T2 GP6 GN6 latch_driver
XL5 VDDD VDDL VSS CLKL T1 GP5 GN5 latch_driver
XL4 VDDD VDDL VSS CLKL T0 GP4 GN4 latch_driver
XL3 VDDD VDDL VSS CLKL B3 GP3 GN3 latch_driver
XL2 VDDD VDDL VSS CLKL B2 GP2 GN2 latch_driver
XL1 VDDD VDDL VSS CLKL B1 GP1 GN1 latch_driver
XL0 VDDD VDDL VSS CLKL B0 GP0 GN0 latch_driver
* current-source array, switch pairs, bias and loads
Xarray VDDA VDDD VSS GP18 GP17 GP16 GP15 GP14 GP13 GP12 GP11 GP10 GP9 GP8 GP7 GP6 GP5 GP4 GP3 GP2 GP1 GP0
+ GN18 GN17 GN16 GN15 GN14 GN13 GN12 GN11 GN10 GN9 GN8 GN7 GN6 GN5 GN4 GN3 GN2 GN1 GN0
+ IREF OUTP OUTN VDDL dac_array
.ends dac_core
