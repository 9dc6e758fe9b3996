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

The common-source node may move <= 30 mV during a transition, at every cell, unary and binary
(design review F5). The latch driver's output stage swings each switch gate between VSS and VDDL
(VDDL section), and the gate of the switch being turned on falls first: each gate has an NMOS pull-down
pair and an NMOS pull-up pair from VDDL, and the pull-ups wait for a slow inverter, so the rising gate
starts about 30 ps after the falling one. The gates cross at 67 to 85 mV, where the more-on switch
still carries well over a tenth of the cell's current. What is left moves the node in two ways. The
falling gate couples 8 to 9 % of its swing into the node before the rising gate takes some of it back,
which pulls the node down. While both switches conduct, the node settles towards V_SG(I/2), 47 to
60 mV below V_SG(I) in the kit, and the sooner the rising gate arrives, the less of that it reaches.
With the swing cut from VDDD to VDDL (0.35 to 0.53 V), the coupled part is a third of what it was.

The bench `switch_node` (benches/switch_node.sp, post finstep/switch_node.py) runs dac_core for 52 ns
with every T and B bit toggling each period, driven through 50 ohm with 100 ps edges; the latches
start from a defined state (.ic). It prints the worst node's excursion over all 19 cells (rise or fall,
from its value 0.3 ns before each falling clock edge, over the following period), the unary and binary
worst apart, VDDL's droop (VDDL section) and the skew of the 19 gate crossings (Timing). Run by
`signoff sim signoff/finstep.toml switch_node --corner C`, array extracted with its drawn junctions:

| corner | excursion, mV | rise | fall | unary | binary | worst cell | skew, ps |
|---|---|---|---|---|---|---|---|
| tt | 13.9 | 11.8 | 13.9 | 13.9 | 10.6 | 18 | 3.1 |
| ss_cold | 12.8 | 10.5 | 12.8 | 12.8 | 10.0 | 18 | 3.4 |
| ss_hot | 13.1 | 10.6 | 13.1 | 13.1 | 9.3 | 18 | 4.7 |
| ff_cold | 14.1 | 14.1 | 11.0 | 14.1 | 11.3 | 18 | 1.9 |

The worst cell is the unary cell 18 (C14) at every corner, and the fall sets the figure at most of them; the
binary cells stay a few millivolts lower. The first version of the
stage put the late inputs (XB, YB) on the devices next to the gates; their overlap capacitance kicked
the held gate by 56 mV and the node by 35 mV at tt (latch bench, ideal 0.42 V rail), so the devices next
to the gates now take X and Y, which move in opposite senses at once. With the pull-ups' slow inverters
at 0.3u/0.4u, 25u x 25u of MIM a driver and VDDL at 0.56 V, ss_hot read 31.9 mV (down) and VDDL fell
32.7 mV; the inverters at 0.4u/0.3u, 30u x 30u of MIM and VDDL 25 mV lower read 21.8 and 28.0 there,
but the crossed corner ff_wcs_hot read 36.2 mV and 31.6 mV (table of crossed corners below). Three changes were
tried at ff_wcs_hot (`signoff sim benches/crossings/crossings.toml switch_node` and latch_driver on
variant netlists):

| change | switch node, mV | VDDL droop, mV | both-off: drive above off level, mV | note |
|---|---|---|---|---|
| none (inverters 0.4u/0.3u, MIM 30u) | 36.2 | 31.6 | 55 | |
| inverters 0.6u/0.2u | 18.4 | 31.6 | 11 | crossing 131 mV |
| inverters 0.5u/0.25u, MIM 36u | 29.4 | 26.3 | 42 | taken; ff_cold keeps 36 mV of drive |

