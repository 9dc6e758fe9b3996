# Finstep error budget

The budget comes before the sizes: each size in the schematics cites its section here. Hand analysis
uses the kit's numbers; where a number was simulated, the run is named. The runs are
`signoff sim signoff/finstep.toml BENCH --corner CORNER`, with the project's extraction of the drawn
array in place and the other cells as xschem netlists with the estimated wire loads of dac_array, unless
a section names the schematic array. The kit-figure bench is `kit_numbers` (its table below is from
`signoff sim signoff/finstep.toml kit_numbers --corner tt,ss_cold,ss_hot,ff_cold` with the 0.8u, 0.18u
switch).

Conventions: I_u = 1 mA / 255 = 3.922 uA; 1 LSB = 1.96 mV differential; corners as in the
specification's section 2.1 (tt, ss_cold, ss_hot, ff_cold).

## Kit figures used (bench kit_numbers)

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| V_SG of a unit source (w 8u, l 2u) at I_u, mV | 489 | 553 | 505 | 456 |
| V_SG of a unary switch (w 12.8u, l 0.18u, bulk on source) at 16 I_u, mV | 544 | 623 | 559 | 517 |
| gate capacitance of a unary switch, on / off, fF | 21.4 / 15.1 | 19.8 / 13.4 | 20.3 / 14.3 | 22.9 / 16.5 |
| gate capacitance of one unit source, fF | 128 | 114 | 119 | 139 |
| load resistor (rppd w 4u, l 3.59u), ohm | 250.1 | 272.0 | 276.1 | 225.9 |
| capacitance on each output besides the 2 pF, fF | 177 | 177 | 179 | 176 |

Mismatch (kit file of lv MOS mismatch): PMOS A_VT 2.2 mV um, A_beta 0.33 % um, dW 4 nm and dL 2 nm
per device. Square-law fit of V_SG against W/L at tt (four sizes at I_u, L = 2 to 3 um):
|V_T| = 0.33 V and V_ov = 0.316 V / sqrt(W/L).

## Matching (INL and DNL rows; review R12)

Target sigma(I_u)/I_u <= 1.0 %, never above 1.5 %; the need is about 2 % (worst of 30 seeds).
Unit source w 8u, l 2u (WL = 16 um2), V_ov = 0.16 V, g_m/I = 2/V_ov = 12.6 /V (moderate inversion
gives a little less):

- threshold: 12.6 /V x 2.2 mV um / 4 um = 0.69 %
- current factor: 0.33 % um / 4 um = 0.08 %
- dW, dL: 4 nm / 8 um = 0.05 %, 2 nm / 2 um = 0.10 %
- sigma(I_u)/I_u = 0.70 % (root sum of squares).

Expected: DNL at the major carry sigma = 0.70 % x sqrt(31) = 0.039 LSB; INL sigma about
0.70 % x sqrt(255)/2 = 0.056 LSB. Worst of 30 seeds about 3 sigma: INL 0.17, DNL 0.12 LSB.
Measured (bench static, tt, 30 seeds, schematic with one source instance per cell at m = weight,
which draws sigma/sqrt(m) once per cell): INL 0.112 LSB worst, DNL 0.116 LSB worst (limits 0.8 and 0.5).
The drawn array gives one instance per unit and the true dW/dL statistics: the array bench reads INL 0.095 LSB worst of 30 seeds on signoff's per-finger extraction (cs_array.toml).

## Output impedance (review R10)

Differential HD3 = (N R_L / (4 Z_u))^2 in amplitude; Z_u >= 0.7 Mohm per unit at fs/3 gives
-64 dBc at R_L = 279 ohm. The cell: source (r_o of 16 units) under a cascode (l 0.3u, g_m r_o > 30)
under the on-switch (g_m r_o about 20), whose common-source node carries the cascode's drain, the
switches' n-well and 5 fF of wire: about 60 fF, 80 kohm at 33 MHz, times the switch's gain.
Measured (bench rout, one unary cell, on-side at 279 mV, 33.3 MHz): Z_u = 6.25 Mohm tt, 6.73 ss_cold,
6.37 ss_hot, 5.94 ff_cold, nine times the need; HD3 from it about -100 dBc.

## Headroom (review R8)

Stack at ss_cold, VDDA = 1.08 V, full swing 272 mV (279 mV at ss_hot): the on-switch's gate is at 0 V
and it stays in saturation, so the common-source node sits at V_SG(switch) = 0.62 V (ss_cold), and
VDDA - 0.62 = 0.46 V carries the source (V_DSAT about 0.15 V + 50 mV) and the cascode (V_DSAT about
0.10 V + 50 mV), with 0.11 V to spare on paper; the knee is soft at the 0.1 LSB (0.04 %) criterion, so
the margin is simulated:

- switch w 12.8u, l 0.18u with its bulk on the common source (16u at l 0.13u in the first cut, 90 mV
  lower than w 4u with bulk on VDDA);
- cascode w 4u per unit (64u per unary cell), l 0.3u: V_DSAT about 0.1 V;
- bias_mirror's R1 = 7.8 kohm sets V_SD of the sources through IREF x R1 = 0.25 V.

