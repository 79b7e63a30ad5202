// Binary band search
`timescale 1ns / 1ps

module kahti_band_search (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       abort,
  input  logic [7:0] offset,

  output logic       count_start,
  input  logic       count_ready,
  input  logic       count_done,
  input  logic       count_timeout,
  input  logic [9:0] count,

  output logic [2:0] band,
  output logic       busy,
  output logic       done,
  output logic       stuck
);

  localparam int SETTLE_CYCLES = 32;
  localparam int TARGET = 256;

  // One band step is about 1.2 % of the frequency, 3 counts of 256. The fine range reaches
  // at least 2 % either side of v_mid, 5 counts.
  localparam int STEP = 3;
  localparam int REACH = 5;

  typedef enum logic [1:0] {IDLE, SETTLE, COUNT} state_t;

  state_t state;
  logic [1:0] index;
  logic [4:0] settle;
  logic [9:0] threshold;
  logic [9:0] last_count, chosen_count;
  logic last_kept, chosen_valid, keep, short_move, out_of_reach;
  logic signed [11:0] move;
  logic [11:0] chosen;

  assign threshold = 10'd256 - {2'b00, offset};
  assign busy = state != IDLE;
  assign count_start = state == SETTLE && settle == '0 && count_ready;
  assign keep = count >= threshold;

  // check each trial against the one before
  // A kept bit leaves the next trial one step slower, a cleared one leaves it one step faster,
  // so the count must move that way by at least half of the step of the bit under trial.
  assign move = last_kept ? $signed({2'b00, last_count}) - $signed({2'b00, count})
                          : $signed({2'b00, count}) - $signed({2'b00, last_count});
  assign short_move = index != 2'd2 && 2 * move < $signed(12'(STEP << index));

  // check that the chosen band can reach the target from v_mid
  // The last kept trial is the chosen band, because every later trial was cleared.
  assign chosen = keep ? {2'b00, count} : {2'b00, chosen_count};
  assign out_of_reach = (keep || chosen_valid) && chosen > 12'(TARGET + REACH);

  // try each bit from the MSB, keep it if the count reaches the threshold
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      band <= 3'd3;
      index <= 2'd2;
      settle <= '0;
      done <= 1'b0;
      stuck <= 1'b0;
      last_count <= '0;
      last_kept <= 1'b0;
      chosen_count <= '0;
      chosen_valid <= 1'b0;
    end else begin
      done <= 1'b0;
      stuck <= 1'b0;
      if (abort) begin
        state <= IDLE;
      end else begin
        case (state)
          IDLE:
            if (start) begin
              band <= 3'b100;
              index <= 2'd2;
              settle <= 5'(SETTLE_CYCLES - 1);
              chosen_valid <= 1'b0;
              state <= SETTLE;
            end
          SETTLE:
            if (settle != '0) settle <= settle - 1'b1;
            else if (count_ready) state <= COUNT;
          COUNT:
            if (count_timeout) begin
              state <= IDLE;
            end else if (count_done) begin
              last_count <= count;
              last_kept <= keep;
              if (keep) begin
                chosen_count <= count;
                chosen_valid <= 1'b1;
              end else begin
                band[index] <= 1'b0;
              end
              if (short_move || (index == 2'd0 && out_of_reach)) begin
                stuck <= 1'b1;
                state <= IDLE;
              end else if (index == 2'd0) begin
                done <= 1'b1;
                state <= IDLE;
              end else begin
                band[index - 1'b1] <= 1'b1;
                index <= index - 1'b1;
                settle <= 5'(SETTLE_CYCLES - 1);
                state <= SETTLE;
              end
            end
          default: state <= IDLE;
        endcase
      end
    end

endmodule