A lower VDDL at hot was also tried on vddl_gen alone: a level resistor under the diode with a wider
diode brings the rise from ss_cold to ss_hot from 183 to 147 mV, but VDDL at ff_wcs_hot stays at
573 to 628 mV, because it rises with VDDD (about 0.15 V/V through the follower's drain), so it was not
taken.

The latch driver's own bench (`make latch-bench`; benches/latch_driver.sp) runs one driver on vddl_gen
and bias_mirror as in the DAC, into the project's unary pair (12.8u) with a common-source node of
62.75 uA and 30 fF. `both_off` is set when the more-on switch's drive V(CS) - V(gate) falls below the
drive at which one such switch carries a tenth of the cell's current (the off level), anywhere after
the first transition; the row both_off holds it at 0:

| corner | crossing, mV (rise / fall) | CLK to crossing, ps | fall / rise, ps (10-90 % of VDDL) | node up / down, mV | least drive, mV | off level, mV | both_off |
|---|---|---|---|---|---|---|---|
| tt | 77 / 76 | 175 / 175 | 83 / 177 | 22.3 / 12.8 | 453 | 399 | 0 |
| ss_cold | 67 / 67 | 250 / 247 | 125 / 253 | 16.1 / 14.2 | 549 | 495 | 0 |
| ss_hot | 85 / 84 | 266 / 265 | 86 / 488 | 18.9 / 7.9 | 464 | 392 | 0 |
| ff_cold | 76 / 76 | 122 / 123 | 76 / 100 | 22.4 / 12.3 | 427 | 391 | 0 |

(`signoff sim signoff/finstep.toml latch_driver --corner tt,ss_cold,ss_hot,ff_cold`.)

The first release's full-swing stage crossed at 0.39 to 0.43 VDDD and read both_off = 1 at every
corner (least drive 90, 207, 153 and -35 mV against the same off levels). Its make-before-break
interlock, tried then at ss_hot, crossed at 0.06 VDDD and pulled the node down 131.7 mV. That was gate
charge, not V_SG(I) - V_SG(I/2) (the kit gives 47 to 60 mV for that): the falling gate's whole 1.08 V
swing coupled 8 to 9 % into the node before the other gate moved (design review F3).

At the seven crossed corners (`make crossings`, benches/crossings/crossings.toml, the same rows and
limits, array extracted with its drawn junctions), with the final stage. The glitch at fs_hot,
ff_hot_low, ss_bcs_cold and ff_wcs_hot comes from `signoff sim benches/crossings/crossings.toml glitch
--corner C`, the same bench run beside it. Every row is met, ff_wcs_hot's switch node by 0.6 mV:

| row (limit) | sf_cold | sf_hot | fs_cold | fs_hot | ff_hot_low | ss_bcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|---|---|
| headroom, mV (>= 50) | 83 | 106 | 69 | 84 | 107 | 62 | 201 |
| rout, Mohm (>= 0.7) | 7.38 | 5.07 | 8.03 | 6.62 | 4.20 | 8.31 | 4.16 |
| switch node, mV (<= 30) | 13.3 | 16.9 | 13.6 | 18.0 | 21.9 | 13.0 | 29.4 |
| VDDL droop, mV (<= 30) | 15.2 | 25.4 | 14.3 | 24.6 | 27.1 | 15.3 | 26.3 |
| skew, ps (<= 20) | 3.1 | 4.0 | 2.8 | 3.9 | 3.2 | 3.5 | 2.3 |
| glitch, pV s (<= 1) | 0.48 | 0.55 | 0.47 | 0.53 | 0.50 | 0.40 | 0.78 |
| both_off (= 0) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| latch logic errors (= 0) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| gates mismatches (= 0) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| array INL without mismatch, LSB | - | - | - | - | - | - | - |

## VDDL

The latch drivers' output stage pulls the switch gates up to VDDL, a rail made on chip by vddl_gen
from a 7.84 uA branch of bias_mirror (IBIAS). VDDL has a floor and a ceiling. The floor is the lowest
VDDL that keeps the off switch at or below 0.05 % of its cell's current with its drain at 0 V: 273 mV at
ss -40 C, 349 mV at tt and 411 to 435 mV at 105 C, rising about 0.9 mV/K (design review E2). The ceiling
is the level at which the crossing gets so high that the more-on switch falls under a tenth of the cell
current, which the latch bench's both_off watches. VDDL itself must sit above the floor by its droop,
its shift with data activity and the spread of the LSB switch's V_T.

vddl_gen makes VDDL as the difference of two NMOS gate-source voltages: a diode (l 2u, w 0.5u) run at
about 180 times the current density of a 100u/0.5u source follower. The difference rises with
temperature, about 1.3 mV/K, where a replica of the common-source node would fall (E2), and a shift of
the NMOS corner moves both terms alike. There is no feedback loop and no self-biased node, so vddl_gen
needs no stability or start-up row: its currents come from IREF through bias_mirror. With VDDL low or
absent the pull-ups pass 0 V, so both switches sit on and the outputs at mid-scale. The follower's
bias (39.2 uA) exceeds the 19 drivers' average gate current with every bit toggling (about 28.5 uA at
tt), so it never cuts off.

