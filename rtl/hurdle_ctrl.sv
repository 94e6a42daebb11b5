// ------------------------------------------------------------------------------------------
// hurdle_ctrl.sv  Control logic of the Hurdle PLL
// ------------------------------------------------------------------------------------------
module hurdle_ctrl (
  // register bus
  input  logic        pclk,
  input  logic        presetn,        // RSTB at once, the logic at the third pclk edge
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  // from the core
  input  logic        ref_clk,        // REF, 250 MHz
  input  logic        fb,             // FB: one HALF cycle high at each count
  input  logic        upmon,
  input  logic        dnmon,
  input  logic        slip,
  input  logic        duty_q,         // the duty-cycle sensor's density output

  // to the core
  output logic [14:0] bt,
  output logic [2:0]  div,
  output logic [2:0]  icp,
  output logic        pfdrst,
  output logic        preset,
  output logic        freeze,
  output logic        selref,
  output logic        selfull,
  output logic        selhalf,
  output logic        clrref,
  output logic        rstb,
  output logic        duty_en,        // the duty-cycle sensor's enable
  output logic        duty_chop,      // the duty-cycle sensor's chop

  // status
  output logic        lock,
  output logic        lostref
);

  // ----------------------------------------------------------------------------------------
  // Resets, one for each clock
  // ----------------------------------------------------------------------------------------
  // RSTB stops the output at once, each enable falling on its own input's synchroniser. The
  // logic, and with it the core's band, PRESET and DIV, takes the reset only at the third
  // pclk edge after presetn falls, 8 to 12 ns later, once CLKOUT has stopped: band 0 at once
  // would speed the ring while the mux still passes FULL. pclk runs whether REF does or not.
  logic [2:0] low_seen;                 // presetn low at the last pclk edges
  logic       logic_rst_n;
  logic       ref_rst_n, fb_rst_n, p_rst_n;

  always_ff @(posedge pclk or posedge presetn)
    if (presetn) low_seen <= '0;
    else         low_seen <= {low_seen[1:0], 1'b1};

  assign logic_rst_n = ~low_seen[2];
  assign rstb        = presetn;

  reset_sync u_ref_rst (.clk(ref_clk), .rst_n_in(logic_rst_n), .rst_n(ref_rst_n));
  reset_sync u_fb_rst  (.clk(fb),      .rst_n_in(logic_rst_n), .rst_n(fb_rst_n));
  reset_sync u_p_rst   (.clk(pclk),    .rst_n_in(logic_rst_n), .rst_n(p_rst_n));

  // ----------------------------------------------------------------------------------------
  // Core monitors into the REF domain
  // ----------------------------------------------------------------------------------------
  logic [8:0] fb_counted;

  fb_count u_count (
    .fb(fb), .fb_rst_n(fb_rst_n), .ref_clk(ref_clk), .ref_rst_n(ref_rst_n),
    .count(fb_counted)
  );

  // phase strobe: UPMON and DNMON on REF's falling edge, half a period after the edges
  logic up_strobe, dn_strobe, up_ref, dn_ref;

  always_ff @(negedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      up_strobe <= 1'b0;
      dn_strobe <= 1'b0;
    end else begin
      up_strobe <= upmon;
      dn_strobe <= dnmon;
    end

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      up_ref <= 1'b0;
      dn_ref <= 1'b0;
    end else begin
      up_ref <= up_strobe;
      dn_ref <= dn_strobe;
    end

  // SLIP: any move is a slip of the divider
  logic slip_ref, slip_last, slip_change;

  sync2 u_slip (.clk(ref_clk), .rst_n(ref_rst_n), .d(slip), .q(slip_ref));

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) slip_last <= 1'b0;
    else            slip_last <= slip_ref;

  assign slip_change = (slip_ref != slip_last);

  // lost reference
  logic lost_ref;

  sync2 u_lost (.clk(ref_clk), .rst_n(ref_rst_n), .d(lostref), .q(lost_ref));

  // ----------------------------------------------------------------------------------------
  // Blocks
  // ----------------------------------------------------------------------------------------
  logic        req_toggle, ack_toggle, lost_ack_toggle;
  logic [3:0]  cfg_mult, cfg_code;
  logic        cfg_override, cfg_stay, cfg_autoack, cfg_restart;
  logic [2:0]  cfg_icp;
  logic [1:0]  cfg_windows;

  logic        search_start, search_abort, band_load, search_done, search_fail;
  logic [3:0]  band_code, code, code_next;
  logic        detect_enable, detect_locked, detect_lock, detect_loss, lead, lag;
  logic [1:0]  detect_windows;
  logic        seq_pfdrst, seq_preset, seq_freeze, seq_ref, seq_full, seq_half;
  logic        hold_ready, seq_ack, seq_locked;
  logic [2:0]  state;
  logic [3:0]  mult;
  logic [2:0]  div_next;
  logic        loss_toggle, fail_toggle, timeout_toggle;
  logic        cfg_duty, duty_valid, duty_oob;
  logic [7:0]  duty_count_q;
  logic [8:0]  floor;

  regs u_regs (
    .pclk(pclk), .rst_n(p_rst_n),
    .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
    .prdata(prdata), .pready(pready), .pslverr(pslverr),
    .req_toggle(req_toggle), .ack_toggle(ack_toggle),
    .cfg_mult(cfg_mult), .cfg_override(cfg_override), .cfg_code(cfg_code),
    .cfg_icp(cfg_icp), .cfg_stay(cfg_stay), .cfg_windows(cfg_windows),
    .cfg_autoack(cfg_autoack), .cfg_restart(cfg_restart), .lost_ack_toggle(lost_ack_toggle),
    .cfg_duty(cfg_duty),
    .st_locked(seq_locked), .st_lost(lostref), .st_hold_ready(hold_ready),
    .st_state(state), .st_code(code), .st_floor(floor),
    .ev_loss_toggle(loss_toggle), .ev_fail_toggle(fail_toggle),
    .ev_timeout_toggle(timeout_toggle),
    .st_duty_count(duty_count_q), .st_duty_valid(duty_valid), .st_duty_oob(duty_oob)
  );

  pll_seq u_seq (
    .clk(ref_clk), .rst_n(ref_rst_n),
    .req_toggle(req_toggle), .ack_toggle(ack_toggle),
    .cfg_mult(cfg_mult), .cfg_override(cfg_override), .cfg_code(cfg_code),
    .cfg_icp(cfg_icp), .cfg_stay(cfg_stay), .cfg_windows(cfg_windows),
    .cfg_autoack(cfg_autoack), .cfg_restart(cfg_restart),
    .lost(lost_ref),
    .search_start(search_start), .search_abort(search_abort), .band_load(band_load),
    .band_code(band_code),
    .code(code), .search_done(search_done), .search_fail(search_fail),
    .detect_enable(detect_enable), .detect_locked(detect_locked),
    .detect_windows(detect_windows), .lock(detect_lock), .loss(detect_loss),
    .lead(lead), .lag(lag),
    .mult(mult), .div(div), .div_next(div_next), .icp(icp),
    .pfdrst(seq_pfdrst), .preset(seq_preset), .freeze(seq_freeze),
    .sel_ref(seq_ref), .sel_full(seq_full), .sel_half(seq_half),
    .hold_ready(hold_ready),
    .ack_lost(seq_ack),
    .state(state), .locked(seq_locked),
    .loss_toggle(loss_toggle), .fail_toggle(fail_toggle), .timeout_toggle(timeout_toggle)
  );

  band_search u_search (
    .clk(ref_clk), .rst_n(ref_rst_n),
    .start(search_start), .abort(search_abort), .load(band_load), .load_code(band_code),
    .mult(mult), .fb_count(fb_counted), .slip_change(slip_change),
    .code(code), .code_next(code_next), .bt(bt), .done(search_done), .fail(search_fail)
  );

  lock_detect u_detect (
    .clk(ref_clk), .rst_n(ref_rst_n),
    .enable(detect_enable), .locked(detect_locked), .fb_count(fb_counted),
    .up(up_ref), .dn(dn_ref), .slip_change(slip_change), .windows(detect_windows),
    .lock(detect_lock), .loss(detect_loss), .lead(lead), .lag(lag)
  );

  watchdog u_watchdog (
    .fb(fb), .fb_rst_n(fb_rst_n), .ref_clk(ref_clk), .ref_rst_n(ref_rst_n),
    .fb_count(fb_counted), .code(code), .code_next(code_next), .div(div),
    .div_next(div_next), .preset(seq_preset), .lost_ref(lost_ref),
    .hold_ready(hold_ready), .ack_toggle(lost_ack_toggle), .seq_ack_toggle(seq_ack),
    .lost(lostref), .floor(floor)
  );

  duty_count u_duty (
    .clk(ref_clk), .rst_n(ref_rst_n),
    .enable(cfg_duty), .q(duty_q), .sensor_en(duty_en), .chop(duty_chop),
    .count(duty_count_q), .valid(duty_valid), .out_of_band(duty_oob)
  );

  // ----------------------------------------------------------------------------------------
  // Outputs: a lost reference freezes the pump, leaves REF and forces HALF by itself
  // ----------------------------------------------------------------------------------------
  assign pfdrst  = seq_pfdrst;
  assign preset  = seq_preset;
  assign freeze  = seq_freeze | lostref;
  assign clrref  = lostref;
  assign selhalf = seq_half | lostref;
  assign selref  = seq_ref & ~lostref;
  assign selfull = seq_full & ~lostref;
  assign lock    = seq_locked;

endmodule
