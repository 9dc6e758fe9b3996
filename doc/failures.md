# Design failures

## Calibration DAC: singular operating point (finstep characterisation)
- What failed: the first ideal behavioural DAC (tests/cases/ideal_dac.spice) stopped its operating point
  with "singular matrix: check node xdut.m1"; gmin stepping rescued it.
- Cause: each storage node's tracking conductance was read from a helper node (V(rst), V(lo)) that is 0 V
  at the first Newton step, so the node had no conductance there.
- Fix: the conductances are written as functions of the pins themselves (.func hi, lo, rst), so the
  reset's tracking holds every node from the first iteration.

## Calibration DAC: latch stage transparent for t_ld after the rising edge (finstep characterisation)
- What failed: the calibration deck read SDR 50 dB and h2 -55 dB for an ideal DAC (limit 70 dB); h1
  showed the output stepping just after the rising edge, not at the falling one.
- Cause: the latch stage's slave ran on the clock delayed by t_ld = 150 ps but its master on the
  undelayed clock, so both were transparent for 150 ps after each rising edge and the new code leaked
  through.
- Fix: both latch stages run on the delayed clock. Then SDR 72.3 dB, b 0.019 LSB pp, bandwidth
  310.9 MHz against the sampled-RC reference 311.1 MHz (python3 -m pytest -q tests, calibration case).

## Estimator bounds below the estimator's own noise floor (design review R3, R5)
- What failed: two review bounds are not met by the least-squares estimator; both cases stay in the
  tests as listed misses (xfail).
- R3: sdr_fresh_err <= 0.05 dB. The SDR fit has 121 unknowns on 4000 samples; for a noise-like residue
  B's own fit reads 10 log10(N/(N - p)) high and A's kernels on B 10 log10((N + p)/N) low: 0.26 dB
  apart (0.27 dB measured on the R3 case). Without a residue both SDRs are rounding noise near 280 dB.
- R5: b within 0.1 LSB pp at SDR 40 dB over 50 seeds. The residue is 0.74 LSB RMS, so each b[k] from
  200 rows has a standard error of 0.057 LSB; b's error spans 0.20 LSB pp on average, 0.31 at worst.
- Fix: none in the estimator (it is the least-squares optimum for the stated model and data length).
  The bounds need a review decision: more symbols per sequence (cost: run time, R9) or bounds of
  0.3 dB and 0.35 LSB pp.

## Logic testbench: stimulus moved D on the capture edge (finstep_logic)
- What failed: a planted fault (register reset without its asynchronous path) first failed late in the
  RTL testbench, and the first failure times showed D changing at the rising CLK edge.
- Cause: the clock generator rose at 5, 15, 25 ns while the stimulus counted cycles from 10 ns, so D
  moved on the capture edge instead of mid-period (a race the simulator happened to resolve).
- Fix: the clock rises at jT (10, 20, ... ns); D moves at jT + T/2. Seven planted RTL faults (one-flop
  synchroniser, three-flop synchroniser, reset code 0x00, thermometer >= for >, B from D, no
  asynchronous reset on the register or on the synchroniser) each fail the testbench.

## Logic synthesis: every output reported undriven (finstep_logic)
- What failed: `check -assert` in the synthesis script stopped with 19 "used but has no driver"
  warnings, one per output bit.
- Cause: the mapped kit cells were unknown modules to Yosys, so it did not know which of their pins
  drive.
- Fix: `read_liberty -lib` of the typical Liberty before synthesis; the check passes with 0 problems.

## Logic netlist writer: kit Verilog read wrong (finstep_logic)
- What failed: the SPICE netlist writer found 4 of the kit's 84 cells in its Verilog models and refused
  sg13g2_inv_1 as unknown.
- Cause: the kit's banner lines `//*****` were taken as the start of a block comment.
- Fix: line and block comments are removed in one left-to-right pass, whichever starts first.

## Gates bench: repeating sources stepped over clock edges (finstep_logic)
- What failed: the transistor-level gates bench read 2 mismatches (bit B0 at code 61) with a 10 ns
  largest time step.
- Cause: PWL sources with an r= repeat (and PULSE sources, tried beside them) lost breakpoints in this
  ngspice: one step went from 609.95 ns to 610.36 ns across the whole 100 ps clock edge.
- Fix: every corner of the clock, reset and data PWL sources is written out; no repeat. 0 mismatches.