Each event draws charge from VDDL for the rising gate, and the driver's MIM (36u x 36u, 1.9 pF, 36 pF
over 19 drivers) supplies it, the follower refilling it between events. The latch bench integrates the
driver's VDDL current over each event's period and splits it into the charge into the rising switch gate
and its wire, the shoot-through (the current through a gate's pull-up and pull-down devices at once,
min(I_up, I_down), summed over both gates) and the rest, the driver's own output and stack nodes:

| corner | VDDL charge of an event, fC | into the switch gate and wire | shoot-through, at most | driver's own nodes |
|---|---|---|---|---|
| tt | 15.1 | 11.6 | 0.34 | 3.1 |
| ss_cold | 11.7 | 9.1 | 0.05 | 2.6 |
| ss_hot | 17.7 | 13.4 | 0.27 | 4.0 |
| ff_cold | 13.1 | 10.2 | 0.42 | 2.5 |
| sf_cold | 12.3 | 9.5 | 0.10 | 2.6 |
| sf_hot | 18.8 | 14.0 | 0.51 | 4.3 |
| fs_cold | 11.6 | 9.1 | 0.19 | 2.3 |
| fs_hot | 18.2 | 13.5 | 0.61 | 4.1 |
| ff_hot_low | 18.9 | 14.0 | 1.05 | 3.8 |
| ss_bcs_cold | 11.7 | 9.1 | 0.05 | 2.5 |
| ff_wcs_hot | 21.5 | 14.9 | 1.49 | 5.1 |

The shoot-through is an upper bound: it also counts a stack node sharing its charge with the output as
the stack turns off. There is no static path from VDDL to VSS, because each gate's pull-up pair holds
one slave node where its pull-down pair holds the inverse of that node.

The band at every corner and crossed corner (latch bench and switch_node bench of the same runs as
above, the crossed corners from `make crossings`), VDDL as made against the floor and the both-off limit:

| corner | floor, mV | VDDL at rest | lowest, all toggling | shift at 30 uA | 3 sigma | margin | both-off: drive above off level |
|---|---|---|---|---|---|---|---|
| tt | 337 (E2: 349) | 449 | 430 | 18 | 17 | 63 | 54 |
| ss_cold | 269 (E2: 273) | 351 | 337 | 16 | 17 | 47 | 54 |
| ss_hot | 399 (E2: 411) | 535 | 512 | 22 | 17 | 83 | 72 |
| ff_cold | 286 (E2: 291) | 380 | 363 | 15 | 17 | 55 | 36 |
| sf_cold | 282 | 357 | 342 | 16 | 17 | 43 | 55 |
| sf_hot | 412 (E2: 428) | 543 | 518 | 22 | 17 | 72 | 63 |
| fs_cold | 273 | 347 | 333 | 15 | 17 | 42 | 52 |
| fs_hot | 403 (E2: 416) | 533 | 509 | 21 | 17 | 75 | 67 |
| ff_hot_low | 416 | 540 | 513 | 21 | 17 | 80 | 61 |
| ss_bcs_cold | 269 | 351 | 336 | 16 | 17 | 50 | 54 |
| ff_wcs_hot | 416 (E2: 435) | 577 | 551 | 21 | 17 | 99 | 42 |

Floor is the latch bench's floor_mv (the same definition as E2's, with the on switch's drain at 0 V;
E2's figures are 4 to 19 mV higher, and the margin takes the higher of the two). VDDL is vddl_gen's output at rest in the switch_node bench, and
"lowest" is the lowest VDDL with all 19 cells toggling every period (the vddl_droop row, which takes
the fall below rest over the whole record, so it holds the droop of each event and most of the shift
with activity). The shift in steady state under 30 uA of load is the latch bench's vddl_load_shift_mv.
3 sigma is the LSB switch's V_T spread (0.8u x 0.18u, A_VT 2.2 mV um: 5.8 mV sigma), which moves its
leakage as much as VDDL would. The margin is lowest - 3 sigma - floor, and it must stay positive.
Where a crossed corner's switch_node run is missing, "lowest" is estimated from the latch bench as
rest - shift - one event's droop (est.).
The both-off column is the more-on switch's least drive above the off level in the latch bench: the
ceiling is still that far off.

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
bench's reltol 1e-3 and 50 ps, which take about 4 min a corner with the low-swing driver.