Measured (bench headroom in the clean-clone sign-off run, extracted array, 0.8u and 0.18u switch;
node voltages only, the smaller of the VDDA fall and the output rise before full scale moves 0.1 LSB):
tt 126 mV, ss_cold 58 mV, ss_hot 71 mV, ff_cold 144 mV. The first cut's 16u, 0.13u switch left
61 mV at ss_cold.
Own row: >= 50 mV at every corner.

## Switch node

The common-source node may move <= 30 mV during a transition. The latch driver lowers the crossing of
its two outputs to about 0.4 VDDD: the switch being turned on gets its gate first, because the slave's
pull-ups act on CLK and its pull-downs one inverter later. That crossing is still above V(CS) - |V_T|,
so for a moment both switches carry less than a tenth of the cell's current and the node
rises; the falling gate's coupling pulls it down first. The node's capacitance sets how far it
goes, and the drawn array's drain bars add to it.

The bench `switch_node` (benches/switch_node.sp, post finstep/switch_node.py) runs dac_core for 52 ns
with every T and B bit toggling each period, driven through 50 ohm with 100 ps edges; the latches
start from a defined state (.ic). It prints the worst unary node's excursion (rise or fall, from its
value 0.3 ns before each falling clock edge, over the following period) and the skew of the 19 gate
crossings. Run by `signoff sim signoff/finstep.toml switch_node --corner C`, array extracted:

| corner | excursion, mV | rise | fall | skew, ps |
|---|---|---|---|---|
| tt | 22.2 | 22.2 | 11.3 | 2.0 |
| ss_cold | 25.6 | 25.6 | 16.2 | 3.5 |
| ss_hot | 29.1 | 29.1 | 13.4 | 3.8 |
| ff_cold | 26.2 | 18.0 | 26.2 | 1.1 |

These are with the 0.8u, 0.18u switch that the glitch row asked for (Glitch). With the former 16u,
0.13u switch the drawn array read 18.6, 21.8, 26.9 and 22.8 mV.

On the schematic array (5 fF of estimated wire on each node) ss_hot read 31.0 mV, limited by the rise,
and ff_cold 27.5 mV, limited by the fall, so moving the crossing helps one corner and hurts the other.
Four changes were tried on the schematic array at ss_hot, none taken:

| change | ss_hot, mV (rise / fall) | note |
|---|---|---|
| CLKB inverter PMOS M9 2.8u to 1.4u | 40.5 (20.2 / 40.5) | crossing 0.30 VDDD: both switches on too long |
| output inverters 1.4 times wider | 46.0 (46.0 / 15.7) | crossing 0.47 VDDD: the slave slows |
| make-before-break interlock on the output pull-ups | 131.7 (15.6 / 131.7) | crossing 0.06 VDDD |
| 30 fF MIM from each node to VDDA | 21.9 (21.9 / 11.7); ff_cold 19.2 | glitch at tt 1.01 to 1.21 pV s |

The latch driver's own bench (`make latch-bench`; benches/latch_driver.sp) drives the project's unary
pair (12.8u) with a common-source node of 62.75 uA and 30 fF, lighter than the drawn array's. It prints the
crossing, the delay from CLK, and `both_off`, set when the more-on switch's drive V(CS) - V(gate)
falls below the drive at which one such switch carries a tenth of the cell's current:

| corner | crossing / VDDD | CLK to crossing, ps (rise / fall) | least drive, mV | off level, mV | both_off |
|---|---|---|---|---|---|
| tt | 0.41 | 124 / 124 | 90 | 399 | 1 |
| ss_cold | 0.42 | 183 / 181 | 207 | 495 | 1 |
| ss_hot | 0.39 | 179 / 179 | 153 | 392 | 1 |
| ff_cold | 0.43 | 88 / 89 | -35 | 391 | 1 |

(`signoff sim signoff/finstep.toml latch_driver --corner tt,ss_cold,ss_hot,ff_cold`, the 0.8u, 0.18u
switch in both the pair and the off-level device.)

So both switches are off together for a moment at every corner: the lowered crossing bounds the
excursion, it does not keep one switch on. A crossing low enough for that (the interlock above) lets
both switches conduct for too long, and the node falls by V_SG(I) - V_SG(I/2), about 130 mV.

## Glitch

The bench `glitch` (benches/glitch.sp, written by `python3 -m finstep.glitch --deck`) runs dac_core
alone for 33 symbols, with T and B driven through 50 ohm and 100 ps edges just after each rising
clock edge. Each pick a -> b is scheduled a, a, b, a, and a group entered by a step of more than one
code gets one more symbol at a first, so that the step into a has settled before the period a -> a.
The net glitch impulse of a pick is the integral over the period of b, from its rising clock edge, of
y(a -> b) - y(a -> a) - (delta / 255) (y(0 -> 255) - y(0 -> 0)) (Practical Telecom DAC Testing,
section 5.1; review D4). The period before carries the same periodic offset, and the scaled full-scale step takes
out the linear settling, so a pure offset b reads zero. The post refuses a record that is short,
garbled or off the expected levels. At tt, reltol 1e-4 with a 20 ps step read within 0.03 pV s of the
bench's reltol 1e-3 and 50 ps, which take about 3 min a corner.

Measured (`signoff sim signoff/finstep.toml glitch --corner C`, array extracted), pV s:

