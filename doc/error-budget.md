# Finstep error budget

The budget comes before the sizes: each size in the schematics cites its section here. Hand analysis
uses the kit's numbers; where a number was simulated, the run is named. The runs are
`signoff sim signoff/finstep.toml BENCH --corner CORNER` on the schematic (xschem netlists with the
estimated wire loads of dac_array), and the kit-figure bench is `kit_numbers`.

Conventions: I_u = 1 mA / 255 = 3.922 uA; 1 LSB = 1.96 mV differential; corners as in the
specification's section 2.1 (tt, ss_cold, ss_hot, ff_cold).

## Kit figures used (bench kit_numbers)

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| V_SG of a unit source (w 8u, l 2u) at I_u, mV | 489 | 553 | 505 | 456 |
| V_SG of a unary switch (w 16u, l 0.13u, bulk on source) at 16 I_u, mV | 511 | 618 | 534 | 484 |
| gate capacitance of a unary switch, on / off, fF | 19.7 / 14.7 | 17.9 / 13.6 | 18.5 / 14.1 | 21.0 / 15.5 |
| gate capacitance of one unit source, fF | 128 | 114 | 119 | 139 |
| load resistor (rppd w 4u, l 3.59u), ohm | 250.1 | 272.0 | 276.1 | 225.9 |
| capacitance on each output besides the 2 pF, fF | 205 | 205 | 206 | 205 |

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
The drawn array (second issue) gives one instance per unit and the true dW/dL statistics.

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

- switch w 16u with its bulk on the common source: 90 mV lower than w 4u with bulk on VDDA;
- cascode w 4u per unit (64u per unary cell), l 0.3u: V_DSAT about 0.1 V;
- bias_mirror's R1 = 7.8 kohm sets V_SD of the sources through IREF x R1 = 0.25 V.

Measured (bench headroom, node voltages only, margin before full scale moves 0.1 LSB; VDDA falling /
outputs rising): tt 144 / >300 mV, ss_cold 61 / 326 mV, ss_hot 84 / 303 mV, ff_cold 162 / 271 mV.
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

| corner | excursion, mV | rise | fall | skew, ps | CLK to crossing, ps | crossing / VDDD |
|---|---|---|---|---|---|---|
| tt | 18.6 | 18.6 | 11.7 | 5.3 | 250 | 0.42 |
| ss_cold | 21.8 | 21.8 | 19.0 | 6.3 | 383 | 0.43 |
| ss_hot | 26.9 | 26.9 | 14.7 | 7.0 | 380 | 0.41 |
| ff_cold | 22.8 | 15.1 | 22.8 | 4.1 | 173 | 0.40 |

On the schematic array (5 fF of estimated wire on each node) ss_hot read 31.0 mV, limited by the rise,
and ff_cold 27.5 mV, limited by the fall, so moving the crossing helps one corner and hurts the other.
Four changes were tried on the schematic array at ss_hot, none taken:

| change | ss_hot, mV (rise / fall) | note |
|---|---|---|
| CLKB inverter PMOS M9 2.8u to 1.4u | 40.5 (20.2 / 40.5) | crossing 0.30 VDDD: both switches on too long |
| output inverters 1.4 times wider | 46.0 (46.0 / 15.7) | crossing 0.47 VDDD: the slave slows |
| make-before-break interlock on the output pull-ups | 131.7 (15.6 / 131.7) | crossing 0.06 VDDD |
| 30 fF MIM from each node to VDDA | 21.9 (21.9 / 11.7); ff_cold 19.2 | glitch at tt 1.01 to 1.21 pV s |

The latch driver's own bench (`make latch-bench`; benches/latch_driver.sp) drives the project's 16u
pair with a common-source node of 62.75 uA and 30 fF, lighter than the drawn array's. It prints the
crossing, the delay from CLK, and `both_off`, set when the more-on switch's drive V(CS) - V(gate)
falls below the drive at which one such switch carries a tenth of the cell's current:

| corner | crossing / VDDD | CLK to crossing, ps (rise / fall) | least drive, mV | off level, mV | both_off |
|---|---|---|---|---|---|
| tt | 0.41 | 130 / 130 | 59 | 389 | 1 |
| ss_cold | 0.42 | 192 / 190 | 183 | 510 | 1 |
| ss_hot | 0.39 | 189 / 188 | 124 | 394 | 1 |
| ff_cold | 0.43 | 92 / 93 | -75 | 377 | 1 |

So both switches are off together for a moment at every corner: the lowered crossing bounds the
excursion, it does not keep one switch on. A crossing low enough for that (the interlock above) lets
both switches conduct for too long, and the node falls by V_SG(I) - V_SG(I/2), about 130 mV.

