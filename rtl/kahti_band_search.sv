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
  output logic       done
);

  localparam int SETTLE_CYCLES = 32;

  typedef enum logic [1:0] {IDLE, SETTLE, COUNT} state_t;

  state_t state;
  logic [1:0] index;
  logic [4:0] settle;
  logic [9:0] threshold;

  assign threshold = 10'd256 - {2'b00, offset};
  assign busy = state != IDLE;
  assign count_start = state == SETTLE && settle == '0 && count_ready;

  // try each bit from the MSB, keep it if the count reaches the threshold
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      band <= 3'd3;
      index <= 2'd2;
      settle <= '0;
      done <= 1'b0;
    end else begin
      done <= 1'b0;
      if (abort) begin
        state <= IDLE;
      end else begin
        case (state)
          IDLE:
            if (start) begin
              band <= 3'b100;
              index <= 2'd2;
              settle <= 5'(SETTLE_CYCLES - 1);
              state <= SETTLE;
            end
          SETTLE:
            if (settle != '0) settle <= settle - 1'b1;
            else if (count_ready) state <= COUNT;
          COUNT:
            if (count_timeout) begin
              state <= IDLE;
            end else if (count_done) begin
              if (count < threshold) band[index] <= 1'b0;
              if (index == 2'd0) begin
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
