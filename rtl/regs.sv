// Register block on a one-cycle write strobe with a combinational read. A write of N inside
// N_MIN..N_MAX or of START restarts the calibration; a write of N outside it is refused and
// sets N_ERR instead. LOL rises at once, without REF, when REF is lost.
module regs
  import pll_regs_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       bus_write,
  input  logic [3:0] bus_addr,
  input  logic [7:0] bus_wdata,
  output logic [7:0] bus_rdata,

  input  logic [2:0] state,
  input  logic       lock,
  input  logic       lost,
  input  logic       ref_lost,
  input  logic [3:0] band,
  input  logic [5:0] code,
  input  logic [5:0] wtrim,

  output logic       restart,
  output logic [4:0] n,
  output logic       lol,
  output logic       cal_fail,
  output logic       band_override,
  output logic       code_override,
  output logic       wtrim_override,
  output logic [3:0] override_band,
  output logic [5:0] override_code,
  output logic [5:0] override_wtrim
);

  function automatic logic [7:0] place(input logic [7:0] value, input int unsigned lsb);
    return value << lsb;
  endfunction

  function automatic logic [7:0] take(input logic [7:0] value, input int unsigned lsb, input int unsigned width);
    return (value >> lsb) & ((8'd1 << width) - 1'b1);
  endfunction

  logic       n_error;

  // writes
  logic       write_ctrl, write_n, write_status, write_override;
  logic [4:0] n_written;
  logic       n_legal;

  assign write_ctrl     = bus_write && bus_addr == 4'(ADDR_CTRL);
  assign write_n        = bus_write && bus_addr == 4'(ADDR_NDIV);
  assign write_status   = bus_write && bus_addr == 4'(ADDR_STATUS);
  assign write_override = bus_write && bus_addr == 4'(ADDR_OVERRIDE);
  assign n_written      = 5'(take(bus_wdata, N_LSB, N_WIDTH));
  // bits above the field make the value illegal too
  assign n_legal        = bus_wdata >> (N_LSB + N_WIDTH) == 0
                          && n_written >= 5'(N_MIN) && n_written <= 5'(N_MAX);

  assign restart  = write_ctrl && bus_wdata[START_LSB] || write_n && n_legal;
  assign cal_fail = state == 3'(STATE_FAIL);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      n              <= 5'(N_RESET);
      n_error        <= 1'(N_ERR_RESET);
      band_override  <= 1'(BAND_OVR_RESET);
      code_override  <= 1'(CODE_OVR_RESET);
      wtrim_override <= 1'(WTRIM_OVR_RESET);
      override_band  <= 4'(OVR_BAND_RESET);
      override_code  <= 6'(OVR_CODE_RESET);
      override_wtrim <= 6'(OVR_WTRIM_RESET);
    end else begin
      if (write_n && n_legal)
        n <= n_written;

      if (write_n && !n_legal)
        n_error <= 1'b1;
      else if (write_status && bus_wdata[N_ERR_LSB])
        n_error <= 1'b0;

      if (write_override) begin
        band_override  <= bus_wdata[BAND_OVR_LSB];
        code_override  <= bus_wdata[CODE_OVR_LSB];
        wtrim_override <= bus_wdata[WTRIM_OVR_LSB];
      end
      if (bus_write && bus_addr == 4'(ADDR_OVR_BAND))
        override_band <= 4'(take(bus_wdata, OVR_BAND_LSB, OVR_BAND_WIDTH));
      if (bus_write && bus_addr == 4'(ADDR_OVR_CODE))
        override_code <= 6'(take(bus_wdata, OVR_CODE_LSB, OVR_CODE_WIDTH));
      if (bus_write && bus_addr == 4'(ADDR_OVR_WTRIM))
        override_wtrim <= 6'(take(bus_wdata, OVR_WTRIM_LSB, OVR_WTRIM_WIDTH));
    end

  // LOL reads high at once on REF loss; its flop is set in the two REF cycles that release the
  // loss, since one flop can't take both the loss and the reset asynchronously here
  logic lol_held;

  assign lol = lol_held || ref_lost;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      lol_held <= 1'(LOL_RESET);
    else if (lost || ref_lost)
      lol_held <= 1'b1;
    else if (restart || write_status && bus_wdata[LOL_LSB])
      lol_held <= 1'b0;

  // reads
  always_comb
    case (bus_addr)
      4'(ADDR_NDIV):      bus_rdata = place(8'(n), N_LSB);
      4'(ADDR_STATUS):    bus_rdata = place(8'(lock), LOCK_LSB) | place(8'(lol), LOL_LSB)
                                    | place(8'(cal_fail), CAL_FAIL_LSB) | place(8'(n_error), N_ERR_LSB)
                                    | place(8'(state != 3'(STATE_RUN) && !cal_fail), BUSY_LSB);
      4'(ADDR_BAND):      bus_rdata = place(8'(band), B_LSB);
      4'(ADDR_CODE):      bus_rdata = place(8'(code), T_LSB);
      4'(ADDR_WTRIM):     bus_rdata = place(8'(wtrim), W_LSB);
      4'(ADDR_OVERRIDE):  bus_rdata = place(8'(band_override), BAND_OVR_LSB) | place(8'(code_override), CODE_OVR_LSB)
                                    | place(8'(wtrim_override), WTRIM_OVR_LSB);
      4'(ADDR_OVR_BAND):  bus_rdata = place(8'(override_band), OVR_BAND_LSB);
      4'(ADDR_OVR_CODE):  bus_rdata = place(8'(override_code), OVR_CODE_LSB);
      4'(ADDR_OVR_WTRIM): bus_rdata = place(8'(override_wtrim), OVR_WTRIM_LSB);
      4'(ADDR_STATE):     bus_rdata = place(8'(state), STATE_LSB);
      default:            bus_rdata = '0;
    endcase

endmodule
