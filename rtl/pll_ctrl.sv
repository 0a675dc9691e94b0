// Calibration and lock logic of the clock generator, clocked by REF. The sequencer brings the
// analog up, the band search, pump trim and window calibration count divider and replica edges
// through Gray-coded crossings, and the lock detector watches INWIN once the loop is closed and
// has the window recounted now and then. A detector on FBCLK sees REF stop, and clears LOCK and
// raises LOL and irq without REF; a stop during calibration restarts it once REF is back. Every
// analog control leaves through a flop of its own, so none of them glitches.
module pll_ctrl
  import pll_regs_pkg::*;
(
  input  logic       REF,
  input  logic       rst_n,

  // from the analog
  input  logic       FBCLK,
  input  logic       WCLK,
  input  logic       INWIN,

  // to the analog
  output logic       EN_BIAS,
  output logic       EN_RING,
  output logic       PRE,
  output logic       CAL,
  output logic [1:0] S,
  output logic       RSTN,
  output logic [3:0] B,
  output logic [5:0] T,
  output logic [5:0] W,
  output logic [5:0] WR,
  output logic [4:0] N,
  output logic       EN_REPLICA,

  // register bus
  input  logic       bus_write,
  input  logic [3:0] bus_addr,
  input  logic [7:0] bus_wdata,
  output logic [7:0] bus_rdata,

  output logic       lock,
  output logic       irq
);

  localparam logic [1:0] VMID = 2'b01;

  logic rst_sync_n;

  reset_sync u_reset_sync (.clk(REF), .rst_n_in(rst_n), .rst_n(rst_sync_n));

  // crossings
  logic [COUNT_BITS-1:0] fb_count, replica_count;
  logic                  inwin_synced;

  count_cross #(.BITS(COUNT_BITS)) u_fb_cross (
    .clk_count (FBCLK),
    .clk       (REF),
    .rst_n     (rst_sync_n),
    .count     (fb_count)
  );

  count_cross #(.BITS(COUNT_BITS)) u_replica_cross (
    .clk_count (WCLK),
    .clk       (REF),
    .rst_n     (rst_sync_n),
    .count     (replica_count)
  );

  inwin_sync u_inwin_sync (.clk(REF), .rst_n(rst_sync_n), .inwin(INWIN), .inwin_synced);

  // REF loss: asserted at once, released on REF through two flops
  logic ref_lost_fb, ref_present, ref_heeded, ref_lost, watch_rst_n;

  refloss u_refloss (.clk_ref(REF), .clk_fb(FBCLK), .rst_n(rst_sync_n), .lost(ref_lost_fb));

  reset_sync u_ref_present (.clk(REF), .rst_n_in(rst_n && !ref_lost_fb), .rst_n(ref_present));

  // The synchroniser leaves reset on the same REF edge as the logic, so the loss is heeded from
  // one cycle later. Otherwise the AND below would see both of its inputs move on one edge and
  // could pulse irq at power-up.
  always_ff @(posedge REF or negedge rst_sync_n)
    if (!rst_sync_n)
      ref_heeded <= 1'b0;
    else
      ref_heeded <= 1'b1;

  assign ref_lost    = ref_heeded && !ref_present;
  assign watch_rst_n = rst_sync_n && ref_present;

  // registers
  logic       restart, lol, cal_fail;
  logic       band_override, code_override, wtrim_override;
  logic [3:0] override_band;
  logic [5:0] override_code, override_wtrim;
  logic       lost;
  logic [4:0] n_register;
  logic [2:0] state;
  logic [3:0] band;
  logic [5:0] code, wtrim;

  regs u_regs (
    .clk (REF), .rst_n (rst_sync_n),
    .bus_write, .bus_addr, .bus_wdata, .bus_rdata,
    .state, .lock, .lost, .ref_lost,
    .band (B), .code (T), .wtrim (W),
    .restart, .n (n_register), .lol, .cal_fail,
    .band_override, .code_override, .wtrim_override,
    .override_band, .override_code, .override_wtrim
  );

  // A REF loss while calibrating restarts the sequence once REF is back, as START does,
  // because the counts taken across the pause are wrong. In RUN and FAIL nothing restarts.
  logic calibrating, ref_lost_calibrating, ref_restart, restart_any;

  assign calibrating = state != 3'(STATE_RUN) && state != 3'(STATE_FAIL);
  assign restart_any = restart || ref_restart;

  always_ff @(posedge REF or negedge rst_sync_n)
    if (!rst_sync_n) begin
      ref_lost_calibrating <= 1'b0;
      ref_restart          <= 1'b0;
    end else begin
      ref_lost_calibrating <= ref_lost && (calibrating || ref_lost_calibrating);
      ref_restart          <= ref_lost_calibrating && !ref_lost;
    end

  // sequence
  logic band_go, trim_go, wcal_go;
  logic band_done, band_fail, trim_counted, trim_fail, wcal_done, wcal_fail;
  logic en_bias, en_ring, closed;
  logic [1:0] band_level, trim_level;
  logic [3:0] band_searched;
  logic [5:0] code_trimmed, wtrim_calibrated, replica_word;
  logic [4:0] divide;
  logic       replica_enable;

  seq u_seq (
    .clk (REF), .rst_n (rst_sync_n),
    .restart (restart_any), .band_override, .code_override, .wtrim_override,
    .band_done, .band_fail, .trim_counted, .trim_fail, .wcal_done, .wcal_fail,
    .n (n_register),
    .state, .band_go, .trim_go, .wcal_go,
    .en_bias, .en_ring, .closed, .divide
  );

  bandsearch u_bandsearch (
    .clk (REF), .rst_n (rst_sync_n), .abort (restart_any), .go (band_go),
    .count (fb_count),
    .band  (band_searched), .level (band_level),
    .done  (band_done), .fail (band_fail)
  );

  trim u_trim (
    .clk (REF), .rst_n (rst_sync_n), .abort (restart_any), .go (trim_go),
    .count   (fb_count),
    .level   (trim_level), .counted (trim_counted),
    .code    (code_trimmed), .fail (trim_fail)
  );

  wincal u_wincal (
    .clk (REF), .rst_n (rst_sync_n), .abort (restart_any), .go (wcal_go),
    .locked (lock), .hold (wtrim_override),
    .count  (replica_count),
    .wtrim  (wtrim_calibrated), .replica_word, .enable (replica_enable),
    .done   (wcal_done), .fail (wcal_fail)
  );

  // Any move of W blanks the lock detector, the recount's and an override's alike, since both
  // shift the window under a locked loop. W takes wtrim at the next edge.
  logic wtrim_moving;

  assign wtrim_moving = wtrim != W;

  lockdet u_lockdet (
    .clk (REF), .rst_n (watch_rst_n), .enable (closed && !restart_any),
    .inwin (inwin_synced), .moved (wtrim_moving), .lock, .lost
  );

  // irq from flops: its own, and the REF-loss synchroniser's for a loss without REF. The first
  // is already set when the second releases, so the OR cannot glitch.
  logic irq_held;

  always_ff @(posedge REF or negedge rst_sync_n)
    if (!rst_sync_n)
      irq_held <= 1'b0;
    else
      irq_held <= lol || cal_fail;

  assign irq = irq_held || ref_lost;

  // analog controls, each from its own flop
  logic [1:0] level;

  assign level = state == 3'(STATE_BAND) ? band_level
               : state == 3'(STATE_TRIM) ? trim_level : VMID;
  assign band  = band_override ? override_band : band_searched;
  assign code  = code_override ? override_code : code_trimmed;
  assign wtrim = wtrim_override ? override_wtrim : wtrim_calibrated;

  always_ff @(posedge REF or negedge rst_sync_n)
    if (!rst_sync_n) begin
      EN_BIAS    <= 1'b0;
      EN_RING    <= 1'b0;
      PRE        <= 1'b1;
      CAL        <= 1'b1;
      S          <= VMID;
      RSTN       <= 1'b0;
      B          <= 4'(B_RESET);
      T          <= 6'(T_RESET);
      W          <= 6'(W_RESET);
      WR         <= 6'(W_RESET);
      N          <= 5'(N_RESET);
      EN_REPLICA <= 1'b0;
    end else begin
      EN_BIAS    <= en_bias;
      EN_RING    <= en_ring;
      PRE        <= !closed;
      CAL        <= !closed;
      S          <= level;
      RSTN       <= closed;
      B          <= band;
      T          <= code;
      W          <= wtrim;
      WR         <= replica_word;
      N          <= divide;
      EN_REPLICA <= replica_enable;
    end

endmodule
