# Finstep design

Finstep is an 8-bit, 100 MS/s differential current-steering DAC on IHP SG13G2. A full scale of 1 mA
is split into 255 PMOS unit sources of I_u = 3.922 uA. The upper four bits of the code turn on unary
cells of 16 units each, and the lower four bits drive binary cells of 8, 4, 2 and 1 units. Each cell
steers its current into OUTP or OUTN, and each output has a 250 ohm rppd load to VSS, so one LSB is
1.96 mV differential. There is no trim and no calibration, so the matching of the unit sources carries
the linearity. The error budget gives the reason for every size, and this page explains how the
pieces fit together.

## Signal path

```
 D7..D0 ─┐  ┌──────────────────────┐ q[7:4] ┌──────────────┐ T14..T0 ─┐
 CLK ────┼─►│ finstep_logic        │───────►│ thermo_decoder│──────────┤
 RST_N ──┘  │ register, reset 0x80 │ q[3:0]                 B3..B0 ───┤
            └──────────────────────┘─────────────────────────────────►┤
 CLK ─► clock buffer ─► 19 latch_driver (capture on falling CLK) ◄─────┘
                               │ GP18..GP0, GN18..GN0
 ┌ dac_array ──────────────────▼───────────────────────────────────────────┐
 │ IREF ─► bias_mirror ─► VBP, VBC ─► cs_array ─► 19 sw_pair ─► OUTP, OUTN ─► rload │
 └─────────────────────────────────────────────────────────────────────────┘
```

The register and the decoder are SystemVerilog, synthesised by Yosys to the kit's standard cells and
simulated in ngspice as those cells. Every analog leaf cell is an xschem schematic, and the levels above
(dac_array, dac_core, finstep) are hand-written SPICE in spice/. The current-source array is also drawn
in Magic (layout/cs_array.tcl), and the whole DAC is simulated with our own extraction of that drawing
in place of the array's schematic.

## Segment map

Cells are numbered 18 to 0. Cells 18 to 4 are the unary cells T14 to T0, and cells 3 to 0 are the
binary cells B3 to B0. Unary cell t turns on when code/16 > t, so T is the thermometer code of the
upper nibble, and binary cell b carries bit b of the code.

| cells | units each | driven by | cs_array port |
|---|---|---|---|
| 18..4 | 16 | T14..T0, thermometer of code[7:4] | C14..C0 |
| 3 | 8 | B3 = code[3] | CB3 |
| 2 | 4 | B2 = code[2] | CB2 |
| 1 | 2 | B1 = code[1] | CB1 |
| 0 | 1 | B0 = code[0] | CB0 |

So 15 x 16 + 8 + 4 + 2 + 1 = 255 units. Each latch driver drives GPk = not bit and GNk = bit, and a PMOS
switch conducts with its gate low, so GPk low steers cell k to OUTP. Code 255 puts the whole 1 mA into
OUTP.

In the drawn array the 255 units and one dummy site fill a 16 x 16 grid inside a ring of dummy units.
Every unary cell has four units in each quadrant, placed point-symmetric about the centre, so its
centroid lies on the centre and linear gradients cancel in every cell. The binary cells and the dummy
site take the central 4 x 4 sites. The map is a table in layout/cs_array.tcl, which checks every cell's
unit count and every unary centroid before it draws. Every site has its own n-well tie, so every unit
sees the same neighbours. Each unit's drain runs up a Metal3 track of its column to its cell's bus
above the array, where the cell's cascode sits.

## Timing

The clock period is T = 10 ns. For symbol j:

| event | time |
|---|---|
| D7..D0 change (as the benches drive them) | jT - T/2 |
| register captures D, rising CLK | jT |
| T14..T0 and B3..B0 settle, combinationally | within about 5 ns |
| latch drivers capture, falling CLK | jT + T/2 |
| switch gates cross and the output steps | jT + T/2 + t_ld |

t_ld is the clock buffer and the latch driver, about 0.24 ns at tt (error budget, Timing). The output
follows D by one period from the D edge. The decoder's settling and the register's hold both have about
half a period. RST_N low sets the register to 0x80 asynchronously, and its release passes a two-flop
synchroniser, so the register captures D first at the third rising edge after RST_N rises.

