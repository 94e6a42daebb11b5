// ------------------------------------------------------------------------------------------
// pll_seq.sv  Start-up sequencer, reference clock domain
// ------------------------------------------------------------------------------------------
module pll_seq (
  input  logic        clk,            // REF
  input  logic        rst_n,

  // configuration from the registers, stable while a request is open
  input  logic        req_toggle,     // register clock
  output logic        ack_toggle,
  input  logic [3:0]  cfg_mult,
  input  logic        cfg_override,
  input  logic [3:0]  cfg_code,
  input  logic [2:0]  cfg_icp,
  input  logic        cfg_stay,
  input  logic [1:0]  cfg_windows,
  input  logic        cfg_autoack,
  input  logic        cfg_restart,

  // lost reference, synchronised from the FB domain
  input  logic        lost,

  // band search
  output logic        search_start,
  output logic        search_abort,   // SEARCH left without the search's result
  output logic        band_load,
  output logic [3:0]  band_code,
  input  logic [3:0]  code,
  input  logic        search_done,
  input  logic        search_fail,

  // lock detect
  output logic        detect_enable,
  output logic        detect_locked,
  output logic [1:0]  detect_windows,
  input  logic        lock,
  input  logic        loss,
  input  logic        lead,
  input  logic        lag,

  // core controls
  output logic [3:0]  mult,           // M in use
  output logic [2:0]  div,
  output logic [2:0]  div_next,       // the DIV that the next edge sets
  output logic [2:0]  icp,
  output logic        pfdrst,
  output logic        preset,
  output logic        freeze,
  output logic        sel_ref,
  output logic        sel_full,
  output logic        sel_half,

  // watchdog and status
  output logic        hold_ready,     // HOLD with HALF selected and FREEZE on
  output logic        ack_lost,       // toggle: acknowledge of a lost reference, from HOLD
  output logic [2:0]  state,
  output logic        locked,
  output logic        loss_toggle,    // events for the sticky flags
  output logic        fail_toggle,
  output logic        timeout_toggle
);

  // ----------------------------------------------------------------------------------------
  // States and timing, in reference cycles
  // ----------------------------------------------------------------------------------------
  localparam logic [2:0] RESET = 3'd0, BYPASS = 3'd1, SEARCH = 3'd2, ACQUIRE = 3'd3,
                         LOCKED = 3'd4, HOLD = 3'd5;

  localparam int T_BYPASS  = 25;      // bias start and VCTRL to VREF, 0.1 us
  localparam int T_SETTLE  = 4;       // override's band before ACQUIRE, 16 ns as in the search
  localparam int T_PRESET  = 25;      // VCTRL back to VREF before a retry, 0.1 us
  localparam int T_ACQUIRE = 375;     // acquisition time-out, 1.5 us
  localparam int RETRIES   = 3;       // time-outs before the calibration is given up

  // ----------------------------------------------------------------------------------------
  // Requests from the registers
  // ----------------------------------------------------------------------------------------
  logic req_sync, req_seen, req;

  sync2 u_req (.clk(clk), .rst_n(rst_n), .d(req_toggle), .q(req_sync));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) req_seen <= 1'b0;
    else        req_seen <= req_sync;

  assign req = (req_sync != req_seen);

  // configuration in use
  logic       override;
  logic [3:0] ovr_code;
  logic       stay;
  logic       autoack;
  logic       relock;

  assign relock = (cfg_mult != mult) || (cfg_override != override) ||
                  (cfg_override && cfg_code != ovr_code) || (cfg_stay != stay) || cfg_restart;

  // ----------------------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------------------
  logic [8:0] timer;
  logic [1:0] retries;
  logic       settling;               // ACQUIRE: VCTRL preset before a retry
  logic       on_half;                // ACQUIRE after HOLD: the core stays on HALF
  logic       band_ok;                // a band was found or loaded
  logic       pending;                // a request waits to be served through BYPASS
  logic       parked;                 // calibration given up: BYPASS until a request

  logic [2:0] state_n;
  logic [8:0] timer_n;
  logic       settling_n, on_half_n;

  // The search's result is taken only in SEARCH, never in the cycle of its start, and not
  // when a request or a lost reference leaves SEARCH in the same cycle: a count may then
  // span an outage, or the target may have changed.
  logic leave, found, failed;

  assign leave  = pending || lost;
  assign found  = (state == SEARCH) && !search_start && !leave && search_done;
  assign failed = (state == SEARCH) && !search_start && !leave && search_fail;

  always_comb begin
    state_n    = state;
    timer_n    = timer + 9'd1;
    settling_n = settling;
    on_half_n  = on_half;

    case (state)
      RESET: begin
        state_n = BYPASS;
        timer_n = '0;
      end

      BYPASS:
        if (timer == 9'(T_BYPASS - 1)) begin
          timer_n = timer;
          if (!stay && !parked && !pending) begin
            timer_n    = '0;
            settling_n = 1'b0;
            on_half_n  = 1'b0;
            state_n    = override ? ACQUIRE : SEARCH;
          end
        end

      SEARCH:
        if (found) begin
          state_n = ACQUIRE;
          timer_n = '0;
        end else if (failed) begin
          state_n = BYPASS;
          timer_n = '0;
        end

      ACQUIRE:
        if (settling) begin
          if (timer == 9'(T_PRESET - 1)) begin
            settling_n = 1'b0;
            timer_n    = '0;
          end
        end else if (lock) begin
          state_n = LOCKED;
          on_half_n = 1'b0;
        end else if (timer == 9'(T_ACQUIRE - 1)) begin
          timer_n = '0;
          if (retries == 2'(RETRIES - 1))
            state_n = BYPASS;
          else
            settling_n = 1'b1;
        end

      LOCKED:
        if (loss) begin
          state_n = BYPASS;
          timer_n = '0;
        end

      HOLD:
        if (!lost) begin
          timer_n    = '0;
          settling_n = 1'b0;
          if (band_ok) begin
            state_n   = ACQUIRE;
            on_half_n = 1'b1;
          end else
            state_n = BYPASS;
        end

      default: begin
        state_n = RESET;
        timer_n = '0;
      end
    endcase

    // a request is served through BYPASS
    if (pending && state != RESET && state != HOLD && state != BYPASS) begin
      state_n = BYPASS;
      timer_n = '0;
    end

    // a lost reference holds the core on HALF with the pump frozen, from every state
    if (lost && state != RESET && state != HOLD) begin
      state_n = HOLD;
      timer_n = '0;
    end
  end

  // The search stops at the edge that leaves SEARCH, so that its band holds in the states
  // that follow and no later done or fail reaches a new search.
  assign search_abort = (state == SEARCH) && (state_n != SEARCH) && !found && !failed;

  // ----------------------------------------------------------------------------------------
  // Registers
  // ----------------------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state          <= RESET;
      timer          <= '0;
      retries        <= '0;
      settling       <= 1'b0;
      on_half        <= 1'b0;
      band_ok        <= 1'b0;
      pending        <= 1'b0;
      parked         <= 1'b0;
      ack_toggle     <= 1'b0;
      mult           <= 4'd12;
      override       <= 1'b0;
      ovr_code       <= 4'd0;
      stay           <= 1'b0;
      autoack        <= 1'b1;
      ack_lost       <= 1'b0;
      icp            <= 3'd3;
      detect_windows <= 2'd1;
      search_start   <= 1'b0;
      band_load      <= 1'b0;
      band_code      <= 4'd0;
      loss_toggle    <= 1'b0;
      fail_toggle    <= 1'b0;
      timeout_toggle <= 1'b0;
    end else begin
      state        <= state_n;
      timer        <= timer_n;
      settling     <= settling_n;
      on_half      <= on_half_n;
      search_start <= 1'b0;
      band_load    <= 1'b0;

      // configuration snapshot; M or band changes wait for BYPASS
      if (req) begin
        ack_toggle     <= req_sync;
        mult           <= cfg_mult;
        override       <= cfg_override;
        ovr_code       <= cfg_code;
        stay           <= cfg_stay;
        autoack        <= cfg_autoack;
        icp            <= cfg_icp;
        detect_windows <= cfg_windows;
        if (relock) begin
          pending <= 1'b1;
          parked  <= 1'b0;
        end
      end else if (pending && state == BYPASS) begin
        pending <= 1'b0;
      end else if (state_n == BYPASS && state != BYPASS && state != RESET) begin
        pending <= 1'b0;
      end

      // entering BYPASS: the band in use stays, whose rate the watchdog has counted. From
      // reset it is band 0, the fastest, where the watchdog's widest threshold still flags
      // a lost reference within 4 periods.
      if (state_n == BYPASS && (state != BYPASS || pending)) begin
        band_ok <= 1'b0;
        if (state != BYPASS) timer <= '0;
        else if (pending)    timer <= '0;
      end

      // the override's band, loaded to settle before BYPASS is left for ACQUIRE
      if (state == BYPASS && state_n == BYPASS && override && !stay && !parked && !pending &&
          timer == 9'(T_BYPASS - 1 - T_SETTLE)) begin
        band_load <= 1'b1;
        band_code <= ovr_code;
      end

      // leaving BYPASS: search from band 8, or acquire on the override's band
      if (state == BYPASS && state_n == SEARCH)
        search_start <= 1'b1;
      if (state == BYPASS && state_n == ACQUIRE) begin
        band_ok <= 1'b1;
        retries <= '0;
      end

      if (found) begin
        band_ok <= 1'b1;
        retries <= '0;
      end

      // a search that cannot succeed, or too many time-outs: flag and park in BYPASS
      if (failed ||
          (state == ACQUIRE && !settling && !lock && timer == 9'(T_ACQUIRE - 1) &&
           retries == 2'(RETRIES - 1))) begin
        fail_toggle <= ~fail_toggle;
        parked      <= 1'b1;
      end

      // acquisition time-out: one band towards the side the phase strobe saw
      if (state == ACQUIRE && !settling && !lock && timer == 9'(T_ACQUIRE - 1)) begin
        timeout_toggle <= ~timeout_toggle;
        retries        <= retries + 2'd1;
        if (lead && code != 4'd0) begin
          band_load <= 1'b1;
          band_code <= code - 4'd1;
        end else if (lag && code != 4'd15) begin
          band_load <= 1'b1;
          band_code <= code + 4'd1;
        end
      end

      // HOLD on the returned reference: acknowledge the lost reference every 32 cycles
      if (state == HOLD && autoack && timer[4:0] == 5'd31)
        ack_lost <= ~ack_lost;

      if (state_n == LOCKED || (state == HOLD && state_n != HOLD))
        retries <= '0;

      if (state == LOCKED && loss && !lost && !pending)
        loss_toggle <= ~loss_toggle;
    end

  // ----------------------------------------------------------------------------------------
  // Core controls, registered from the next state
  // ----------------------------------------------------------------------------------------
  logic hold_n, quiet_n;

  assign hold_n  = (state_n == HOLD);
  assign quiet_n = (state_n == RESET) || (state_n == BYPASS) || (state_n == SEARCH) ||
                   (state_n == ACQUIRE && settling_n);

  // the search counts at M = 8, so that FB runs fastest for the watchdog
  assign div_next = (state_n == ACQUIRE || state_n == LOCKED || state_n == HOLD) ?
                    3'(mult - 4'd8) : 3'd0;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      div           <= 3'd0;
      pfdrst        <= 1'b1;
      preset        <= 1'b1;
      freeze        <= 1'b1;
      sel_ref       <= 1'b1;
      sel_full      <= 1'b0;
      sel_half      <= 1'b0;
      hold_ready    <= 1'b0;
      locked        <= 1'b0;
      detect_enable <= 1'b0;
      detect_locked <= 1'b0;
    end else begin
      div           <= div_next;
      pfdrst        <= quiet_n || hold_n;
      preset        <= quiet_n;
      freeze        <= quiet_n || hold_n;
      sel_full      <= (state_n == LOCKED);
      sel_half      <= hold_n || (state_n == ACQUIRE && on_half_n);
      sel_ref       <= !(state_n == LOCKED) && !hold_n && !(state_n == ACQUIRE && on_half_n);
      hold_ready    <= hold_n;
      locked        <= (state_n == LOCKED);
      detect_enable <= (state_n == ACQUIRE && !settling_n) || (state_n == LOCKED);
      detect_locked <= (state_n == LOCKED);
    end

endmodule
