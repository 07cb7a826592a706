`timescale 1ps/1fs

module wiltap_model_bias #(
  parameter real BIAS_TAU_PS = 3400.0,
  parameter real VC_START_V = 0.9,
  parameter real STEP_PS = 25.0
) (
  input  real vcf,
  output real vbias
);

  real follow;

  initial begin
    vbias = VC_START_V;
    follow = 1.0 - $exp(-STEP_PS / BIAS_TAU_PS);
    forever begin
      #(STEP_PS);
      vbias = vbias + (vcf - vbias) * follow;
    end
  end

endmodule
