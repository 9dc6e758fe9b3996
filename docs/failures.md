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
