`timescale 1ns/1ps

// Signature bit k (k = 0 to 7) is the sense flop on tap 2k and bit 8 the one on tap 9, all
// clocked by tap 11, so sig[8:0] = 9'b1_1010_0101 reads 10100101 1 from bit 0 up. Bits 0 to 7 of
// the target are a palindrome, so only bit 8 depends on the order.
module wiltap_harmonic (
  input  logic [8:0] sig,
  output logic       short_delay,
  output logic       on_target,
  output logic       long_delay,
  output logic       lock_read_ok
);

  localparam logic [8:0] TARGET = 9'b1_1010_0101;

  // bits 4 and 7 sample falling edges 78 ps from tap 11 at lock and follow tap duty
  localparam logic [8:0] LOCK_MASK = 9'b1_0110_1111;

  // Every signature that a stage delay from 80 ps to 227.3 ps gives at a tap duty of 46 to 54%.
  // Any other word but the target is taken as long, because a chain too slow for its band is
  // the one that loses tap edges and reads garbage.
  always_comb
    case (sig)
      9'b1_0010_0100, 9'b1_0010_0110, 9'b1_0011_0001, 9'b1_0011_0010,
      9'b1_0011_0011, 9'b1_0011_0110, 9'b1_0011_1000, 9'b1_0011_1001,
      9'b1_0011_1100, 9'b1_1010_0100, 9'b1_1011_0100, 9'b1_1011_0110:
        short_delay = 1'b1;
      default:
        short_delay = 1'b0;
    endcase

  assign on_target    = (sig == TARGET);
  assign long_delay   = !short_delay && !on_target;
  assign lock_read_ok = ((sig & LOCK_MASK) == (TARGET & LOCK_MASK));

endmodule
