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
the calibration steps. Each class steps one cell both ways at codes 16, 128 and 239 less the step, and
the unary class also steps 8 and 15 cells about mid-code (64 to 192, 8 to 248) and 7 cells from mid-code
to either side (16 to 128, 128 to 240). The transistors' run of the fresh sequence C goes beside them and
is used only for the agreement row. The transients run at reltol 1e-4 (500 ps, gear, KLU): at the
wideband's 1e-3 the simulator's own error in C is 0.33 LSB RMS against 1e-4 and lowers the transistors'
SDR by 2.5 dB at ss_hot, which read 3.81 dB of disagreement there (Design failures, model).

A move of 112 to 207 LSB to the next base code leaves a slow tail in the output. After a move from 128
to 16 it peaks at 0.018 LSB four symbols later and still falls by about 0.002 LSB a symbol 10 to 22
symbols after the move, while moves upwards leave less than 0.004 LSB. Each step pair (rise, hold, fall,
hold) therefore has the drift taken out as a line through the base level before the rise and after the
fall, which are at the same code. Before this the bases were held 6 symbols and the drift (up to 0.02
LSB across a pair) bent the step shapes. A unary step's shape is quadratic in the start and end codes
(six shapes a direction, least squares over its seven calibration steps), because a wide step from or to
the side of the range does not look like a narrow step at its midpoint. A binary cell's shape is the
mean along the output's path of a shape quadratic in the code, fitted to its three one-cell steps.

The transients also settle up to 0.03 LSB away from the .op's levels. At ss_hot the calibration's held
codes lie 0.032 x + 0.012 x^2 - 0.065 x^3 LSB off, with x = (c - 127.5) / 127.5, and the late samples of
the transistors' C show the same cubic against the model (-0.078 x^3). We take the gate drive as the likely
cause (ideal sources in the .op, latch drivers in the transients), which is not shown yet. The model adds
this cubic, fitted to the held codes of its own calibration decks, to the .op's transfer.

The bench ran as `signoff sim --out build/model_ss_hot signoff/finstep.toml model --corner ss_hot` and the
same at ss_cold (2026-12-20, the array merged with its drawn junctions), before the cubic was added: it
read an agreement of 0.45 dB at ss_cold and 0.42 dB at ss_hot and an SFDR of 64.90 and 67.22 dBc. The
table gives the model as committed on the same block runs (`python3 -m finstep.model --post DIR` on each
run folder), with the figures of the README's table in parentheses:

| figure | ss_cold | ss_hot |
|---|---|---|
| g_m/I of a unit, /V | 13.08 | 9.62 |
| sigma of a unit's current, % | 0.732 | 0.547 |
| SDR of C, model / transistors, dB | 59.75 / 59.41 (58.88 / 58.70) | 61.14 / 60.89 (59.93 / 59.67) |
| agreement, dB (row sdr_err, at most 1.5) | 0.34 (0.18) | 0.25 (0.26) |
| SFDR near fs/3, worst of 30 draws, dBc | 65.17 (62.38) | 66.12 (63.28) |
| SFDR near fs/3 without drawn errors, dBc | 67.29 (66.21) | 67.29 (66.28) |
| INL and DNL yield, 10,000 draws, % | 100 | 100 |
| mid-code noise to fs/2, LSB RMS | 0.0170 | 0.0198 |
| bench run, wall / CPU, min | 24.3 / 53.5 | 21.2 / 48.7 |

Both runs shared the machine with other simulations (alone a corner took 12 to 13 min), so their wall
times lie above the bench's 20 min budget and within its 30 min time-out.

