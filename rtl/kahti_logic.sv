// KAHTI calibration and monitor logic
`timescale 1ns / 1ps

module kahti_logic (
  input  logic       en,
  input  logic       clk_log,
  input  logic       clk_mon,

  input  logic       wr,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  output logic [7:0] rdata,

  output logic [2:0] band,
  output logic       hold,
  output logic       cp_en,
  output logic       lock,
  output logic       lol,
  output logic       cal_fail,
  output logic       ref_lost
);

  logic rst_log_n, rst_mon_n;
  logic restart, band_override, open_loop, lol_clear, ref_clear;
  logic [2:0] override_band, search_band, state_code;
  logic [4:0] cause;
  logic [7:0] tolerance, offset, lock_count;
  logic search_start, search_abort, search_done, search_busy, search_stuck;
  logic seq_hold, seq_cp_en, track, busy;
  logic lock_state, lock_drop;
  logic [1:0] lock_edges;
  logic activity;
  logic [1:0] activity_count;
  logic ref_lost_log, ref_seen, ref_gone;
  logic lol_state, clk_missing, ref_dropped;
  logic lock_status, lol_status;

  logic search_count_start, search_count_ready, search_count_done, search_count_timeout;
  logic [9:0] search_count;
  logic lock_count_start, lock_count_ready, lock_count_done, lock_count_timeout;
  logic [7:0] lock_window;
  logic monitor_count_start, monitor_count_ready, monitor_count_done, monitor_count_timeout;
  logic [12:0] monitor_count, reading;
  logic [2:0] sequence_number;
  logic monitor_valid, monitor_flag, monitor_result;
  logic count_timeout;
  logic unused_gate_search, unused_gate_lock, unused_gate_monitor;

  // release each domain's reset
  kahti_reset_sync log_reset (
    .clk  (clk_log),
    .en   (en),
    .rst_n(rst_log_n)
  );

  kahti_reset_sync mon_reset (
    .clk  (clk_mon),
    .en   (en),
    .rst_n(rst_mon_n)
  );

  // decode the bus
  kahti_registers registers (
    .clk            (clk_log),
    .rst_n          (rst_log_n),
    .wr             (wr),
    .addr           (addr),
    .wdata          (wdata),
    .rdata          (rdata),
    .restart        (restart),
    .band_override  (band_override),
    .open_loop      (open_loop),
    .override_band  (override_band),
    .tolerance      (tolerance),
    .offset         (offset),
    .lol_clear      (lol_clear),
    .ref_clear      (ref_clear),
    .lock           (lock_status),
    .lol            (lol_status),
    .cal_fail       (cal_fail),
    .ref_dropped    (ref_dropped),
    .clk_missing    (clk_missing),
    .monitor_flag   (monitor_flag),
    .monitor_valid  (monitor_valid),
    .busy           (busy),
    .band           (band),
    .cause          (cause),
    .state_code     (state_code),
    .reading        (reading),
    .sequence_number(sequence_number),
    .lock_count     (lock_count)
  );

  // sequence the start-up
  kahti_sequencer sequencer (
    .clk          (clk_log),
    .rst_n        (rst_log_n),
    .restart      (restart),
    .band_override(band_override),
    .open_loop    (open_loop),
    .ref_lost     (ref_gone),
    .search_start (search_start),
    .search_abort (search_abort),
    .search_done  (search_done),
    .search_stuck (search_stuck),
    .count_timeout(count_timeout),
    .lock         (lock_state),
    .hold         (seq_hold),
    .cp_en        (seq_cp_en),
    .track        (track),
    .cal_fail     (cal_fail),
    .busy         (busy),
    .cause        (cause),
    .state_code   (state_code)
  );

  // search the band
  kahti_band_search band_search (
    .clk          (clk_log),
    .rst_n        (rst_log_n),
    .start        (search_start),
    .abort        (search_abort),
    .offset       (offset),
    .count_start  (search_count_start),
    .count_ready  (search_count_ready),
    .count_done   (search_count_done),
    .count_timeout(search_count_timeout),
    .count        (search_count),
    .band         (search_band),
    .busy         (search_busy),
    .done         (search_done),
    .stuck        (search_stuck)
  );

  kahti_count #(
    .LENGTH(512),
    .WIDTH (10)
  ) search_counter (
    .clk_log  (clk_log),
    .rst_log_n(rst_log_n),
    .start    (search_count_start),
    .ready    (search_count_ready),
    .gate     (unused_gate_search),
    .done     (search_count_done),
    .timeout  (search_count_timeout),
    .count    (search_count),
    .clk_mon  (clk_mon),
    .rst_mon_n(rst_mon_n)
  );

  // detect lock
  kahti_lock_detect lock_detect (
    .clk          (clk_log),
    .rst_n        (rst_log_n),
    .clk_mon      (clk_mon),
    .enable       (track && !open_loop),
    .count_start  (lock_count_start),
    .count_ready  (lock_count_ready),
    .count_done   (lock_count_done),
    .count_timeout(lock_count_timeout),
    .count        (lock_window),
    .monitor_start(monitor_count_start),
    .monitor_done (monitor_result),
    .monitor_flag (monitor_flag),
    .lock         (lock_state),
    .drop         (lock_drop),
    .edges        (lock_edges),
    .last_count   (lock_count)
  );

  kahti_count #(
    .LENGTH(128),
    .WIDTH (8)
  ) lock_counter (
    .clk_log  (clk_log),
    .rst_log_n(rst_log_n),
    .start    (lock_count_start),
    .ready    (lock_count_ready),
    .gate     (unused_gate_lock),
    .done     (lock_count_done),
    .timeout  (lock_count_timeout),
    .count    (lock_window),
    .clk_mon  (clk_mon),
    .rst_mon_n(rst_mon_n)
  );

  // monitor the frequency
  kahti_monitor monitor (
    .clk            (clk_log),
    .rst_n          (rst_log_n),
    .tolerance      (tolerance),
    .count_start    (monitor_count_start),
    .count_ready    (monitor_count_ready),
    .count_done     (monitor_count_done),
    .count_timeout  (monitor_count_timeout),
    .count          (monitor_count),
    .reading        (reading),
    .sequence_number(sequence_number),
    .valid          (monitor_valid),
    .flag           (monitor_flag),
    .result         (monitor_result)
  );

  kahti_count #(
    .LENGTH(4096),
    .WIDTH (13)
  ) monitor_counter (
    .clk_log  (clk_log),
    .rst_log_n(rst_log_n),
    .start    (monitor_count_start),
    .ready    (monitor_count_ready),
    .gate     (unused_gate_monitor),
    .done     (monitor_count_done),
    .timeout  (monitor_count_timeout),
    .count    (monitor_count),
    .clk_mon  (clk_mon),
    .rst_mon_n(rst_mon_n)
  );

  assign count_timeout = search_count_timeout || lock_count_timeout || monitor_count_timeout;

  // toggle the activity bit every 4 cycles
  always_ff @(posedge clk_log or negedge rst_log_n)
    if (!rst_log_n) begin
      activity_count <= '0;
      activity <= 1'b0;
    end else begin
      activity_count <= activity_count + 1'b1;
      if (activity_count == 2'd3) activity <= ~activity;
    end

  kahti_ref_detect ref_detect (
    .clk_mon (clk_mon),
    .rst_n   (rst_mon_n),
    .activity(activity),
    .ref_lost(ref_lost)
  );

  // bring ref_lost to clk_log
  // It counts only once it has cleared, because with clk_mon stopped the detector stays
  // in reset with ref_lost high and the count timeout must report the fault instead.
  kahti_sync #(
    .RESET(1'b1)
  ) ref_lost_sync (
    .clk  (clk_log),
    .rst_n(rst_log_n),
    .d    (ref_lost),
    .q    (ref_lost_log)
  );

  always_ff @(posedge clk_log or negedge rst_log_n)
    if (!rst_log_n) ref_seen <= 1'b0;
    else if (!ref_lost_log) ref_seen <= 1'b1;

  assign ref_gone = ref_lost_log && ref_seen;

  // hold the sticky flags
  always_ff @(posedge clk_log or negedge rst_log_n)
    if (!rst_log_n) begin
      lol_state <= 1'b0;
      clk_missing <= 1'b0;
      ref_dropped <= 1'b0;
    end else begin
      if (lock_drop || (ref_gone && lock_state)) lol_state <= 1'b1;
      else if (lol_clear || restart) lol_state <= 1'b0;
      if (count_timeout) clk_missing <= 1'b1;
      else if (restart) clk_missing <= 1'b0;
      if (ref_gone) ref_dropped <= 1'b1;
      else if (ref_clear) ref_dropped <= 1'b0;
    end

  // give the bus lock and lol from clk_log only
  assign lock_status = lock_state && !ref_lost_log;
  assign lol_status = lol_state || (lock_state && ref_lost_log);

  // drive the outputs
  // ref_lost acts from the clk_mon domain because clk_log stops with the reference.
  // It forces the pump off as well as hold, or fb edges alone would keep DN on.
  assign band = band_override ? override_band : search_band;
  assign hold = seq_hold || open_loop || ref_lost;
  assign cp_en = seq_cp_en && !open_loop && !ref_lost;
  assign lock = lock_state && !ref_lost;
  assign lol = lol_state || (lock_state && ref_lost);

endmodule
