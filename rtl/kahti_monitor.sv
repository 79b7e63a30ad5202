// Frequency monitor
`timescale 1ns / 1ps

module kahti_monitor (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [7:0]  tolerance,

  output logic        count_start,
  input  logic        count_ready,
  input  logic        count_done,
  input  logic        count_timeout,
  input  logic [12:0] count,

  output logic [12:0] reading,
  output logic [2:0]  sequence_number,
  output logic        valid,
  output logic        flag,
  output logic        result
);

  localparam logic [13:0] TARGET = 14'd2048;

  logic waiting;
  logic [13:0] error;

  assign count_start = count_ready && !waiting;
  assign error = {1'b0, count} >= TARGET ? {1'b0, count} - TARGET : TARGET - {1'b0, count};

  // count windows back to back
  // A window that times out reads zero and is flagged.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      waiting <= 1'b0;
      reading <= '0;
      sequence_number <= '0;
      valid <= 1'b0;
      flag <= 1'b0;
      result <= 1'b0;
    end else begin
      result <= 1'b0;
      if (count_start) waiting <= 1'b1;
      if (count_done || count_timeout) begin
        waiting <= 1'b0;
        reading <= count_done ? count : '0;
        flag <= count_timeout || error > {6'b0, tolerance};
        sequence_number <= sequence_number + 1'b1;
        valid <= 1'b1;
        result <= 1'b1;
      end
    end

endmodule
