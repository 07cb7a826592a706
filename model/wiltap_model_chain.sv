`timescale 1ps/1fs

module wiltap_model_chain #(
  parameter real BAND0_PS = 170.0, parameter real BAND1_PS = 192.9,
  parameter real BAND2_PS = 215.7, parameter real BAND3_PS = 238.6,
  parameter real BAND4_PS = 261.4, parameter real BAND5_PS = 284.3,
  parameter real BAND6_PS = 307.1, parameter real BAND7_PS = 330.0,
  parameter real SLOPE0_PS_PER_V = -60.0, parameter real SLOPE1_PS_PER_V = -60.0,
  parameter real SLOPE2_PS_PER_V = -60.0, parameter real SLOPE3_PS_PER_V = -60.0,
  parameter real SLOPE4_PS_PER_V = -60.0, parameter real SLOPE5_PS_PER_V = -60.0,
  parameter real SLOPE6_PS_PER_V = -60.0, parameter real SLOPE7_PS_PER_V = -60.0,
  parameter real CURV0_PS_PER_V2 = 0.0, parameter real CURV1_PS_PER_V2 = 0.0,
  parameter real CURV2_PS_PER_V2 = 0.0, parameter real CURV3_PS_PER_V2 = 0.0,
  parameter real CURV4_PS_PER_V2 = 0.0, parameter real CURV5_PS_PER_V2 = 0.0,
  parameter real CURV6_PS_PER_V2 = 0.0, parameter real CURV7_PS_PER_V2 = 0.0,
  parameter real TAP_DUTY_PS = 0.0,
  parameter real TAP0_EDGE_PS = 0.0, parameter real TAP1_EDGE_PS = 0.0, parameter real TAP2_EDGE_PS = 0.0,
  parameter real TAP3_EDGE_PS = 0.0, parameter real TAP4_EDGE_PS = 0.0, parameter real TAP5_EDGE_PS = 0.0,
  parameter real TAP6_EDGE_PS = 0.0, parameter real TAP7_EDGE_PS = 0.0, parameter real TAP8_EDGE_PS = 0.0,
  parameter real TAP9_EDGE_PS = 0.0, parameter real TAP10_EDGE_PS = 0.0, parameter real TAP11_EDGE_PS = 0.0,
  parameter real TAP12_EDGE_PS = 0.0, parameter real TAP13_EDGE_PS = 0.0, parameter real TAP14_EDGE_PS = 0.0,
  parameter real TAP15_EDGE_PS = 0.0, parameter real TAP16_EDGE_PS = 0.0
) (
  input  wire        ref_in,
  input  wire  [2:0] band,
  input  real        vbias,
  output logic [16:0] tap
);

  logic [17:0] stage = '0;

  // each converter's rising edge follows its stage by its own offset, and the falling edge
  // comes TAP_DUTY_PS later than that
  function automatic real tap_edge(input integer index);
    case (index)
      0: tap_edge = TAP0_EDGE_PS;
      1: tap_edge = TAP1_EDGE_PS;
      2: tap_edge = TAP2_EDGE_PS;
      3: tap_edge = TAP3_EDGE_PS;
      4: tap_edge = TAP4_EDGE_PS;
      5: tap_edge = TAP5_EDGE_PS;
      6: tap_edge = TAP6_EDGE_PS;
      7: tap_edge = TAP7_EDGE_PS;
      8: tap_edge = TAP8_EDGE_PS;
      9: tap_edge = TAP9_EDGE_PS;
      10: tap_edge = TAP10_EDGE_PS;
      11: tap_edge = TAP11_EDGE_PS;
      12: tap_edge = TAP12_EDGE_PS;
      13: tap_edge = TAP13_EDGE_PS;
      14: tap_edge = TAP14_EDGE_PS;
      15: tap_edge = TAP15_EDGE_PS;
      default: tap_edge = TAP16_EDGE_PS;
    endcase
  endfunction

  // a bench may scale every delay, to stand in for a drift with the band kept
  real delay_scale = 1.0;

  // quadratic about the 0.9 V preset, clamped where the fit leaves its sweep
  function automatic real stage_delay(input logic [2:0] code, input real v);
    real dv, base, slope, curv, d;
    dv = v - 0.9;
    if (dv < -0.5) dv = -0.5;
    if (dv > 0.5) dv = 0.5;
    case (code)
      3'd0: begin base = BAND0_PS; slope = SLOPE0_PS_PER_V; curv = CURV0_PS_PER_V2; end
      3'd1: begin base = BAND1_PS; slope = SLOPE1_PS_PER_V; curv = CURV1_PS_PER_V2; end
      3'd2: begin base = BAND2_PS; slope = SLOPE2_PS_PER_V; curv = CURV2_PS_PER_V2; end
      3'd3: begin base = BAND3_PS; slope = SLOPE3_PS_PER_V; curv = CURV3_PS_PER_V2; end
      3'd4: begin base = BAND4_PS; slope = SLOPE4_PS_PER_V; curv = CURV4_PS_PER_V2; end
      3'd5: begin base = BAND5_PS; slope = SLOPE5_PS_PER_V; curv = CURV5_PS_PER_V2; end
      3'd6: begin base = BAND6_PS; slope = SLOPE6_PS_PER_V; curv = CURV6_PS_PER_V2; end
      default: begin base = BAND7_PS; slope = SLOPE7_PS_PER_V; curv = CURV7_PS_PER_V2; end
    endcase
    d = base + slope * dv + curv * dv * dv;
    if (d < 20.0) d = 20.0;
    return d;
  endfunction

  // each stage takes the delay of the bias at the moment its input switches
  always @(ref_in) stage[0] <= #(delay_scale * stage_delay(band, vbias)) ref_in;
  genvar k;
  generate
    for (k = 1; k < 18; k++) begin : stages
      always @(stage[k-1]) stage[k] <= #(delay_scale * stage_delay(band, vbias)) stage[k-1];
    end
    for (k = 0; k < 17; k++) begin : converters
      // a delay cannot be negative, so both edges move later together where one would be
      localparam real EARLY_PS = tap_edge(k) < tap_edge(k) + TAP_DUTY_PS ?
                                 tap_edge(k) : tap_edge(k) + TAP_DUTY_PS;
      localparam real SHIFT_PS = EARLY_PS < 0.0 ? -EARLY_PS : 0.0;
      localparam real RISE_PS = tap_edge(k) + SHIFT_PS;
      localparam real FALL_PS = tap_edge(k) + TAP_DUTY_PS + SHIFT_PS;
      always @(stage[k])
        if (stage[k]) tap[k] <= #(RISE_PS) 1'b1;
        else tap[k] <= #(FALL_PS) 1'b0;
    end
  endgenerate

  initial tap = '0;

endmodule
