`timescale 1ps/1fs

// selsync, two muxes, interpolator and gated buffer
module wiltap_model_strobe #(
  parameter real MUX_PS = 150.0,
  parameter real INTERP_PS = 80.0,
  parameter real SBUF_PS = 120.0
) (
  input  wire  [16:0] tap,
  input  wire  [15:0] sel_a,
  input  wire  [15:0] sel_b,
  input  wire         strobe_en,
  output logic        strobe
);

  logic [15:0] enable_a = '0;
  logic [15:0] enable_b = '0;
  logic mux_a, mux_b;
  logic blend = 1'b0;
  logic gate = 1'b0;
  real a_rise, b_rise, a_fall, b_fall;

  function automatic real ahead(input real at);
    return at > $realtime ? at - $realtime : 0.0;
  endfunction

  // a leg's enable changes only while its own tap is low
  genvar k;
  generate
    for (k = 0; k < 16; k++) begin : legs
      always @(negedge tap[k]) begin
        enable_a[k] <= sel_a[k];
        enable_b[k] <= sel_b[k];
      end
    end
  endgenerate

  assign mux_a = |(tap[15:0] & enable_a);
  assign mux_b = |(tap[15:0] & enable_b);

  // the blend crosses at the mean of its two inputs; INTERP_PS must exceed half their spacing
  always @(posedge mux_a) begin
    a_rise = $realtime;
    if (mux_b) blend <= #(ahead((a_rise + b_rise) / 2.0 + INTERP_PS)) 1'b1;
  end
  always @(posedge mux_b) begin
    b_rise = $realtime;
    if (mux_a) blend <= #(ahead((a_rise + b_rise) / 2.0 + INTERP_PS)) 1'b1;
  end
  always @(negedge mux_a) begin
    a_fall = $realtime;
    if (!mux_b) blend <= #(ahead((a_fall + b_fall) / 2.0 + INTERP_PS)) 1'b0;
  end
  always @(negedge mux_b) begin
    b_fall = $realtime;
    if (!mux_a) blend <= #(ahead((a_fall + b_fall) / 2.0 + INTERP_PS)) 1'b0;
  end

  // the gate opens and closes only while the blend is low
  always @(negedge blend) gate <= strobe_en;

  initial strobe = 1'b0;
  always @(blend or gate) strobe <= #(SBUF_PS) blend & gate;

endmodule
