`timescale 1ps/1fs

`ifndef BAND
`define BAND 2
`endif
`ifndef RELEASE_PS
`define RELEASE_PS 25000.0
`endif
`ifndef STEP_AT_PS
`define STEP_AT_PS 150000.0
`endif
`ifndef STOP_PS
`define STOP_PS 250000.0
`endif

// the loop deck's open sequence: reference from 2 ns, preset, release, pump on, arm, strobe
// gate, and a 100 ps reference step
module tb_reference;

  logic ref_in = 1'b0;
  logic pump_en = 1'b0, preset_en = 1'b1, pfd_arm = 1'b0, strobe_en = 1'b0;
  logic [15:0] sel_a = 16'h0001, sel_b = 16'h0001;
  logic [2:0] band = `BAND;
  logic clk_div8, early, late, vc_low, vc_high, lor, strobe;
  logic [8:0] sig;
  real vc, tap16_error_ps;

  wiltap_model dut (
    .ref_in, .band, .sel_a, .sel_b, .pump_en, .preset_en, .pfd_arm, .strobe_en,
    .clk_div8, .sig, .early, .late, .vc_low, .vc_high, .lor, .strobe, .vc, .tap16_error_ps);

`ifdef FIT
  `include "fit.svh"
`endif

  // the step lengthens the low phase that holds STEP_AT_PS, so the reference moves while it is low
  bit stepped = 1'b0;
  initial begin
    #2000;
    forever begin
      ref_in = 1'b1;
      #625;
      ref_in = 1'b0;
      if (!stepped && $realtime + 625.0 >= `STEP_AT_PS) begin
        stepped = 1'b1;
        #725;
      end else begin
        #625;
      end
    end
  end

  initial begin
    #(`RELEASE_PS) preset_en = 1'b0;
    #200 pump_en = 1'b1;
    #300 pfd_arm = 1'b1;
    #20000 strobe_en = 1'b1;
  end

  always @(posedge dut.tap[16])
    #1 $display("edge %0.3f error_ps %0.4f vc %0.5f early %b late %b sig %b",
                $realtime - 1.0, tap16_error_ps, vc, early, late, sig);

  initial begin
    #(`STOP_PS);
    $finish;
  end

endmodule