Measured (`signoff sim signoff/finstep.toml glitch --corner C`, array extracted with its drawn
junctions, low-swing driver), pV s:

| corner | glitch_pvs | 15->16 | 16->15 | 127->128 | 128->127 | 239->240 | 240->239 |
|---|---|---|---|---|---|---|---|
| tt | 0.43 | 0.43 | 0.34 | 0.05 | -0.06 | -0.42 | -0.41 |
| ss_cold | 0.59 | 0.42 | 0.39 | -0.03 | -0.08 | -0.59 | -0.49 |
| ss_hot | 0.61 | 0.61 | 0.41 | 0.10 | -0.12 | -0.53 | -0.59 |
| ff_cold | 0.36 | 0.33 | 0.33 | 0.01 | 0.00 | -0.36 | -0.28 |

The row (<= 1 pV s) is met at every corner. The glitch is the transition itself. Each pick splits into
a part s that keeps its sign in both directions, half the sum of a -> b and b -> a, positive near code 16
and negative near code 240, and a part x that changes sign with the direction, half the difference. Both
come from the common-source node. The node rests higher when its cell drives the high output than when
it drives the low one, because a short switch's current depends on its drain voltage, and each
transition moves C_cs times that step into the low output whatever the direction (s). The move also
takes C_cs times the step over the cell's current, and a binary cell's node is heavy for its current,
so its current follows its gate later than a unary cell's unless its gate leads (x).

The binary cells' dummy gate load (XdumP3..0, XdumN3..0 in dac_array) sets how far their gates lead.
With the full-swing driver half of the missing switch width was best. The low-swing driver's rising
gate is slower (pull-up from VDDL) and its delay depends more on the load, so the balance moved. At
ss_cold, the worst corner, on variant decks of this bench (pull-up inverters 0.4u/0.3u, MIM 30u):

| binary dummies | glitch_pvs | 15->16 | 16->15 | 239->240 | 240->239 | x of 15 <-> 16 |
|---|---|---|---|---|---|---|
| half, earlier merged extraction | 0.93 | 0.28 | 0.69 | -0.93 | -0.36 | -0.21 |
| half | 0.83 | 0.24 | 0.62 | -0.83 | -0.32 | -0.19 |
| full | 0.82 | 0.73 | 0.15 | -0.35 | -0.82 | 0.29 |
| 0.7 of the missing width | 0.62 | 0.45 | 0.42 | -0.62 | -0.53 | 0.02 |

So 0.7 of the missing width was taken (B3 4.5u, B2 6.7u, B1 7.8u, B0 8.4u). At tt the same three read
0.68 (half, earlier extraction), 0.64 (full) and 0.44 pV s. The table above is from the final
sizing (inverters 0.5u/0.25u, MIM 36u). The first release's full-swing driver
read 0.72, 0.81, 0.85 and 0.64 pV s at the four corners on the earlier merged extraction.

## Bias lines

Kickback onto VBC (cascode gates, 255 x 4u x 0.3u) is data-dependent, so non-linear. VBC carries
C2 = 1.9 pF of MIM to VDDA plus the cascodes' gate capacitance; VBP carries C1 = 1.0 pF plus 32.5 pF of
source gates. The node under the cascodes' C_gd is not the sources' drain but each cell's common-source
node, which moves by the whole switch-node excursion. With full-swing gates that was 25 to 30 mV on
every cell at once, and VBC moved 6 to 8 mV peak to peak with all cells toggling (design review F6); an
earlier hand estimate here took the node's move as under 10 mV and gave 0.7 mV, which was wrong.

