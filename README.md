# Finstep

Finstep is an 8-bit, 100 MS/s differential current-steering DAC on IHP SG13G2, the waveform generator
of a general-purpose microcontroller. Full scale is 1 mA into 250 ohm per side (one LSB is 1.96 mV
differential), supplies 1.08 to 1.32 V, -40 to 105 C. Its headline figure is a signal-to-distortion
ratio of at least 40 dB at every corner with no trim, measured by a least-squares Volterra fit to a
wideband random code sequence; matching carries it, as there is no calibration.

```
 D7..D0, RST_N ─► finstep_logic (kit cells) ─┬─ T14..T0: 4-to-15 thermometer of the upper nibble
 CLK ───────────► input register, rising CLK └─ B3..B0:  lower nibble, straight through
                  resets to 0x80                         │
 CLK ─► clock buffer (sg13g2_buf_16) ─► 19 latch drivers (capture on falling CLK; GP = not D, GN = D,
         vddl_gen ─► VDDL ─────────────► gates swing VSS..VDDL, the switch turning on falls first)
                                                         │ GP18..GP0, GN18..GN0
 IREF ─► bias_mirror ─► VBP, VBC ─► cs_array ─► 19 sw_pair ─► OUTP, OUTN ─► rload (2 x 250 ohm rppd)
         (cascode bias)   15 unary cells of 16 units,          + 2 pF each (bench)
                          binary cells of 8, 4, 2, 1 units
```

Levels: `finstep` (spice/finstep.spice) holds the logic and `dac_core` (spice/dac_core.spice: clock
buffer, latch drivers, `dac_array`). `dac_array` (spice/dac_array.spice) is bias, sources, switches and
loads with no clocked part, so DC benches drive its gates from ideal sources, and vddl_gen, which makes
the drivers' low output rail VDDL from a branch of bias_mirror. Leaf cells are xschem schematics in
xschem/ (latch_driver, sw_pair, cs_array, bias_mirror, rload, vddl_gen). The logic is SystemVerilog
in rtl/, synthesised by Yosys to sg13g2_stdcell and written as a SPICE subcircuit by
scripts/logic_netlist.py. The current-source array cs_array is also drawn: layout/cs_array.tcl is Magic
Tcl that places the 255 unit sources and 19 cascodes in a 16 x 16 common-centroid grid inside a ring of
dummies, with an n-well tie in every site and a slit VDDA mesh fed from both sides (doc/cs_array.png).
The whole DAC is simulated with the project's merge of signoff's C-only extraction of that drawing
(fingers merged per cell with their drawn junctions) in place of the array's schematic; the other cells
stay schematic with their estimated wire loads.

The characterisation is the Python package finstep/ (numpy, scipy): stimulus, waveform reader, polyphase
fit, static INL and DNL, the wideband command bench, the glitch, switch-node and array posts, the
numerics ladder, and the behavioural model (finstep/model.py, built at each corner from its own block
runs and compared with a transistor run of a fresh sequence). The logic also goes through the kit's
stock OpenROAD flow (flow/, scripts/flow.py), which reports slack at the slow and fast corners and the
router's and KLayout's DRC. The design is explained in doc/design.md and the IP is described for integrators in
doc/datasheet.md. The error budget is doc/error-budget.md, the design review's findings and what covers
each are in doc/design_review.rst, and the design failures met are in doc/failures.md.

![cs_array layout](doc/cs_array.png)

## Set-up and the two commands

Needs: the tools of this machine's kind (ngspice 45, xschem, Magic, Netgen, KLayout, Yosys, Icarus
Verilog, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, python3 with pip, make), the IHP SG13G2
kit under `$PDK_ROOT`, and **signoff**, the project's sign-off command, a tool the project needs and does
not contain. Python packages (numpy, scipy, matplotlib, pytest) are installed by the commands.

    make wideband    # the main job: the wideband characterisation of the whole DAC at tt
    make test        # the tests: pytest, then `signoff run` on each configuration, then signoff/pending

