`timescale 1ns/1ps

// The reference, and with it clk_div8, can stop and return within one lor pulse, so lor sets
// this flop without the clock. Only the sequencer clears it, on entering step 2 or 3.
module wiltap_lor_hold (
  input  logic clk, rst_n,
  input  logic lor, clear,
  output logic held,
  output logic held_sync
);

  logic first;

  always_ff @(posedge clk or posedge lor)
    if (lor)
      held <= 1'b1;
    else if (clear || !rst_n)
      held <= 1'b0;

  // cleared with the flop, so that the sequencer does not see a stale copy after the clear
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      first     <= 1'b0;
      held_sync <= 1'b0;
    end else if (clear) begin
      first     <= 1'b0;
      held_sync <= 1'b0;
    end else begin
      first     <= held;
      held_sync <= first;
    end

endmodule
