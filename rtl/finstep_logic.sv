// finstep_logic: input register and segment decoder of the Finstep DAC.
//
// Ports:
//   CLK, RST_N, D[7:0] in; T[14:0], B[3:0] out. Codes are unsigned.
//
// - An 8-bit input register captures D on the rising CLK edge.
// - RST_N low sets the register to 0x80 (mid-scale) asynchronously. The release
//   of RST_N passes a two-flop synchroniser (asynchronous assert, synchronous
//   release), so the register leaves reset on a clock edge: it captures D first
//   at the third rising CLK edge after RST_N rises.
// - T is the thermometer code of q[7:4]; B = q[3:0]. Both are combinational
//   from the register, with no delay stage.
`timescale 1ns / 1ps   // for simulators that need one (Icarus, d_cosim); no delays are used
`default_nettype none

module finstep_logic (
    input  wire logic        CLK,
    input  wire logic        RST_N,
    input  wire logic [7:0]  D,
    output      logic [14:0] T,
    output      logic [3:0]  B
);

  localparam logic [7:0] RESET_CODE = 8'h80;  // mid-scale: differential output near 0

  // Reset synchroniser: both flops clear at once when RST_N falls; a 1 walks
  // through them after RST_N rises.
  logic [1:0] rst_sync;
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};
  end

  wire logic rst_n_sync = rst_sync[1];

  // Input register.
  logic [7:0] q;
  always_ff @(posedge CLK or negedge rst_n_sync) begin
    if (!rst_n_sync) q <= RESET_CODE;
    else             q <= D;
  end

  thermo_decoder u_thermo (
      .bin  (q[7:4]),
      .therm(T)
  );

  assign B = q[3:0];

endmodule

`default_nettype wire
