// Counts edges over a window of REF cycles after a wait. start is high in the first cycle
// that the caller's new setting is on its own outputs; the analog sees it one cycle later
// through the output flops. The window then covers analog cycles WAIT to WAIT + CYCLES - 1
// after the change, and the count through the crossing arrives one cycle after each of its
// ends. done and result are valid together for one cycle, COUNT_LATENCY - 1 cycles after the
// window closes, so a caller that moves on in that cycle shows its next setting
// WAIT + CYCLES + COUNT_LATENCY cycles after the last.
module meter #(
  parameter int unsigned BITS   = 10,
  parameter int unsigned WAIT   = 8,
  parameter int unsigned CYCLES = 64
) (
  input  logic            clk,
  input  logic            rst_n,
  input  logic            abort,
  input  logic            start,
  input  logic [BITS-1:0] count,
  output logic            done,
  output logic [BITS-1:0] result
);

  localparam int unsigned TIMER_BITS = $clog2(WAIT + CYCLES + 2);

  typedef enum logic [1:0] {IDLE, SETTLE, WINDOW} phase_t;

  phase_t                phase;
  logic [TIMER_BITS-1:0] timer;
  logic [BITS-1:0]       mark;

  assign done   = phase == WINDOW && timer == 0;
  assign result = count - mark;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase <= IDLE;
      timer <= '0;
      mark  <= '0;
    end else if (abort) begin
      phase <= IDLE;
      timer <= '0;
    end else if (start) begin
      phase <= SETTLE;
      timer <= TIMER_BITS'(WAIT + 1);
    end else begin
      case (phase)
        SETTLE:
          if (timer == 0) begin
            phase <= WINDOW;
            timer <= TIMER_BITS'(CYCLES - 1);
            mark  <= count;
          end else begin
            timer <= timer - 1'b1;
          end
        WINDOW:
          if (timer == 0)
            phase <= IDLE;
          else
            timer <= timer - 1'b1;
        default: ;
      endcase
    end

endmodule
