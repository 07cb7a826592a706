`timescale 1ps/1fs

module wiltap_model_pfd #(
  parameter real PFD_RESET_PS = 100.0,
  parameter real PFD_TIMEOUT_PS = 625.0,
  parameter real PFD_DN_EXTRA_PS = 0.0
) (
  input  wire  ref_tap,
  input  wire  fb_tap,
  input  wire  arm_clk,
  input  wire  arm,
  output logic up,
  output logic dn,
  output real  up_ps,
  output real  dn_ps,
  output logic done
);

  logic armed = 1'b0;
  logic clearing = 1'b0;
  real up_since, dn_since;
  int busy_count = 0;
  int timeout_tick = 0;
  int reset_tick = 0;

  initial begin
    up = 1'b0;
    dn = 1'b0;
    done = 1'b0;
    up_ps = 0.0;
    dn_ps = 0.0;
  end

  always @(posedge arm_clk) armed <= arm;

  // a comparison ends in a reset; its widths go to the pump as one charge
  // a paired reset releases DN later than UP by its own skew
  task automatic finish;
    up_ps = up ? $realtime - up_since : 0.0;
    dn_ps = dn ? $realtime - dn_since + (up ? PFD_DN_EXTRA_PS : 0.0) : 0.0;
    up = 1'b0;
    dn = 1'b0;
    clearing = 1'b0;
    done = ~done;
  endtask

  always @(posedge ref_tap)
    if (armed && !up && !clearing) begin
      up = 1'b1;
      up_since = $realtime;
      if (!dn) begin
        busy_count++;
        timeout_tick <= #(PFD_TIMEOUT_PS) busy_count;
      end
    end

  always @(posedge fb_tap)
    if (armed && !dn && !clearing) begin
      dn = 1'b1;
      dn_since = $realtime;
      if (!up) begin
        busy_count++;
        timeout_tick <= #(PFD_TIMEOUT_PS) busy_count;
      end
    end

  // both set: the reset path clears them after its own width
  always @(up or dn)
    if (up && dn && !clearing) begin
      clearing = 1'b1;
      reset_tick <= #(PFD_RESET_PS) busy_count;
    end

  always @(reset_tick) if (clearing) finish();

  // an edge without a partner pumps for the timeout alone
  always @(timeout_tick)
    if (timeout_tick == busy_count && (up || dn) && !clearing) finish();

  always @(negedge armed) begin
    up = 1'b0;
    dn = 1'b0;
    clearing = 1'b0;
  end

endmodule