| corner | glitch_pvs | 15->16 | 16->15 | 127->128 | 128->127 | 239->240 | 240->239 |
|---|---|---|---|---|---|---|---|
| tt | 0.72 | 0.72 | 0.31 | 0.29 | -0.18 | -0.27 | -0.59 |
| ss_cold | 0.81 | 0.81 | 0.40 | 0.30 | -0.17 | -0.37 | -0.64 |
| ss_hot | 0.85 | 0.85 | 0.49 | 0.27 | -0.16 | -0.49 | -0.74 |
| ff_cold | 0.64 | 0.64 | 0.21 | 0.27 | -0.20 | -0.17 | -0.52 |

The row (<= 1 pV s) is met at every corner. The glitch is the transition itself: nearly all of it
lies in the 1.5 ns after the capture edge, and the settled levels differ by under 0.01 LSB. Each pick
splits into a part s that keeps its sign in both directions, half the sum of a -> b and b -> a,
positive near code 16 and negative near code 240, and a part x that changes sign with the direction,
half the difference. Both come from the common-source node. The node rests higher when its cell
drives the high output than when it drives the low one, because a short switch's current depends on
its drain voltage. Each transition moves the node by that step, so C_cs times the step flows into the
low output whatever the direction (s). The move also takes C_cs times the step over the cell's
current, and a binary cell's node is heavy for its current, since its wire does not scale with the
weight. Its current therefore follows its gate later than a unary cell's (x). A run at tt with a
probe in each switch's drain showed the binary cells' currents moving 6 to 45 ps after the unary
cell's, while all gates crossed together.

The first switch, 16u/0.13u, stepped its node by 13 mV at tt, and the row read 1.07 tt, 1.20 ss_cold,
1.26 ss_hot and 0.91 ff_cold. The switch is now 0.8u a unit at l 0.18u (12.8u for a unary cell, about
a tenth more gate area than before), which brings the step down to 9 mV, and the binary cells' dummy
gate load is half the missing width, so the binary gates lead a little. Earlier, 30 fF of MIM on
each node raised the glitch at tt from 1.01 to 1.21 pV s on the schematic array. The candidates below
were measured at tt on variant decks of the same bench (extracted array), with s and x of 15 <-> 16:

| switch, per unit | binary dummies | glitch_pvs | s | x | note |
|---|---|---|---|---|---|
| 1u, l 0.13u | full | 1.07 | 0.73 | 0.34 | first design |
| 1u, l 0.13u | none | 0.98 | 0.73 | 0.26 | |
| 1u, l 0.13u | full, S and D on the cell's own node | 1.44 | 1.10 | 0.34 | |
| 1u, l 0.13u, 10 fF more on each unary gate | full | 1.01 | 0.73 | 0.28 | |
| 1u, l 0.13u, CLKB inverter PMOS 2.0u | full | 1.08 | 0.75 | 0.33 | |
| 1.4u, l 0.18u | full for a 1u switch | 1.04 | 0.58 | 0.46 | gates slower |
| 1.15u, l 0.15u | full | 1.05 | 0.64 | 0.41 | |
| 0.75u, l 0.13u | full | 0.92 | 0.69 | 0.23 | switch node 31.6 mV at ss_hot |
| 0.5u, l 0.13u | full | 0.77 | 0.66 | 0.11 | |
| 0.55u, l 0.24u | full | 0.56 | 0.41 | 0.15 | headroom 46 mV at ss_cold; switch node 30.6 mV at ss_hot |
| 0.72u, l 0.18u | full | 0.73 | 0.51 | 0.23 | switch node 30.05 mV at ss_hot |
| 0.8u, l 0.18u | full | 0.77 | 0.51 | 0.26 | met at every corner, 0.94 at ss_hot |
| 0.8u, l 0.18u | half | 0.72 | 0.52 | 0.21 | taken |

A narrower switch leaves less capacitance on the node, so the switch node rises further while both
switches are off, and it lifts the node into the cascode's headroom. The taken switch keeps both
rows, with less margin than before: the switch node at ss_hot reads 29.1 mV (limit 30, before 26.9)
and the headroom at ss_cold 58 mV (limit 50, before 61). At tt, ss_cold, ss_hot and ff_cold the
switch node reads 22.2, 25.6, 29.1 and 26.2 mV, the skew 2.0, 3.5, 3.8 and 1.1 ps, the headroom 126,
58, 71 and 144 mV and rout 6.57, 7.42, 6.39 and 6.29 Mohm. The static bench at tt reads an INL of
0.0049 LSB and a DNL of 0.0095 LSB, and the latch driver bench reads no logic errors at the four
corners.

## Bias lines

Kickback onto VBC (cascode gates, 255 x 4u x 0.3u, Cgd to the sources) is data-dependent, so
non-linear. VBC carries C2 = 1.9 pF of MIM to VDDA plus the cascodes' gate capacitance; VBP carries
C1 = 1.0 pF plus 32.5 pF of source gates. A unary cell's source node moves by less than 10 mV on a
transition (cascode), and with Cgd of 64u x 0.3 fF/um = 19 fF per cell, 15 cells switching move VBC by
15 x 19 fF x 10 mV / 4 pF = 0.7 mV, which changes each cell's current by g_m/I x 0.7 mV x (cascode
shielding, 1/30) < 0.03 % = 0.08 LSB of full scale: within the 0.1 LSB budget. The wideband bench's b
and h2 shares show what remains.

## Drop on VDDA and VBP across the drawn array

