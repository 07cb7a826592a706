`timescale 1ps/1fs

// retriggerable one-shot: high from power-up until the first edge, and after a gap of the timeout
module wiltap_model_lor #(
  parameter real LOR_TIMEOUT_PS = 7000.0,
  parameter real LOR_FALL_PS = 300.0
) (
  input  wire  ref_in,
  output logic lor
);

  int edge_count = 0;
  int expiry = 0;

  initial lor = 1'b1;

  always @(posedge ref_in) begin
    edge_count++;
    lor <= #(LOR_FALL_PS) 1'b0;
    expiry <= #(LOR_TIMEOUT_PS) edge_count;
  end

  always @(expiry) if (expiry == edge_count) lor = 1'b1;

endmodule