`make wideband` builds the netlists, the layout and its extraction, and runs `signoff sim
signoff/finstep.toml wideband --corner tt`: transistor transients of sequences A and B on dac_core
driven at T and B (2.24 us each) and of the whole finstep with its logic on 60 codes, fitted, and prints
the figures. The ngspice processes of a run stay within the machine's cores (`nproc`). `make test` is what CI runs (`.ci/run`). It runs
`signoff run` on signoff/cs_array.toml (the drawn array alone: DRC, LVS, its array bench and its planted
fault) and on signoff/finstep.toml (the whole DAC). Only a last line of **SIGNOFF PASS** from `signoff
run` is signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending,
which `make test` prints after the runs.

Other targets: `make netlists`, `make logic-netlist`, `make logic-tb`, `make layout`, `make extract`,
`make latch-bench`, `make core-check`, `make stimulus`, `make flow` (the logic through OpenROAD) and
`make model` (the model bench at ss_cold and ss_hot). Longer runs outside CI, whose results are in the
error budget: `make numerics` (the simulator-settings ladder), `make crossings` (each block's shortest
bench at seven crossed corners), `make array-rc` (the supply drop across the array by an R-and-C
extraction), `make model-sine` (a transistor sine near fs/3 against the model at a slow corner) and
`make logic-record` (sequence A through the whole finstep and through dac_core at tt and ss_hot). One
bench at one corner while designing: `signoff sim signoff/finstep.toml BENCH --corner tt`.

## Results

<!-- results: begin -->
Generated by scripts/results_table.py from the last run of each configuration. signoff's
Status column says "on the schematic" for every whole-DAC row, because the cells other than
cs_array stay schematic; the netlist column of the second table names what each row ran on.