The latch driver is a master-slave latch whose output stage swings the switch gates between VSS and a
low rail VDDL, not the full VDDD. Each gate has an NMOS pull-down to VSS and an NMOS pull-up from VDDL,
both series pairs of one slave node and the inverse of the other, so a gate's pull-up and pull-down
never conduct together and nothing flows from VDDL to VSS. The pull-ups wait for a slow inverter, so the
gate of the switch turning on falls first and the other rises only to VDDL about 30 ps later. The
switch turning off therefore never takes the cell's whole current away before its partner carries it,
and its gate moves 0.35 to 0.53 V instead of 1.2 V, which moves the common-source node less.

VDDL comes from vddl_gen, which takes 7.84 uA (two units) from a branch of bias_mirror, so IREF stays
the only reference. VDDL is V_GS of a small NMOS at high current density less V_GS of a wide NMOS
follower in weak inversion. The difference rises with temperature about as fast as the off-switch floor
does (the lowest VDDL at which the off switch passes at most 0.05 % of its cell). Its level and the band
it must stay in are in the error budget (VDDL). There is no feedback loop and no self-biased node in it.
The decoupling is one MIM in every latch driver. With VDDL absent every gate sits at 0 V, so both
switches of every cell are on and the outputs sit at mid-scale.

## Blocks and ports

| block | source | ports, in order |
|---|---|---|
| finstep | spice/finstep.spice | VDDA VDDD VSS CLK RST_N D7..D0 IREF OUTP OUTN |
| finstep_logic | rtl/finstep_logic.sv, rtl/thermo_decoder.sv | VDDD VSS CLK RST_N D7..D0 T14..T0 B3..B0 |
| dac_core | spice/dac_core.spice | VDDA VDDD VSS CLK T14..T0 B3..B0 IREF OUTP OUTN |
| dac_array | spice/dac_array.spice | VDDA VDDD VSS GP18..GP0 GN18..GN0 IREF OUTP OUTN VDDL |
| latch_driver | xschem/latch_driver.sch | VDDD VDDL VSS CLK D GP GN |
| sw_pair | xschem/sw_pair.sch, parameter wt | VDDA CS GP GN OUTP OUTN |
| cs_array | xschem/cs_array.sch, layout/cs_array.tcl | VDDA VBP VBC C14..C0 CB3..CB0 |
| bias_mirror | xschem/bias_mirror.sch | VDDA VSS IREF VBP VBC IBIAS |
| vddl_gen | xschem/vddl_gen.sch | VDDD VSS IBIAS VDDL |
| rload | xschem/rload.sch | OUTP OUTN VSS |

