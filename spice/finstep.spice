* finstep: the top level of the DAC, the logic (input register and thermometer decoder, kit cells) and
* dac_core (clock buffer, 19 latch drivers, dac_array).
* Ports: VDDA VDDD VSS CLK RST_N D7..D0 IREF OUTP OUTN.
* The register captures D on the rising CLK edge; T14..T0 and B3..B0 reach the latch drivers
* combinationally, which capture them on the falling edge half a period later.
.subckt finstep VDDA VDDD VSS CLK RST_N D7 D6 D5 D4 D3 D2 D1 D0 IREF OUTP OUTN
Xlogic VDDD VSS CLK RST_N D7 D6 D5 D4 D3 D2 D1 D0
+ T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0 B3 B2 B1 B0 finstep_logic
Xcore VDDA VDDD VSS CLK T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0 B3 B2 B1 B0
+ IREF OUTP OUTN dac_core
.ends finstep