With the low-swing driver, VBC moves 2.6 mV peak to peak at tt with every bit toggling each period
(the switch_node deck at tt run once with v(xcore.xarray.vbc) saved, peak to peak from the first
toggling edge to the end; VBP moved 0.05 mV). The review's run saw the output differ by up to 0.2 LSB
from a run on an unloaded replica bias with 6 to 8 mV on VBC; scaled by the kick, the low-swing
driver leaves about 0.07 LSB, inside the 0.1 LSB budget. That is a scaled estimate, and the wideband
bench's b and SDR hold what remains.

The IBIAS branch for vddl_gen (two units at the array's densities, M3 and M4 of bias_mirror) adds only
gate capacitance to VBP and VBC, about 0.8 % of VBP's. Its drain sits at vddl_gen's diode, 0.30 V at tt
and 0.38 V at ss_cold, inside the cascode's range. The static bench at tt, run once more with the branch replaced by
an ideal 7.84 uA source, reads every code within 0.0001 LSB of the bench with the branch (limit
0.05 LSB).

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
drivers, each loading one unary switch pair's gates (the binary cells carry dummy gate load, 0.7 of the
switch width that they lack), so without mismatch the skew comes mostly from the clock net and the
binary cells' lighter gates. The skew row reads that nominal spread at every corner; it has one lumped
clock net and identical drivers, so it can hardly fail (design review F7). The row skew_mismatch runs
the same bench at tt with the kit's mismatch drawn for every device (each driver is its own instance,
so each draws apart) over 5 fixed seeds, which is where a real spread would come from: the drivers'
delay is 120 to 270 ps from its CLK input to the crossing (latch bench), and a few per cent of it is several
picoseconds.

| run | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| skew, no mismatch, ps | 3.1 | 3.4 | 4.7 | 1.9 |
| skew over mismatch seeds 1 to 5, ps | 6.8, 6.9, 6.7, 7.1, 8.2 | | | |

(`signoff sim signoff/finstep.toml switch_node --corner tt`, which runs the 5 seeds of skew_mismatch
beside the plain tt run; the other corners with `--samples 0`.) The worst seed reads 8.2 ps
against 20. Mismatch puts the skew at 6.7 to 8.2 ps, twice the nominal spread or more, so a drawn clock spine (roadmap) must
keep its own share under about 10 ps.

The clock buffer is the kit's sg13g2_buf_16. Its net CLKL carries the 19 latch clock inputs of 15 fF
each (latch driver bench, c_clk_ff) and about 200 um of Metal2 spine, estimated at 0.2 fF/um from the
kit's Magic extraction rules (18 aF/um2 of area, 35 aF/um of fringe per edge, plus coupling), about
330 fF in all. In the dac_core transient at tt, CLK reaches CLKL after 115 ps, and CLKL falls in 106 ps
and rises in 144 ps (10-90 %). The latch drivers' delay follows these edges, their crossing does not.
The net is lumped in the netlists. By hand, a 1 um wide spine (about 20 ohm at 0.1 ohm/sq) driven at its
centre has an Elmore delay under 5 ps to its ends, which a drawn clock net must confirm. In the
transient, the nominal skew is 1.9 to 4.7 ps over the four corners, most of it between the unary and
the binary cells, whose dummy gate load is 0.7 of the missing width (Glitch).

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

<= 2.5 mW at tt (limit 3.5): array 1.2 mW (1 mA from 1.2 V), bias 0.05 mW (IREF and the IBIAS branch
from VDDA), latch drivers, vddl_gen and clock 0.7 mW, logic 0.6 mW. Measured by the wideband bench
over both sequences.

vddl_gen draws 63.1 uA from VDDD at tt at rest (latch bench, i_vddl_gen_ua; 55 to 64 uA over the
four corners): the follower's bias (39.2 uA by the mirror ratio, a few microamperes more because its
sink's drain sits at VDDL) and 15.7 uA in its two mirror branches. The gate
charge it delivers comes on top: 19 drivers x 15.1 fC x 100 MHz = 28.7 uA with every bit toggling,
half that on random codes, so vddl_gen stays under 100 uA at tt (92 uA at most, 0.11 mW). The
output stage swings the switch gates by VDDL instead of VDDD, so a driver's own energy falls: 95 fJ
a toggling period and 16 fJ a held one from VDDD at tt (latch bench), against 111 and 16 fJ
for the full-swing stage.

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
