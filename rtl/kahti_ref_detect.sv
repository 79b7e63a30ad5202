// Reference-activity detector
`timescale 1ns / 1ps

module kahti_ref_detect (
  input  logic clk_mon,
  input  logic rst_n,
  input  logic activity,
  output logic ref_lost
);

  // Each clk_mon edge has its own half, so the detector ticks every 10 ns with plain
  // flops. The negedge half is released by the posedge reset, half a cycle later.
  logic [2:0] rise_sync, fall_sync;
  logic [1:0] rise_idle, fall_idle;
  logic rise_seen, fall_seen, rise_lost, fall_lost;

  assign ref_lost = rise_lost || fall_lost;

  // watch on the rising edge
  always_ff @(posedge clk_mon or negedge rst_n)
    if (!rst_n) begin
      rise_sync <= '0;
      rise_idle <= '0;
      rise_seen <= 1'b0;
      rise_lost <= 1'b1;
    end else begin
      rise_sync <= {rise_sync[1:0], activity};
      if (rise_sync[2] != rise_sync[1]) begin
        rise_idle <= '0;
        if (rise_lost) begin
          rise_seen <= !rise_seen;
          if (rise_seen) rise_lost <= 1'b0;
        end
      end else if (rise_idle == 2'd2) begin
        rise_idle <= 2'd3;
        rise_seen <= 1'b0;
        rise_lost <= 1'b1;
      end else if (rise_idle != 2'd3) begin
        rise_idle <= rise_idle + 1'b1;
      end
    end

  // watch on the falling edge
  always_ff @(negedge clk_mon or negedge rst_n)
    if (!rst_n) begin
      fall_sync <= '0;
      fall_idle <= '0;
      fall_seen <= 1'b0;
      fall_lost <= 1'b1;
    end else begin
      fall_sync <= {fall_sync[1:0], activity};
      if (fall_sync[2] != fall_sync[1]) begin
        fall_idle <= '0;
        if (fall_lost) begin
          fall_seen <= !fall_seen;
          if (fall_seen) fall_lost <= 1'b0;
        end
      end else if (fall_idle == 2'd2) begin
        fall_idle <= 2'd3;
        fall_seen <= 1'b0;
        fall_lost <= 1'b1;
      end else if (fall_idle != 2'd3) begin
        fall_idle <= fall_idle + 1'b1;
      end
    end

endmodule
