// Start-up sequencer. From reset release, or from a restart (a write of N or START), it turns
// the bias on, then the ring, runs the band search and the pump trim with VTUNE forced and the
// window calibration beside them, holds VMID for CLOSE_WAIT cycles and closes the loop. A
// calibration that fails parks the loop with VTUNE forced to VMID until the next restart.
// An override skips its own calibration step. The divider takes the register's N only while the
// loop is open, so a new N never reaches a closed loop.
module seq
  import pll_regs_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       restart,
  input  logic       band_override,
  input  logic       code_override,
  input  logic       wtrim_override,
  input  logic       band_done,
  input  logic       band_fail,
  input  logic       trim_counted,
  input  logic       trim_fail,
  input  logic       wcal_done,
  input  logic       wcal_fail,
  input  logic [4:0] n,
  output logic [2:0] state,
  output logic       band_go,
  output logic       trim_go,
  output logic       wcal_go,
  output logic       en_bias,
  output logic       en_ring,
  output logic       closed,
  output logic [4:0] divide
);

  localparam int unsigned TIMER_BITS = $clog2(BIAS_WAIT);

  logic [TIMER_BITS-1:0] timer;
  logic                  wcal_pending;
  logic [2:0]            state_next;

  assign en_bias = 1'b1;
  assign en_ring = state != 3'(STATE_BIAS);
  assign closed  = state == 3'(STATE_RUN);

  // steps started on leaving the ring wait
  logic ring_settled;

  assign ring_settled = state == 3'(STATE_RING) && timer == 0 && !restart;
  assign band_go      = ring_settled && !band_override;
  assign wcal_go      = ring_settled && !wtrim_override;
  assign trim_go      = !restart && !code_override
                        && (ring_settled && band_override || state == 3'(STATE_BAND) && band_done && !band_fail);

  always_comb begin
    state_next = state;
    case (state)
      3'(STATE_BIAS):
        if (timer == 0)
          state_next = 3'(STATE_RING);
      3'(STATE_RING):
        if (timer == 0)
          state_next = !band_override ? 3'(STATE_BAND)
                     : !code_override ? 3'(STATE_TRIM) : 3'(STATE_CLOSE);
      3'(STATE_BAND):
        if (band_done)
          state_next = band_fail ? 3'(STATE_FAIL)
                     : !code_override ? 3'(STATE_TRIM) : 3'(STATE_CLOSE);
      3'(STATE_TRIM):
        if (trim_counted)
          state_next = 3'(STATE_CLOSE);
      3'(STATE_CLOSE):
        if (timer == 0 && trim_fail)
          state_next = 3'(STATE_FAIL);
        else if (timer == 0 && !wcal_pending)
          state_next = wcal_fail ? 3'(STATE_FAIL) : 3'(STATE_RUN);
      default: ;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= 3'(STATE_BIAS);
      timer        <= TIMER_BITS'(BIAS_WAIT - 1);
      wcal_pending <= 1'b0;
      divide       <= 5'(N_RESET);
    end else if (restart) begin
      state        <= 3'(STATE_BIAS);
      timer        <= TIMER_BITS'(BIAS_WAIT - 1);
      wcal_pending <= 1'b0;
    end else begin
      state <= state_next;

      if (!closed)
        divide <= n;

      if (wcal_go)
        wcal_pending <= 1'b1;
      else if (wcal_done)
        wcal_pending <= 1'b0;

      if (state_next != state)
        case (state_next)
          3'(STATE_RING):  timer <= TIMER_BITS'(RING_WAIT - 1);
          3'(STATE_CLOSE): timer <= TIMER_BITS'(CLOSE_WAIT - 1);
          default:         timer <= '0;
        endcase
      else if (timer != 0)
        timer <= timer - 1'b1;
    end

endmodule
