// Two-flop synchroniser
`timescale 1ns / 1ps

module kahti_sync #(
  parameter logic RESET = 1'b0
) (
  input  logic clk,
  input  logic rst_n,
  input  logic d,
  output logic q
);

  logic meta;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {q, meta} <= {RESET, RESET};
    else {q, meta} <= {meta, d};

endmodule
