// tb_finstep_logic: exhaustive self-checking testbench of finstep_logic (Icarus, -g2012)
`timescale 1ns / 1ps
`default_nettype none

module tb_finstep_logic;

  localparam real        TCLK       = 10.0;   // ns, 100 MS/s
  localparam int         SYNC_EDGES = 3;      // rising edge after release that first captures D
  localparam logic [7:0] RESET_CODE = 8'h80;

  logic        CLK   = 1'b0;
  logic        RST_N = 1'b0;   // reset held from time 0
  logic [7:0]  D     = 8'h00;
  wire  [14:0] T;
  wire  [3:0]  B;

  finstep_logic dut (
      .CLK  (CLK),
      .RST_N(RST_N),
      .D    (D),
      .T    (T),
      .B    (B)
  );

  // Clock: rising edges at jT (j = 1, 2, ...), falling at jT + T/2.
  initial begin
    #(TCLK);
    forever begin
      CLK = 1'b1;
      #(TCLK / 2) CLK = 1'b0;
      #(TCLK / 2);
    end
  end

  // ---------------------------------------------------------------- reference model
  logic [7:0] exp_q = RESET_CODE;
  int         edges_since_release = 0;

  always @(negedge RST_N) begin
    exp_q = RESET_CODE;
    edges_since_release = 0;
  end

  always @(posedge CLK) begin
    if (RST_N !== 1'b1) begin
      edges_since_release = 0;
    end else begin
      edges_since_release = edges_since_release + 1;
      if (edges_since_release >= SYNC_EDGES) exp_q = D;
    end
  end

  function automatic logic [14:0] thermometer(input logic [3:0] msb);
    logic [14:0] t;
    for (int k = 0; k < 15; k++) t[k] = (int'(msb) > k);
    return t;
  endfunction

  // ---------------------------------------------------------------- checks
  int checks = 0;
  int failures = 0;
  int codes_seen[256];     // how often each code was observed at the outputs after capture

  task automatic check(input string where);
    logic [14:0] exp_t;
    logic [3:0]  exp_b;
    exp_t = thermometer(exp_q[7:4]);
    exp_b = exp_q[3:0];
    checks = checks + 1;
    if (T !== exp_t || B !== exp_b) begin
      failures = failures + 1;
      if (failures <= 20)
        $display("FAIL t=%0.3f ns %s: q expected %02h, T=%015b (expected %015b), B=%04b (expected %04b)",
                 $realtime, where, exp_q, T, exp_t, B, exp_b);
    end else if (RST_N === 1'b1 && edges_since_release >= SYNC_EDGES) begin
      codes_seen[exp_q] = codes_seen[exp_q] + 1;
    end
  endtask

  // One clock cycle, started at a rising edge: checks at +4 ns and +9 ns, D moves
  // to d_next at +5 ns (mid-period). RST_N falls at t_fall and rises at t_rise
  // (ns after the edge; negative: no event). Event times avoid 0, 4, 5 and 9 ns.
  task automatic cycle(input logic [7:0] d_next, input real t_fall = -1.0, input real t_rise = -1.0);
    fork
      begin #4.0 check("before D moves"); end
      begin #5.0 D = d_next; end
      begin #9.0 check("after D moved"); end
      begin
        if (t_fall >= 0.0) begin
          #(t_fall) RST_N = 1'b0;
          #0.1 check("0.1 ns after RST_N fell");
        end
      end
      begin
        if (t_rise >= 0.0) begin
          #(t_rise) RST_N = 1'b1;
        end
      end
      begin #(TCLK); end
    join
  endtask

  // A code other than 0x80 and other than avoid, so that a register leaving
  // reset an edge too early shows.
  function automatic logic [7:0] not_reset_code(input int seed_index, input logic [7:0] avoid);
    logic [7:0] c;
    c = 8'(seed_index * 37 + 11);
    while (c == RESET_CODE || c == avoid) c = c + 8'd1;
    return c;
  endfunction

  // Release RST_N at phase t_rise of the current cycle and check the register
  // stays at 0x80 for SYNC_EDGES - 1 edges and then follows D.
  task automatic release_and_follow(input real t_rise, input int n);
    logic [7:0] c;
    c = 8'h00;
    cycle(not_reset_code(n, c), -1.0, t_rise);
    for (int e = 1; e <= SYNC_EDGES + 1; e++) begin
      c = not_reset_code(n + e, c);
      cycle(c);
    end
  endtask

  // ---------------------------------------------------------------- stimulus
  real fall_phases[$] = '{0.1, 1.0, 2.5, 3.9, 4.1, 4.95, 5.05, 6.3, 7.5, 8.9, 9.1, 9.8};
  real rise_phases[$] = '{0.2, 1.5, 3.0, 4.5, 5.5, 7.0, 8.5, 9.5, 9.85};
  int  n;

  initial begin
    for (int c = 0; c < 256; c++) codes_seen[c] = 0;

    // Reset from power-up with D moving, released at a falling edge (the wideband bench's framing).
    #(TCLK);                                  // first rising edge
    for (int k = 0; k < 4; k++) cycle(8'(k * 53 + 1));
    release_and_follow(5.5, 1);

    // Every code ascending, then descending.
    for (int c = 0; c < 256; c++) cycle(8'(c));
    for (int c = 255; c >= 0; c--) cycle(8'(c));

    // Every ordered pair of codes (a -> b): the code sequence
    // a0 b0 a0 b1 ... walks all 65,536 transitions.
    for (int a = 0; a < 256; a++) begin
      for (int b = 0; b < 256; b++) begin
        cycle(8'(a));
        cycle(8'(b));
      end
    end

    // Asynchronous reset asserted at many phases, held 1 to 3 cycles, released at many phases.
    n = 0;
    foreach (fall_phases[i]) begin
      foreach (rise_phases[r]) begin
        n = n + 1;
        cycle(8'(n * 7 + 3), fall_phases[i]);          // assert mid-cycle
        for (int h = 0; h < (n % 3); h++) cycle(8'(n * 11 + h));   // hold 0..2 more cycles
        release_and_follow(rise_phases[r], n);
      end
    end

    // Short reset pulses inside one cycle (assert and release between two edges).
    n = 0;
    foreach (fall_phases[i]) begin
      foreach (rise_phases[r]) begin
        if (rise_phases[r] > fall_phases[i] + 0.2) begin
          n = n + 1;
          cycle(not_reset_code(n, 8'h00), fall_phases[i], rise_phases[r]);
          for (int e = 1; e <= SYNC_EDGES + 1; e++) cycle(not_reset_code(n + e, 8'h00));
        end
      end
    end

    // Reset re-asserted while the synchroniser counts: the count starts again.
    for (int e = 1; e < SYNC_EDGES; e++) begin
      cycle(8'h3c, 2.0);
      cycle(8'h5a, -1.0, 6.0);                 // release
      for (int k = 1; k < e; k++) cycle(8'(8'h11 * k));
      cycle(8'hc3, 3.0, 7.0);                 // pulse before the register left reset
      release_and_follow(-1.0, 100 + e);     // RST_N already high: count runs from the pulse's end
    end

    // Back to normal operation: the extremes.
    cycle(8'h00); cycle(8'hff); cycle(8'h00); cycle(8'h7f); cycle(8'h80); cycle(8'h0f); cycle(8'hf0);
    cycle(8'h00); cycle(8'h00);

    // Summary.
    for (int c = 0; c < 256; c++) begin
      if (codes_seen[c] == 0) begin
        failures = failures + 1;
        $display("FAIL code %02h never reached the outputs", 8'(c));
      end
    end
    if (checks < 2 * 2 * 65536) begin
      failures = failures + 1;
      $display("FAIL only %0d checks ran", checks);
    end
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // Watchdog: a hung run fails (no failures line is printed).
  initial begin
    #(TCLK * 200000);
    $display("FAIL watchdog: the testbench did not finish");
    $fatal(1);
  end

endmodule

`default_nettype wire
