`timescale 1ps/1fs

module wiltap_model_div8 #(
  parameter real DIV_PS = 350.0
) (
  input  wire  ref_in,
  output logic clk_div8
);

  logic [2:0] count = '0;

  initial clk_div8 = 1'b0;

  always @(posedge ref_in) begin
    count = count + 3'd1;
    clk_div8 <= #(DIV_PS) count[2];
  end

endmodule
