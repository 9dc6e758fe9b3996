Design review
=============

The design was reviewed twice before circuits were drawn: once on the first architecture (R1-R12) and
once on the layout, sign-off, model and run-time parts (D1-D5). S1 came from a later reading of the
calibration test. Each row gives the failing case that was shown, its severity, what was done about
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
     - covered: the delayed-FIR cases pass; wideband lead_tap_db -77.5 to -87.5 dB over the four corners (under -60)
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
     - covered: headroom on the extracted array at every corner, worst 58 mV at ss_cold (at least 50); vbc_drop caught by the headroom row
   * - R9
     - simulation cost had no budget: a wideband run of the whole DAC takes 20-60 min
     - high
     - A and B as two concurrent processes; breakpoints rather than a small step; faults only on short benches; KLU for the transients
     - report.json: each wideband process's time at every corner; CPU time of the whole CI run
     - open: in the work tree's ``make test`` of 2026-12-20 (the run of the README's table) each wideband process took 26.0 to 28.1 min with the extraction in place (budget 25) and the model bench 23.8 to 24.4 min (budget 20); the whole run took 33.8 min and 228 CPU-minutes (budget 180; signoff/pending: run_time); faults run only on short benches
   * - R10
     - output impedance formula 4 times optimistic: HD3 is (N R_L / 4 Z_u) squared
     - medium
     - Z_u at least 0.7 Mohm per unit at fs/3 and 279 mV
     - run rout at every corner (own row at least 0.7 Mohm); wideband h3_share_db; run model at ss_hot (sfdr_nominal_dbc)
     - covered: rout 6.29 Mohm per unit at worst (ff_cold; row 0.7); wideband h3_share_db -65.4 dB at worst (ss_hot), within 1 dB of the model's nominal SFDR of 66.3 dBc there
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
     - covered: static worst of 30 seeds on the project's extraction INL 0.120, DNL 0.123 LSB; array bench on signoff's per-finger extraction INL 0.095 LSB worst of 30; the model's unit sigma 0.55 to 0.74 % from the kit's coefficients and yield 100 % at every corner; the planted fault swap_binary_ports fails model_yield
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
     - covered: `make extract` prints 38 devices for the project's extraction (the schematic's 38) and 716 for signoff's; every whole-DAC run simulated the extraction (scripts/check_extracted.py); process times as R9
   * - D2
     - the numerics criterion was set in dB at the corner where it costs most and matters least
     - medium
     - numerics stated in LSB RMS sample by sample against the next tighter rung, at tt and at ss_hot; the bench keeps the cheapest setting that meets it, or the miss is listed
     - `make numerics`: the ladder at tt and ss_hot (reltol 1e-3, 3e-4, 1e-4, max step halved each rung)
     - open: no rung within 0.03 LSB RMS of the next (tt 0.202 and 0.099 LSB, ss_hot 0.263 and 0.089); the bench keeps reltol 1e-3, whose SDR reads low (signoff/pending: numerics)
   * - D3
     - a 40-symbol segment cannot go through the fit, so the model's agreement would judge the codes, not the model
     - medium
     - the model bench runs dac_core alone: calibration steps of each cell class, then a fresh 200-symbol sequence C; the model never sees C
     - run model at ss_cold and ss_hot (own row sdr_err at most 1.5 dB); tests: a model built from known steps predicts a synthetic C exactly, a known cubic gives its analytic SFDR, a known sigma its analytic yield, a missing or garbled block run exits 2
     - covered: sdr_err 0.18 dB at ss_cold and 0.26 dB at ss_hot with the transients at reltol 1e-4 (3.81 dB at ss_hot with the wideband's 1e-3, whose own error lowers the transistors' SDR); the tests pass
   * - D4
     - the glitch figure counted b and read zero at 0 to 255 by construction
     - medium
     - each pick scheduled a, a, b, a; glitch = integral of y(a to b) - y(a to a) - (delta/255)(y(0 to 255) - y(0 to 0)); 0 to 255 is the reference only
     - test: a synthetic step with a known glitch area and a known b reads the area within 5 %, b alone reads zero; run glitch at every corner (own row at most 1 pV s)
     - covered: the synthetic tests pass; glitch at most 0.85 pV s over the four corners (ss_hot) after the switch was resized (0.8u per unit, l 0.18u)
   * - D5
     - no n-well ties inside the array: its centre lies 50-70 um from a tie, against LU.a's 20 um
     - high
     - an n-well tie in every site, the same for every unit
     - DRC of cs_array in `signoff run signoff/cs_array.toml`
     - covered: zero DRC errors (KLayout, the kit's maximal deck) in `signoff run signoff/cs_array.toml`, with an n-well tie in every site
