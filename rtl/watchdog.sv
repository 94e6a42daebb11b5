// ------------------------------------------------------------------------------------------
// watchdog.sv  Lost-reference watchdog, clocked by FB
// ------------------------------------------------------------------------------------------
module watchdog (
  input  logic       fb,
  input  logic       fb_rst_n,
  input  logic       ref_clk,
  input  logic       ref_rst_n,
  input  logic [8:0] fb_count,        // REF domain: FB edges, read on REF's falling edge
  input  logic       to_search,       // REF domain: BYPASS left for the search's band 8
  input  logic       to_override,     // REF domain: the override's band loaded in BYPASS
  input  logic       arm,             // REF domain: every state but HOLD
  input  logic       hold_ready,      // REF domain: HOLD with HALF selected and FREEZE on
  input  logic       ack_toggle,      // register clock: acknowledge of a lost reference
  input  logic       seq_ack_toggle,  // REF domain: pll_seq's own acknowledge from HOLD
  output logic       lost             // FB domain: LOSTREF
);

  // ----------------------------------------------------------------------------------------
  // REF domain: threshold from the FB count over 8 reference cycles
  // ----------------------------------------------------------------------------------------
  // A window of FB is empty of REF edges only while it is shorter than the longest gap
  // between two REF edges (2 ns, 2.2 ns at 45 % duty). The threshold counts the empty
  // windows that a live reference can leave at 1.5 times the FB rate measured (the first
  // search step's jump), with one count of slack; as a thermometer each bit moves alone.
  //
  // BYPASS after reset runs band 0 at M = 8, the fastest setting of every state, where the
  // widest threshold still flags within 4 periods; its counts are kept. They set the
  // threshold at once when the band leaves BYPASS's, before any count of the new band: no
  // band at any M runs faster than band 0 at M = 8 by more than the control window's 1.2
  // times, and band 8 runs at 17/32 of band 0 or less (eight steps of x1.08 at least). The
  // count that straddles a change is dropped, and the next starts with the new band.
  // Entering BYPASS again keeps the band, and M = 8 there is within the 1.5 times.
  function automatic logic [2:0] k_search(input logic [8:0] count);
    if (count <= 9'd8)       return 3'b000;
    else if (count <= 9'd18) return 3'b001;
    else if (count <= 9'd28) return 3'b011;
    else                     return 3'b111;
  endfunction

  function automatic logic [2:0] k_bound(input logic [8:0] count);
    if (count <= 9'd11)      return 3'b000;
    else if (count <= 9'd23) return 3'b001;
    else if (count <= 9'd35) return 3'b011;
    else                     return 3'b111;
  endfunction

  logic [2:0] cycle8;
  logic [8:0] count_then;
  logic [8:0] count8;
  logic [8:0] count_fast;             // last count on band 0, all ones before the first
  logic [8:0] count_band8;            // count_fast times 17/32
  logic       fast_band;              // band 0 since reset
  logic       skip;                   // drop the next count
  logic [2:0] thermo;                 // K - 1 ones: K empty windows flag a lost reference

  assign count8      = fb_count - count_then;
  assign count_band8 = 9'(({5'd0, count_fast} * 14'd17) >> 5);

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      cycle8     <= '0;
      count_then <= '0;
      count_fast <= '1;
      fast_band  <= 1'b1;
      skip       <= 1'b1;
      thermo     <= 3'b111;           // widest until the first count
    end else begin
      cycle8 <= cycle8 + 3'd1;

      // each count
      if (cycle8 == 3'd7) begin
        count_then <= fb_count;
        skip       <= 1'b0;
        if (!skip) begin
          thermo <= k_search(count8);
          if (fast_band)
            count_fast <= count8;
        end
      end

      // changes of band. The count is read 1.5 cycles late, so the first count on the new
      // band ends 10 cycles after it.
      if (to_search) begin
        thermo    <= k_search(count_band8);
        fast_band <= 1'b0;
        cycle8    <= 3'd6;
        skip      <= 1'b1;
      end else if (to_override) begin
        thermo    <= k_bound(count_fast);
        fast_band <= 1'b0;
        cycle8    <= 3'd6;
        skip      <= 1'b1;
      end
    end

  // ----------------------------------------------------------------------------------------
  // FB domain: levels and the acknowledge
  // ----------------------------------------------------------------------------------------
  logic [2:0] thermo_fb;
  logic       arm_fb, hold_fb;
  logic [1:0] ack_fb, ack_seen;

  sync2 #(.WIDTH(7), .INIT(7'b1111000)) u_levels (
    .clk(fb), .rst_n(fb_rst_n),
    .d({thermo, arm, hold_ready, ack_toggle, seq_ack_toggle}),
    .q({thermo_fb, arm_fb, hold_fb, ack_fb})
  );

  always_ff @(posedge fb or negedge fb_rst_n)
    if (!fb_rst_n) ack_seen <= '0;
    else           ack_seen <= ack_fb;

  // ----------------------------------------------------------------------------------------
  // REF catches: a flop that REF sets and FB clears after reading
  // ----------------------------------------------------------------------------------------
  // Two sets of catches take turns: while one watches a whole FB period the other is held
  // clear, so no REF edge falls in a cleared flop but at the hand-over. Both REF edges are
  // caught, since in lock the rising edge meets FB's; the falling edge is 2 ns from it.
  logic turn;                         // 0: set a watches, 1: set b watches
  logic clear_a, clear_b;
  logic rise_a, fall_a, rise_b, fall_b;

  assign clear_a = turn | ~fb_rst_n;
  assign clear_b = ~turn | ~fb_rst_n;

  always_ff @(posedge ref_clk or posedge clear_a)
    if (clear_a) rise_a <= 1'b0;
    else         rise_a <= 1'b1;

  always_ff @(negedge ref_clk or posedge clear_a)
    if (clear_a) fall_a <= 1'b0;
    else         fall_a <= 1'b1;

  always_ff @(posedge ref_clk or posedge clear_b)
    if (clear_b) rise_b <= 1'b0;
    else         rise_b <= 1'b1;

  always_ff @(negedge ref_clk or posedge clear_b)
    if (clear_b) fall_b <= 1'b0;
    else         fall_b <= 1'b1;

  // Read at FB's rising edge, the second synchroniser flop on FB's falling edge: FB is one
  // HALF cycle high (156 ps at the fastest band), so the decision at the next rising edge
  // comes one FB period earlier than with two rising-edge flops.
  logic caught_meta, caught;

  always_ff @(posedge fb or negedge fb_rst_n)
    if (!fb_rst_n) begin
      turn        <= 1'b0;
      caught_meta <= 1'b1;
    end else begin
      turn        <= ~turn;
      caught_meta <= turn ? (rise_b | fall_b) : (rise_a | fall_a);
    end

  always_ff @(negedge fb or negedge fb_rst_n)
    if (!fb_rst_n) caught <= 1'b1;
    else           caught <= caught_meta;

  // ----------------------------------------------------------------------------------------
  // FB windows without a catch, and LOSTREF
  // ----------------------------------------------------------------------------------------
  logic [1:0] empty;                  // consecutive empty windows before this one
  logic [2:0] limit;                  // K - 1

  assign limit = {2'b00, thermo_fb[0]} + {2'b00, thermo_fb[1]} + {2'b00, thermo_fb[2]};

  always_ff @(posedge fb or negedge fb_rst_n)
    if (!fb_rst_n) begin
      empty <= '0;
      lost  <= 1'b0;
    end else begin
      if (lost) begin
        empty <= '0;
        // an acknowledge counts only once pll_seq, on a live reference, holds the core safe
        if ((ack_fb != ack_seen) && hold_fb)
          lost <= 1'b0;
      end else if (!arm_fb || caught) begin
        empty <= '0;
      end else if ({1'b0, empty} >= limit) begin
        lost  <= 1'b1;
        empty <= '0;
      end else
        empty <= empty + 2'd1;
    end

endmodule
