// Lost-reference bench logic
`timescale 1ns / 1ps

module kahti_lostref_logic (
  input  logic [6:0] pins_in,
  output logic [9:0] pins_out
);

  logic en, clk_log, clk_mon, start;
  logic [2:0] preset, band;
  logic hold, cp_en, lock, lol, cal_fail, ref_lost;
  logic started = 1'b0;

  // d_cosim lists the vectors' bits from the most significant one
  assign {en, clk_log, clk_mon, start, preset} = pins_in;

  kahti_logic core (
    .en      (en),
    .clk_log (clk_log),
    .clk_mon (clk_mon),
    .wr      (1'b0),
    .addr    (4'd0),
    .wdata   (8'd0),
    .rdata   (),
    .band    (band),
    .hold    (hold),
    .cp_en   (cp_en),
    .lock    (lock),
    .lol     (lol),
    .cal_fail(cal_fail),
    .ref_lost(ref_lost)
  );

  // hold the analog pins at the preset until the loop is started
  assign pins_out = {started ? band : preset, started && hold, started && cp_en,
                     lock, lol, cal_fail, ref_lost, core.activity};

  // reset both domains once
  // en is high from the start and the synchronisers release only on their clocks, so the
  // reset is applied and released here, 1 ps apart, before the first clock edge.
  initial begin
    #0.001;
    core.log_reset.rst_n = 1'b0;
    core.mon_reset.rst_n = 1'b0;
    #0.001;
    {core.log_reset.rst_n, core.log_reset.stage} = 2'b11;
    {core.mon_reset.rst_n, core.mon_reset.stage} = 2'b11;
  end

  // load the state of a locked loop
  // The loop is started in lock, so the state that calibration would have left is loaded
  // when the pump is enabled: the band in use, the sequencer tracking, the reference seen.
  always @(posedge start) begin
    started = 1'b1;
    core.band_search.band = preset;
    core.sequencer.state = core.sequencer.TRACK;
    core.sequencer.hold = 1'b0;
    core.sequencer.cp_en = 1'b1;
    core.sequencer.calibrating = 1'b0;
    core.activity = 1'b0;
    core.activity_count = 2'd0;
    {core.ref_detect.rise_sync, core.ref_detect.fall_sync} = 6'b000000;
    {core.ref_detect.rise_idle, core.ref_detect.fall_idle} = 4'b0000;
    {core.ref_detect.rise_seen, core.ref_detect.fall_seen} = 2'b00;
    {core.ref_detect.rise_lost, core.ref_detect.fall_lost} = 2'b00;
    {core.ref_lost_sync.q, core.ref_lost_sync.meta} = 2'b00;
    core.ref_seen = 1'b1;

    // Load the detector as a running reference leaves it between a clk_log rising edge and
    // the clk_mon edge 2.5 ns later, with activity to rise on the next clk_log edge, where the
    // bench stops the reference. The values are the RTL's own in steady state, the two halves
    // swapped when that clk_mon edge rises.
    if (!clk_log) #0.1 @(posedge clk_log);
    #0.1;
    core.activity = 1'b0;
    core.activity_count = 2'd3;
    if (clk_mon) begin
      {core.ref_detect.rise_sync, core.ref_detect.rise_idle} = {3'b100, 2'd1};
      {core.ref_detect.fall_sync, core.ref_detect.fall_idle} = {3'b110, 2'd0};
    end else begin
      {core.ref_detect.rise_sync, core.ref_detect.rise_idle} = {3'b110, 2'd0};
      {core.ref_detect.fall_sync, core.ref_detect.fall_idle} = {3'b100, 2'd1};
    end

    // qualify lock on the sampled streams as they stand
    core.lock_detect.rise_ref = core.lock_detect.rise_phase;
    core.lock_detect.fall_ref = core.lock_detect.fall_phase;
    {core.lock_detect.rise_kept, core.lock_detect.fall_kept} = 2'b11;
    core.lock_detect.state = core.lock_detect.LOCKED;
  end

endmodule
