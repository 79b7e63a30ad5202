// Reset synchroniser
`timescale 1ns / 1ps

module kahti_reset_sync (
  input  logic clk,
  input  logic en,
  output logic rst_n
);

  logic stage;

  // assert with en low, release on the second clock edge
  always_ff @(posedge clk or negedge en)
    if (!en) {rst_n, stage} <= 2'b00;
    else {rst_n, stage} <= {stage, 1'b1};

endmodule
