// Lock and loss-of-lock detector
`timescale 1ns / 1ps

module kahti_lock_detect (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clk_mon,
  input  logic       enable,

  output logic       count_start,
  input  logic       count_ready,
  input  logic       count_done,
  input  logic       count_timeout,
  input  logic [7:0] count,

  input  logic       monitor_start,
  input  logic       monitor_done,
  input  logic       monitor_flag,

  output logic       lock,
  output logic       drop,
  output logic [1:0] edges,
  output logic [7:0] last_count
);

  typedef enum logic [1:0] {IDLE, FIRST, SECOND, LOCKED} state_t;

  state_t state;
  logic rise_meta, rise_sample, fall_meta, fall_sample, fall_retimed, parity;
  logic rise_phase, fall_phase;
  logic rise_ref, fall_ref, rise_kept, fall_kept;
  logic monitor_armed, waiting;
  logic rise_holds, fall_holds, qualify_ok, track_ok, pattern_broken;

  // sample clk_mon on both clk_log edges
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {rise_sample, rise_meta} <= 2'b00;
    else {rise_sample, rise_meta} <= {rise_meta, clk_mon};

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) {fall_sample, fall_meta} <= 2'b00;
    else {fall_sample, fall_meta} <= {fall_meta, clk_mon};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      fall_retimed <= 1'b0;
      parity <= 1'b0;
    end else begin
      fall_retimed <= fall_sample;
      parity <= ~parity;
    end

  // In lock clk_mon runs at half the clk_log rate, so each stream alternates and its
  // phase against the cycle parity stays constant.
  assign rise_phase = rise_sample ^ parity;
  assign fall_phase = fall_retimed ^ parity;

  assign rise_holds = rise_kept && rise_phase == rise_ref;
  assign fall_holds = fall_kept && fall_phase == fall_ref;
  assign count_start = enable && count_ready && !waiting;
  assign qualify_ok = count >= 8'd63 && count <= 8'd65;
  assign track_ok = count >= 8'd62 && count <= 8'd66;
  assign lock = state == LOCKED;
  assign edges = {fall_kept, rise_kept};

  // compare every stream that held through qualification
  // One stream alone sees the nearest clk_mon edge about 2.5 ns away on one side and
  // 7.5 ns on the other, so a slow drift could go three times further before lol.
  assign pattern_broken = (rise_kept && !rise_holds) || (fall_kept && !fall_holds);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      waiting <= 1'b0;
      rise_ref <= 1'b0;
      fall_ref <= 1'b0;
      rise_kept <= 1'b0;
      fall_kept <= 1'b0;
      monitor_armed <= 1'b0;
      drop <= 1'b0;
      last_count <= '0;
    end else begin
      drop <= 1'b0;

      // run one window at a time
      if (count_start) waiting <= 1'b1;
      else if (count_done || count_timeout) waiting <= 1'b0;
      if (count_done) last_count <= count;

      // watch both streams during qualification
      if (state == FIRST || state == SECOND) begin
        rise_kept <= rise_holds;
        fall_kept <= fall_holds;
      end

      // judge only monitor windows started in lock
      if (monitor_start) monitor_armed <= state == LOCKED;

      if (!enable) begin
        state <= IDLE;
        monitor_armed <= 1'b0;
      end else begin
        case (state)
          IDLE:
            if (count_start) begin
              rise_ref <= rise_phase;
              fall_ref <= fall_phase;
              rise_kept <= 1'b1;
              fall_kept <= 1'b1;
              state <= FIRST;
            end
          FIRST:
            if (count_timeout) state <= IDLE;
            else if (count_done && qualify_ok && (rise_holds || fall_holds)) state <= SECOND;
            else if (count_done) state <= IDLE;
          SECOND:
            if (count_timeout) begin
              state <= IDLE;
            end else if (count_done) begin
              if (qualify_ok && (rise_holds || fall_holds)) begin
                state <= LOCKED;
              end else begin
                state <= IDLE;
              end
            end
          LOCKED:
            if (pattern_broken || count_timeout || (count_done && !track_ok) ||
                (monitor_done && monitor_flag && monitor_armed)) begin
              drop <= 1'b1;
              monitor_armed <= 1'b0;
              state <= IDLE;
            end
          default: state <= IDLE;
        endcase
      end
    end

endmodule
