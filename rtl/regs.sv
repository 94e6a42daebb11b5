// ------------------------------------------------------------------------------------------
// regs.sv  APB registers: settings, commands, status and sticky flags
// ------------------------------------------------------------------------------------------
module regs
  import rate_log::*;
(
  input  logic        pclk,
  input  logic        rst_n,          // synchronised to pclk
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  // settings to pll_seq, stable while a request is open
  output logic        req_toggle,
  input  logic        ack_toggle,     // REF domain
  output logic [3:0]  cfg_mult,
  output logic        cfg_override,
  output logic [3:0]  cfg_code,
  output logic [2:0]  cfg_icp,
  output logic        cfg_stay,
  output logic [1:0]  cfg_windows,
  output logic        cfg_autoack,
  output logic        cfg_restart,
  output logic        lost_ack_toggle,
  output logic        cfg_duty,       // duty-cycle sensor on

  // status, from other domains
  input  logic        st_locked,
  input  logic        st_lost,
  input  logic        st_hold_ready,
  input  logic [2:0]  st_state,
  input  logic [3:0]  st_code,
  input  logic [8:0]  st_floor,       // log of HALF's rate on st_code at VREF, a lower bound
  input  logic        ev_loss_toggle,
  input  logic        ev_fail_toggle,
  input  logic        ev_timeout_toggle,
  input  logic [7:0]  st_duty_count,
  input  logic        st_duty_valid,
  input  logic        st_duty_oob
);

  // ----------------------------------------------------------------------------------------
  // Address map
  // ----------------------------------------------------------------------------------------
  localparam logic [7:0] A_MULT   = 8'h00;   // M, 8..12
  localparam logic [7:0] A_BAND   = 8'h04;   // band override: code, enable
  localparam logic [7:0] A_PUMP   = 8'h08;   // ICP
  localparam logic [7:0] A_MODE   = 8'h0C;   // stay in BYPASS, acknowledge by itself, lock windows
  localparam logic [7:0] A_CMD    = 8'h10;   // restart, acknowledge a lost reference
  localparam logic [7:0] A_STATUS = 8'h14;   // live status
  localparam logic [7:0] A_FLAGS  = 8'h18;   // sticky flags, write one to clear
  localparam logic [7:0] A_DUTY   = 8'h1C;   // duty-cycle reading of CLKOUT

  assign pready = 1'b1;

  // ----------------------------------------------------------------------------------------
  // Status from the other domains
  // ----------------------------------------------------------------------------------------
  logic [18:0] st_sync;
  logic [15:0] st_last, st_held;      // floor, state and code
  logic [3:0]  ev_sync, ev_seen;
  logic        ack_sync;

  sync2 #(.WIDTH(19), .INIT({FLOOR_RESET, 10'd0})) u_status (
    .clk(pclk), .rst_n(rst_n),
    .d({st_floor, st_locked, st_lost, st_hold_ready, st_state, st_code}),
    .q(st_sync)
  );

  sync2 #(.WIDTH(5)) u_events (
    .clk(pclk), .rst_n(rst_n),
    .d({ev_loss_toggle, ev_fail_toggle, ev_timeout_toggle, st_lost, ack_toggle}),
    .q({ev_sync, ack_sync})
  );

  logic [9:0]  duty_sync, duty_last, duty_held;

  sync2 #(.WIDTH(10)) u_duty (
    .clk(pclk), .rst_n(rst_n),
    .d({st_duty_oob, st_duty_valid, st_duty_count}),
    .q(duty_sync)
  );

  // floor, state, code and the duty reading are buses from one domain: taken once two
  // samples agree
  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) begin
      st_last   <= {FLOOR_RESET, 7'd0};
      st_held   <= {FLOOR_RESET, 7'd0};
      ev_seen   <= '0;
      duty_last <= '0;
      duty_held <= '0;
    end else begin
      st_last <= {st_sync[18:10], st_sync[6:0]};
      if ({st_sync[18:10], st_sync[6:0]} == st_last)
        st_held <= st_last;
      ev_seen   <= ev_sync;
      duty_last <= duty_sync;
      if (duty_sync == duty_last)
        duty_held <= duty_sync;
    end

  logic busy;
  assign busy = (req_toggle != ack_sync);

  // ----------------------------------------------------------------------------------------
  // Writes
  // ----------------------------------------------------------------------------------------
  logic       wr, rd;
  logic       setting;                // a write that pll_seq must take
  logic       known;
  logic       bad_mult;

  assign wr       = psel && penable && pwrite;
  assign rd       = psel && penable && !pwrite;
  assign known    = (paddr == A_MULT) || (paddr == A_BAND) || (paddr == A_PUMP) ||
                    (paddr == A_MODE) || (paddr == A_CMD) || (paddr == A_STATUS) ||
                    (paddr == A_FLAGS) || (paddr == A_DUTY);
  assign setting  = (paddr == A_MULT) || (paddr == A_BAND) || (paddr == A_PUMP) ||
                    (paddr == A_MODE) || (paddr == A_CMD && pwdata[0]);
  assign bad_mult = (paddr == A_MULT) && (pwdata[3:0] < 4'd8 || pwdata[3:0] > 4'd12 ||
                                          pwdata[31:4] != '0);

  logic       flag_loss, flag_lost, flag_mult, flag_fail, flag_timeout, flag_busy, flag_addr;
  logic       flag_duty, flag_override;
  logic       read_only;

  assign read_only = (paddr == A_STATUS) || (paddr == A_DUTY);

  // An override is refused when FB at VREF on its code, at the M it would run at, could fall
  // under the watchdog's need, judged from the floor of the band in use. A MULT write with
  // the override on moves that M.
  logic       slow_override;
  logic [3:0] check_code, check_mult;

  assign check_code    = (paddr == A_BAND) ? pwdata[3:0] : cfg_code;
  assign check_mult    = (paddr == A_MULT) ? pwdata[3:0] : cfg_mult;
  assign slow_override = ((paddr == A_BAND && pwdata[4]) ||
                          (paddr == A_MULT && cfg_override)) &&
                         !served(st_held[15:7], {1'b0, check_code} - {1'b0, st_held[3:0]},
                                 3'(check_mult - 4'd8));

  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) begin
      req_toggle      <= 1'b0;
      cfg_mult        <= 4'd12;
      cfg_override    <= 1'b0;
      cfg_code        <= 4'd0;
      cfg_icp         <= 3'd3;
      cfg_stay        <= 1'b0;
      cfg_windows     <= 2'd1;
      cfg_autoack     <= 1'b1;
      cfg_restart     <= 1'b0;
      lost_ack_toggle <= 1'b0;
      cfg_duty        <= 1'b0;
      flag_loss       <= 1'b0;
      flag_lost       <= 1'b0;
      flag_mult       <= 1'b0;
      flag_fail       <= 1'b0;
      flag_timeout    <= 1'b0;
      flag_busy       <= 1'b0;
      flag_addr       <= 1'b0;
      flag_duty       <= 1'b0;
      flag_override   <= 1'b0;
    end else begin
      // sticky events
      if (ev_sync[3] != ev_seen[3]) flag_loss    <= 1'b1;
      if (ev_sync[2] != ev_seen[2]) flag_fail    <= 1'b1;
      if (ev_sync[1] != ev_seen[1]) flag_timeout <= 1'b1;
      if (ev_sync[0] && !ev_seen[0]) flag_lost   <= 1'b1;
      // set by every reading out of band, so a clear while it lasts does not hold
      if (duty_held[9] && duty_held[8]) flag_duty <= 1'b1;

      if (wr) begin
        if (!known || read_only)
          flag_addr <= 1'b1;
        else if (bad_mult)
          flag_mult <= 1'b1;
        else if (setting && busy)
          flag_busy <= 1'b1;
        else if (slow_override)
          flag_override <= 1'b1;
        else begin
          case (paddr)
            A_MULT: cfg_mult <= pwdata[3:0];
            A_BAND: begin
              cfg_code     <= pwdata[3:0];
              cfg_override <= pwdata[4];
            end
            A_PUMP: cfg_icp <= pwdata[2:0];
            A_MODE: begin
              cfg_stay    <= pwdata[0];
              cfg_autoack <= pwdata[1];
              cfg_duty    <= pwdata[2];
              cfg_windows <= pwdata[5:4];
            end
            A_CMD: if (pwdata[1]) lost_ack_toggle <= ~lost_ack_toggle;
            A_FLAGS: begin
              if (pwdata[0]) flag_loss    <= 1'b0;
              if (pwdata[1]) flag_lost    <= 1'b0;
              if (pwdata[2]) flag_mult    <= 1'b0;
              if (pwdata[3]) flag_fail    <= 1'b0;
              if (pwdata[4]) flag_timeout <= 1'b0;
              if (pwdata[5]) flag_busy    <= 1'b0;
              if (pwdata[6]) flag_addr    <= 1'b0;
              if (pwdata[7]) flag_duty    <= 1'b0;
              if (pwdata[8]) flag_override <= 1'b0;
            end
            default: ;
          endcase
          if (setting) begin
            cfg_restart <= (paddr == A_CMD);
            req_toggle  <= ~req_toggle;
          end
        end
      end
    end

  // rejected writes and unknown addresses answer with an error
  assign pslverr = psel && penable &&
                   (!known || (pwrite && (read_only || bad_mult || (setting && busy) ||
                                          slow_override)));

  // ----------------------------------------------------------------------------------------
  // Reads
  // ----------------------------------------------------------------------------------------
  logic [31:0] status_word, flags_word, duty_word;

  assign status_word = {20'd0, st_held[3:0], 1'b0, st_held[6:4], busy, st_sync[7],
                        st_sync[8], st_sync[9]};
  assign flags_word  = {23'd0, flag_override, flag_duty, flag_addr, flag_busy, flag_timeout,
                        flag_fail, flag_mult, flag_lost, flag_loss};
  assign duty_word   = {22'd0, duty_held};

  always_comb begin
    prdata = '0;
    if (rd)
      case (paddr)
        A_MULT:   prdata = {28'd0, cfg_mult};
        A_BAND:   prdata = {27'd0, cfg_override, cfg_code};
        A_PUMP:   prdata = {29'd0, cfg_icp};
        A_MODE:   prdata = {26'd0, cfg_windows, 1'b0, cfg_duty, cfg_autoack, cfg_stay};
        A_STATUS: prdata = status_word;
        A_FLAGS:  prdata = flags_word;
        A_DUTY:   prdata = duty_word;
        default:  prdata = '0;
      endcase
  end

endmodule