The bench model_static repeats the .op part and the yield at all four corners in seconds (sigma 0.64 %
at tt, 0.74 % at ff_cold, yield 100 % at every corner, nominal INL 0.0049 LSB and DNL 0.0095 LSB at tt,
equal to the static bench's). The yield agrees with the static run's worst of 30 seeds, which sits
far inside the limits.

### Against a transistor sine

`make model-sine SINE_CORNER=ss_hot` (the bench model_sine, outside CI) runs the model's own .op and
calibration decks and, beside them, a transistor transient of a 256-symbol sine at bin 83 (near fs/3) on
dac_core without the logic, driven at T and B through 50 ohm, after the sine's last 32 symbols. Both the
transistors' and the model's outputs are reduced to their residue after a per-phase linear fit on the
codes, a constant and h1 over the current and the previous code. This takes out the quantisation, which
the previous code carries into the output through the settling: with the current code alone, spurs of
the previous code's quantisation at -60.5 dBc set the SFDR of both. With three or more codes the fit
takes up part of a real HD3 through the codes' quantisation (1.3 dB at three, 2 dB at six). HD2 and
HD3 are the residue's bins at 2 and 3 times the carrier, folded below fs/2, in dBc of y's carrier.
At ss_hot the calibration decks changed after the sine had run, so the model below comes from the block
runs of the model bench above and the transistors from the sine of `make model-sine SINE_CORNER=ss_hot`,
put together by `python3 -m finstep.model_sine --post DIR` (the transistors' sine does not depend on the
calibration).

| ss_hot, dBc | HD2 | HD3 | SFDR |
|---|---|---|---|
| transistors | -75.42 | -66.58 | 66.58 |
| model | -79.47 | -68.68 | 68.68 |
| earlier model (midpoint shapes) | -76.20 | -70.81 | 70.81 |

At ss_cold the whole comparison comes from `make model-sine SINE_CORNER=ss_cold`, its own calibration
decks and sine, with the model as committed applied to its run folder by `python3 -m finstep.model_sine
--post DIR` (the bench's own post ran before the settled levels' cubic was added and read HD3 -73.03):

| ss_cold, dBc | HD2 | HD3 | SFDR |
|---|---|---|---|
| transistors | -73.07 | -67.36 | 67.36 |
| model | -75.44 | -69.07 | 69.07 |

The target, the model's HD3 within 2 dB of the transistors', is met at ss_cold (1.71 dB low, residues
0.025 LSB RMS apart) and missed by 0.1 dB at ss_hot: there the model reads HD3 2.10 dB low, against 4.23
dB for the earlier model, and the residues differ by 0.026 LSB RMS (0.033 for the earlier model).
Attempts, all on the same ss_hot sine and calibration decks (the earlier model on decks with 14 symbols
of settling):

| shape of a unary step | drift fitted out | HD3, dBc | residue difference, LSB RMS |
|---|---|---|---|
| midpoint, piecewise linear over three bases, plus a term in the cells switching together | no | -70.81 | 0.033 |
| path mean of a quadratic, from the three one-cell steps | yes | -75.46 | 0.070 |
| the same | no | -69.75 | 0.068 |
| path mean of a quadratic, all seven unary steps | yes | -75.12 | 0.062 |
| quadratic in start and end, all seven unary steps | yes | -72.34 | 0.030 |
| the same | no | -74.40 | 0.042 |
| the same, start taken from the previous symbol's unsettled output | yes | -73.9 to -80.7 | 0.033 to 0.074 |
| quadratic in start and end, all seven unary steps, settled levels' cubic added (the model) | yes | -68.68 | 0.026 |

What remains is likely in the sine's wide and fast transitions: they move up to 217 LSB (seven in ten
more than 100), each before the bias and common-source nodes have recovered from the last, and the slow
tail above follows every move, while the model superposes single transitions within 6 symbols. The
model's SFDR (65.2 dBc at ss_cold, 66.1 at ss_hot) may therefore be optimistic by about 2 dB, which
still meets the stretch row's 50 dBc with a wide margin. The wideband fit's h3 share at ss_hot was -65.4 dB of the signal,
within 1.2 dB of the transistors' residue HD3 in the sine (review R10).

## SDR split (review R7)

