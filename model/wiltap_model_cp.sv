`timescale 1ps/1fs

// pump currents in uA at vc = 0.1, 0.3, .., 1.7 V, linear between
module wiltap_model_cp #(
  parameter real UP0_UA = 100.0, parameter real UP1_UA = 350.0, parameter real UP2_UA = 500.0,
  parameter real UP3_UA = 500.0, parameter real UP4_UA = 500.0, parameter real UP5_UA = 500.0,
  parameter real UP6_UA = 500.0, parameter real UP7_UA = 400.0, parameter real UP8_UA = 100.0,
  parameter real DN0_UA = 100.0, parameter real DN1_UA = 350.0, parameter real DN2_UA = 500.0,
  parameter real DN3_UA = 500.0, parameter real DN4_UA = 500.0, parameter real DN5_UA = 500.0,
  parameter real DN6_UA = 500.0, parameter real DN7_UA = 400.0, parameter real DN8_UA = 100.0
) (
  input  wire  done,
  input  real  up_ps,
  input  real  dn_ps,
  input  real  vc,
  input  wire  enable,
  output real  charge_fc,
  output logic kick
);

  function automatic real table_at(input real v, input bit down);
    real x, frac, lo, hi;
    int index;
    x = (v - 0.1) / 0.2;
    if (x < 0.0) x = 0.0;
    if (x > 7.999) x = 7.999;
    index = $rtoi(x);
    frac = x - index;
    lo = point(index, down);
    hi = point(index + 1, down);
    return lo + (hi - lo) * frac;
  endfunction

  function automatic real point(input int index, input bit down);
    case (index)
      0: return down ? DN0_UA : UP0_UA;
      1: return down ? DN1_UA : UP1_UA;
      2: return down ? DN2_UA : UP2_UA;
      3: return down ? DN3_UA : UP3_UA;
      4: return down ? DN4_UA : UP4_UA;
      5: return down ? DN5_UA : UP5_UA;
      6: return down ? DN6_UA : UP6_UA;
      7: return down ? DN7_UA : UP7_UA;
      default: return down ? DN8_UA : UP8_UA;
    endcase
  endfunction

  initial begin
    charge_fc = 0.0;
    kick = 1'b0;
  end

  // uA times ps is aC; divided by 1000 gives fC
  always @(done)
    if (enable) begin
      charge_fc = (table_at(vc, 1'b0) * up_ps - table_at(vc, 1'b1) * dn_ps) * 1e-3;
      kick = ~kick;
    end

endmodule
