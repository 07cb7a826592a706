`timescale 1ps/1fs

module wiltap_model_lockdet #(
  parameter real WINDOW_LATE_PS = 40.0,
  parameter real WINDOW_EARLY_PS = 40.0,
  parameter int WINDOW_HOLDS = 0
) (
  input  wire  ref_tap,
  input  wire  fb_tap,
  output logic early,
  output logic late
);

  logic sample_late = 1'b0;
  logic sample_early = 1'b0;

  initial begin
    early = 1'b0;
    late = 1'b0;
  end

  // each flop samples the other tap a window after its own edge
  always @(posedge ref_tap) sample_late <= #(WINDOW_LATE_PS) ~sample_late;
  always @(posedge fb_tap) sample_early <= #(WINDOW_EARLY_PS) ~sample_early;
  // a held detector keeps its first decision
  logic decided_late = 1'b0;
  logic decided_early = 1'b0;
  always @(sample_late) begin
    if (!(WINDOW_HOLDS && decided_late)) late = ~fb_tap;
    decided_late = 1'b1;
  end
  always @(sample_early) begin
    if (!(WINDOW_HOLDS && decided_early)) early = ~ref_tap;
    decided_early = 1'b1;
  end

endmodule
