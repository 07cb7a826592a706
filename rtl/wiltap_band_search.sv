`timescale 1ns/1ps

module wiltap_band_search (
  input  logic       clk, rst_n,
  input  logic       start, abort,
  input  logic [8:0] sig,
  input  logic       sig_short, sig_on_target,
  output logic [2:0] trial,
  output logic       done,
  output logic [2:0] result
);

  // cycles from a band change to the first read (band switch, sense flops, synchroniser)
  localparam int SETTLE_CYCLES = 5;
  // equal reads that decide a step, and reads after which the last one decides
  localparam int STEADY_READS  = 2;
  localparam int READ_LIMIT    = 8;

  typedef enum logic [1:0] {IDLE, SETTLE, READ} state_t;

  state_t     state;
  logic [1:0] bit_index;
  logic [3:0] count;
  logic [3:0] equal_reads;
  logic [8:0] last_sig;
  logic       have_short;
  logic [2:0] best_short;

  logic       steady, decide, read_short, read_target;
  logic [2:0] step_bit, next_bit;

  assign steady      = (equal_reads != 0) && (sig == last_sig) &&
                       (equal_reads + 4'd1 >= 4'(STEADY_READS));
  assign decide      = (state == READ) && (steady || count + 4'd1 >= 4'(READ_LIMIT));
  assign read_short  = sig_short;
  assign read_target = sig_on_target;
  assign step_bit    = 3'b001 << bit_index;
  assign next_bit    = (bit_index == 2'd0) ? 3'b000 : (3'b001 << (bit_index - 2'd1));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state       <= IDLE;
      trial       <= 3'd4;
      bit_index   <= 2'd2;
      count       <= '0;
      equal_reads <= '0;
      last_sig    <= '0;
      have_short  <= 1'b0;
      best_short  <= '0;
      done        <= 1'b0;
      result      <= '0;
    end else begin
      done <= 1'b0;

      // a restart during the search raises both
      if (start) begin
        state       <= SETTLE;
        trial       <= 3'd4;
        bit_index   <= 2'd2;
        count       <= '0;
        equal_reads <= '0;
        have_short  <= 1'b0;

      end else if (abort) begin
        state <= IDLE;

      end else case (state)
        SETTLE: begin
          count <= count + 4'd1;
          if (count + 4'd1 >= 4'(SETTLE_CYCLES)) begin
            state       <= READ;
            count       <= '0;
            equal_reads <= '0;
          end
        end

        READ: begin
          count       <= count + 4'd1;
          last_sig    <= sig;
          equal_reads <= (equal_reads != 0 && sig == last_sig) ? equal_reads + 4'd1 : 4'd1;

          if (decide) begin
            count <= '0;

            // on target ends the search in this band
            if (read_target) begin
              state  <= IDLE;
              done   <= 1'b1;
              result <= trial;

            end else begin
              if (read_short) begin
                have_short <= 1'b1;
                best_short <= trial;
              end

              // last step: keep the highest band read short, else the fastest
              if (bit_index == 2'd0) begin
                state  <= IDLE;
                done   <= 1'b1;
                result <= read_short ? trial : (have_short ? best_short : 3'd0);
              end else begin
                state     <= SETTLE;
                bit_index <= bit_index - 2'd1;
                trial     <= (read_short ? trial : (trial & ~step_bit)) | next_bit;
              end
            end
          end
        end

        default: ;
      endcase
    end

endmodule