The array's 1 mA must move no unit's V_SG by more than 0.1 mV (0.13 % of I_u at g_m/I of 12.6 /V).
A C-only extraction cannot show a drop, so we bound it by hand from the drawn widths and the sheet and
via resistances of the kit's Magic extraction rules (Metal2-5 88 mohm/sq typical and 103 high,
TopMetal1 18 and 21, Via1-4 9 ohm a cut typical and 20 high, TopVia1 2.2 and 4). The VDDA plate is a
slit mesh, because the kit's slot rule forbids metal wider than 30 um: Metal4 columns 6 um wide on an
8 um pitch, Metal5 rows 6 um on 7 um with TopMetal1 rows 5 um wide on them, 16-cut Via4 at every
crossing and 3-cut TopVia1 at every column. VBP carries only gate current, so it has no DC drop. The
hand model is `python3 scripts/array_drop.py`. It places a node at every crossing of the 18 Metal4
columns and 23 Metal5 rows, and each of the 255 units draws I_u from the Metal4 node of its site. The
supply is fed either at both ends of every TopMetal1 row, as drawn for, or at one point in the middle
of the left edge, where the layout's one VDDA label is. Each unit's own path (its 6-cut Via3, Via2 and
Via1, the Metal1 rail of 3.3 by 0.4 um and the Metal3 strap) carries the same I_u in every unit, so
it is a common degeneration:

| case | plate fall, uV | spread over the units, uV | own via stack, uV (every unit alike) |
|---|---|---|---|
| typical, fed along both edges | 1.2 to 7.6 | 6.4 | 21.2 |
| high, fed along both edges | 2.5 to 12.1 | 9.6 | 43.6 |
| typical, fed at one point | 193 to 228 | 35.2 | 21.2 |
| high, fed at one point | 300 to 340 | 39.9 | 43.6 |

A drop common to every unit is a gain, which the least-squares line takes out; what moves one unit
against another is the spread. The first mesh (no TopMetal1 rows, one-cut stacks) spread 175 uV when
fed at one corner, so the rows and six-cut stacks were added. The check by an R-and-C extraction
(`make array-rc`: signoff's Magic extraction with resistance, the array bench at tt without mismatch,
fed at the one VDDA label) puts the 510 unit fingers' V_SG within 10.1 uV of each other (budget
100 uV), 188 uV below the ports' V_SG in common. The cells' currents fall 0.23 to 0.29 % against the
C-only extraction, and the INL moves from 0.0046 to 0.0100 LSB.

## Timing

Cell-to-cell skew at the switch gates <= 20 ps at every corner: one clock buffer drives 19 equal latch
drivers, each loading one unary switch pair's gates (the binary cells carry dummy gate load, half of
the switch width that they lack), so the skew comes mostly from the clock net.

The clock buffer is the kit's sg13g2_buf_16. Its net CLKL carries the 19 latch clock inputs of 15 fF
each (latch driver bench, c_clk_ff) and about 200 um of Metal2 spine, estimated at 0.2 fF/um from the
kit's Magic extraction rules (18 aF/um2 of area, 35 aF/um of fringe per edge, plus coupling), about
330 fF in all. In the dac_core transient at tt, CLK reaches CLKL after 115 ps, and CLKL falls in 106 ps
and rises in 144 ps (10-90 %). The latch drivers' delay follows these edges, their crossing does not.
The net is lumped in the netlists. By hand, a 1 um wide spine (about 20 ohm at 0.1 ohm/sq) driven at its
centre has an Elmore delay under 5 ps to its ends, which a drawn clock net must confirm. In the
transient, the gate crossings of unary and binary cells differ by up to 2 ps at tt and 4 ps at ss_hot,
because the binary cells carry only half the missing gate load (Glitch).

