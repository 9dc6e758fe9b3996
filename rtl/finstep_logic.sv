// finstep_logic: input register and segment decoder of the Finstep DAC.
//
// The register captures the unsigned code D on the rising edge of CLK. Its upper
// nibble drives the thermometer code T of the unary cells and its lower nibble
// drives B directly, both combinationally. RST_N low sets the register to 0x80 at
// once, and its release passes a two-flop synchroniser, so the register captures D
// first at the third rising edge after RST_N rises.
`timescale 1ns / 1ps   // for simulators that need one (Icarus, d_cosim); no delays are used
`default_nettype none

module finstep_logic (
    input  wire logic        CLK,
    input  wire logic        RST_N,
    input  wire logic [7:0]  D,
    output      logic [14:0] T,
    output      logic [3:0]  B
);

  localparam logic [7:0] RESET_CODE = 8'h80;  // mid-scale

  // reset synchroniser
  logic [1:0] rst_sync;
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};
  end

  wire logic rst_n_sync = rst_sync[1];

  // input register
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
