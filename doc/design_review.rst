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
STATUS_ROWS
