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

The common-source node may move <= 30 mV during a transition: the latch driver's lowered crossing
keeps one switch on; if both gates sat at V_x together, the node would rise by V_x + V_SG(I/2) - V_SG(I).
With full-swing gates that move in 45-100 ps, the crossing that serves best lies at 0.3-0.45 VDDD: the
switch being turned on gets its gate first (the slave's pull-ups act on CLK, its pull-downs one
inverter later). Measured in a dac_core transient with every bit toggling each period (`make
core-check`, benches/core_toggle.sp, 52 ns at tt; the other corners with the same deck's .lib, .param
and .temp lines set to the corner): worst of the node's rise and fall, unary cell, 22 mV tt, 28 mV
ss_cold, 32 mV ss_hot, 30 mV ff_cold; the budget is missed by 2 mV at ss_hot (signoff/pending:
switch_node). The same run at tt: clock buffer 115 ps, CLK to gate crossing 250 ps, skew over cells 18,
4, 3 and 0 of 5.3 ps (budget 20 ps).
The latch driver's own bench (`make latch-bench`, tt) prints the crossing (0.41 VDDD), the delay from
CLK falling (124 ps, 0.2 ps apart for the two data directions) and the energy per cycle.

## Bias lines

Kickback onto VBC (cascode gates, 255 x 4u x 0.3u, Cgd to the sources) is data-dependent, so
non-linear. VBC carries C2 = 1.9 pF of MIM to VDDA plus the cascodes' gate capacitance; VBP carries
C1 = 1.0 pF plus 32.5 pF of source gates. A unary cell's source node moves by less than 10 mV on a
transition (cascode), and with Cgd of 64u x 0.3 fF/um = 19 fF per cell, 15 cells switching move VBC by
15 x 19 fF x 10 mV / 4 pF = 0.7 mV, which changes each cell's current by g_m/I x 0.7 mV x (cascode
shielding, 1/30) < 0.03 % = 0.08 LSB of full scale: within the 0.1 LSB budget. The wideband bench's b
and h2 shares show what remains.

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
