* finstep_ideal: an ideal behavioural DAC with the ports of finstep, for the
* calibration deck that proves the measurement chain (design review R7). It is run by the tests through
* the very deck writer and post of finstep.wideband.
*
* Timing as the real DAC: the register captures D at the rising CLK edge jT; the
* latch stage passes it on at the falling edge jT + T/2, delayed by tld; the output current then steps
* within a few ps. Each storage node is a 1 pF capacitor that tracks its input through a conductance of
* 0.1 S (tau = 10 ps) while its clock phase is on and holds (tau > 1 s) while it is off:
*   m1 tracks the code while CLK is low (< 30 % of vddd), s1 tracks m1 while CLK is high (> 70 %):
*   a rising-edge register; m2 tracks s1 while the delayed clock is high, s2 tracks m2 while it is low:
*   a falling-edge latch on the clock delayed by tld. The 30 % / 70 % thresholds keep the phases from overlapping, so no stage is
*   transparent during an edge. RST_N low makes every stage track the mid-scale code 0x80 (the reset
*   value), which also gives the operating point a defined state.
* The output is exactly linear in the code: 1 mA x code/255 into OUTP and the rest into OUTN, each into
* an ideal 250 ohm load inside (the 2 pF per output are the bench's), so y = v(OUTP) - v(OUTN) is a
* zero-order hold into one pole, tau = 250 ohm x 2 pF = 0.5 ns, and 1 LSB = 1.96 mV differential.
* IREF: a resistor from VDDA stands in for the bias mirror's diode (the bench sinks 31.37 uA from IREF).
.subckt finstep_ideal VDDA VDDD VSS CLK RST_N D7 D6 D5 D4 D3 D2 D1 D0 IREF OUTP OUTN tld=150p
.param gon=0.1 cst=1p
* clock phases: hi while a clock is above 70 % of vddd, lo while below 30 %; rst while RST_N is low.
* The conductances are written on the pins themselves, so the first Newton step already sees them.
.func hi(v) {0.5*(1 + tanh((v - 0.7*vddd)/(0.02*vddd)))}
.func lo(v) {0.5*(1 + tanh((0.3*vddd - v)/(0.02*vddd)))}
.func rst(v) {0.5*(1 + tanh((0.5*vddd - v)/(0.02*vddd)))}
* code / 255 from the data pins (each at 0 or vddd once settled); RST_N low selects 0x80
Bcode code VSS V = (128*V(D7,VSS) + 64*V(D6,VSS) + 32*V(D5,VSS) + 16*V(D4,VSS) + 8*V(D3,VSS)
+ + 4*V(D2,VSS) + 2*V(D1,VSS) + V(D0,VSS)) / (255*{vddd})
Bdin din VSS V = (1 - rst(V(RST_N,VSS)))*V(code,VSS) + rst(V(RST_N,VSS))*128/255
* the latch stage's clock, CLK delayed by tld through a matched ideal line
Ebuf cbuf VSS CLK VSS 1
Tdel cbuf VSS cdel VSS Z0=50 TD={tld}
Rdel cdel VSS 50
* the four storage nodes (gon and cst set tau = 10 ps while tracking)
Bm1 VSS m1 I = {gon}*(lo(V(CLK,VSS)) + rst(V(RST_N,VSS)))*(V(din,VSS) - V(m1,VSS))
Cm1 m1 VSS {cst}
Bs1 VSS s1 I = {gon}*(hi(V(CLK,VSS)) + rst(V(RST_N,VSS)))*(V(m1,VSS) - V(s1,VSS))
Cs1 s1 VSS {cst}
Bm2 VSS m2 I = {gon}*(hi(V(cdel,VSS)) + rst(V(RST_N,VSS)))*(V(s1,VSS) - V(m2,VSS))
Cm2 m2 VSS {cst}
Bs2 VSS s2 I = {gon}*(lo(V(cdel,VSS)) + rst(V(RST_N,VSS)))*(V(m2,VSS) - V(s2,VSS))
Cs2 s2 VSS {cst}
* the steered full-scale current, from VDDA, and the ideal loads
Bp VDDA OUTP I = 1m*V(s2,VSS)
Bn VDDA OUTN I = 1m*(1 - V(s2,VSS))
Rlp OUTP VSS 250
Rln OUTN VSS 250
Riref VDDA IREF 16k
Rvddd VDDD VSS 1MEG
.ends finstep_ideal

* dac_core_ideal: the same ideal DAC with the pins of dac_core, for the decks that drive T14..T0 and
* B3..B0 (already registered) and CLK: the falling-edge latch on the clock delayed by tld, then the steered
* current, as in finstep_ideal. The 1 Tohm holds give the latch's storage nodes an operating point
* (tau 1 s with 1 pF).
.subckt dac_core_ideal VDDA VDDD VSS CLK T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0 B3 B2 B1 B0
+ IREF OUTP OUTN tld=150p
.param gon=0.1 cst=1p
.func hi(v) {0.5*(1 + tanh((v - 0.7*vddd)/(0.02*vddd)))}
.func lo(v) {0.5*(1 + tanh((0.3*vddd - v)/(0.02*vddd)))}
* code / 255 from the thermometer lines and the binary bits
Bcode code VSS V = (16*(V(T14,VSS) + V(T13,VSS) + V(T12,VSS) + V(T11,VSS) + V(T10,VSS) + V(T9,VSS)
+ + V(T8,VSS) + V(T7,VSS) + V(T6,VSS) + V(T5,VSS) + V(T4,VSS) + V(T3,VSS) + V(T2,VSS) + V(T1,VSS)
+ + V(T0,VSS)) + 8*V(B3,VSS) + 4*V(B2,VSS) + 2*V(B1,VSS) + V(B0,VSS)) / (255*{vddd})
Ebuf cbuf VSS CLK VSS 1
Tdel cbuf VSS cdel VSS Z0=50 TD={tld}
Rdel cdel VSS 50
Bm2 VSS m2 I = {gon}*hi(V(cdel,VSS))*(V(code,VSS) - V(m2,VSS))
Cm2 m2 VSS {cst}
Rhm2 m2 code 1T
Bs2 VSS s2 I = {gon}*lo(V(cdel,VSS))*(V(m2,VSS) - V(s2,VSS))
Cs2 s2 VSS {cst}
Rhs2 s2 m2 1T
Bp VDDA OUTP I = 1m*V(s2,VSS)
Bn VDDA OUTN I = 1m*(1 - V(s2,VSS))
Rlp OUTP VSS 250
Rln OUTN VSS 250
Riref VDDA IREF 16k
Rvddd VDDD VSS 1MEG
.ends dac_core_ideal
