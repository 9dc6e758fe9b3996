// thermo_decoder: 4-bit binary to 15-bit thermometer code, therm[k] = (bin > k)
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
