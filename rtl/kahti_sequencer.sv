// Start-up sequencer
`timescale 1ns / 1ps

module kahti_sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       restart,
  input  logic       band_override,
  input  logic       open_loop,
  input  logic       ref_lost,

  output logic       search_start,
  output logic       search_abort,
  input  logic       search_done,
  input  logic       search_stuck,
  input  logic       count_timeout,
  input  logic       lock,

  output logic       hold,
  output logic       cp_en,
  output logic       track,
  output logic       cal_fail,
  output logic       busy,
  output logic [4:0] cause,
  output logic [2:0] state_code
);

  localparam int WAIT_CYCLES = 100;
  localparam int LOCK_CYCLES = 1000;
  localparam int CAL_CYCLES = 2800;
  localparam int RESTARTS = 3;

  typedef enum logic [2:0] {WAIT, SEARCH, TRACK, REFWAIT, FAIL} state_t;

  state_t state;
  logic calibrating;
  logic [6:0] wait_count;
  logic [9:0] release_count;
  logic [11:0] cal_count;
  logic [1:0] restarts;
  logic no_lock, global_late, dropped, too_many, failing;

  assign track = state == TRACK;
  assign busy = calibrating && state != FAIL;
  assign state_code = state;

  // time the calibration
  // Both stand still in open loop, because no lock is expected there.
  assign no_lock = state == TRACK && !open_loop && release_count == 10'(LOCK_CYCLES - 1);
  assign global_late = !open_loop && cal_count == 12'(CAL_CYCLES - 1);
  assign failing = calibrating && state != FAIL && !lock && (no_lock || global_late || count_timeout || search_stuck);

  // restart on a dropout before the first lock
  // The third one fails instead, so a reference that keeps dropping out cannot hold
  // calibration off for ever.
  assign dropped = calibrating && state != FAIL && state != REFWAIT && ref_lost;
  assign too_many = dropped && restarts == 2'(RESTARTS - 1);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cal_count <= '0;
      release_count <= '0;
    end else begin
      if (restart || (calibrating && state == REFWAIT)) cal_count <= '0;
      else if (calibrating && !open_loop && state != FAIL) cal_count <= cal_count + 1'b1;

      if (state != TRACK) release_count <= '0;
      else if (calibrating && !open_loop && state != FAIL) release_count <= release_count + 1'b1;
    end

  // step through the start-up
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= WAIT;
      hold <= 1'b1;
      cp_en <= 1'b0;
      cal_fail <= 1'b0;
      cause <= '0;
      calibrating <= 1'b1;
      wait_count <= '0;
      restarts <= '0;
      search_start <= 1'b0;
      search_abort <= 1'b0;
    end else begin
      search_start <= 1'b0;
      search_abort <= 1'b0;
      if (lock) calibrating <= 1'b0;

      if (restart) begin
        state <= WAIT;
        hold <= 1'b1;
        cp_en <= 1'b0;
        cal_fail <= 1'b0;
        cause <= '0;
        calibrating <= 1'b1;
        wait_count <= '0;
        restarts <= '0;
        search_abort <= 1'b1;
      end else if (failing || too_many) begin
        state <= FAIL;
        cal_fail <= 1'b1;
        cause <= {too_many, search_stuck, global_late, count_timeout, no_lock};
        search_abort <= 1'b1;
      end else if (dropped) begin
        hold <= 1'b1;
        cp_en <= 1'b0;
        wait_count <= '0;
        restarts <= restarts + 1'b1;
        search_abort <= 1'b1;
        state <= REFWAIT;
      end else begin
        case (state)
          WAIT:
            if (wait_count == 7'(WAIT_CYCLES - 1)) begin
              if (band_override) begin
                hold <= 1'b0;
                cp_en <= 1'b1;
                state <= TRACK;
              end else begin
                search_start <= 1'b1;
                state <= SEARCH;
              end
            end else begin
              wait_count <= wait_count + 1'b1;
            end
          SEARCH:
            if (search_done) begin
              hold <= 1'b0;
              cp_en <= 1'b1;
              state <= TRACK;
            end
          TRACK:
            if (ref_lost) begin
              hold <= 1'b1;
              cp_en <= 1'b0;
              state <= REFWAIT;
            end
          REFWAIT:
            if (!ref_lost) begin
              if (calibrating) begin
                state <= WAIT;
              end else begin
                hold <= 1'b0;
                cp_en <= 1'b1;
                state <= TRACK;
              end
            end
          default: ;
        endcase
      end
    end

endmodule
