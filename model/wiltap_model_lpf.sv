`timescale 1ps/1fs

module wiltap_model_lpf #(
  parameter real C1_PF = 10.0,
  parameter real R2_KOHM = 1.5,
  parameter real C2_PF = 1.0,
  parameter real PRESET_V = 0.9,
  parameter real PRESET_KOHM = 6.75,
  parameter real LEAK_NA = 0.0,
  parameter real VC_START_V = 0.9,
  parameter real STEP_PS = 25.0
) (
  input  wire  kick,
  input  real  charge_fc,
  input  wire  preset,
  output real  vc,
  output real  vcf
);

  real r2_current_ua, preset_current_ua;

  initial begin
    vc = VC_START_V;
    vcf = VC_START_V;
  end

  // pump charge lands on c1 at once
  always @(kick) vc = vc + charge_fc / C1_PF * 1e-3;

  // r2 to c2, the preset divider and leakage, forward Euler (uA times ps over pF is uV)
  initial forever begin
    #(STEP_PS);
    r2_current_ua = (vc - vcf) / R2_KOHM * 1e3;
    preset_current_ua = preset ? (PRESET_V - vc) / PRESET_KOHM * 1e3 : 0.0;
    vc = vc + (preset_current_ua - r2_current_ua - LEAK_NA * 1e-3) * STEP_PS / C1_PF * 1e-6;
    vcf = vcf + r2_current_ua * STEP_PS / C2_PF * 1e-6;
  end

endmodule