## Glitch

The bench `glitch` (benches/glitch.sp, written by `python3 -m finstep.glitch --deck`) runs dac_core
alone for 33 symbols, with T and B driven through 50 ohm and 100 ps edges just after each rising
clock edge. Each pick a -> b is scheduled a, a, b, a, and a group entered by a step of more than one
code gets one more symbol at a first, so that the step into a has settled before the period a -> a.
The net glitch impulse of a pick is the integral over the period of b, from its rising clock edge, of
y(a -> b) - y(a -> a) - (delta / 255) (y(0 -> 255) - y(0 -> 0)) (second seed paper, section 5.1;
review D4). The period before carries the same periodic offset, and the scaled full-scale step takes
out the linear settling, so a pure offset b reads zero. The post refuses a record that is short,
garbled or off the expected levels. At tt, reltol 1e-4 with a 20 ps step read within 0.03 pV s of the
bench's reltol 1e-3 and 50 ps, which take about 3 min a corner.

Measured (`signoff sim signoff/finstep.toml glitch --corner C`, array extracted), pV s:

| corner | glitch_pvs | 15->16 | 16->15 | 127->128 | 128->127 | 239->240 | 240->239 |
|---|---|---|---|---|---|---|---|
| tt | 1.07 | 1.07 | 0.39 | 0.43 | -0.31 | -0.38 | -0.91 |
| ss_cold | 1.20 | 1.20 | 0.56 | 0.41 | -0.26 | -0.58 | -0.97 |
| ss_hot | 1.26 | 1.26 | 0.57 | 0.45 | -0.33 | -0.60 | -1.14 |
| ff_cold | 0.91 | 0.91 | 0.28 | 0.38 | -0.31 | -0.25 | -0.78 |

The row (<= 1 pV s) is missed at tt, ss_cold and ss_hot. The glitch is the transition itself: at tt
nearly all of it lies in the 1.5 ns after the capture edge, and the settled levels differ by under
0.01 LSB. Each pick splits into a part that changes sign with the direction (about 0.35-0.45 pV s,
as if the unary cell steered 10-15 ps before the binary cells it replaces) and a part that keeps
its sign in both directions, positive near code 16 and negative near code 240 (about 0.4-0.9 pV s).
The second grows with the common-source capacitance: 30 fF more on each node raised it by 0.2 pV s at
tt, and the drawn array's drain bars raised tt from 1.01 (schematic) to 1.07 pV s. We read it as the
node moving between its resting values with the on-switch's drain low and high (the 0.13u switch's
drain-induced barrier lowering): each switching cell's C_cs dV flows into or out of its new output. A
0.18u switch at 1.4u per unit cut that part from 0.58 to 0.49 pV s at tt on the schematic array, but
its gates move more slowly and the other part rose from 0.43 to 0.55, so it was not taken.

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
hand model is `python3 scripts/array_drop.py`:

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
drivers, each loading one unary switch pair's gates (binary cells carry dummy gate load: 16u of
switch gate on every driver output), so the skew comes from the clock net only.

## Offset b

<= 0.15 LSB RMS and <= 0.5 LSB pp (limit 1 pp): a square b of 1 LSB pp alone caps SDR at 43 dB.
Sources: clock feedthrough of the latch drivers into the outputs (through the switches' gate-drain
overlap: 16u x 0.3 fF/um = 5 fF per gate, equal on both sides when both gates move oppositely) and
supply bounce on VDDA shared by logic-free cells. Measured by the wideband bench.

## Bandwidth (review R11)

Everything on each output but the 2 pF <= 0.27 pF: 255 um of switch drain on each output, the load
resistor's own capacitance and 60 fF of estimated bus wire. Measured (bench kit_numbers): 205 fF at
every corner. Pole: 1/(2 pi x 276 ohm x 2.205 pF) = 262 MHz at ss_hot (target 250, limit 150),
289 MHz at tt.

## Power

<= 2.5 mW at tt (limit 3.5): array 1.2 mW (1 mA from 1.2 V), bias 0.04 mW (IREF from VDDA),
latch drivers and clock 0.6 mW, logic 0.6 mW. Measured by the wideband bench over both sequences.

## Noise

Mid-code output noise to fs/2 <= 0.1 LSB RMS (model input, stated as an estimate): thermal noise of the
255 unit sources, 4kT gamma g_m per unit with g_m = 12.6 /V x 3.92 uA = 49 uS, into 250 ohm per side,
with the load resistors' own 4kT/R, over 50 MHz: about 6 uV RMS per side, 0.005 LSB; flicker noise of
the sources is below that above 1 MHz. The model's .noise run (third issue) replaces this estimate.