dac_core is dac_array with the 19 latch drivers and the clock buffer (the kit's sg13g2_buf_16), which
alone drives the latch clock net, so the cell-to-cell skew comes from that net only. dac_array has no
clocked part, so the DC benches drive its gates from ideal sources (design review R1). VDDA feeds the
array, the bias and the switches, and VDDD the logic, the clock buffer and the latch drivers. IREF is
31.37 uA (8 units) drawn from bias_mirror to VSS.

The binary cells' gate lines carry dummy PMOS gates of half the switch width that they lack. A binary
cell's current follows its gate later than a unary cell's, because its common-source node is heavy for
its current, so the lighter load lets the binary gates lead a little and lowers the glitch (error
budget, Glitch). dac_array holds the estimated wire of the parts that are
not drawn: 60 fF on each output bus, 10 fF on each gate line and 5 fF on each common-source node for
the wire from the drawn array's drain bar to its switch pair. The bias lines need no estimate any more,
because the extraction carries VBP and VBC across the array.

## Budgets

The error budget holds the hand analysis and the measured figures. The targets are:

| item | target | limit of the specification |
|---|---|---|
| unit matching | sigma(I_u)/I_u at most 1.0 % (never above 1.5 %) | INL 0.8 LSB, DNL 0.5 LSB, worst of 30 seeds |
| output impedance | Z_u at least 0.7 Mohm per unit at fs/3, output at 279 mV | own row |
| headroom | VDDA can fall, or the output rise, 50 mV before full scale moves 0.1 LSB | own row |
| switch node | common-source excursion at most 30 mV | own row |
| skew | at most 20 ps at the switch gates | own row |
| glitch | net impulse at most 1 pV s | own row |
| bias lines | kickback at most 0.1 LSB | |
| offset b | 0.15 LSB RMS, 0.5 LSB pp | 1 LSB pp |
| bandwidth | output pole at least 250 MHz at ss_hot (at most 0.27 pF besides the 2 pF) | 150 MHz |
| SDR | 46 dB at tt, 43 dB at every corner (error 0.35 LSB RMS) | 40 dB |
| power | 2.5 mW at tt | 3.5 mW |
| noise | mid-code 0.1 LSB RMS to fs/2 (an estimate) | |
| numerics | 0.03 LSB RMS against the next tighter rung | |
| run time | one wideband process 25 min, CI 30 min and 180 CPU-minutes | |

The SDR error splits as static 0.1, b 0.15, dynamic 0.3 and numerics 0.03 LSB RMS, against a signal
of 73.9 LSB RMS.

## Characterisation

We characterise the DAC with random codes, sampled on a fixed grid and fitted by least squares, as
in A New Technique for Characterization of Digital-to-Analog Converters in High-Speed Systems
(sections 3 and 4). The Python package finstep/ holds every step. Its commands exit 0 with their
figures, 1 when a simulation fails and 2 for bad input (a missing file, a refused record, a fit that
refuses), never with a figure. Every LSB figure uses the nominal 1.96 mV, not the measured gain.

### Stimulus and records

finstep.codes writes the stimulus (committed in stimulus/). Reset is released at the falling edge
2.5 T, 10 preamble symbols at 0x80 follow, then the 200 codes of the sequence and a tail of 8 symbols at
0x80. Sequences A and B are 200 uniform codes each from PCG64 with fixed seeds, with the worst-case picks
0-255, 127-128, 15-16 and 239-240 placed in both directions. A breakpoint source with a corner every
T/20 makes ngspice compute a point at every sample instant, so samples are read, never interpolated.

finstep.wave reads ngspice wrdata records (`set wr_singlescale`, `set wr_vecnames`). It refuses a
record that is garbled (another number of columns, a word that is not a plain number, nan or inf),
non-uniform (time that does not increase, or a T/20 instant with no point within 10 fs) or short (its
last time before the end of the tail). `python3 -m finstep.wave FILE [--end-ns NS]` checks one record.

### The fit

finstep.fit fits each of the 20 phases k of window j (the samples jT + k T/20, from symbol j's capture
edge) as its own regression over the symbols:

    y[j, k] = b[k] + sum over m < 6 of h1[m, k] x[j-m] + h2[m, k] P2(x[j-m]) + h3[m, k] P3(x[j-m])

with x = (code - 127.5)/127.5, P2(x) = (3x^2 - 1)/2 and P3(x) = (5x^3 - 3x)/2. These Legendre terms are
centred for uniform codes, so b is each phase's data-independent mean. That makes 19 unknowns per phase,
fitted on at least 195 rows, and a phase whose design matrix has a condition number above 100 is
refused (design review R5). The history x[j-m] comes from the whole applied stream, preamble included,
but only the rows of the 200 symbols are fitted. The window starts at the capture edge, so everything
that symbol j causes is causal and no latency constant is needed.

The SDR fit uses one constant and h1 alone, so harmonics, b and every other error count as distortion.
For the bandwidth we take the step response s, the cumulative polyphase sum of h1, and its T/20
difference a, which is the response to a pulse of width T/20. |A(f)|/|A(0)| over sinc(f T/20) then
equals the specification's |H1(f)|/|H1(0)| over sinc(f T) wherever that is defined, and its divisor has
no null below 2 GHz, so we never divide by the sinc nulls at 100 and 200 MHz (R4). The bandwidth is
where this ratio first falls 3 dB below 1, found on a 1 MHz grid and refined by root finding.

### Benches

| bench | what it runs | figures |
|---|---|---|
| wideband | `python3 -m finstep.wideband`: decks A and B on dac_core driven at T and B, and deck D of the whole finstep with its logic on 60 codes (gear, reltol 1e-3, 500 ps max step, KLU), then the fit | sdr_db, bw_mhz, b_pp_lsb, sdr_fresh_err_db, lead-tap and h2, h3, b shares from A and B; power_mw and convert_err_lsb from D |
| static | .dc of dac_array over the 256 codes, gates from ideal sources | inl_abs_lsb, dnl_abs_lsb, gain_err_pct, offset_lsb |
| array | .op of cs_array alone, drains at 125 mV | inl_abs_lsb, dnl_abs_lsb of the drawn array |
| headroom | .dc of dac_array at codes 0 and 255, VDDA swept down and the outputs pushed up | margin_mv, v_iref |
| rout | .ac of unary cell 18 steered to a 279 mV source at 33.3 MHz | z_unit_mohm |
| kit_numbers | unit and switch V_SG, gate capacitances, output capacitance | for the error budget only |
| switch_node | dac_core for 52 ns with every bit toggling | cs_excursion_mv over every cell, skew_ps, vddl_droop_mv |
| glitch | dac_core for 33 symbols, each pick scheduled a, a, b, a | glitch_pvs |
| latch_driver | one latch driver on vddl_gen and bias_mirror, driving the project's switch pair | crossing, delay, excursion, VDDL against the off-switch floor, gate charge and shoot-through from VDDL, both_off |
| gates | the logic netlist in ngspice through reset and all 256 codes | mismatches, power_mw, energy_pj |
| logic | `bash scripts/logic_tb.sh`: the RTL testbench in Icarus | failures |

The wideband decks start every latch driver in the state of the reset code by .ic on its slave nodes,
because a transient's operating point leaves the latches metastable and the first capture then kicks
the bias lines. The command checks that every .ic node exists in the netlist that runs. By hand it runs
as `python3 -m finstep.wideband --corner tt --dir DIR` (a header from $PDK_ROOT and the cells from
build/xschem), `--accuracy-check` reruns with a tenth of the reltol and half the max step, and
`--post WAVE_A WAVE_B --vdd V --vddd V` fits two records only.

The static post fits the least-squares line to y(code). INL is (y - line)/g and DNL is the step over g
less one, both in LSB of the fitted gain g. gain_err_pct compares 255 g with the nominal 499.8 mV, and
offset_lsb is the line at code 127.5 in nominal LSB. A transfer that does not rise has no LSB and exits 1.
The array post builds the same transfer from the 19 cell currents (the unary cells below code/16 plus
the binary cells of the lower nibble's bits) and refuses a missing, repeated, unknown or non-positive
current.

The headroom margin is how far VDDA can fall (margin_vdda_mv), or the on-side output rise
(margin_out_mv), before the full scale y(255) - y(0) moves by 0.1 LSB from its nominal value, from node
voltages only. margin_mv is the smaller. The outputs are pushed up by equal currents into OUTP and OUTN.

The rout bench steers the other 18 cells to grounded sinks and gives the cell under test dac_array's
5 fF on its common-source node. Z_u is 16 times the cell's |V/I|.

kit_numbers gives V_SG of one unit source at I_u with V_SD 0.25 V, V_SG of a unary switch at 16 I_u
with V_SD 0.3 V, the gate capacitances at 100 MHz, and the capacitance on each output of dac_array at
code 128 besides the 2 pF, read from its RC pole.

The latch driver bench runs one driver from VDDL as the DAC makes it: IREF into bias_mirror, whose IBIAS
branch feeds vddl_gen from its own copy of VDDD. The driver drives the project's sw_pair at weight 16,
whose common-source node gets 62.75 uA and 30 fF to VDDA, and each gate line 10 fF. CLK starts high and
falls at 5 ns + jT with edges like the clock buffer's, and D moves 0.3 ns after each rising edge. An
ammeter in VDDL integrates its current over each event and splits it into the charge that reaches the
switch gates and the shoot-through of the output stage. Two single switches give the off-switch floor
(the lowest VDDL that keeps the off switch at 0.05 % of its cell) and v_off_mv, the gate drive at which
one switch carries a tenth of the cell's current. both_off is 1 when the more-on switch's least drive
falls below v_off_mv. After the events a 30 uA step of load on VDDL gives its load shift.

### Logic

The RTL testbench (rtl/tb_finstep_logic.sv) checks the outputs against a reference model written from
the block's timing, not from the RTL. The outputs are checked 4 ns and 9 ns after every rising edge (the
second after D has moved) and 0.1 ns after each asynchronous reset. It walks every code up and down,
every ordered pair of codes (65,536 transitions), resets asserted and released at many phases of the
cycle, short pulses, and a reset re-asserted while the synchroniser counts. It prints checks and
failures, and a run with too few checks fails. `bash scripts/logic_tb.sh gates` runs it on the
synthesised netlist with the kit's Verilog models.

scripts/synth.ys maps the RTL with the typical Liberty (1.20 V, 25 C) and puts constants on tie cells.
scripts/logic_netlist.py then writes `.subckt finstep_logic` with the block's ports (buses MSB first)
and each instance's pins in the kit's SPICE order, with VDD and VSS on VDDD and VSS, and lists the kit
cells used. Yosys' own write_spice cannot serve, because it takes pins from the kit's Verilog (no VDD,
VSS), writes buses LSB first and writes no .subckt (R6). The writer refuses an unknown cell, a pin left
open or tied to a constant, an assign it cannot resolve, a net with no driver or two, and a port list
that is not the block's.

The gates bench holds RST_N low from t = 0 and releases it at 25 ns, a falling edge. The register must
hold 0x80 through the rising edges at 30 and 40 ns and capture D first at 50 ns. D then counts one code
a cycle, so the edges from 50 ns to 2600 ns capture every code once, and RST_N falls again at 2612 ns,
mid-cycle. T and B are compared with the expected code 4.5 ns and 9.5 ns after each rising edge, and a
bit counts as wrong unless it lies within 10 % of its rail. power_mw is the mean power from VDDD over
the 256 code cycles. To run it by hand, put `.lib cornerMOSlv.lib mos_tt`, `.include
sg13g2_stdcell.spice`, `.param vddd=1.2` and `.temp 27` before the deck, with the kit's .spiceinit
beside it.

The logic also goes through the kit's stock OpenROAD flow (flow/config.mk, flow/constraint.sdc,
`python3 scripts/flow.py`), which synthesises the same RTL again, places and routes it in a 105 um
square, and repairs timing at the slow and fast Liberty corners together. The script then opens the
routed database once per corner with only that corner's Liberty loaded, extracts the wiring, reads
the setup slack at slow and the hold slack at fast with a 5 % derate, and runs the kit's maximal
KLayout deck on the GDS on one thread. The constraints time T and B against the falling clock edge,
because that is where the latch drivers capture them. A run fails, with no figure, when the flow stops,
a report is missing, `check_setup` finds an unconstrained path or a slack is not a finite number. The
flow's own LVS step fails as installed and is not run.

