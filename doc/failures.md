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
  pair by 45-50 mV at tt (the plan, Budgets: switch node, 30 mV).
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
  (the plan gives about 5 ns).

## Latch driver: crossing set on the 8u bench pair too low for dac_array's 16u pairs (latch_driver)
- What failed: in the dac_core transient at tt (all bits toggling every period), the common-source node
  of a unary cell dipped 40-44 mV with the driver sized on the bench pair of the plan (8u, ng=2, bulk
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