## SDR split (review R7)

SDR >= 46 dB tt, >= 43 dB each corner (limit 40): error RMS <= 0.35 LSB = static 0.1 (+) b 0.15
(+) dynamic 0.3 (+) numerics 0.03, against a signal of 73.9 LSB RMS.

## Numerics (review R7)

Sample instants are breakpoints (a PWL corner every T/20), so samples are computed, not interpolated.
The tt rerun with a tenth of the reltol and half the max step must move SDR < 0.3 dB and b < 0.05 LSB;
the cheapest settings that pass stay. Measured at tt (the wideband bench of `signoff run
signoff/finstep.toml`, then `python3 -m finstep.wideband --corner tt --reltol 1e-4 --max-step 250e-12`,
the same decks with the kit's tt models): reltol 1e-3 and 500 ps gave SDR 57.40 dB, b 0.016 LSB pp;
reltol 1e-4 and 250 ps gave 58.67 dB and 0.026 LSB pp. SDR moved 1.27 dB: the numerics take more than
their 0.03 LSB share at reltol 1e-3 (about 0.1 LSB RMS), and the check is missed (signoff/pending:
numerics). The bench keeps reltol 1e-3 for run time; its SDR reads low.

## Run time (review R9)

The kit's PSP costs about 7 us per device per Newton iteration on an idle machine, and about twice that
with eight simulations at once. Device count of the whole DAC: array, bias and load 50 (one source
instance per cell), switches and dummies 46, latch drivers 19 x 26 = 494, clock buffer 1 kit cell,
logic 428: about 1,020 MOS devices. A wideband run is 2.24 us (224 symbols: reset, synchroniser,
preamble, 200 codes, tail) with a breakpoint every T/20. Measured (signoff run, all four corners at
once, eight ngspice processes on eight cores): 31-35 min per process at tt, ss_hot and ff_cold, 47 min at ss_cold; a
150 ns slice costs 2,096 time points and 5,587 Newton iterations at reltol 1e-3 (1.4 times more at
reltol 1e-4 or with trtol 0.5). The budget of 30 min per run is missed (signoff/pending: run_time);
the bench's `minutes` is 75.

## Crossed corners

Outside CI, `make crossings` runs each block's shortest bench once at seven corners that the
specification's four do not reach, through benches/crossings/crossings.toml (`signoff run --only spec`,
two ngspice at once, about 32 min; the array extracted as in the whole-DAC runs). Its rows copy the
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
| headroom, mV (>= 50) | 90 | 121 | 72 | 96 | 119 | 64 | 213 |
| rout, Mohm (>= 0.7) | 5.38 | 3.66 | 5.73 | 5.03 | 2.84 | 5.87 | 2.87 |
| switch node, mV (<= 30) | 20.6 | 25.3 | 19.4 | 22.7 | 21.3 | 23.2 | **32.7** |
| skew, ps (<= 20) | 5.8 | 6.3 | 5.6 | 6.3 | 5.5 | 6.3 | 4.4 |
| glitch, pV s (<= 1) | **1.04** | **1.17** | 0.97 | **1.09** | **1.001** | 0.86 | **1.59** |
| latch logic errors (= 0) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| gates mismatches (= 0) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| latch crossing / VDDD | 0.38 | 0.37 | 0.43 | 0.38 | 0.36 | 0.42 | 0.38 |
| latch CLK to crossing, ps | 151 | 146 | 167 | 161 | 124 | 192 | 93 |
| both switches off together | yes | yes | yes | yes | yes | yes | yes |
| array INL without mismatch, LSB | 0.005 | 0.006 | 0.005 | 0.005 | 0.007 | 0.005 | 0.007 |

The latch driver works at every crossed corner, and sf does not raise its crossing: it reads
0.37-0.38 VDDD there, against 0.41 at tt. Two rows miss. The switch node misses at ff_wcs_hot, by the
fall: there the on-switch's V_SG is the lowest and the swing the largest (276 mV), so with its output
high the switch has only about 130 mV across it, and the node, at rest 406 mV, dips to 374 mV while
the new switch's drain is still low. About 20 mV of that is the node's own dependence on the output
voltage, not the driver. A narrower switch would lift the node, but the lift comes out of the
cascode's headroom, whose margin at ss_cold is 61 mV against 50, so it is listed, not mended. The
glitch row misses at five crossed corners as at three of the four main ones; it tracks the load
resistance (0.86 pV s with bcs rppd, 1.59 with wcs at ff and 105 C).
No crossing was mended, so there is no configuration of mended crossings in CI.
