`timescale 1ps/1fs

module wiltap_model_lockdet #(
  parameter real WINDOW_LATE_PS = 40.0,
  parameter real WINDOW_EARLY_PS = 40.0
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
  always @(sample_late) late = ~fb_tap;
  always @(sample_early) early = ~ref_tap;

endmodule
