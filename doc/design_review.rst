Design review
=============

The design was reviewed twice before circuits were drawn: once on the first architecture (R1-R12) and
once on the layout, sign-off, model and run-time parts (D1-D5). S1 came from a later reading of the
calibration test. The first release was then reviewed as built (F1-F15), and the second revision's
changes to the driver, the extraction and the run time before they were built (E1-E4). The second
revision was reviewed as built (G1-G13), and the third revision's plan before it was built (H1-H4). Each row gives the failing case that was shown, its severity, what was done about
it, and the test or run that now covers it. A run is a bench of a sign-off configuration
(``signoff sim CONFIG BENCH --corner C`` or the whole ``signoff run CONFIG``); a test is a pytest case
(``python3 -m pytest -q tests``). The status says what the last run showed.

Severity: *high* means a wrong or missing figure on a locked row; *medium* means a figure that reads
wrong by less than its margin, or a check that could pass a fault; *low* means a test that judged the
wrong quantity.

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 22 22 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - DC benches through clocked latches: the latches sit at their metastable point and INL and DNL read nothing
     - high
     - dac_array holds bias, array, switches and load with no clocked part; DC benches drive its gates from ideal sources; a failed operating point voids the run
     - run static at tt (full_scale_mv against gain_err_pct); planted fault swap_unary_gates must fail the dnl row
     - covered: static on the extracted array runs through dac_array with no clocked part (30 seeds at tt: full scale 502.7 to 504.4 mV differential, 499.8 mV times one plus the printed gain error); the planted fault swap_unary_gates fails the dnl row in the sign-off run
   * - R2
     - latency and window alignment: a window on the wrong edge leaves half a symbol unmodelled, SDR near 0 dB
     - high
     - timing written out; the fit's window starts at the capture edge; no latency constant; the leading tap x[j+1] printed
     - tests: known FIR delayed 0.5 and 1.5 symbols (residue under -80 dB); run wideband: lead_tap_db at tt
     - covered: the delayed-FIR cases pass; wideband lead_tap_db -94.5 to -97.6 dB over the four corners (under -60)
   * - R3
     - sequence framing: a code eaten by reset, zero-padded history or a cut tail caps SDR near 23 dB
     - high
     - reset released at a falling edge, 10 symbols at 0x80, tail of L + 2; history from the applied stream; a record cut before the tail is refused
     - tests: A and B through a known 6-tap FIR (SDR at least 80 dB, fresh error at most 0.05 dB); the fresh error at the least-squares bound 10 log10((N + p)/(N - p)) within 20 %; a cut record exits 2
     - partly: SDR 90.7 dB on the known FIR and the cut record (exit 2) pass; the fresh error at the least-squares bound passes; the 0.05 dB case reads 0.27 dB and stays a listed miss (signoff/pending: r3_fresh_err_case)
   * - R4
     - bandwidth divided by sinc nulls at 100 and 200 MHz: 99 MHz, nan or right by chance
     - high
     - bandwidth from the step response's T/20 difference, never dividing by a null
     - tests: a hold into one pole at 150 and 250 MHz, four sub-sample delays, grids from 16.7 MHz to 10 kHz, within 2 % of the sampled kernel
     - covered: every case within 2 % (worst 0.6 %), no dip at 100 or 200 MHz
   * - R5
     - b ill-conditioned: uncentred x squared inflates b's variance 8.5 times
     - medium
     - Legendre P2 and P3 so that b is each phase's mean; 19 unknowns per phase; a phase with condition number over 100 refused; b's standard error printed
     - tests: known b with a glitch term at SDR 40 dB over 50 seeds, within 0.1 LSB pp; every phase within four printed standard errors; the standard error matches the scatter
     - partly: b unbiased, every phase within four printed standard errors over the 50 seeds, standard error matches the scatter, ill-conditioned phase refused; the 0.1 LSB pp case reads 0.20 LSB pp on average and stays a listed miss (signoff/pending: r5_b_spread_case); wideband cond_max 3.5 at every corner
   * - R6
     - the Yosys SPICE netlist could not run in ngspice (no supplies, buses LSB first, no .subckt)
     - high
     - tie cells by hilomap; scripts/logic_netlist.py writes the .subckt in the block's port order with the kit's pin order; the kit-cell lists of the configuration checked against the netlists
     - run gates at tt (0 mismatches); run logic; `make logic-netlist` fails on a kit-cell list that differs from the netlists; planted fault one_flop_sync must fail the logic row
     - covered: gates 0 mismatches at tt; logic 0 failures; `make logic-netlist` checks both kit-cell lists of signoff/finstep.toml against the netlists; one_flop_sync caught by the logic row
   * - R7
     - simulator error not budgeted: interpolated samples and reltol 1e-3 give 1-2 LSB on full-scale steps
     - medium
     - sample instants are breakpoints (a PWL corner every T/20); the numerics share is 0.03 LSB RMS; an ideal calibration deck through the same deck writer and post
     - test: calibration deck (SDR at least 70 dB, b at most 0.02 LSB pp, bandwidth within 2 % of its sampled RC); `make numerics` (see D2)
     - partly: the calibration passes (SDR 72.3 dB, b 0.019 LSB pp, bandwidth within 2 % of its reference); the transistor DAC's numerics miss their share (see D2; signoff/pending: numerics)
   * - R8
     - headroom bench broke on extraction and ignored ss_hot
     - medium
     - margin from node voltages only, at every corner, v(IREF) printed
     - run headroom at every corner on the extracted array (own row at least 50 mV); planted fault vbc_drop must fail it
     - covered: headroom on the extracted array at every corner, worst 58 mV at ss_cold (at least 50), 62 mV or more at the crossed corners; vbc_drop caught by the headroom row
   * - R9
     - simulation cost had no budget: a wideband run of the whole DAC takes 20-60 min
     - high
     - A and B as two concurrent processes; breakpoints rather than a small step; faults only on short benches; KLU for the transients
     - report.json: each wideband process's time at every corner; CPU time of the whole CI run
     - open: the clean-clone ``.ci/run`` of 25743e2 is over the CPU and wall budget, each process's time in the error budget (Run time); faults run only on short benches (signoff/pending: run_time)
   * - R10
     - output impedance formula 4 times optimistic: HD3 is (N R_L / 4 Z_u) squared
     - medium
     - Z_u at least 0.7 Mohm per unit at fs/3 and 279 mV
     - run rout at every corner (own row at least 0.7 Mohm); wideband h3_share_db; run model at ss_hot (sfdr_nominal_dbc)
     - covered: rout 6.99 Mohm per unit at worst (ff_cold; row 0.7); wideband h3_share_db -69.5 dB at ss_hot against the model's nominal SFDR of 67.3 dBc there (-63.1 dB at worst, tt)
   * - R11
     - bandwidth budget ignored the wcs resistor: 248 MHz at ss_hot under the 250 MHz target
     - medium
     - all capacitance on each output but the 2 pF at most 0.27 pF
     - run kit_numbers (output capacitance at every corner); wideband bw_mhz at ss_hot
     - covered: output capacitance besides the 2 pF 176 to 179 fF (kit_numbers, four corners); bw_mhz 297 MHz at ss_hot, 278 MHz at worst (tt)
   * - R12
     - matching need misstated: the worst of 30 seeds needs about 2 %, dW and dL do not average in one m = 16 device
     - medium
     - target 1.0 %, never above 1.5 %; one instance per unit in the drawn array
     - run static over 30 seeds at tt on the extracted array (rows inl, dnl); run array over 30 seeds on signoff's per-finger extraction (cs_array row inl); run model_static at every corner (own row model_yield at least 99 %)
     - covered: static worst of 30 seeds on the project's extraction INL 0.114, DNL 0.159 LSB; array bench on signoff's per-finger extraction INL 0.095 LSB worst of 30; the model's unit sigma 0.55 to 0.74 % from the kit's coefficients and yield 100 % at every corner; the planted fault swap_binary_ports fails model_yield
   * - S1
     - a correct estimator failed the 2 % bandwidth calibration, because T/20 sampling aliases a 0.5 ns RC step
     - low
     - the calibration compares with the bandwidth of the analytic RC step sampled at the same instants with the run's own edge delay
     - test: calibration deck, bandwidth against its sampled-RC reference within 2 %
     - fixed: 310.9 MHz against the reference's 311.1 MHz
   * - D1
     - the extracted array would nearly double the DAC's device count and push each wideband process past its time
     - high
     - the whole DAC simulates the project's own C-only extraction with parallel devices merged and shorted dummies dropped; cs_array.toml keeps signoff's per-finger extraction
     - `make extract` prints both device counts; report.json: each wideband process's time at every corner with the extraction in place
     - covered: `make extract` merges signoff's 716 devices into the schematic's 38 and prints both counts; every whole-DAC run simulated the extraction (scripts/check_extracted.py, 61 of 61 runs); process times as R9
   * - D2
     - the numerics criterion was set in dB at the corner where it costs most and matters least
     - medium
     - numerics stated in LSB RMS sample by sample against the next tighter rung, at tt and at ss_hot; the bench keeps the cheapest setting that meets it, or the miss is listed
     - `make numerics`: the ladder at tt and ss_hot (reltol 1e-3, 3e-4, 1e-4, max step halved each rung)
     - open: on dac_core the bench's setting reads 0.146 LSB RMS from the next tighter rung at tt (0.035 after a constant and h1) and 0.31 LSB RMS from a converged reference (0.031 after h1; ss_hot 0.43 and 0.087); the bench keeps reltol 1e-3, whose SDR reads low (signoff/pending: numerics)
   * - D3
     - a 40-symbol segment cannot go through the fit, so the model's agreement would judge the codes, not the model
     - medium
     - the model bench runs dac_core alone: calibration steps of each cell class, then a fresh 200-symbol sequence C; the model never sees C
     - run model at ss_cold and ss_hot (own row model_sdr_err at most 1.5 dB); tests: a model built from known steps predicts a synthetic C exactly, a known cubic gives its analytic SFDR, a known sigma its analytic yield, a missing or garbled block run exits 2
     - covered: model_sdr_err 0.20 dB at ss_cold and 1.03 dB at ss_hot in the clean-clone run of b2b2578, with the transients at reltol 1e-4; the tests pass
   * - D4
     - the glitch figure counted b and read zero at 0 to 255 by construction
     - medium
     - each pick scheduled a, a, b, a; glitch = integral of y(a to b) - y(a to a) - (delta/255)(y(0 to 255) - y(0 to 0)); 0 to 255 is the reference only
     - test: a synthetic step with a known glitch area and a known b reads the area within 5 %, b alone reads zero; run glitch at every corner (own row at most 1 pV s)
     - covered: the synthetic tests pass; glitch at most 0.61 pV s over the four corners (ss_hot) with the low-swing driver, 0.78 pV s at worst over the crossed corners (ff_wcs_hot)
   * - D5
     - no n-well ties inside the array: its centre lies 50-70 um from a tie, against LU.a's 20 um
     - high
     - an n-well tie in every site, the same for every unit
     - DRC of cs_array in `signoff run signoff/cs_array.toml`
     - covered: zero DRC errors (KLayout, the kit's maximal deck) in `signoff run signoff/cs_array.toml`, with an n-well tie in every site
   * - F1
     - CI passed only on an idle machine: with two or three simulations beside it every wideband process hit its 45 min time-out
     - high
     - the logic leaves the random-code transients (A and B run on dac_core driven at T and B); a short deck of the whole finstep with its logic gives power and the whole-circuit row; ``signoff run -j`` keeps the ngspice processes within the cores; time-outs at least twice a whole run's time
     - clean-clone ``.ci/run`` on 8 cores, with its wall time and CPU time (user time and the benches' CPU in report.json)
     - partly: the logic left the random-code transients, the jobs of a whole run stay within the cores, and every time-out was set from the benches' times; the CPU budget of 150 minutes is missed (signoff/pending: run_time, with the clean-clone run's figures)
   * - F2
     - the latch driver did not keep one switch on: its outputs crossed at 400-533 mV, while one switch alone carries a tenth of its cell only below 118-161 mV
     - high
     - low-swing final stage between VSS and an on-chip rail VDDL (vddl_gen), the switch turning on falls first
     - run latch_driver at every corner (own row both_off = 0, fed by vddl_gen); ``make crossings``
     - covered: both_off = 0 at the four corners in the sign-off run (latch_driver fed by vddl_gen and bias_mirror) and at the seven crossed corners (``make crossings``)
   * - F3
     - the interlock's 131.7 mV common-source move was put down to V_SG(I) - V_SG(I/2), which the kit gives as 47-60 mV
     - low
     - error budget corrected: the rest is gate charge, 8-9 % of a gate's swing coupling into the common-source node
     - error budget, Switch node
     - fixed in the error budget
   * - F4
     - ff_wcs_hot: the on-switch nears triode at full scale, switch node 41.1 mV and glitch 1.14 pV s
     - medium
     - the low-swing stage, which moves the gates and so the node less
     - ``make crossings`` (switch_node and glitch at ff_wcs_hot)
     - fixed: at ff_wcs_hot the switch node reads 29.4 mV and the glitch 0.78 pV s with the low-swing stage (``make crossings``; three recorded attempts in the error budget, Switch node)
   * - F5
     - the binary cells' common-source nodes were outside the switch-node row (25.8 mV at ss_hot, 36.1 mV at ff_wcs_hot)
     - medium
     - the row takes every cell, unary and binary
     - run switch_node at every corner; tests of finstep.switch_node with a binary node as the worst; ``make crossings``
     - covered: the switch_node row takes all 19 cells, 12.8 to 14.1 mV worst over the four corners in the sign-off run (binary cells 9.3 to 11.3 mV), 29.4 mV at ff_wcs_hot
   * - F6
     - VBC kickback was budgeted at 0.7 mV; full-swing gates give 6-8 mV pp with all cells toggling
     - medium
     - error budget corrected, with the low-swing stage's figure
     - error budget, Bias lines, with its run
     - fixed in the error budget: 2.6 mV pp on VBC at tt with the low-swing stage, from a variant of the switch_node deck run once; the output effect (about 0.07 LSB) is scaled from the review's figure, not simulated
   * - F7
     - the skew row could not fail: one lumped clock net, identical drivers, no mismatch
     - medium
     - a second row, skew_mismatch, runs the switch_node bench at tt over 5 fixed mismatch seeds, each driver drawing apart; the skew row's text says that it has one lumped clock net and no mismatch
     - run switch_node (row skew)
     - covered: skew_mismatch 6.7 to 8.2 ps over the 5 seeds against 3.1 ps without mismatch at tt (limit 20); a drawn clock spine goes with the next drawn block
   * - F8
     - the map cancels linear gradients but not a bowl: a 1 % bowl at the corner unit gives INL 0.159 LSB, an x-bowl 0.267
     - medium
     - thermometer order chosen against the bowls, bounded by the map check
     - the map check's printed sensitivities at most 0.1 LSB per 1 %
     - open: goes with the next drawn block, when the array is redrawn beside the switch row; the map is as in the first release
   * - F9
     - the merged extraction handed the kit zero junction areas, so the common-source nodes carried the kit's defaults (21.76 um2 on 13 cells against 16.96 drawn)
     - high
     - the whole-DAC extraction is built from signoff's flat extraction, fingers grouped per cell with their areas and perimeters summed and pre_layout=0; it fails on as = 0 or an area more than 1 % off
     - ``make extract`` (fails on as = 0 or a 1 % area error, prints the device count and each cell's capacitances) and its tests; glitch and switch_node at every corner on it
     - fixed: ``make extract`` merges signoff's 716 devices into the schematic's 38 with summed areas and pre_layout=0 and fails on a zero area or a node 1 % off; the common-source nodes carry the drawn 16.96 um2; glitch and switch_node rerun at the four corners (error budget and design document, Extraction)
   * - F10
     - C0 and C1 have all their units on the ring next to the dummies: a 1 % shift of the ring gives INL 0.198 LSB, DNL 0.158
     - medium
     - ring sites shared among the unary cells within five cells a column
     - the map check's ring sensitivity at most 0.1 LSB
     - open: goes with the next drawn block, when the array is redrawn; the kit models no LOD or well proximity, so no simulation shows it
   * - F11
     - drain-bus wiring unequal: 126.7-169.2 fF, a 42.5 fF spread from neighbour coupling
     - medium
     - equal neighbours for every drain track (shield or pitch)
     - the extraction prints the spread, at most 5 fF
     - open: goes with the next drawn block; ``make extract`` prints each cell's drain-bus capacitance
   * - F12
     - the layout picture cannot check the map
     - low
     - a map figure with a colour a cell, a caption and a 1:1 inset
     - the picture in the documents
     - open: goes with the next drawn block
   * - F13
     - figures kept in four to six places, and they disagree
     - low
     - one generated table (the datasheet's); the README gives key parameters and views
     - reading
     - open: goes with the next drawn block's documents; the README's table and the datasheet's are both generated from the same sign-off run
   * - F14
     - the xschem leaves are not drawn schematics: devices joined by generated labels, no wires, no symbols
     - low
     - wired schematics with symbols
     - an xschem render of each leaf
     - partly: vddl_gen is drawn with wires, supply labels and a symbol; the other leaves are still joined by labels and go with the next drawn block
   * - F15
     - the model's SFDR was about 1 dB optimistic against a transistor sine (residue HD3 -65.55 dBc against the model's -68.16 at ss_hot)
     - medium
     - calibration bases settled longer or their drift fitted out; step shapes indexed by start and end code; a sine comparison outside CI
     - ``make model-sine`` at a slow corner (residue HD3 within 2 dB, recorded in the error budget); run model at ss_cold and ss_hot (own row model_sdr_err)
     - open: model_sdr_err 0.20 and 1.03 dB at ss_cold and ss_hot in the sign-off run; the mended calibration brought the sine's residue HD3 within 1.71 dB (ss_cold) and 2.10 dB (ss_hot) of the transistors' with the full-swing driver, but on the low-swing driver it reads 6.19 dB low at ss_hot (signoff/pending: model_sine_hd3); the datasheet reads the model's SFDR as up to about 6 dB optimistic
   * - E1
     - a 120 CPU-minute CI is out of reach by simulator settings alone
     - high
     - the logic leaves the random-code transients; a sampling source without the tenth-step restart; signoff's jobs within the cores; budget 150 CPU-minutes, time-outs at least twice a whole run
     - clean-clone ``.ci/run``; ``make numerics``
     - partly: as F1; the triangle sampler was measured on the numerics ladder and not taken (less accurate at trtol 7, 1.3 times the time at trtol 1); the SDR-visible residue is printed beside the ladder's figure (signoff/pending: numerics, run_time)
   * - E2
     - VDDL at 0.45 V less its droop is below the off-switch floor when hot, and a replica of the common-source node moves the wrong way with temperature
     - high
     - VDDL tracks the off-switch floor; the band is shown at every corner
     - run latch_driver fed by vddl_gen at every corner (both_off) and at the crossed corners; error budget, VDDL
     - covered: VDDL 351 mV at ss_cold, 449 at tt and 535 at ss_hot at rest (latch bench), 42 to 99 mV above the off-switch floor after droop and 3 sigma of the LSB switch's V_T at every corner and crossed corner (error budget, VDDL); both_off = 0 everywhere
   * - E3
     - the proposed final stage shorts VDDL to VSS at every event
     - high
     - no path from VDDL to VSS at any instant; the decoupling sized from the measured charge
     - run latch_driver (I(VDDL) per event, gate charge and shoot-through apart); run switch_node (own row VDDL droop at most 30 mV)
     - covered: shoot-through at most 0.05 to 0.42 fC an event against 9.1 to 13.4 fC of gate charge (latch bench); vddl_droop 14.0 to 23.1 mV over the four corners (limit 30), 27.1 mV at worst over the crossed corners
   * - E4
     - four ring sites for every unary cell contradicts five tracks a column
     - medium
     - sensitivity bounds instead of a count, five cells a column kept
     - the map check; DRC and LVS of cs_array
     - open: goes with the next drawn block, with F8 and F10
   * - G1
     - the VDDL droop row reads four toggling events against a rail time constant of 17-28 ns: 29.0 mV at ff 1.32 V 105 C, 31.8 mV once settled after eight events
     - medium
     - read after at least eight periods; ff 1.32 V 105 C and ff 1.08 V -40 C added to the crossed corners; the latch bench's load scaled per corner
     - run switch_node (vddl_droop) at every corner; make crossings
     - open: switch_node still reads four events
   * - G2
     - VDDL's supply dependence (31 of 33 mV over VDDD) and spread (sigma 8.4 mV) come from the bias chain, and the band holds neither
     - medium
     - IBIAS straight into the reference device, the sink mirrored from it; the band gains the generator's mismatch and supply terms
     - vddl_gen DC over supply and 30 seeds; latch bench at the band's ends
     - open: vddl_gen as in the second revision
   * - G3
     - the MIM in every driver is 78 % of the drawn array's area, and a third of the droop is the follower's load shift, which no capacitor changes
     - medium
     - cut the load shift by the follower's bias, size the MIM from the dip alone, state its placement
     - run switch_node (vddl_droop); area in the datasheet
     - open: 36 x 36 um in each driver
   * - G4
     - both_off is judged on one driver into a unary pair on an ideal source, never on the binary cells or dac_core
     - medium
     - a row from switch_node's record: every cell's lower gate below its off level at every instant
     - run switch_node (both_off) at every corner
     - open: both_off is the latch bench's alone
   * - G5
     - the latch drivers are 88 % of every whole-DAC transient, and the documents give wall times as run-time figures
     - medium
     - driver at most 24 transistors; CPU time per process in the documents
     - error budget, Run time; clean-clone CI user time
     - partly: CPU seconds per ngspice process in the error budget (Run time), and the wideband and model benches print each deck's (cpu_s_NAME); the driver keeps 38 transistors (pending run_time)
   * - G6
     - on two cores the Makefile idles a core: plain decks, deck D and the model's last deck run alone, about 190-206 min in all
     - medium
     - below four cores one ngspice a command and one command a core; the longest benches first
     - clean-clone CI under taskset -c 0,1
     - open: no two-core run made (pending run_time)
   * - G7
     - the model's step shapes miss the transistor sine's HD3 by 6.2 dB at ss_hot
     - high
     - the fitted Volterra kernels with cross terms as the model
     - make model-sine at ss_cold and ss_hot, residue HD3 within 1 dB
     - open: pending model_sine_hd3 and sfdr_wideband_model
   * - G8
     - the agreement row passes at 1.03 dB while HD3 is 6.2 dB off; one SDR compares no waveform
     - high
     - sdr_err on sequence B; the residue agreement printed
     - run wideband (model_sdr_err_db, residue agreement)
     - open: not built, pending finstep:spec:sdr_err; the model bench's model_sdr_err stands in
   * - G9
     - the map's bowl and ring bounds are unchecked: INL 0.159, 0.267 and 0.198 LSB for a 1 % corner bowl, x-bowl and ring shift
     - medium
     - the map check prints the three and fails above 0.1 LSB
     - make layout (map check)
     - open: with F8, F10 and E4
   * - G10
     - drain-bus spread 42.3 fF: C13 spans four columns, neighbouring tracks couple 37-38 fF
     - medium
     - C13 on two columns, VDDA shields between drain tracks, equal starts; make extract fails above 5 fF
     - make extract
     - open: with F11; the layout is unchanged
   * - G11
     - each switch pair's n-well sits on its common-source node, 10-16 fF that no extraction models
     - medium
     - a per-well capacitor from the drawn size; the schematic's wire loads gain it now
     - runs switch_node and glitch
     - open: not in the wire loads
   * - G12
     - the extraction merge passes a capacitor on an orphan net and drops a shorted dummy unseen, and serves cs_array alone
     - medium
     - refuse both; cell and device models as arguments
     - tests of the merge
     - open: no case for either
   * - G13
     - the documents contradict the code in six places, give one figure in up to eight places, and write machine paths into .ci/run, the Makefile and finstep/wideband.py
     - low
     - one generated table of figures, the rest citing row names; each contradiction mended; no machine paths
     - reading
     - open: not read or mended
   * - H1
     - 180 CPU-minutes and two cores in 100 min are out of reach with a 24-transistor driver while the model keeps its four reltol-1e-4 transients
     - high
     - the model inside the wideband bench, its kernels from deck A and its agreement on deck B; budget 160 CPU-minutes and two cores within 90 min
     - clean-clone CI user time; taskset -c 0,1 run
     - open: locked rows sfdr and sdr_err not built (pending); the model bench stands in
   * - H2
     - the plan's kernel formula moves the periodic offset into the x² term: b_pp 0.033 against 0.128 LSB at ss_cold
     - high
     - Legendre-centred diagonal terms, zero-mean cross terms, b from that fit
     - estimator cases on the new basis; offset_pp row
     - open: the wideband fit keeps its present basis
   * - H3
     - the droop read at steady state fails hot (30.5-33.9 mV at ff 1.32 V 105 C), and the MIM cannot shrink
     - medium
     - sink at least twice today's, vddl_gen within 150 uA; 36 pF kept beside the drivers, its area counted
     - vddl_droop at steady state; make crossings
     - open: with G1
   * - H4
     - fed from IBIAS, VDDL loses its lift with VDDD: 6 mV of margin over the floor at ff_cold 1.32 V
     - high
     - re-centre the reference; the VDDL band at every corner and the band's ends; IBIAS from a branch no range switch scales
     - vddl_gen DC over supply and seeds; latch bench at the band's ends
     - open: with G2
