`timescale 1ns/1ps

module wiltap_reset_sync (
  input  logic clk, rst_n,
  output logic rst_n_sync,
  output logic sel_reset
);

  logic first, held;

  // asserts at once, releases on the second clock edge
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      first      <= 1'b0;
      rst_n_sync <= 1'b0;
    end else begin
      first      <= 1'b1;
      rst_n_sync <= first;
    end

  // The selects, the band and the preset take their reset values on the second clock edge after
  // rst_n falls, once the strobe gate (closed at once by rst_n_sync) is shut. This flop has no
  // asynchronous reset, so that nothing moves the chain or the legs while the gate may still
  // pass pulses.
  always_ff @(posedge clk)
    held <= ~rst_n_sync;

  assign sel_reset = held & ~rst_n_sync;

endmodule