### Behavioural model

finstep/model.py is the DAC as its equations, with parameters from the model bench's own block runs at
the corner (finstep/model_runs.py writes and reads them). Each side of the output settles where the
currents of the cells steered to it meet its load:

    sum_k d_k(c) (1 + e_k) I_k(V_P) = I_L(V_P),    Y(c) = V_P(c) - V_N(c)

I_k(V) and I_L(V) are cubics fitted to a .op of dac_array with each cell steered to OUTP in turn and OUTP
held from 0 to 0.4 V. e_k is the mean of the cell's unit errors, each drawn from N(0, sigma_u^2) with
sigma_u^2 = ((g_m/I) A_VT)^2 / WL + A_beta^2 / WL + (dW/W)^2 + (dL/L)^2, the kit's lv PMOS coefficients
read from its mismatch library and g_m/I from copies of one unit at the array's bias. On the T/20 grid
the output adds each transition's share for every cell class (unary, B3..B0) and direction through the
class's normalised step response, plus the periodic offset b:

    y[j, r] = Y(c_j) + b[r] + sum_m sum_q A_q[j - m] (g_q[m, r] - 1)

The step responses come from dac_core transients without the logic. Each base is held 10 symbols
before its step, and the base's remaining drift is taken out of each step pair as a line through the
two levels at the same code around it. A unary step's shape is quadratic in its start and end code
(six terms fitted to seven steps, from one cell up to 16 <-> 128 and 128 <-> 240), because a switching
cell's common-source node steps by an amount that depends on which output is high, and a shape indexed
by the midpoint code misses a term in step x midpoint squared (design review F15). The levels the
transients settle to differ from the .op's transfer by a small cubic in the code, which is fitted to the
calibration's held codes and added to Y(c). A .noise run at mid-code (Sparse solver) gives the noise estimate, and
the bench fails unless each load resistor makes its thermal noise. The transistors' run of the fresh
sequence C (seed 20250103, 200 codes with the worst-case picks) is simulated beside the calibration and
never used to build the model. sdr_err_db compares the model's SDR of C with the transistors', both from
finstep.fit.linear. The model then gives the coherent SFDR (bin 1367 of 4,096, near fs/3, worst of 30
fixed draws of the unit errors) and the INL and DNL yield over 10,000 draws. The bench model_static
(`python3 -m finstep.model --static`) is the .op part and the yield alone and takes seconds, so the
planted fault swap_binary_ports (CB2 and CB1 swapped on dac_array's array line) reruns quickly.

### Extraction

The whole DAC simulates our own merge of the drawn array's extraction (design review D1 and F9).
`make extract` runs `signoff extract` on the array, which writes Magic's flat C-only netlist with one
device per gate region (716 devices), and scripts/extract_array.py folds it back into the schematic's 38
devices: every finger is matched to the schematic device with the same gate, bulk and pair of nets, the
fingers' junction areas and perimeters are summed onto that device's drain and source and written per
copy (the kit multiplies them by m), and `pre_layout=0` is given. A unit source stays one instance per
cell at m = units (w = 8u, ng = 2), so the cell keeps its mismatch statistics in one draw; a cascode
keeps its drawn finger count (ng = 4 for the unary cells). The 138 shorted dummies are dropped, Magic's
substrate node becomes ground, and all 351 wiring capacitors are kept (3,197 fF).

The script fails when a merged device has as, ad, ps or pd at zero, because the kit's sg13_lv_pmos then
ignores all four and uses its own defaults from w and ng. It also fails when the junction area or
perimeter of any node differs by more than 1 % from the sum in signoff's netlist (nodes on their own
bulk net, VDDA, carry no junction voltage and are left out). The earlier merge by Magic wrote as = 0 on
most devices, which gave the common-source nodes 21.76 um2 on 13 cells, 14.27 on C13 and 5.44 on C4
instead of the drawn 16.96 um2. scripts/check_extracted.py confirms that every whole-DAC run simulated
the merged netlist.

