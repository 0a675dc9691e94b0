// Sets the pump code from the band's gain. The divider is counted over TRIM_CYCLES with VTUNE
// forced to VLO and then to VHI; their difference dcount is the band's gain over N, and
// code = round(K / dcount) holds Icp x Kvco / N where the loop filter was designed. The code
// is worked out in the cycle after the second count, once the sequencer holds VMID, and fail
// rises with it when dcount is not positive or the code lies outside CODE_MIN..CODE_MAX.
module trim
  import pll_regs_pkg::*;
(
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  abort,
  input  logic                  go,
  input  logic [COUNT_BITS-1:0] count,
  output logic [1:0]            level,
  output logic                  counted,
  output logic [5:0]            code,
  output logic                  fail
);

  localparam logic [1:0] VLO = 2'b00, VMID = 2'b01, VHI = 2'b10;

  // round(K / d) = floor((2 K_NUM + K_DEN d) / (2 K_DEN d)); K_NUM / K_DEN never lands on a half
  localparam int unsigned NUM_BITS = $clog2(2 * TRIM_K_NUM + TRIM_K_DEN * (1 << COUNT_BITS));
  localparam int unsigned DEN_BITS = $clog2(2 * TRIM_K_DEN * (1 << COUNT_BITS));
  localparam int unsigned WIDE     = (NUM_BITS > DEN_BITS + 7 ? NUM_BITS : DEN_BITS + 7) + 1;

  typedef enum logic [1:0] {IDLE, LOW, HIGH, DIVIDE} step_t;

  step_t                 step;
  logic                  start;
  logic [COUNT_BITS-1:0] count_low;
  logic [COUNT_BITS:0]   dcount;

  logic                  done_meter;
  logic [COUNT_BITS-1:0] result;

  meter #(.BITS(COUNT_BITS), .WAIT(SETTLE_WAIT), .CYCLES(TRIM_CYCLES)) u_meter (
    .clk, .rst_n, .abort, .start,
    .count,
    .done   (done_meter),
    .result
  );

  // rounded quotient, saturating at 127
  function automatic logic [6:0] rounded_code(input logic [COUNT_BITS-1:0] gain);
    logic [WIDE-1:0] remainder, divisor;
    logic [6:0]      quotient;
    remainder = WIDE'(2 * TRIM_K_NUM) + WIDE'(TRIM_K_DEN) * WIDE'(gain);
    divisor   = WIDE'(2 * TRIM_K_DEN) * WIDE'(gain);
    if (remainder >= (divisor << 7))
      return 7'd127;
    quotient = '0;
    for (int i = 6; i >= 0; i--)
      if (remainder >= (divisor << i)) begin
        remainder   = remainder - (divisor << i);
        quotient[i] = 1'b1;
      end
    return quotient;
  endfunction

  logic [6:0] quotient;

  assign quotient = rounded_code(dcount[COUNT_BITS-1:0]);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      step      <= IDLE;
      start     <= 1'b0;
      count_low <= '0;
      dcount    <= '0;
      level     <= VMID;
      counted   <= 1'b0;
      code      <= 6'(T_RESET);
      fail      <= 1'b0;
    end else if (abort) begin
      step    <= IDLE;
      start   <= 1'b0;
      level   <= VMID;
      counted <= 1'b0;
      code    <= 6'(T_RESET);
      fail    <= 1'b0;
    end else begin
      start   <= 1'b0;
      counted <= 1'b0;

      case (step)
        IDLE:
          if (go) begin
            step  <= LOW;
            level <= VLO;
            start <= 1'b1;
          end

        LOW:
          if (done_meter) begin
            step      <= HIGH;
            count_low <= result;
            level     <= VHI;
            start     <= 1'b1;
          end

        HIGH:
          if (done_meter) begin
            step    <= DIVIDE;
            dcount  <= {1'b0, result} - {1'b0, count_low};
            counted <= 1'b1;
          end

        DIVIDE: begin
          step  <= IDLE;
          level <= VMID;
          if (dcount[COUNT_BITS] || dcount == 0 || quotient < 7'(CODE_MIN) || quotient > 7'(CODE_MAX))
            fail <= 1'b1;
          else
            code <= quotient[5:0];
        end

        default:
          step <= IDLE;
      endcase
    end

endmodule