SDR >= 46 dB tt, >= 43 dB each corner (limit 40): error RMS <= 0.35 LSB = static 0.1 (+) b 0.15
(+) dynamic 0.3 (+) numerics 0.03, against a signal of 73.9 LSB RMS.

## Numerics (review R7, D2)

Sample instants are breakpoints (a PWL corner every T/20), so samples are computed, not interpolated.
The numerics budget is stated in LSB: the bench's differential output may differ from the next tighter
rung of a ladder by at most 0.03 LSB RMS, sample by sample on the T/20 grid, at tt and at ss_hot, with
b within 0.05 LSB at every phase. `make numerics` runs the wideband bench at both corners and then the
ladder on a 60-symbol slice of sequence A after its preamble (symbols 16 to 75). The ladder's decks come
from the bench's own deck writer, around the header and cells that signoff wrote for the bench. Its
rungs are reltol 1e-3, 3e-4 and 1e-4 with the max step halved at each (500, 250, 125 ps), gear and KLU.
We also print what is left of each difference after a constant and a linear kernel are fitted out
phase by phase, which is the part that the SDR fit counts as distortion.

Measured on the schematic array with `make numerics`, that is `signoff sim -j 2 --out
build/numerics/signoff signoff/finstep.toml wideband --corner tt,ss_hot` and then `python3 -m
finstep.ladder --signoff-out build/numerics/signoff --corner tt,ss_hot --jobs 4` (four ngspice at once,
with two to four other simulations on the machine):

| corner | reltol | max step, ps | RMS to next rung, LSB | after a linear kernel, LSB | b, LSB | run, s | time points |
|---|---|---|---|---|---|---|---|
| tt | 1e-3 | 500 | 0.202 | 0.053 | 0.036 | 469 | 10,999 |
| tt | 3e-4 | 250 | 0.099 | 0.018 | 0.025 | 682 | 14,194 |
| tt | 1e-4 | 125 | | | | 981 | 20,106 |
| ss_hot | 1e-3 | 500 | 0.263 | 0.088 | 0.084 | 435 | 10,668 |
| ss_hot | 3e-4 | 250 | 0.089 | 0.019 | 0.023 | 660 | 13,659 |
| ss_hot | 1e-4 | 125 | | | | 945 | 19,432 |

No rung meets 0.03 LSB RMS, so the check is missed (the pending list, row numerics). The difference sits
in phases 11 to 14, the samples of the output step after the falling clock edge (0.82 LSB RMS at phase
11 at tt between the first two rungs): each rung places that step a little earlier or later. A linear
kernel takes most of it out, so the SDR sees much less: 0.053 LSB at tt and 0.088 LSB at ss_hot at the
bench's setting, 0.018 and 0.019 LSB at reltol 3e-4. At ss_hot the bench's setting also moves b by
0.084 LSB. The bench keeps gear, reltol 1e-3 and 500 ps, because the next rung costs 1.45 times the run
time (682 against 469 s at tt) and a bench process already takes 24-25 min. Its SDR reads low, which is
the safe side of the sdr row. The whole-bench figures at that setting were SDR 57.40 dB at tt and
54.83 dB at ss_hot, b 0.016 and 0.088 LSB pp.

Trap in place of gear was tried on the same slice at tt (reltol 1e-3, 500 ps): 11 % fewer time points,
but against the 1e-4 rung it leaves 0.080 LSB after a linear kernel and moves b by 0.176 LSB, where gear
leaves 0.054 and 0.061. The bench stays with gear.

## Run time (review R9, D1)

Each wideband process must take at most 25 min at every corner with the extracted array in place. The
whole CI run should take 30 min, never above 45 min, and at most 180 CPU-minutes. The whole DAC holds
about 1,020 MOS devices (array, bias and load 50 with one source instance per cell, switches and dummies
46, latch drivers 19 x 26 = 494, the clock buffer, logic 428). The project's extraction of the array keeps
the schematic's 38 devices in cs_array and adds 348 capacitors. A run is 2.24 us (224 symbols: reset,
synchroniser, the 10-symbol preamble, 200 codes and the tail), and decks A and B run side by side.

