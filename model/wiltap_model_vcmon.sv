`timescale 1ps/1fs

module wiltap_model_vcmon #(
  parameter real VC_LOW_TRIP_V = 0.475,
  parameter real VC_HIGH_TRIP_V = 1.35,
  parameter real STEP_PS = 25.0
) (
  input  real  vc,
  output logic vc_low,
  output logic vc_high
);

  initial forever begin
    vc_low = vc < VC_LOW_TRIP_V;
    vc_high = vc > VC_HIGH_TRIP_V;
    #(STEP_PS);
  end

endmodule