## Gates bench: an aborted transient printed 0 mismatches (finstep_logic)
- What failed: at ss, 1.08 V, 105 C with reltol 1e-2 the transient stopped at 155 ns ('timestep too
  small') and the deck still printed mismatches = 0 and a power.
- Cause: the deck checked only that vectors existed; linearize filled the grid to the requested stop
  time from the last point. The abort itself came from the trapezoidal rule at reltol 1e-2.
- Fix: the deck fails unless the transient reaches 2630 ns; it runs the trapezoidal rule at
  reltol 1e-3 (Gear at 1e-2 ran through but read the mean supply power 30 % low). tt, ss at -40 C and
  105 C, and ff at -40 C now give 0 mismatches.

## Latch driver: cross-coupled output latch moved the switch node 45-50 mV (latch_driver)
- What failed: a first latch driver whose slave was a cross-coupled pair written by NMOS pull-downs,
  its two nodes driving the switch gates directly, moved the common-source node of the bench's switch
  pair by 45-50 mV at tt (error budget, switch node: 30 mV).
- Cause: the rising gate starts only after the falling one has crossed the latch's threshold
  (regeneration), so both switches are fully on for about a fall time; the written side also fights
  the latch PMOS, which stretched the fall to 85-160 ps.
- Fix: a clocked-inverter slave (pull-ups clocked by CLK, pull-downs by CLKB one inverter later) and
  static output inverters: both edges are driven and the falling output leads by 10-20 ps.

## Latch driver: master missed a 0.4 ns setup at ss_cold (latch_driver)
- What failed: D moved 0.4 ns before the falling edge at ss, 1.08 V, -40 C was not captured; the
  previous value came out.
- Cause: the master's feedback inverter (0.15u/0.13u) fought its clocked inverter (1u PMOS in series)
  and the pull-up lost at ss_cold.
- Fix: feedback 0.15u/0.5u and clocked inverter 1.5u/0.7u: captured with 0.3-0.4 ns setup at ss_cold
  (the timing gives about 5 ns).

## Latch driver: crossing set on the 8u bench pair too low for dac_array's 16u pairs (latch_driver)
- What failed: in the dac_core transient at tt (all bits toggling every period), the common-source node
  of a unary cell dipped 40-44 mV with the driver sized on an 8u bench pair (ng=2, bulk
  on VDDA), where it moved 24 mV.
- Cause: dac_array's switches are 16u with their bulk on the common source: twice the gate charge per
  edge on a different node. With the crossing at 0.29 VDDD both switches conducted together long enough
  to pull the node down.
- Fix: output PMOS 2u -> 2.75u (crossing 0.41 VDDD). dac_core transient, worst of up and down: 22 mV
  tt, 28 mV ss_cold, 32 mV ss_hot, 30 mV ff_cold. The bench prints both pairs; its 8u pair now reads
  31-53 mV.

## Latch driver bench: 'timestep too small' at a clock corner (latch_driver)
- What failed: with a maximum step of 2 ps or 4 ps the bench's transient stopped at the start of a
  falling clock ramp (24.935 ns, 39.935 ns) with 'timestep too small'.
- Cause: not found. It is not the two clock sources (one source and a controlled copy also fail), nor
  the PWL form (a PULSE source also fails), nor the integration method (Gear with reltol 1e-4 fails),
  nor minbreak.
- Fix: maximum step 5 ps, which runs at tt, ss_cold, ss_hot and ff_cold; a 3 ps run agrees within
  0.5 mV and 0.05 ps. The cause stays open.

## Array: a one-finger 32u cascode passed half its current (cs_array, first sizing)
- What failed: a unary cell built with the cascode as one 32u finger gave 34 uA instead of 62.7 uA at tt;
  its source device sat in triode (V_SD 47 mV).
- Cause: the kit's PSP device with w = 32u in one finger needed V_SG 0.65 V at 62.7 uA, against 0.48 V for
  the same width in 4u fingers (a single wide finger is outside what the model describes well).
- Fix: every wide device in 4u fingers (ng = w / 4u): cascodes, switches, unit sources.

## Array: 25 mV of headroom at ss with the switches' bulk on VDDA (sw_pair, cs_array)
- What failed: with 8u switches whose bulk sat on VDDA, VDDA could fall only 18-27 mV at ss_cold and
  ss_hot before full scale moved 0.1 LSB (own budget: 50 mV).
- Cause: the on-switch's V_SG (0.71 V at ss_cold, body effect included) set the common-source node so
  high that the cascode entered its knee.
- Fix: switches of 1u per unit (16u unary) with their bulk on the common source (an n-well per cell),
  cascodes of 4u per unit, and bias_mirror's R1 raised to 15u (7.8 kohm). Bench headroom: 61 mV ss_cold,
  84 mV ss_hot, 144 mV tt, 162 mV ff_cold.

## Wideband: a .nodeset left the latch drivers metastable (finstep.wideband)
- What failed: the wideband deck's operating point had every latch driver's slave at X = Y = 0.57 V at
  tt and drew 2.1 mA from VDDD; the first capture then kicked the bias lines, and full scale drifted for
  about 300 ns (reported by the latch driver's dac_core check).
- Cause: a .nodeset only starts Newton near the wanted state; the slave's keeper is weak and Newton went
  back to the metastable point.
- Fix: .ic on each slave's X and Y at the reset code's bit (finstep.wideband.latch_start): held during
  the operating point, released at t = 0. Operating point: VDDD 20 nA, latches at the rails.

## Wideband: the calibration DAC read 54.6 dB at reltol 1e-3 (finstep.wideband simulator settings)
- What failed: with the settings chosen for run time (gear, reltol 1e-3, max step 500 ps), the ideal DAC
  through the calibration deck gave SDR 54.6 dB and b 0.057 LSB pp (limits 70 dB and 0.02).
- Cause: the local truncation error allowed by reltol 1e-3 after each sharp step of the ideal DAC, a
  systematic error of about 0.14 LSB RMS, which the fit counts as distortion. The max step does not
  matter (1e-3 at 50 ps: 55.4 dB); reltol 1e-4 gave 69.6 dB.
- Fix: the calibration runs at the settings it was written for, reltol 1e-4 and a 50 ps max step
  (SDR 72.3 dB, b 0.019 LSB pp); the transistor DAC's own numerics are checked by its accuracy rerun.

## Wideband: the accuracy rerun at tt moved SDR by 1.27 dB (finstep.wideband simulator settings; open)
- What failed: the review's convergence check (R7): the tt run at reltol 1e-3, 500 ps read SDR 57.40 dB,
  b 0.016 LSB pp; the rerun at reltol 1e-4, 250 ps read 58.67 dB, 0.026 LSB pp. SDR moved 1.27 dB
  against the 0.3 dB budget.
- Cause: the truncation error that reltol 1e-3 allows after each output step, counted as distortion
  (as the calibration DAC showed at 54.6 dB).
- Fix: not yet. Tightening costs 1.4 times the run time (reltol 1e-4, or trtol 0.5 at reltol 1e-3, on a
  150 ns slice), which the CI run's time does not hold with all four corners; the bench keeps reltol
  1e-3, whose SDR reads low (pessimistic), and the item stays in signoff/pending (numerics).

## Array layout: a solid VDDA plate broke the slot rule (cs_array)
- What failed: the first drawing had one solid VDDA plate on Metal4 and Metal5 over the whole array;
  KLayout's DRC reported Slt.c on both layers.
- Cause: the kit's slot rule forbids metal wider than 30 um without a slit.
- Fix: the plate became a slit mesh, Metal4 columns 6 um on 8 um and Metal5 rows 6 um on 7 um, with
  TopMetal1 rows on the Metal5 rows, fed from both edges. A TopVia1 too near a TopMetal1 end (TV1.d)
  was moved in the same pass.

## Array layout: the first mesh spread the units' V_SG by 175 uV (cs_array)
- What failed: the hand model of the first mesh (no TopMetal1 rows, one-cut via stacks in each site)
  gave a 175 uV spread of V_SG over the units when fed at one corner (budget 100 uV), and a common
  112 uV drop in each unit's own stack.
- Cause: the Metal4/Metal5 mesh alone is too thin to carry 1 mA across 150 um, and one cut of each via
  is 9 ohm.
- Fix: TopMetal1 rows on every Metal5 row and six-cut stacks. The spread is now 6.4 uV fed along both
  edges (hand model) and 10.1 uV fed at the one label (`make array-rc`).

## Array extraction: ports floating, then a floating substrate node (cs_array)
- What failed: the project's own extraction first left the ports C14..CB0 unconnected to the drain
  bars; with that fixed, the whole DAC's static bench at tt read INL 0.18 LSB without mismatch
  (schematic 5e-5).
- Cause: the port labels sat on the top cell over a subcell's metal, which Magic's hierarchical
  extraction does not join; then Magic's substrate node, reached only by capacitors, left the .dc
  matrix singular, and ngspice's gmin stepping settled the transfer off.
- Fix: metal painted under each label in the top cell; scripts/extract_array.py ties the substrate node
  to ground. Static at tt then reads INL 0.0049 LSB without mismatch.

## Array bench: the bias mirror made the row judge the schematic (cs_array)
- What failed: with bias_mirror listed as a cell of the array's configuration, signoff judged the
  inl row on the schematic and failed it.
- Cause: the mirror has no layout, so the bench no longer ran on the drawn array alone.
- Fix: the bench biases the array with VBP and VBC at the mirror's tt operating point, referred to
  VDDA. The mirror's mismatch moves every cell alike, a gain that the least-squares line takes out.

## Switch node: 31-32 mV at ss_hot on the schematic array (latch_driver, dac_core)
- What failed: the common-source node moved 31.0 mV at ss_hot (30 mV budget) in the switch_node bench
  on the schematic array.
- Cause: the outputs cross near 0.4 VDDD, above V(CS) - |V_T|, so both switches carry little current
  for tens of ps, and the node carried only 5 fF of estimated wire.
- Fix: none to the driver. Four attempts are in the error budget (switch node); each moved the miss to
  another corner or row. On the extracted array the drain bars add capacitance and ss_hot reads
  26.9 mV.

## Latch driver bench: the both-off figure read a negative current (latch_driver)
- What failed: the least sum of the two switches' drain currents read -56 uA at tt.
- Cause: the gates' displacement current through C_gd into the held drains is larger than the cell's
  62.75 uA.
- Fix: the bench compares the more-on switch's gate drive with the drive at which one switch carries a
  tenth of the cell's current, both taken from the same run.

## Glitch bench: the step into a pick leaked into its reference period (finstep.glitch)
- What failed: in the synthetic test, a pick entered by a large step (0 -> 127) read 0.06 pV s of
  glitch that was not there (7 % of the planted area).
- Cause: the period a -> a still held the settling tail of the step into a.
- Fix: a group entered by a step of more than one code starts with one more symbol at a.

## Switch-node deck: every run failed its operating-point check (benches/switch_node.sp)
- What failed: every run stopped as if its operating point had failed.
- Cause: the check read v(vddd), which the deck's .save left out.
- Fix: the check reads a saved node, v(outp).

## Glitch: 1.07 to 1.26 pV s at tt, ss_cold and ss_hot (dac_core)
- What failed: the glitch row (1 pV s) at tt, ss_cold and ss_hot, always at the pick 15 -> 16.
- Cause: the transition itself. One part changes sign with the direction, as if the unary cell
  steered 10-15 ps before the binary cells it replaces; the other keeps its sign and grows with the
  common-source capacitance and the load resistance.
- Fix: a 30 fF MIM on each common-source node raised tt to 1.21 pV s, and a 0.18 um switch alone
  lowered the second part and raised the first. The switch went to 0.8u a unit at l 0.18u, and the
  binary cells' dummy gate load to half the missing width, which gave 0.64 to 0.85 pV s at the four
  corners. The crossed corner ff_wcs_hot still reads 1.14 pV s (signoff/pending, crossed_glitch).

## Model: the model's SDR of sequence C read up to 8.9 dB above the transistors' (finstep.model)
- What failed: the sdr_err row (1.5 dB) at ss_hot. With one step response a class, calibrated at code
  128, the model read 66.05 dB against the transistors' 57.14 dB.
- Cause: a switching cell's common-source node steps by an amount set by which output is high, and a
  unary transition changes shape with the number of unary cells switching together. Above that, the
  transistor run itself was off: at reltol 1e-3 sequence C differs from a 1e-4 run by 0.33 LSB RMS,
  which lowers the transistors' SDR by 2.5 dB and follows no function of the codes.
- Fix: calibration steps at three base codes (16, 128, 239 less the step) and steps of 8 and 15 unary
  cells, then the model bench's transients at reltol 1e-4. ss_hot went from 8.91 to 4.60, 3.81 (reltol
  1e-3) and 0.26 dB (1e-4), ss_cold to 0.19 dB.

## Model bench: dac_core's clock buffer missing from the bench's cells (finstep.model)
- What failed: the first run stopped with "unknown subckt sg13g2_buf_16".
- Fix: the bench lists the kit cells as the wideband bench does. scripts/check_cells.py compares every
  list that names a kit cell with the netlists.

## Model bench: killed by its 20 min time-out in the whole sign-off run (finstep.model)
- What failed: both corners' transient C was still running after 20 min, so signoff stopped the bench.
  Alone it takes 12 to 13 min (three ngspice at once).
- Cause: in the whole run it shares the eight cores with the eight wideband processes and the other
  benches, 15 ngspice at once.
- Fix: the bench's time-out is 30 min; its budget of 20 min stays, and the time each run takes is in
  the error budget (Run time).

## Flow: the power grid would not fit the first floorplan (flow/config.mk)
- What failed: the floorplan stopped with PDN-0185 at a core utilisation of 30 %.
- Cause: the core was 49 um wide, and the stock grid's TopMetal1 straps need more than about 54 um.
- Fix: CORE_UTILIZATION 15, a core of 69 um.

## Flow: a missing constraint passed as slack (scripts/flow.py)
- What failed: with no output delay on T and B the setup slack read 5.89 ns in place of 3.24 ns, with
  only a warning, and a path with nothing timed reads INF, which a min-0 row would pass.
- Fix: the script fails unless `check_setup -verbose` prints nothing and every slack is a finite
  number.

## Wideband: the triangle sampler read 4.4 dB low at ss_cold (finstep.wideband simulator settings)
- What failed: with the XSPICE triangle at 1 GHz in place of the T/20 PWL grid (trtol 7), deck A at
  ss_cold read SDR 52.9 dB against 57.3 dB with the grid, and 0.118 against 0.031 LSB RMS after a
  constant and h1 on the numerics ladder at tt.
- Cause: the grid's restarts after every corner also keep the step short through the output
  transition. Without them the step grows across the edge after the falling clock.
- Fix: the bench keeps the grid. The triangle at trtol 1 is more accurate (0.022 LSB after h1) but
  takes 1.3 times as long (error budget, Numerics).

## Wideband: the ideal calibration DAC refused with the triangle sampler (finstep.wave)
- What failed: the record of the ideal DAC was refused as non-uniform.
- Cause: after the clock corners ngspice took steps below the printed digits and wrote the same time
  stamp several times.
- Fix: the reader keeps a repeated time stamp once when its values repeat (within 1 nV and 1 pA) and
  refuses it otherwise.

## Wideband: sequence A with and without the logic differ by up to 1.48 dB (finstep.wideband; open)
- What failed: at the bench's setting the SDR of A through the whole finstep and through dac_core
  driven at T and B differ by 0.70 dB at tt, 1.48 dB at ss_cold and 0.05 dB at ss_hot (`make
  logic-record`), against 0.1 dB.
- Cause: the simulator's own error in the steps after the falling edge. The settled phases 0 to 10
  agree to 0.0003 LSB RMS, b within 0.024 LSB and the bandwidth within 0.21 %.
- Not mended: showing 0.1 dB needs both runs nearer the converged reference (signoff/pending,
  logic_record).

## Numerics ladder: a cheapest setting printed when only the reference had run (finstep.ladder)
- What failed: with the rungs missing the ladder still named a cheapest setting.
- Fix: the ladder names one only when every rung and the reference ran.

## Array extraction: the kit's default junctions on the common-source nodes (scripts/extract_array.py)
- What failed: Magic's merged extraction wrote as = 0 on most devices, so the kit's sg13_lv_pmos used
  its own junction areas from w and ng (21.76 um2 on 13 common-source nodes, 5.44 on C4, against 16.96
  drawn), with no pre_layout=0 (design review F9).
- Fix: the whole DAC's array is built from signoff's flat extraction, each cell's fingers merged with
  their areas and perimeters summed and pre_layout=0, and the script fails on a zero area or a node 1 %
  off signoff's. The switch node rose by up to 2.1 mV (ff_cold) and the glitch fell by about 5 %.

## Model: calibration bases still drifting after a large move (finstep.model)
- What failed: after 128 -> 16 a base held 6 symbols still drifted, by up to 0.018 LSB and about
  0.002 LSB a symbol 10 to 22 symbols later, which bent the step shapes (design review F15).
- Fix: 10 symbols of settling, and each step pair's drift removed as a line through the two
  same-code levels around it.

## Model: third harmonic 4 to 9 dB low against a transistor sine (finstep.model)
- What failed: with shapes indexed by the midpoint code, and then with shapes quadratic along the
  step's path, the model's residue HD3 at ss_hot read 4 to 9 dB below the transistors' sine.
- Cause: the levels the transients settle to differ from the .op's transfer by a cubic in the code
  (0.032x + 0.012x^2 - 0.065x^3 LSB at ss_hot). The .op drives the gates from ideal sources and the
  transients from the latch drivers, which is the likely reason, not yet shown.
- Fix: step shapes quadratic in start and end code, and the .op transfer shifted by the cubic fitted
  to the calibration's held codes. HD3 now reads within 1.71 dB at ss_cold and 2.10 dB at ss_hot
  (signoff/pending, model_sine_hd3).

## Sine comparison: quantisation of the previous code in the residue (finstep.model_sine)
- What failed: with a per-phase fit on the current code alone both SFDRs read -60.5 dBc.
- Cause: through the settling, the previous code's quantisation leaks into every phase.
- Fix: the per-phase fit takes a constant and the current and previous codes. With three or more codes
  the fit absorbs 1.3 to 2 dB of a real HD3, which the tests check.

## Latch driver: the late inputs next to the output kicked the held gate (latch_driver)
- What failed: with XB and YB on the output pair's devices next to the gate, their overlap kicked the
  held gate by 56 mV and the common-source node by 35 mV at tt.
- Fix: X and Y sit next to the output, where their opposite moves cancel.

## Latch driver: the pull-up started with the pull-down (latch_driver)
- What failed: weak 0.6u pull-ups kept both switches on too long and the node fell 84 mV at tt, while
  strong ones lifted the crossing.
- Fix: 3u pull-ups whose last input comes through a slow inverter, so the rising gate starts about 30 ps
  after the falling one.

## Latch driver: switch node and VDDL droop over 30 mV at ss_hot and ff_wcs_hot (latch_driver)
- What failed: with 0.3u/0.4u slow inverters, 25u MIM and VDDL at 0.56 V, ss_hot read 31.9 mV on the
  switch node and 32.7 mV of droop in dac_core. With 0.4u/0.3u and 30u MIM, ff_wcs_hot read 36.2 mV and
  31.6 mV.
- Cause: the later the pull-up, the longer both gates sit low and the further the node falls, and each
  event draws 12 to 20 fC per driver from VDDL.
- Fix: 0.5u/0.25u slow inverters and a 36u x 36u MIM in every driver, VDDL 25 mV lower: 29.4 mV and 26.3
  mV at ff_wcs_hot, with 42 mV of both-off margin. 0.6u/0.2u read 18.4 mV but left 11 mV of margin, and
  was not taken.

## Binary dummy gate load: the half-width dummies led too far on the low-swing driver (dac_array)
- What failed: the glitch at ss_cold read 0.83 pV s, with the binary part's sign flipped.
- Fix: dummies at 0.7 of the missing switch width (0.62 pV s there). Full width read 0.82.

## Latch bench: VDDL read before the slave resolved (benches/latch_driver.sp)
- What failed: at 1 ns the bench read VDDL 430 mV with vddl_gen drawing 95 uA.
- Cause: with no .ic the slave is still metastable at 1 ns, so both output pairs conduct. This is a real,
  brief path from VDDL to VSS at power-up.
- Fix: the bench reads VDDL after the slave has resolved.

## Latch bench: a node named gnd (benches/latch_driver.sp)
- What failed: an exploration deck shorted GN to ground.
- Cause: ngspice takes a node named `gnd` as ground.
- Fix: the node was renamed.

## Model: third harmonic 6.2 dB low on the low-swing driver (finstep.model; open)
- What failed: `make model-sine SINE_CORNER=ss_hot` on the low-swing driver read the model's residue
  HD3 at -73.35 dBc against the transistors' -67.17, where the full-swing driver had read 2.10 dB apart.
  The agreement row sdr_err rose from 0.25 to 1.03 dB at ss_hot (limit 1.5).
- Cause: not found yet. The calibration's shapes and the settled-level cubic were fitted with the
  full-swing driver, whose gate edges and common-source steps differ.
- Not mended (signoff/pending, model_sine_hd3).
