// Register bank
`timescale 1ns / 1ps

module kahti_registers (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        wr,
  input  logic [3:0]  addr,
  input  logic [7:0]  wdata,
  output logic [7:0]  rdata,

  output logic        restart,
  output logic        band_override,
  output logic        open_loop,
  output logic [2:0]  override_band,
  output logic [7:0]  tolerance,
  output logic [7:0]  offset,
  output logic        lol_clear,
  output logic        ref_clear,

  input  logic        lock,
  input  logic        lol,
  input  logic        cal_fail,
  input  logic        ref_dropped,
  input  logic        clk_missing,
  input  logic        monitor_flag,
  input  logic        monitor_valid,
  input  logic        busy,
  input  logic [2:0]  band,
  input  logic [4:0]  cause,
  input  logic [2:0]  state_code,
  input  logic [12:0] reading,
  input  logic [2:0]  sequence_number,
  input  logic [7:0]  lock_count
);

  localparam logic [3:0] CTRL = 4'h0;
  localparam logic [3:0] BAND = 4'h1;
  localparam logic [3:0] STATUS = 4'h2;
  localparam logic [3:0] CAUSE = 4'h3;
  localparam logic [3:0] MON_LO = 4'h4;
  localparam logic [3:0] MON_HI = 4'h5;
  localparam logic [3:0] MON_TOL = 4'h6;
  localparam logic [3:0] OFFSET = 4'h7;
  localparam logic [3:0] LOCK_COUNT = 4'h8;

  // take writes
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      restart <= 1'b0;
      band_override <= 1'b0;
      open_loop <= 1'b0;
      override_band <= 3'd3;
      tolerance <= 8'd4;
      offset <= 8'd2;
      lol_clear <= 1'b0;
      ref_clear <= 1'b0;
    end else begin
      restart <= 1'b0;
      lol_clear <= 1'b0;
      ref_clear <= 1'b0;
      if (wr) begin
        case (addr)
          CTRL: begin
            restart <= wdata[0];
            band_override <= wdata[1];
            open_loop <= wdata[2];
          end
          BAND: override_band <= wdata[2:0];
          STATUS: begin
            lol_clear <= wdata[1];
            ref_clear <= wdata[3];
          end
          MON_TOL: tolerance <= wdata;
          OFFSET: offset <= wdata;
          default: ;
        endcase
      end
    end

  // return reads one cycle after the address
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      rdata <= '0;
    end else begin
      case (addr)
        CTRL: rdata <= {5'b0, open_loop, band_override, 1'b0};
        BAND: rdata <= {1'b0, band, 1'b0, override_band};
        STATUS: rdata <= {busy, monitor_valid, monitor_flag, clk_missing, ref_dropped, cal_fail, lol, lock};
        CAUSE: rdata <= {cause[4], state_code, cause[3:0]};
        MON_LO: rdata <= reading[7:0];
        MON_HI: rdata <= {sequence_number, reading[12:8]};
        MON_TOL: rdata <= tolerance;
        OFFSET: rdata <= offset;
        LOCK_COUNT: rdata <= lock_count;
        default: rdata <= '0;
      endcase
    end

endmodule
