// Gated clk_mon counter with handshake
`timescale 1ns / 1ps

module kahti_count #(
  parameter int LENGTH  = 512,
  parameter int WIDTH   = 10,
  parameter int TIMEOUT = 64
) (
  input  logic             clk_log,
  input  logic             rst_log_n,
  input  logic             start,
  output logic             ready,
  output logic             gate,
  output logic             done,
  output logic             timeout,
  output logic [WIDTH-1:0] count,

  input  logic             clk_mon,
  input  logic             rst_mon_n
);

  localparam int LENGTH_WIDTH = $clog2(LENGTH + 1);
  localparam int WAIT_WIDTH = $clog2(TIMEOUT + 1);
  localparam logic [LENGTH_WIDTH-1:0] LAST = LENGTH_WIDTH'(LENGTH - 1);
  localparam logic [WAIT_WIDTH-1:0] LIMIT = WAIT_WIDTH'(TIMEOUT);

  typedef enum logic [1:0] {IDLE, GATE, ACK} state_t;

  state_t state;
  logic [LENGTH_WIDTH-1:0] remaining;
  logic [WAIT_WIDTH-1:0] waited;
  logic toggle_log, toggle_seen;

  logic gate_mon, gate_last, toggle_mon;
  logic [WIDTH-1:0] running, held;

  assign ready = state == IDLE;

  // open the window and take the count
  // A toggle that arrives outside ACK belongs to a window that timed out, so it is absorbed.
  always_ff @(posedge clk_log or negedge rst_log_n)
    if (!rst_log_n) begin
      state <= IDLE;
      gate <= 1'b0;
      remaining <= '0;
      waited <= '0;
      toggle_seen <= 1'b0;
      done <= 1'b0;
      timeout <= 1'b0;
      count <= '0;
    end else begin
      done <= 1'b0;
      timeout <= 1'b0;
      case (state)
        IDLE: begin
          toggle_seen <= toggle_log;
          if (start) begin
            gate <= 1'b1;
            remaining <= LAST;
            state <= GATE;
          end
        end
        GATE: begin
          toggle_seen <= toggle_log;
          if (remaining == '0) begin
            gate <= 1'b0;
            waited <= '0;
            state <= ACK;
          end else begin
            remaining <= remaining - 1'b1;
          end
        end
        ACK: begin
          if (toggle_log != toggle_seen) begin
            toggle_seen <= toggle_log;
            count <= held;
            done <= 1'b1;
            state <= IDLE;
          end else if (waited == LIMIT - 1'b1) begin
            timeout <= 1'b1;
            state <= IDLE;
          end else begin
            waited <= waited + 1'b1;
          end
        end
        default: state <= IDLE;
      endcase
    end

  // count while the synchronised gate is high
  kahti_sync gate_sync (
    .clk  (clk_mon),
    .rst_n(rst_mon_n),
    .d    (gate),
    .q    (gate_mon)
  );

  always_ff @(posedge clk_mon or negedge rst_mon_n)
    if (!rst_mon_n) begin
      gate_last <= 1'b0;
      running <= '0;
      held <= '0;
      toggle_mon <= 1'b0;
    end else begin
      gate_last <= gate_mon;
      if (gate_mon && !gate_last) running <= WIDTH'(1);
      else if (gate_mon && running != '1) running <= running + 1'b1;
      if (!gate_mon && gate_last) begin
        held <= running;
        toggle_mon <= ~toggle_mon;
      end
    end

  // return the count by toggle
  // held changes with toggle_mon and then rests until the next window closes, so it is
  // stable when the synchronised toggle reaches clk_log.
  kahti_sync toggle_sync (
    .clk  (clk_log),
    .rst_n(rst_log_n),
    .d    (toggle_mon),
    .q    (toggle_log)
  );

endmodule
