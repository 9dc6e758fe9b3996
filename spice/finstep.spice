* finstep: the top level, the logic and dac_core
.subckt finstep VDDA VDDD VSS CLK RST_N D7 D6 D5 D4 D3 D2 D1 D0 IREF OUTP OUTN
Xlogic VDDD VSS CLK RST_N D7 D6 D5 D4 D3 D2 D1 D0
+ T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0 B3 B2 B1 B0 finstep_logic
Xcore VDDA VDDD VSS CLK T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0 B3 B2 B1 B0
+ IREF OUTP OUTN dac_core
.ends finstep
