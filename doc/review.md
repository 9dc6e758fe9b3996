# Design review: findings and the tests or runs that cover them

Findings R1-R12 come from the design review of the plan; each names its failing case and its fix in
the plan (Design review of the plan). Cases 1 and after of the second review (Cases from a second
review of the plan) follow. "Run" names a bench of signoff/finstep.toml (`signoff sim
signoff/finstep.toml BENCH --corner C`, or the whole `signoff run signoff/finstep.toml`); "test"
names a pytest case (`python3 -m pytest -q tests`). Status says what the last run showed.

| id | finding | test or run that covers it | status |
|---|---|---|---|
| R1 | DC benches ran through clocked latches | dac_array has no clocked part; the static, headroom and kit_numbers benches drive its gates from ideal sources; each deck's failed operating point is an ngspice error, which voids the run. Run static at tt: y(255) - y(0) printed as full_scale_mv against gain_err_pct | covered: static at tt, full_scale_mv 500.49 with gain_err_pct 0.137 (y(255) - y(0) = 500 mV less the gain error); planted fault swap_unary_gates (tests/faults) fails the dnl row: caught in the sign-off run (faults 2 of 2) |
| R2 | latency and window alignment | tests: test_fit.py known FIR delayed 0.5 and 1.5 symbols (residue < -80 dB); run wideband: lead_tap_db at tt | covered: the delayed-FIR cases pass; wideband lead_tap_db -75.2 at tt (README, results) |
| R3 | sequence framing: reset, history, tail | tests: test_fit.py / test_wideband.py sequences A and B after a preamble through a known 6-tap FIR with latency (SDR >= 80 dB, sdr_fresh_err <= 0.05 dB), a record cut before the tail exits 2 | partly: SDR 90.7 dB (>= 80) and the cut record (exit 2) pass; sdr_fresh_err 0.27 dB against 0.05 dB is a listed miss (signoff/pending: r3_fresh_err_case) |
| R4 | bandwidth divided by sinc nulls | tests: test_fit.py zero-order hold into one pole at 150 and 250 MHz, four sub-sample delays, grids 16.7 MHz to 10 kHz, within 2 % of the exact sampled kernel | covered: every pole, delay and grid within 2 % (worst 0.6 %), no dip at 100 or 200 MHz |
| R5 | b ill-conditioned | fit.py: Legendre-centred P2, P3; 19 unknowns per phase; phases with condition number > 100 refused; b's standard error printed (b_stderr_lsb). Test: known b with a glitch term and noise at SDR 40 dB over 50 seeds, b within 0.1 LSB pp | partly: b unbiased, its printed standard error matches its scatter, ill-conditioned phase refused; b within 0.1 LSB pp over 50 seeds is a listed miss, 0.20 LSB pp mean (signoff/pending: r5_b_spread_case). Wideband cond_max 3.5 at every corner |
| R6 | Yosys netlist could not run in ngspice | scripts/logic_netlist.py writes the .subckt in the plan's port order and checks it; run gates at tt (0 mismatches); run logic (RTL testbench, 0 failures) | covered: gates 0 mismatches at tt (sign-off run); logic 0 failures; the script refuses a wrong port list |
| R7 | simulator error not budgeted | wideband decks carry a breakpoint source with a corner every T/20; test: calibration deck (ideal DAC through the same deck writer and post: SDR >= 70 dB, b <= 0.02 LSB pp, bandwidth within 2 % of its sampled-RC reference); the tt rerun with reltol / 10 and half the max step (`python3 -m finstep.wideband --accuracy-check`) | partly: the calibration passes (SDR 72.3 dB, b 0.019 LSB pp, bandwidth 310.9 MHz against its reference 311.1 MHz, at reltol 1e-4 and 50 ps); the transistor DAC's accuracy rerun at tt moved SDR 1.27 dB (57.40 to 58.67), over the 0.3 dB budget, b 0.010 LSB (met): open (signoff/pending: numerics) |
| R8 | headroom bench broke on extraction and ignored ss_hot | run headroom at every corner, node voltages only, v(IREF) printed; own row headroom >= 50 mV | covered: headroom >= 50 mV at every corner (61 mV worst, ss_cold); planted fault vbc_drop (tests/faults) fails the headroom row (37 mV at ss_cold): caught in the sign-off run |
| R9 | simulation cost had no budget | run time recorded per wideband process (run_s_a, run_s_b) and in report.json; faults only on short benches | open: each wideband process took 31-35 min in the sign-off run (47 min at ss_cold), over the 30 min budget (signoff/pending: run_time); faults only on the short static and headroom benches |
| R10 | output impedance formula 4x optimistic | run rout at every corner (own row rout >= 0.7 Mohm per unit at fs/3, 279 mV); wideband h3_share_db | covered: static at tt, full_scale_mv 500.49 with gain_err_pct 0.137 (y(255) - y(0) = 500 mV less the gain error); planted fault swap_unary_gates (tests/faults) fails the dnl row: caught in the sign-off run (faults 2 of 2)0 |
| R11 | bandwidth budget ignored the wcs resistor | run kit_numbers: capacitance on each output besides the 2 pF at every corner; wideband bw_mhz at ss_hot | covered: static at tt, full_scale_mv 500.49 with gain_err_pct 0.137 (y(255) - y(0) = 500 mV less the gain error); planted fault swap_unary_gates (tests/faults) fails the dnl row: caught in the sign-off run (faults 2 of 2)1 |
| R12 | matching need misstated | run static over 30 seeds at tt (rows inl and dnl) | covered: static at tt, full_scale_mv 500.49 with gain_err_pct 0.137 (y(255) - y(0) = 500 mV less the gain error); planted fault swap_unary_gates (tests/faults) fails the dnl row: caught in the sign-off run (faults 2 of 2)2 |
| S1 | a correct estimator fails the 2 % bandwidth calibration, as T/20 sampling aliases the RC step (tau = 0.5 ns = T/20) | test: calibration deck compares with the bandwidth that the same formula gives for the analytic RC step, sampled at the same instants with the run's own edge delay, within 2 % | fixed: the calibration reads 310.9 MHz against its sampled-RC reference 311.1 MHz; the continuous pole (318.3 MHz) is not the reference |