The records hold 14.8 time points per ns at tt and 14.3 at ss_hot. Every quiet T/20 interval holds 4.4
of them, and the two intervals that start at the clock edges hold 23.5 and 25.7. ngspice cuts the step
to a tenth after each breakpoint and restarts at first order, so the T/20 grid alone costs about 4.4
points per interval, not one: a 1 kohm, 1 pF RC driven by a sine over 100 ns takes 2.1 points per ns
without the breakpoint source and 8.9 with it. So the grid sets about 60 % of the points and the clock,
data and logic edges the rest.

Levers, measured on the ladder's slice at tt (reltol 1e-3, 500 ps, one ngspice each, two at a time):

| setting | run, s | time points | result |
|---|---|---|---|
| KLU (the bench's) | 476 | 10,999 | kept |
| Sparse | 525 | 10,999 | outputs within 2 nV of KLU's; KLU is 1.10 times faster |
| ramps that start on the grid instead of centred on it | 460 | 10,386 | 6 % fewer points, but every edge moves by 50 ps; not taken |
| trap | 410 | 9,809 | less accurate (Numerics); not taken |
| reltol 3e-4, 250 ps | 682 | 14,194 | 1.45 times the time (Numerics) |
| reltol 1e-4, 125 ps | 981 | 20,106 | 2.1 times the time |

The preamble stays at its 10-symbol minimum. Whole runs of the wideband bench (gear, KLU, reltol 1e-3,
500 ps), with six to ten ngspice processes on the machine's eight cores:

| corner | array | command | A, s | B, s |
|---|---|---|---|---|
| tt | schematic | `signoff sim -j 2 --out build/numerics/signoff signoff/finstep.toml wideband --corner tt,ss_hot` | 1,489 | 1,489 |
| ss_hot | schematic | the same | 1,412 | 1,418 |
| ss_cold | extracted | `signoff sim -j 1 --out build/numerics/signoff_ss_cold signoff/finstep.toml wideband --corner ss_cold` | 1,484 | 1,478 |
| tt | extracted | `signoff sim -j 2 --out build/numerics/signoff_extracted signoff/finstep.toml wideband --corner tt,ff_cold` | 1,427 | 1,399 |
| ff_cold | extracted | the same | 1,383 | 1,412 |

The user time of each command was 94 CPU-minutes for tt and ss_hot, 49 for ss_cold and 94 for tt and
ff_cold. In the whole CI run the processes take longer, because the other benches run beside them. The
clean-clone `.ci/run` of commit c51f9a5 (8 cores, CI=true, empty HOME, the 0.8u switch and the array
extracted) took 36 min wall and 233 CPU-minutes, and its wideband processes, from each corner's
command.log (run_s_a, run_s_b), took:

| corner | A, s | B, s |
|---|---|---|
| tt | 1,644 | 1,577 |
| ss_cold | 1,665 | 1,636 |
| ss_hot | 1,560 | 1,502 |
| ff_cold | 1,589 | 1,593 |

So both the 25 min per process and the 180 CPU-minutes are missed (the pending list, row run_time).
The wall time stays within the 45 min bound but over the 30 min aim. The bench's `minutes` is 45.

With the model and the flow added, the work tree's `make test` of 2026-12-20 (8 cores, the run of the
README's table) took 33.8 min wall and 228 CPU-minutes (user time). Its wideband processes took 26.0 to
28.1 min (tt 26.7 / 27.2, ss_cold 28.1 / 28.1, ss_hot 26.0 / 26.1, ff_cold 26.9 / 26.5 min for A / B),
and the model bench 24.4 min at ss_cold and 23.8 min at ss_hot (30.9 and 29.9 CPU-minutes, three
ngspice each), against its budget of 20 min; alone it takes 12 to 13 min. The flow bench takes about
2 min. The model's time-out is 30 min, because beside the eight wideband processes its first run in a
whole sign-off stopped at 20 (Design failures).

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
