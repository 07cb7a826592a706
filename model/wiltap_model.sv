`timescale 1ps/1fs

module wiltap_model #(
  parameter real BAND0_PS = 170.0,
  parameter real BAND1_PS = 192.9,
  parameter real BAND2_PS = 215.7,
  parameter real BAND3_PS = 238.6,
  parameter real BAND4_PS = 261.4,
  parameter real BAND5_PS = 284.3,
  parameter real BAND6_PS = 307.1,
  parameter real BAND7_PS = 330.0,
  parameter real SLOPE0_PS_PER_V = -60.0,
  parameter real SLOPE1_PS_PER_V = -60.0,
  parameter real SLOPE2_PS_PER_V = -60.0,
  parameter real SLOPE3_PS_PER_V = -60.0,
  parameter real SLOPE4_PS_PER_V = -60.0,
  parameter real SLOPE5_PS_PER_V = -60.0,
  parameter real SLOPE6_PS_PER_V = -60.0,
  parameter real SLOPE7_PS_PER_V = -60.0,
  parameter real CURV0_PS_PER_V2 = 0.0,
  parameter real CURV1_PS_PER_V2 = 0.0,
  parameter real CURV2_PS_PER_V2 = 0.0,
  parameter real CURV3_PS_PER_V2 = 0.0,
  parameter real CURV4_PS_PER_V2 = 0.0,
  parameter real CURV5_PS_PER_V2 = 0.0,
  parameter real CURV6_PS_PER_V2 = 0.0,
  parameter real CURV7_PS_PER_V2 = 0.0,
  parameter real TAP_DUTY_PS = 0.0,
  parameter real D2S_EDGE_PS = 0.0,
  parameter real TAP0_EDGE_PS = D2S_EDGE_PS,
  parameter real TAP1_EDGE_PS = D2S_EDGE_PS,
  parameter real TAP2_EDGE_PS = D2S_EDGE_PS,
  parameter real TAP3_EDGE_PS = D2S_EDGE_PS,
  parameter real TAP4_EDGE_PS = D2S_EDGE_PS,
  parameter real TAP5_EDGE_PS = D2S_EDGE_PS,
  parameter real TAP6_EDGE_PS = D2S_EDGE_PS,
  parameter real TAP7_EDGE_PS = D2S_EDGE_PS,
  parameter real TAP8_EDGE_PS = D2S_EDGE_PS,
  parameter real TAP9_EDGE_PS = D2S_EDGE_PS,
  parameter real TAP10_EDGE_PS = D2S_EDGE_PS,
  parameter real TAP11_EDGE_PS = D2S_EDGE_PS,
  parameter real TAP12_EDGE_PS = D2S_EDGE_PS,
  parameter real TAP13_EDGE_PS = D2S_EDGE_PS,
  parameter real TAP14_EDGE_PS = D2S_EDGE_PS,
  parameter real TAP15_EDGE_PS = D2S_EDGE_PS,
  parameter real TAP16_EDGE_PS = D2S_EDGE_PS,
  parameter real BIAS_TAU_PS = 3400.0,
  parameter real UP0_UA = 100.0,
  parameter real UP1_UA = 350.0,
  parameter real UP2_UA = 500.0,
  parameter real UP3_UA = 500.0,
  parameter real UP4_UA = 500.0,
  parameter real UP5_UA = 500.0,
  parameter real UP6_UA = 500.0,
  parameter real UP7_UA = 400.0,
  parameter real UP8_UA = 100.0,
  parameter real DN0_UA = 100.0,
  parameter real DN1_UA = 350.0,
  parameter real DN2_UA = 500.0,
  parameter real DN3_UA = 500.0,
  parameter real DN4_UA = 500.0,
  parameter real DN5_UA = 500.0,
  parameter real DN6_UA = 500.0,
  parameter real DN7_UA = 400.0,
  parameter real DN8_UA = 100.0,
  parameter real C1_PF = 10.0,
  parameter real R2_KOHM = 1.5,
  parameter real C2_PF = 1.0,
  parameter real PRESET_V = 0.9,
  parameter real PRESET_KOHM = 6.75,
  parameter real LEAK_NA = 0.0,
  parameter real VC_START_V = 0.9,
  parameter real PFD_RESET_PS = 100.0,
  parameter real PFD_TIMEOUT_PS = 625.0,
  parameter real PFD_DN_EXTRA_PS = 0.0,
  parameter real WINDOW_LATE_PS = 40.0,
  parameter real WINDOW_EARLY_PS = 40.0,
  parameter int WINDOW_HOLDS = 0,
  parameter real VC_LOW_TRIP_V = 0.475,
  parameter real VC_HIGH_TRIP_V = 1.35,
  parameter real LOR_TIMEOUT_PS = 7000.0,
  parameter real LOR_FALL_PS = 300.0,
  parameter real SIG_SAMPLE_PS = 0.0,
  parameter real SIG_CLK_Q_PS = 80.0,
  parameter real DIV_PS = 350.0,
  parameter real MUX_PS = 150.0,
  parameter real INTERP_PS = 80.0,
  parameter real SBUF_PS = 120.0,
  parameter real PERIOD_PS = 1250.0,
  parameter real STEP_PS = 25.0
) (
  input  wire        ref_in,
  input  wire  [2:0] band,
  input  wire [15:0] sel_a, sel_b,
  input  wire        pump_en, preset_en, pfd_arm, strobe_en, sel_gate, sig_gate,
  output logic       clk_div8,
  output logic [8:0] sig,
  output logic       early, late, vc_low, vc_high, lor,
  output logic       strobe,
  output real        vc,
  output real        tap16_error_ps
);

  logic [16:0] tap;
  real vcf, vbias;
  logic up, dn, done, kick;
  real up_ps, dn_ps, charge_fc;
  logic pump_live, preset_live;

  assign pump_live = pump_en & ~lor;
  assign preset_live = preset_en & ~lor;

  wiltap_model_chain #(
    .BAND0_PS(BAND0_PS),
    .BAND1_PS(BAND1_PS),
    .BAND2_PS(BAND2_PS),
    .BAND3_PS(BAND3_PS),
    .BAND4_PS(BAND4_PS),
    .BAND5_PS(BAND5_PS),
    .BAND6_PS(BAND6_PS),
    .BAND7_PS(BAND7_PS),
    .SLOPE0_PS_PER_V(SLOPE0_PS_PER_V),
    .SLOPE1_PS_PER_V(SLOPE1_PS_PER_V),
    .SLOPE2_PS_PER_V(SLOPE2_PS_PER_V),
    .SLOPE3_PS_PER_V(SLOPE3_PS_PER_V),
    .SLOPE4_PS_PER_V(SLOPE4_PS_PER_V),
    .SLOPE5_PS_PER_V(SLOPE5_PS_PER_V),
    .SLOPE6_PS_PER_V(SLOPE6_PS_PER_V),
    .SLOPE7_PS_PER_V(SLOPE7_PS_PER_V),
    .CURV0_PS_PER_V2(CURV0_PS_PER_V2),
    .CURV1_PS_PER_V2(CURV1_PS_PER_V2),
    .CURV2_PS_PER_V2(CURV2_PS_PER_V2),
    .CURV3_PS_PER_V2(CURV3_PS_PER_V2),
    .CURV4_PS_PER_V2(CURV4_PS_PER_V2),
    .CURV5_PS_PER_V2(CURV5_PS_PER_V2),
    .CURV6_PS_PER_V2(CURV6_PS_PER_V2),
    .CURV7_PS_PER_V2(CURV7_PS_PER_V2),
    .TAP_DUTY_PS(TAP_DUTY_PS),
    .TAP0_EDGE_PS(TAP0_EDGE_PS),
    .TAP1_EDGE_PS(TAP1_EDGE_PS),
    .TAP2_EDGE_PS(TAP2_EDGE_PS),
    .TAP3_EDGE_PS(TAP3_EDGE_PS),
    .TAP4_EDGE_PS(TAP4_EDGE_PS),
    .TAP5_EDGE_PS(TAP5_EDGE_PS),
    .TAP6_EDGE_PS(TAP6_EDGE_PS),
    .TAP7_EDGE_PS(TAP7_EDGE_PS),
    .TAP8_EDGE_PS(TAP8_EDGE_PS),
    .TAP9_EDGE_PS(TAP9_EDGE_PS),
    .TAP10_EDGE_PS(TAP10_EDGE_PS),
    .TAP11_EDGE_PS(TAP11_EDGE_PS),
    .TAP12_EDGE_PS(TAP12_EDGE_PS),
    .TAP13_EDGE_PS(TAP13_EDGE_PS),
    .TAP14_EDGE_PS(TAP14_EDGE_PS),
    .TAP15_EDGE_PS(TAP15_EDGE_PS),
    .TAP16_EDGE_PS(TAP16_EDGE_PS)
  ) chain (.ref_in(ref_in), .band(band), .vbias(vbias), .tap(tap));

  wiltap_model_bias #(.BIAS_TAU_PS(BIAS_TAU_PS), .VC_START_V(VC_START_V), .STEP_PS(STEP_PS))
    bias (.vcf(vcf), .vbias(vbias));

  wiltap_model_pfd #(.PFD_RESET_PS(PFD_RESET_PS), .PFD_TIMEOUT_PS(PFD_TIMEOUT_PS),
    .PFD_DN_EXTRA_PS(PFD_DN_EXTRA_PS)) pfd (
    .ref_tap(tap[0]), .fb_tap(tap[16]), .arm_clk(tap[1]), .arm(pfd_arm),
    .up(up), .dn(dn), .up_ps(up_ps), .dn_ps(dn_ps), .done(done));

  wiltap_model_cp #(
    .UP0_UA(UP0_UA),
    .UP1_UA(UP1_UA),
    .UP2_UA(UP2_UA),
    .UP3_UA(UP3_UA),
    .UP4_UA(UP4_UA),
    .UP5_UA(UP5_UA),
    .UP6_UA(UP6_UA),
    .UP7_UA(UP7_UA),
    .UP8_UA(UP8_UA),
    .DN0_UA(DN0_UA),
    .DN1_UA(DN1_UA),
    .DN2_UA(DN2_UA),
    .DN3_UA(DN3_UA),
    .DN4_UA(DN4_UA),
    .DN5_UA(DN5_UA),
    .DN6_UA(DN6_UA),
    .DN7_UA(DN7_UA),
    .DN8_UA(DN8_UA)
  ) cp (.done(done), .up_ps(up_ps), .dn_ps(dn_ps), .vc(vc), .enable(pump_live),
        .charge_fc(charge_fc), .kick(kick));

  wiltap_model_lpf #(.C1_PF(C1_PF), .R2_KOHM(R2_KOHM), .C2_PF(C2_PF), .PRESET_V(PRESET_V),
    .PRESET_KOHM(PRESET_KOHM), .LEAK_NA(LEAK_NA), .VC_START_V(VC_START_V), .STEP_PS(STEP_PS))
    lpf (.kick(kick), .charge_fc(charge_fc), .preset(preset_live), .vc(vc), .vcf(vcf));

  wiltap_model_lockdet #(.WINDOW_LATE_PS(WINDOW_LATE_PS), .WINDOW_EARLY_PS(WINDOW_EARLY_PS),
    .WINDOW_HOLDS(WINDOW_HOLDS))
    lockdet (.ref_tap(tap[0]), .fb_tap(tap[16]), .early(early), .late(late));

  wiltap_model_vcmon #(.VC_LOW_TRIP_V(VC_LOW_TRIP_V), .VC_HIGH_TRIP_V(VC_HIGH_TRIP_V), .STEP_PS(STEP_PS))
    vcmon (.vc(vc), .vc_low(vc_low), .vc_high(vc_high));

  wiltap_model_sigflops #(.SIG_SAMPLE_PS(SIG_SAMPLE_PS), .SIG_CLK_Q_PS(SIG_CLK_Q_PS))
    sigflops (.tap(tap), .sig_gate(sig_gate), .sig(sig));

  wiltap_model_div8 #(.DIV_PS(DIV_PS)) div8 (.ref_in(ref_in), .clk_div8(clk_div8));

  wiltap_model_lor #(.LOR_TIMEOUT_PS(LOR_TIMEOUT_PS), .LOR_FALL_PS(LOR_FALL_PS))
    one_shot (.ref_in(ref_in), .lor(lor));

  wiltap_model_strobe #(.MUX_PS(MUX_PS), .INTERP_PS(INTERP_PS), .SBUF_PS(SBUF_PS)) strobe_path (
    .tap(tap), .sel_a(sel_a), .sel_b(sel_b), .strobe_en(strobe_en), .sel_gate(sel_gate), .strobe(strobe));

  // error of each tap 16 edge against the tap 0 edge nearest three periods before it
  real tap0_edges [0:7];
  int tap0_count = 0;
  real target, best, gap;

  initial tap16_error_ps = 0.0;

  always @(posedge tap[0]) begin
    tap0_edges[tap0_count % 8] = $realtime;
    tap0_count++;
  end

  always @(posedge tap[16]) begin
    target = $realtime - 3.0 * PERIOD_PS;
    best = 1e9;
    for (int index = 0; index < 8 && index < tap0_count; index++) begin
      gap = target - tap0_edges[index];
      if ((gap < 0 ? -gap : gap) < (best < 0 ? -best : best)) best = gap;
    end
    if (best < PERIOD_PS / 2.0 && best > -PERIOD_PS / 2.0) tap16_error_ps = best;
  end

endmodule
