// thermo_decoder: 4-bit binary to 15-bit thermometer code.
// therm[k] is 1 when bin > k (k = 0..14): bin = 0 gives all 0, bin = 15 all 1
// (T14..T0 drive the fifteen unary cells).
// Purely combinational; synthesised to sg13g2_stdcell.
`timescale 1ns / 1ps   // for simulators that need one (Icarus, d_cosim); no delays are used
`default_nettype none

module thermo_decoder (
    input  wire logic [3:0]  bin,
    output      logic [14:0] therm
);

  always_comb begin
    for (int k = 0; k < 15; k++) begin
      therm[k] = (bin > 4'(k));
    end
  end

endmodule

`default_nettype wire
