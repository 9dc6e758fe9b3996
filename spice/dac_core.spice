* dac_core: clock buffer, 19 latch drivers and dac_array
* Ports: VDDA VDDD VSS CLK T14..T0 B3..B0 IREF OUTP OUTN. Index 18..4 of GP/GN are T14..T0 (unary),
* 3..0 are B3..B0 (binary). Every latch driver captures its bit on the falling edge of CLK and drives
* GPk = not bit, GNk = bit into dac_array (GPk low steers cell k to OUTP).
* The clock buffer is a kit standard cell on VDDD; it alone drives the 19 latch clock inputs, so the
* cell-to-cell skew at the switch gates comes from the clock net only (error budget, timing).
* The gate lines' estimated wire (10 fF each) is in dac_array; the clock net's is below.
.subckt dac_core VDDA VDDD VSS CLK T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0 B3 B2 B1 B0
+ IREF OUTP OUTN
* clock buffer: sg13g2_buf_16 (pins X A VDD VSS), the kit's strongest buffer, drives the latch clock net
* CLKL: 19 latch clock inputs of 15 fF each (latch_driver bench, c_clk_ff) and the wire below, about
* 330 fF. Measured in the dac_core transient at tt: CLK to CLKL 115 ps, CLKL falling edge 106 ps and
* rising edge 144 ps (10-90 %); the latch drivers' delay, not their crossing, follows these edges.
Xckbuf CLKL CLK VDDD VSS sg13g2_buf_16
* Cw_clk estimates the clock spine beside the 19 drivers: about 200 um of Metal2 at about 0.2 fF/um
* (the kit's Magic extraction rules: 18 aF/um2 area, 35 aF/um fringe per edge, plus coupling).
* Skew estimate (not simulated here, the net is lumped): a 1 um wide spine (about 20 ohm at
* 0.1 ohm/sq) driven at its centre has an Elmore delay under 5 ps to its ends, within the 20 ps budget;
* to be checked on the drawn layout. In the transient, the gate crossings of unary and binary cells differ
* by up to 2 ps at tt (4 ps ss_hot): the binary cells carry half the missing gate load (dac_array).
Cw_clk CLKL VSS 40f
* latch drivers (ports VDDD VSS CLK D GP GN)
XL18 VDDD VSS CLKL T14 GP18 GN18 latch_driver
XL17 VDDD VSS CLKL T13 GP17 GN17 latch_driver
XL16 VDDD VSS CLKL T12 GP16 GN16 latch_driver
XL15 VDDD VSS CLKL T11 GP15 GN15 latch_driver
XL14 VDDD VSS CLKL T10 GP14 GN14 latch_driver
XL13 VDDD VSS CLKL T9 GP13 GN13 latch_driver
XL12 VDDD VSS CLKL T8 GP12 GN12 latch_driver
XL11 VDDD VSS CLKL T7 GP11 GN11 latch_driver
XL10 VDDD VSS CLKL T6 GP10 GN10 latch_driver
XL9 VDDD VSS CLKL T5 GP9 GN9 latch_driver
XL8 VDDD VSS CLKL T4 GP8 GN8 latch_driver
XL7 VDDD VSS CLKL T3 GP7 GN7 latch_driver
XL6 VDDD VSS CLKL T2 GP6 GN6 latch_driver
XL5 VDDD VSS CLKL T1 GP5 GN5 latch_driver
XL4 VDDD VSS CLKL T0 GP4 GN4 latch_driver
XL3 VDDD VSS CLKL B3 GP3 GN3 latch_driver
XL2 VDDD VSS CLKL B2 GP2 GN2 latch_driver
XL1 VDDD VSS CLKL B1 GP1 GN1 latch_driver
XL0 VDDD VSS CLKL B0 GP0 GN0 latch_driver
* current-source array, switch pairs, bias and loads
Xarray VDDA VSS GP18 GP17 GP16 GP15 GP14 GP13 GP12 GP11 GP10 GP9 GP8 GP7 GP6 GP5 GP4 GP3 GP2 GP1 GP0
+ GN18 GN17 GN16 GN15 GN14 GN13 GN12 GN11 GN10 GN9 GN8 GN7 GN6 GN5 GN4 GN3 GN2 GN1 GN0
+ IREF OUTP OUTN dac_array
.ends dac_core