`signoff run signoff/finstep.toml` in the clean-clone `.ci/run` of 2026-12-21 (8 cores, alone on the machine; 88.1 min wall and 406.3 CPU-minutes of user time), commit 25743e2 (its build/signoff/finstep): SIGNOFF OPEN.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| INL, worst of 30 fixed mismatch seeds, no trim | at most 0.8 | 0.11385 | LSB | tt sample 17 | 0.055933 | 0.11385 | met on the schematic |
| DNL, worst of 30 fixed mismatch seeds, no trim | at most 0.5 | 0.15903 | LSB | tt sample 25 | 0.037396 | 0.15903 | met on the schematic |
| SDR of the least-squares fit to random codes at 100 MS/s, no trim | at least 40 | 58.179 | dB | tt | 58.179 | 61.192 | met on the schematic |
| bandwidth where h1 departs by 3 dB from the zero-order-hold sinc | at least 150 | 278.44 | MHz | tt | 278.44 | 301.37 | met on the schematic |
| peak-to-peak of the cyclostationary offset b, differential LSB | at most 1 | 0.12842 | LSB | ss_cold | 0.016647 | 0.12842 | met on the schematic |
| power of all supplies, random codes at 100 MS/s | at most 3.5 | 1.5188 | mW | tt | 1.5188 | 1.5188 | met on the schematic |
| SDR of a fresh sequence predicted by kernels fitted on another, against its own transistor fit | at most 1.5 | 0.39868 | dB | ss_hot | 0.2891 | 0.39868 | met on the schematic |
| coherent SFDR near fs/3 from the behavioural model | at least 50 |  | dBc |  |  |  | not measured (stretch) |
| RTL testbench around a reference model, exhaustive over codes and reset, in Icarus; any unknown output fails | at most 0 | 0 |  | tt | 0 | 0 | met |
| \|SDR of the model's sequence B - SDR of the transistors' B\|, the same fit on both, the model's kernels from sequence A | at most 1.5 |  | dB |  |  |  | not measured |
| worst setup and recovery slack of the routed logic, slow Liberty, 5 % derate | at least 0 | 3.2162 | ns | tt | 3.2162 | 3.2162 | met |
| worst hold and removal slack of the routed logic, fast Liberty, 5 % derate | at least 0 | 0.1163 | ns | tt | 0.1163 | 0.1163 | met |
| detailed router's violations in the routed logic | at most 0 | 0 |  | tt | 0 | 0 | met |
| VDDA fall or output rise before full scale moves 0.1 LSB, node voltages only (design review R8) | at least 50 | 58 | mV | ss_cold | 58 | 144 | met on the schematic |
| output impedance per unit at fs/3 with the output at 279 mV (design review R10) | at least 0.7 | 6.9931 | Mohm | ff_cold | 6.9931 | 8.2327 | met on the schematic |
| whole finstep with its logic on 60 random codes: largest settled level off the least-squares line, in its own LSB | at most 0.5 | 0.034421 | LSB | ss_cold | 0.029478 | 0.034421 | met on the schematic |
| logic netlist in ngspice through reset and 256 codes, against the thermometer code (design review R6) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| coherent SFDR near fs/3 from the model bench's model | at least 50 | 65.261 | dBc | ss_cold | 65.261 | 67.222 | met on the schematic (stretch) |
| \|SDR of the model bench's sequence C - SDR of the transistors' C\|, the same fit on both | at most 1.5 | 1.0316 | dB | ss_hot | 0.19517 | 1.0316 | met on the schematic |
| draws of the unit errors meeting \|INL\| <= 0.8 LSB and \|DNL\| <= 0.5 LSB, 10,000 draws (design review R12) | at least 99 | 100 | % | tt | 100 | 100 | met on the schematic |
| markers of the kit's maximal KLayout deck on the routed logic's GDS | at most 0 | 0 |  | tt | 0 | 0 | met |
| both switches below a tenth of the cell current at any instant, one driver on vddl_gen (design review F2) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| worst common-source node excursion of any cell, unary or binary, during a transition, every bit toggling (design review F5) | at most 30 | 14.112 | mV | ff_cold | 12.8 | 14.112 | met on the schematic |
| cell-to-cell skew of the gate crossings, all 19 cells, one lumped clock net and no mismatch | at most 20 | 4.7063 | ps | ss_hot | 1.9027 | 4.7063 | met on the schematic |
| cell-to-cell skew of the gate crossings, all 19 cells, worst of 5 fixed mismatch seeds (design review F7) | at most 20 | 8.1598 | ps | tt sample 5 | 6.6695 | 8.1598 | met on the schematic |
| VDDL's fall below its idle level with all 19 cells toggling in every period | at most 30 | 23.081 | mV | ss_hot | 14.042 | 23.081 | met on the schematic |
| largest net glitch impulse of the picks 127-128, 15-16, 239-240 both ways (design review D4) | at most 1 | 0.61165 | pV s | ss_hot | 0.35506 | 0.61165 | met on the schematic |

Each row at each corner, and the netlist it ran on (mismatch rows: the worst sample is above):

