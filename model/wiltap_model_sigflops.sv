`timescale 1ps/1fs

// sense flops on tap 11: even taps into bits 0 to 7, tap 9 into bit 8
module wiltap_model_sigflops #(
  parameter real SIG_APERTURE_PS = 40.0,
  parameter real SIG_CLK_Q_PS = 80.0
) (
  input  wire  [16:0] tap,
  output logic [8:0]  sig
);

  logic [8:0] data;
  real changed [0:8];
  logic [8:0] sampled;

  assign data = {tap[9], tap[14], tap[12], tap[10], tap[8], tap[6], tap[4], tap[2], tap[0]};

  initial begin
    sig = '0;
    for (int bit_index = 0; bit_index < 9; bit_index++) changed[bit_index] = -1e9;
  end

  genvar k;
  generate
    for (k = 0; k < 9; k++) begin : bits
      always @(data[k]) changed[k] = $realtime;
    end
  endgenerate

  // a data edge inside the aperture before the clock still reads the old level
  always @(posedge tap[11]) begin
    for (int bit_index = 0; bit_index < 9; bit_index++)
      sampled[bit_index] = ($realtime - changed[bit_index] < SIG_APERTURE_PS / 2.0) ?
                           ~data[bit_index] : data[bit_index];
    sig <= #(SIG_CLK_Q_PS) sampled;
  end

endmodule