The logic is timed on its routed layout by the kit's stock OpenROAD flow (`make flow`, that is
`python3 scripts/flow.py`, also the sign-off bench flow). The constraints give D7..D0 and RST_N 1 to 4 ns
after the rising edge from a bus on the same clock, and time T14..T0 and B3..B0 against the falling edge,
where the latch drivers capture, with 0.4 ns of latch setup (the master captured with 0.3 to 0.4 ns at
ss_cold) and 0.5 ns of hold. Each corner is read with its own Liberty loaded and a 5 % derate, the RC
11 % high at slow and 11 % low at fast. Measured: setup slack 3.216 ns at the slow corner (q[7] to T0),
hold slack 0.116 ns at the fast corner (the synchroniser's second stage), no router violation and no
marker of the kit's maximal KLayout deck. A run takes about 2 min on two threads. The flow's own LVS
step fails as installed, so it is not run; the gates bench checks the project's own synthesis of the
same RTL in ngspice, and the flow synthesises it again for placement.

## Offset b

<= 0.15 LSB RMS and <= 0.5 LSB pp (limit 1 pp): a square b of 1 LSB pp alone caps SDR at 43 dB.
Sources: clock feedthrough of the latch drivers into the outputs (through the switches' gate-drain
overlap: 12.8u x 0.3 fF/um = 4 fF per gate, equal on both sides when both gates move oppositely) and
supply bounce on VDDA shared by logic-free cells. Measured by the wideband bench.

## Bandwidth (review R11)

Everything on each output but the 2 pF <= 0.27 pF: 204 um of switch drain on each output, the load
resistor's own capacitance and 60 fF of estimated bus wire. Measured (bench kit_numbers): 176 to 179 fF
over the four corners. Pole: 1/(2 pi x 276 ohm x 2.179 pF) = 265 MHz at ss_hot (target 250, limit
150), 292 MHz at tt.

## Power

<= 2.5 mW at tt (limit 3.5): array 1.2 mW (1 mA from 1.2 V), bias 0.04 mW (IREF from VDDA),
latch drivers and clock 0.6 mW, logic 0.6 mW. Measured by the wideband bench over both sequences.

## Noise

Mid-code output noise to fs/2 <= 0.1 LSB RMS. By hand: thermal noise of the 255 unit sources, 4kT gamma
g_m per unit with g_m = 12.6 /V x 3.92 uA = 49 uS, into 250 ohm per side, with the load resistors' own
4kT/R, over 50 MHz: about 6 uV RMS per side, 0.005 LSB. The model bench's .noise run at mid-code
(Sparse solver, every device of the DAC) reads 0.0170 LSB RMS at ss_cold and 0.0198 at ss_hot, an
estimate, because ngspice has no periodic noise analysis (run of the README's table, bench model). The
bench checks that each load resistor makes 0.5 to 2 times its 4kTR; it read 0.97 to 0.98.

## Behavioural model (review D3, R10, R12)

The bench model builds the model at ss_cold and ss_hot from its own block runs on the extracted array:
a .op of dac_array with each cell steered to OUTP in turn and OUTP held from 0 to 0.4 V, copies of one
unit at the array's bias for g_m/I, the .noise run, and dac_core transients without the logic that hold
the calibration steps (each class both ways at codes 16, 128 and 239 less the step, and 8 and 15 unary
cells together). The transistors' run of the fresh sequence C goes beside them and is used only for the
agreement row. The transients run at reltol 1e-4 (500 ps, gear, KLU): at the wideband's 1e-3 the
simulator's own error in C is 0.33 LSB RMS against 1e-4 and lowers the transistors' SDR by 2.5 dB at
ss_hot, which read 3.81 dB of disagreement there (Design failures, model).

Figures of the run of the README's table (`make test` in the work tree, 2026-12-20):

| figure | ss_cold | ss_hot |
|---|---|---|
| g_m/I of a unit, /V | 13.08 | 9.62 |
| sigma of a unit's current, % | 0.732 | 0.547 |
| SDR of C, model / transistors, dB | 58.88 / 58.70 | 59.93 / 59.67 |
| agreement, dB (row sdr_err, at most 1.5) | 0.18 | 0.26 |
| SFDR near fs/3, worst of 30 draws (nominal), dBc | 62.38 (66.21) | 63.28 (66.28) |
| INL and DNL yield, 10,000 draws, % | 100 | 100 |
| mid-code noise to fs/2, LSB RMS | 0.0170 | 0.0198 |
| run, wall / CPU, min | 24.4 / 30.9 | 23.8 / 29.9 |

The bench model_static repeats the .op part and the yield at all four corners in seconds (sigma 0.64 %
at tt, 0.74 % at ff_cold, yield 100 % at every corner, nominal INL 0.0049 LSB and DNL 0.0095 LSB at tt,
equal to the static bench's). The yield agrees with the static run's worst of 30 seeds (INL 0.120, DNL
0.123 LSB), which sits far inside the limits. The SFDR's worst spur sits near DC and comes from the
drawn errors; without them the SFDR is 66.2 dBc, set by the output-voltage dependence of the cells'
currents and the code-dependent steps. The wideband fit's h3 share at ss_hot is -65.4 dB of the signal,
within 1 dB of that nominal SFDR (review R10).

## SDR split (review R7)

SDR >= 46 dB tt, >= 43 dB each corner (limit 40): error RMS <= 0.35 LSB = static 0.1 (+) b 0.15
(+) dynamic 0.3 (+) numerics 0.03, against a signal of 73.9 LSB RMS.

## Numerics (review R7, D2)

The fit needs the output at the T/20 instants, computed rather than interpolated, so every deck makes
ngspice put a time point on each instant. Two sources can do that. A PWL source with a corner at every
instant (the grid) makes each instant a breakpoint, after which ngspice restarts at a tenth of the step
and first order. The corners of an XSPICE triangle at 1 GHz fall on the same instants as temporary
breakpoints, without that restart. Any XSPICE device makes ngspice set trtol to 1 silently, so a deck with
the triangle gives its trtol by `set xtrtol`. The bench takes its sampler and trtol from `finstep.wideband.SIM`
(`--sampler`, `--trtol`); the model's transients keep the grid.

The numerics budget is stated in LSB: the bench's differential output may differ from the next tighter
rung of a ladder by at most 0.03 LSB RMS, sample by sample on the T/20 grid, at tt and at ss_hot, with b
within 0.05 LSB at every phase. `make numerics` runs the wideband bench at both corners, for the header and
cells that signoff writes, and then the ladder (finstep/ladder.py) on a 60-symbol slice of sequence A after
its preamble (symbols 16 to 75), on dac_core driven at T and B as the bench's decks A and B are, with the
array extracted. Its runs are the three rungs (reltol 1e-3, 3e-4 and 1e-4 with the max step halved at each,
500, 250 and 125 ps, gear and KLU, the bench's sampler), the bench's rung with the other sampler, and a
converged reference (reltol 1e-5, 50 ps, the grid). Each run is read against the next tighter rung and
against the reference: RMS over the slice, what is left after one constant and h1 are fitted out (h1 per
phase, as the SDR fit does; this is the part that the SDR fit counts as distortion), and the largest
change of b.

Measured with `python3 -m finstep.ladder --signoff-out build/numerics/signoff --corner tt --runs
0,1,other,ref` and `--corner ss_hot --runs 0,other,ref` (the header and cells of `signoff sim --out
build/numerics/signoff signoff/finstep.toml wideband --corner tt,ss_hot`), array extracted, one ngspice a
run with five to nine other simulations on the machine, so the run times are only a guide; the time
points are the cost to compare:

| corner | sampler, trtol | reltol | max step, ps | RMS to next rung, LSB | after a constant and h1, LSB | b, LSB | RMS to reference, LSB | after a constant and h1, LSB | run, s | time points |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | grid, 7 (the bench's) | 1e-3 | 500 | 0.146 | 0.035 | 0.029 | 0.311 | 0.031 | 267 | 10,851 |
| tt | grid, 7 | 3e-4 | 250 | | | | 0.181 | 0.029 | 384 | 13,318 |
| tt | triangle, 7 | 1e-3 | 500 | 0.270 | 0.120 | 0.145 | 0.383 | 0.118 | 242 | 7,909 |
| tt | triangle, 3 | 1e-3 | 500 | | | | 0.205 | 0.050 | 210 | 8,941 |
| tt | triangle, 2 | 1e-3 | 500 | | | | 0.180 | 0.042 | 276 | 10,080 |
| tt | triangle, 1 | 1e-3 | 500 | | | | 0.127 | 0.022 | 324 | 11,634 |
| tt | grid, 7 (reference) | 1e-5 | 50 | | | | | | 897 | 37,159 |
| ss_hot | grid, 7 (the bench's) | 1e-3 | 500 | | | | 0.427 | 0.087 | 284 | 10,755 |
| ss_hot | triangle, 7 | 1e-3 | 500 | | | | 0.411 | 0.129 | 266 | 7,595 |
| ss_hot | grid, 7 (reference) | 1e-5 | 50 | | | | | | 919 | 35,513 |

The rows of the triangle at trtol 1 to 3 are the ladder's run with the other sampler at that trtol (the
ladder's option `--other-trtol`) on the same slice, header and reference. The b of the triangle at trtol 1
lies 0.016 LSB from the reference's at tt, the grid's 0.040.

The difference from the reference sits in the samples of the output step after the falling clock edge
(phases 11 to 14), where each setting places the step a little earlier or later. The grid's restarts at
every corner also hold the step short through that transition. Without them the triangle at the grid's
own trtol of 7 takes 27 % fewer time points but leaves 0.118 LSB after a constant and h1 at tt, where the
grid leaves 0.031. At trtol 1 the triangle is more accurate than the grid on every count, but a whole deck
A at ss_cold then took 1.30 times as long (1,106 against 848 s, the two side by side, 36,579 against
32,949 time points). At trtol 2 and 3 it is nearer the reference in RMS, but the SDR fit sees more
(0.042 and 0.050 LSB). So no triangle setting is at least as accurate as the grid at no more cost, and the
bench keeps the grid with trtol 7; the triangle stays an option of the bench and the ladder's other run.
Whole decks A on dac_core at ss_cold, written by the bench's deck writer with each sampler on the header
and cells of `signoff sim signoff/finstep.toml wideband --corner ss_cold`, one ngspice each, the three side
by side:

| sampler | SDR, dB | b pp, LSB | bandwidth, MHz | time points | run, s |
|---|---|---|---|---|---|
| grid, trtol 7 (the bench's) | 57.33 | 0.184 | 297.7 | 32,949 | 848 |
| triangle, trtol 7 | 52.86 | 0.172 | 298.6 | 24,212 | 640 |
| triangle, trtol 1 | 58.12 | 0.152 | 297.3 | 36,579 | 1,106 |

The bench's setting still misses the 0.03 LSB RMS to the next rung: 0.146 LSB at tt, with 0.035 LSB left
after a constant and h1 and b within 0.029 LSB (the pending list, row numerics). The ladder of the first
release, on the whole finstep and the schematic array, read 0.202 LSB at tt and 0.263 at ss_hot between its
first two rungs. From the reference the bench's setting reads 0.31 LSB RMS at tt and 0.43 at ss_hot, of
which the SDR fit sees 0.031 and 0.087 LSB; reaching 0.03 LSB RMS costs trtol 0.1 at about 2.8 times the
iterations (design review E1), which the run-time budget cannot carry.

Trap in place of gear was tried on the first release's slice at tt (reltol 1e-3, 500 ps): 11 % fewer time
points, but it left 0.080 LSB after a linear kernel against the 1e-4 rung and moved b by 0.176 LSB, where
gear left 0.054 and 0.061. The bench stays with gear.

## Run time (review R9, D1)

The whole CI run must take at most 150 CPU-minutes (the user time of .ci/run and of every bench in
report.json, nothing else running) and at most 25 min wall on 8 cores, so that two cores finish within
CI's 120 min; every bench's time-out (`minutes`) must be at least twice its time in a whole run. The clean
clone of the first release failed this on a busy machine (design review F1), and the settings alone could
not reach it (design review E1). Measured on a 700-ns slice of deck A at tt, one ngspice alone, device
evaluation is 90 % of the transient and the kit's PSP about 80 %. Of the DAC's 1,012 transistors, 494
are in the latch drivers and 428 in the logic (320 of them in its ten flip-flops), and the logic costs
about 45 % of a whole-DAC transient.

So the wideband bench runs its sequences A and B on dac_core without the logic. T14..T0 and B3..B0 are
driven through 50 ohm with 100 ps edges, moving 150 ps after each rising CLK edge as the logic's outputs
do, and the latch drivers retime them at the falling edge. The deck writer (`finstep.wideband.core_deck`)
is the one that the model's transients use. A third, shorter deck D runs the whole finstep with its logic
on sequence D: reset, a 4-symbol preamble, 60 random codes and a 2-symbol tail, 720 ns. It gives
power_mw, the mean power of both supplies over the 60 codes (row power, tt), and convert_err_lsb (own row
converts, every corner).

For converts, each code's settled level is read at phase 8 of the next window, 1 ns before the next
capture edge, and held against the least-squares line through (code, level), in units of the line's own
gain; the row allows 0.5 LSB. A wrong bit, a swapped pair (of bits or of a cell's GP and GN) or a lost code
moves some level by at least one LSB, and the line fitted to 60 codes takes up at most that code's
leverage, under 8 %, so such a level stays more than 0.9 LSB off. The circuit itself reads 0.05 LSB, its
static nonlinearity. A gain outside 0.7 to 1.3 times the nominal 1.96 mV (a dead, inverted or halved
output) fails the bench.

Sequence A with and without the logic, the same settings (grid, gear, reltol 1e-3, 500 ps, KLU), array
extracted; with the logic by `make logic-record` (`python3 -m finstep.wideband --with-logic` on the header
and cells of `signoff sim signoff/finstep.toml wideband --corner tt,ss_hot`), ss_cold on those of
`--corner ss_cold`:

| corner | SDR with / without the logic, dB | b pp, LSB | largest change of b, LSB | bandwidth, MHz | phases 0 to 10, LSB RMS | deck A, s |
|---|---|---|---|---|---|---|
| tt | 58.29 / 58.99 (0.70 apart) | 0.007 / 0.019 | 0.017 | 278.21 / 278.12 (0.03 %) | 0.0001 | 1,541 / 797 |
| ss_cold | 58.81 / 57.33 (1.48 apart) | 0.163 / 0.184 | 0.023 | 298.36 / 297.74 (0.21 %) | 0.0003 | 1,495 / 848 |
| ss_hot | 56.56 / 56.61 (0.05 apart) | 0.093 / 0.116 | 0.024 | 297.25 / 297.01 (0.08 %) | 0.0002 | 1,435 / 769 |

The settled samples agree: phases 0 to 10 differ by at most 0.0003 LSB RMS. All of the difference lies
in phases 11 to 15, the output step after the falling clock edge (at ss_cold 1.10 LSB RMS at phase 11,
0.27 LSB RMS over all samples and 0.064 LSB after a constant and h1), which is where the simulator's own
error lies (Numerics: 0.31 LSB RMS from the reference at tt, 0.031 after a constant and h1). Each run at the
bench's setting places that step by its own time steps, and the logic's edges change them, so the SDR
moves by up to 1.5 dB and b by up to 0.024 LSB. The bandwidth agrees within 1 % at each corner and the
SDR within 0.1 dB at ss_hot, but at tt and ss_cold the SDR, and at ss_cold and ss_hot b, are not shown
within their bounds at this setting (the pending list, row logic_record); that needs both runs nearer the
reference. The runs without the logic are deck A of the bench alone, at the same settings, on the same
header and cells.

Each bench alone at one corner (`signoff sim -j 1 --out build/time/BENCH signoff/finstep.toml BENCH
--corner C`; the wideband's decks by the bench's deck writer on the header and cells of `signoff sim
signoff/finstep.toml wideband --corner ss_cold`), with five to nine other simulations on the machine's
eight cores, so the CPU time includes their contention:

| bench | corner | what runs | wall, s | CPU, s |
|---|---|---|---|---|
| wideband | ss_cold | A and B side by side, then D, from the two rows below | about 1,430 | about 2,040 |
| (deck A on dac_core) | ss_cold | | 848 | |
| (deck D, whole finstep) | ss_cold | | 564 | 497 |
| model | ss_cold | first release's run, three ngspice at once | 720-780 | 1,850 in a whole run |
| glitch | ss_cold | | 230 | 194 |
| gates | tt | | 230 | 219 |
| switch_node | ss_cold | | 146 | 114 |
| model_static | ss_cold | | 24 | 19 |
| headroom | ss_cold | | 14 | 14 |
| rout | ss_cold | | 12 | 12 |
| static | tt | 30 mismatch samples, one at a time | 523 | 493 |
| logic | none | Icarus | 17 | 17 |
| flow | none | OpenROAD, two threads | 166 | 157 |
| signoff/cs_array.toml | tt | the whole run: DRC, LVS, extraction, the array's 30 samples, its fault | 213 | 202 |

Deck B is as long as A (654 against 640 s with the triangle sampler at ss_cold), so the wideband line
takes B at A's time. With the logic, deck A took 1,495 s at ss_cold, so A and B on dac_core cost 0.57 of
that, and the bench's CPU time at ss_cold falls from 49 to about 34 CPU-minutes with D included. The
other corners are shorter (deck A 797 s at tt, 769 s at ss_hot; D 529 and 432 s).

Summed over a whole run (the wideband and the model at their corners; glitch, switch_node, headroom, rout
and model_static at four corners; gates, static's 30 samples, logic and flow once; the planted faults'
reruns of static, headroom, model_static and logic; signoff/cs_array.toml), these figures come to about
240 CPU-minutes: the wideband 126 at four corners, the model 61 at two (the first release's whole run;
its decks are unchanged), static with its fault 16, glitch 13, switch_node 8 and the rest under 10. They
were taken beside five to nine other simulations. A Newton iteration cost 9 ms on an idle machine
against 15 ms under the first release's CI load, so the idle sum lies between about 145 and 240
CPU-minutes, and the 150 CPU-minute budget is not shown (the pending list, row run_time). The clean-clone
run on an idle machine settles it.

signoff counts commands, not the ngspice processes that a command starts, so the Makefile bounds both from
`nproc`: each command bench (wideband, model) runs at most FINSTEP_SPICE_JOBS = 2 decks at once, and
`signoff run -j` gets nproc / 2, four commands on 8 cores and one on 2. A run then holds at most as many
ngspice processes as cores. `finstep.wideband.run_decks`, which the model uses too, starts the longest
transients first, so the wideband runs A and B side by side and then D (24 min at ss_cold alone), and the
model runs C beside its longer calibration deck and then the other (about 1.4 times its 12-13 min with
three at once). On 8 cores the wall time is at least the CPU time over eight cores and at least the
wideband's 24 min a corner, about 25 to 30 min; on 2 cores it is about half the CPU time, 75 to 120 min.

Time-outs (`minutes`), each at least twice the bench's time in a whole run, counting the contention on two
cores: wideband 70 (24 alone), model 50 (about 17 alone with two decks at once; 24 in the first release's
whole run with three), gates 15 (4 alone; it hit its 10 in the failed clean clone), flow 15 (3 alone;
it also hit its 10), glitch 15 (4), switch_node 10 (2.5), model_static 5 (0.4); the plain decks without
a key keep signoff's 30 (static's samples take 17 s each).

## Crossed corners

Outside CI, `make crossings` runs each block's shortest bench once at seven corners that the
specification's four do not reach, through benches/crossings/crossings.toml (`signoff run --only spec`,
two ngspice at once, about 40 min; the array extracted as in the whole-DAC runs). Its rows copy the
project's limits. The lowered crossing rests on the latch driver's NMOS beating its PMOS, so the
process skews matter most there.

| corner | process | VDDA, VDDD | temperature | rppd, MIM |
|---|---|---|---|---|
| sf_cold, sf_hot | slow NMOS, fast PMOS | 1.08 V | -40 C, 105 C | typical |
| fs_cold, fs_hot | fast NMOS, slow PMOS | 1.08 V | -40 C, 105 C | typical |
| ff_hot_low | ff | 1.08 V | 105 C | bcs |
| ss_bcs_cold | ss | 1.08 V | -40 C | bcs |
| ff_wcs_hot | ff | 1.32 V | 105 C | wcs |

| row (limit) | sf_cold | sf_hot | fs_cold | fs_hot | ff_hot_low | ss_bcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|---|---|
| headroom, mV (>= 50) | 83 | 106 | 69 | 84 | 106 | 62 | 198 |
| rout, Mohm (>= 0.7) | 6.62 | 4.42 | 7.23 | 5.86 | 3.63 | 7.50 | 3.62 |
| switch node, mV (<= 30) | 23.7 | 27.5 | 23.6 | 26.1 | 24.2 | 26.7 | **41.1** |
| skew, ps (<= 20) | 2.4 | 2.7 | 2.7 | 3.0 | 2.1 | 3.4 | 1.6 |
| glitch, pV s (<= 1) | 0.71 | 0.78 | 0.65 | 0.71 | 0.67 | 0.57 | **1.14** |
| latch logic errors (= 0) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| gates mismatches (= 0) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| both switches off together | yes | yes | yes | yes | yes | yes | yes |
| array INL without mismatch, LSB | 0.005 | 0.006 | 0.005 | 0.005 | 0.007 | 0.005 | 0.007 |

These figures are from `make crossings` with the 0.8u, 0.18u switch (39.7 min wall and 60 CPU-minutes,
beside the whole-DAC sign-off run). The first pass, with the former 16u, 0.13u switch, read the glitch
over 1 pV s at sf_cold (1.04), sf_hot (1.17), fs_hot (1.09), ff_hot_low (1.001) and ff_wcs_hot (1.59),
and the switch node at 32.7 mV at ff_wcs_hot. The new switch clears the glitch at six crossed corners.

The latch driver works at every crossed corner, and sf does not raise its crossing. Two rows miss, both
at ff_wcs_hot, where the on-switch's V_SG is the lowest and the swing the largest (276 mV). With its
output high the switch has only about 130 mV across it, so the common-source node follows its output,
and the node falls 41.1 mV while the new switch's drain is still low. A narrower switch would lift the
node, but the lift comes out of the cascode's headroom, whose margin at ss_cold is now 58 mV against
50, so both misses are listed, not mended. The glitch there (1.14 pV s) tracks the wcs load resistance.
No crossing was mended, so there is no configuration of mended crossings in CI.