| row | netlist | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| bandwidth | extracted array, other cells schematic | 278.4 | 295.2 | 295.3 | 301.4 |
| both_off | schematic | 0 | 0 | 0 | 0 |
| converts | extracted array, other cells schematic | 0.0296 | 0.03442 | 0.03283 | 0.02948 |
| dnl | extracted array, other cells schematic | 0.159 (worst of 30 seeds) | - | - | - |
| flow_hold | routed logic (OpenROAD flow) | 0.1163 | - | - | - |
| flow_klayout_drc | routed logic (OpenROAD flow) | 0 | - | - | - |
| flow_route_drc | routed logic (OpenROAD flow) | 0 | - | - | - |
| flow_setup | routed logic (OpenROAD flow) | 3.216 | - | - | - |
| gates | logic netlist in ngspice | 0 | - | - | - |
| glitch | extracted array, other cells schematic | 0.4263 | 0.5867 | 0.6116 | 0.3551 |
| headroom | extracted array, other cells schematic | 126 | 58 | 71 | 144 |
| inl | extracted array, other cells schematic | 0.1139 (worst of 30 seeds) | - | - | - |
| logic | RTL in Icarus | 0 | - | - | - |
| model_sdr_err | behavioural model from block runs on the extracted array | - | 0.1952 | 1.032 | - |
| model_sfdr | behavioural model from block runs on the extracted array | - | 65.26 | 67.22 | - |
| model_yield | behavioural model from block runs on the extracted array | 100 | 100 | 100 | 100 |
| offset_pp | extracted array, other cells schematic | 0.02601 | 0.1284 | 0.07923 | 0.01665 |
| power | extracted array, other cells schematic | 1.519 | - | - | - |
| predict | extracted array, other cells schematic | 0.3549 | 0.3202 | 0.3987 | 0.2891 |
| rout | extracted array, other cells schematic | 7.337 | 8.233 | 7.185 | 6.993 |
| sdr | extracted array, other cells schematic | 58.18 | 59.73 | 61.19 | 60.1 |
| skew | extracted array, other cells schematic | 3.068 | 3.395 | 4.706 | 1.903 |
| skew_mismatch | extracted array, other cells schematic | 8.16 (worst of 5 seeds) | - | - | - |
| switch_node | extracted array, other cells schematic | 13.92 | 12.8 | 13.11 | 14.11 |
| vddl_droop | extracted array, other cells schematic | 19.57 | 14.04 | 23.08 | 16.39 |

`signoff run signoff/cs_array.toml` in the clean-clone `.ci/run` of 2026-12-21 (8 cores, alone on the machine; 88.1 min wall and 406.3 CPU-minutes of user time), commit 25743e2 (its build/signoff/cs_array): SIGNOFF PASS.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| INL of the drawn array's cell currents, worst of 30 fixed mismatch seeds, no trim | at most 0.8 | 0.095057 | LSB | tt sample 28 | 0.043893 | 0.095057 | met |

Each row at each corner, and the netlist it ran on (mismatch rows: the worst sample is above):

| row | netlist | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| inl | extracted array (signoff's extraction) | 0.09506 (worst of 30 seeds) | - | - | - |
<!-- results: end -->

## What is not done yet

signoff/pending is the one list, printed by `make test`. In short, two estimator cases of the design
review (R3's 0.05 dB, R5's 0.1 LSB pp) stay as listed misses below the least-squares floor. The
simulator numerics miss their 0.03 LSB share at every rung of the ladder, and for the same reason
sequence A through the whole finstep and through dac_core agree in bandwidth and in the settled samples
but not in SDR within 0.1 dB. The whole CI takes well over its budget of 150 CPU-minutes and 25 min
on 8 cores, so a machine with two cores would not finish it within CI's two hours. Against a transistor
sine at ss_hot the model's third harmonic reads 6.2 dB low on the low-swing driver, against 2 dB. signoff labels every
whole-DAC row "on the schematic", although each ran on the extracted array
(scripts/check_extracted.py).

## Files

- xschem/: the leaf cells, with the reason for each size beside its device
- spice/: dac_array, dac_core and finstep, the SPICE levels above the leaf cells
- layout/: the drawn array in Magic Tcl; scripts/: synthesis, netlist writers, the array's extraction,
  drop and picture scripts, the kit-cell check, the results table, the datasheet's table and plots
- rtl/: the logic and its testbench
- benches/: the ngspice decks (static, headroom, rout, kit_numbers, gates, latch_driver, switch_node,
  glitch, array) and the crossed-corner configuration; wideband, model, model_static, logic and flow
  are command benches (finstep/wideband.py, finstep/model.py, scripts/logic_tb.sh, scripts/flow.py)
- flow/: the OpenROAD flow's configuration, constraints and hooks for the logic
- finstep/: the characterisation package and the behavioural model; stimulus/: the committed stimulus
  of sequences A, B, C and D (from finstep.codes)
- tests/: pytest cases; tests/cases/: the calibration DAC; tests/faults/: planted faults of the sign-off runs
- signoff/: the two configurations, the locked limits (a copy of the lock) and the pending list
- doc/: design document, datasheet, error budget, review table, design failures, the layout picture