Each unary cell's common-source node (the cascode drain) carries 16.96 um2 of junction and 13.12 fF of
wiring (11.86 fF on C14, 13.15 fF on C0), and its drain bus 55.68 um2 and 125.9 to 168.2 fF (C14 125.9,
C12 146.9, C13 168.2, the other twelve 138.8 to 144.2), a spread of 42.3 fF. The binary cells' common-source
nodes carry 8.50, 4.52, 2.56 and 1.48 fF (B3 to B0). With the drawn junctions the dac_core benches read as
follows with the first release's full-swing driver, against the earlier merge (both on the extracted
array, the other cells schematic):

| corner | glitch, pV s, earlier | glitch, pV s | switch node, mV, earlier | switch node, mV |
|---|---|---|---|---|
| tt | 0.720 | 0.681 | 22.16 | 23.14 |
| ss_cold | 0.812 | 0.767 | 25.61 | 26.49 |
| ss_hot | 0.848 | 0.805 | 29.10 | 29.86 |
| ff_cold | 0.638 | 0.602 | 26.21 | 28.30 |

The common-source nodes lost 4.8 um2 of junction on 13 cells, so their excursion grew by up to 2.1 mV and
left 0.14 mV to the 30 mV limit at ss_hot. The worst glitch pick was 15 to 16 at every corner. The
low-swing driver then took the switch node to 13 to 14 mV (error budget, Switch node).

### Longer runs

`make numerics` runs the wideband bench at tt and ss_hot and then `python3 -m finstep.ladder` on a
60-symbol slice of sequence A at three rungs of reltol and max step. `make array-rc` runs the array
bench at tt without mismatch on signoff's R-and-C extraction and on the C-only one, and prints the
spread of the units' V_SG (budget 100 uV, exit 1 above it), the part common to every unit, the spread of
VBP, and the change of each cell's current and of the INL. `python3 scripts/array_drop.py` is the same
drop by hand. `make crossings` runs each block's shortest bench at seven crossed corners. Their results
are in the error budget.
