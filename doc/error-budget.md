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
on deck D, the whole finstep with its logic on 60 random codes.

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
| agreement, dB (row model_sdr_err, at most 1.5) | 0.34 (0.18) | 0.25 (0.26) |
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

Every figure above was taken with the first release's full-swing latch driver. In the sign-off run of
the README's table, with the low-swing driver and vddl_gen, the model reads an agreement of 0.20 dB at
ss_cold and 1.03 dB at ss_hot (row model_sdr_err, at most 1.5) and an SFDR of 65.3 and 67.2 dBc, and the
wideband fit's h3 share at ss_hot is -69.5 dB. `make model-sine SINE_CORNER=ss_hot` on the low-swing
driver reads HD2 -74.90, HD3 -67.17 and SFDR 67.17 dBc for the transistors and HD2 -81.43, HD3 -73.35
and SFDR 73.35 dBc for the model: the model's HD3 is 6.19 dB low, against 2.10 dB with the full-swing
driver. The calibration above was shaped on the full-swing driver, whose gate edges differ, and has not
been revisited on the new one (the pending list, model_sine_hd3).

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
cores: wideband 70 (24 alone, 29.0 at most in a whole run), model 100 (46.1 at most in a whole run with two decks at once, measured below; 24 in the first release's
whole run with three), gates 15 (4 alone; it hit its 10 in the failed clean clone), flow 15 (3 alone;
it also hit its 10), glitch 15 (4), switch_node 10 (2.5), model_static 5 (0.4); the plain decks without
a key keep signoff's 30 (static's samples take 17 s each).

Measured whole runs of the same circuits, each a clean-clone `.ci/run` (CI=true, empty HOME, 8 cores,
alone on the machine): that of 25743e2 took 88.1 min wall and 406.3 CPU-minutes of user time, that of
b2b2578 78.1 min and 358.0, and that of 4db3f13, beside other runs for part of its time, 67.9 min and
326.0. The model command's CPU time (its cpu_s) rose 11 % from the run of b2b2578 to that of 25743e2
(4,193 to 4,671 s at ss_cold, 3,929 to 4,375 s at ss_hot) with the same jobs at once, so these figures
move with the machine by at least that much. CPU seconds per ngspice process in
the run of 25743e2 (utime and stime read from /proc every 2 s by a sampler outside the project, so each
within about 2 s; two decks at once in each command, four commands at once; the wideband and model
benches now print each deck's own figure as cpu_s_NAME, from the process's resource usage when reaped):

| bench | corner | A | B | D or cal1 | cal2 |
|---|---|---|---|---|---|
| wideband | tt | 1,090 | 1,076 | 584 | |
| wideband | ss_cold | 1,140 | 1,154 | 574 | |
| wideband | ss_hot | 1,095 | 1,076 | 556 | |
| wideband | ff_cold | 1,070 | 1,075 | 577 | |
| model (C in column A) | ss_cold | 1,924 | | 1,359 | 1,370 |
| model (C in column A) | ss_hot | 1,803 | | 1,290 | 1,268 |

The ngspice processes of that run used 395 CPU-minutes in all: the wideband 185, the model 150, switch_node
23 (nine runs), glitch 16, static with its fault 13, gates 4 and the rest under 2 each. The wideband and
the model alone are over the 150 CPU-minute budget, so a two-core machine would need well over CI's 120
min. The model took 46.1 min at ss_cold and 43.1 at ss_hot there (C beside cal1, then cal2), so its
time-out is 100 min; the wideband took 27.7 to 29.0 min a corner, within half of its 70. No run
restricted to two cores was made.

## Crossed corners

Outside CI, `make crossings` runs each block's shortest bench once at seven corners that the
specification's four do not reach, through benches/crossings/crossings.toml (`signoff run --only spec`,
two ngspice at once, about 40 min; the array extracted as in the whole-DAC runs). Its rows copy the
project's limits. The low-swing stage's order of events rests on its slow inverters' PMOS against the NMOS
of the pull-downs, so the process skews matter most there.

| corner | process | VDDA, VDDD | temperature | rppd, MIM |
|---|---|---|---|---|
| sf_cold, sf_hot | slow NMOS, fast PMOS | 1.08 V | -40 C, 105 C | typical |
| fs_cold, fs_hot | fast NMOS, slow PMOS | 1.08 V | -40 C, 105 C | typical |
| ff_hot_low | ff | 1.08 V | 105 C | bcs |
| ss_bcs_cold | ss | 1.08 V | -40 C | bcs |
| ff_wcs_hot | ff | 1.32 V | 105 C | wcs |

The figures of the final low-swing stage at every crossed corner are in the table of the Switch node
section: every row is met, and both switches are never off together at any of them. With the
first release's full-swing driver the same run read the switch node at 41.1 mV and the glitch at
1.14 pV s at ff_wcs_hot, where the on-switch nears triode at full scale (design review F4), and both
switches were off together at every crossed corner. The low-swing stage moves the gates, and so the
node, less, which mended both. No crossing needed a configuration of its own in CI.
