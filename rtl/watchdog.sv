// ------------------------------------------------------------------------------------------
// watchdog.sv  Lost-reference watchdog, clocked by FB
// ------------------------------------------------------------------------------------------
module watchdog
  import rate_log::*;
(
  input  logic       fb,
  input  logic       fb_rst_n,
  input  logic       ref_clk,
  input  logic       ref_rst_n,
  input  logic [8:0] fb_count,        // REF domain: FB edges, read on REF's falling edge
  input  logic [3:0] code,            // REF domain: band in use
  input  logic [3:0] code_next,       // REF domain: the band that the next edge sets
  input  logic [2:0] div,             // REF domain: M - 8 in use
  input  logic [2:0] div_next,        // REF domain: the M - 8 that the next edge sets
  input  logic       preset,          // REF domain: PRESET, VCTRL held at VREF
  input  logic       lost_ref,        // REF domain: LOSTREF through two flops
  input  logic       hold_ready,      // REF domain: HOLD with HALF selected and FREEZE on
  input  logic       ack_toggle,      // register clock: acknowledge of a lost reference
  input  logic       seq_ack_toggle,  // REF domain: pll_seq's own acknowledge from HOLD
  output logic       lost,            // FB domain: LOSTREF
  output logic [8:0] floor            // REF domain: log of HALF's rate at VREF, a lower bound
);

  // ----------------------------------------------------------------------------------------
  // REF domain: threshold from the rate of HALF, counted and scaled at each change
  // ----------------------------------------------------------------------------------------
  // A window of FB is empty of REF edges only while it is shorter than the longest gap
  // between two REF edges (2 ns, 2.2 ns at 45 % duty). The threshold counts the empty
  // windows that a live reference can leave at 1.5 times the FB rate known, with one count of
  // slack; as a thermometer each bit moves alone.
  //
  // The rate is HALF's, the FB count over 8 reference cycles times M, which a change of M
  // leaves as it is. It is kept as a logarithm, so that a change of band scales it by an
  // addition of the band step's bound on the side of a faster FB: x1.081 a code slower,
  // x1.097 a code faster. No setting so runs under another's threshold. The count that
  // straddles a change is dropped, and the next starts on the new setting. From reset the
  // band is 0 at M = 8, the fastest setting, where the widest threshold, in force until the
  // first count, still flags within 4 periods.
  //
  // The floor is a lower bound of the same rate at VREF, for the registers' check of a band
  // override. It comes from C8 - 1 of a count under PRESET and is scaled at each change of
  // band by the step's bound on the side of a slower FB. Until the first such count it is
  // band 0's rate at the slow corner, taken low (FLOOR_RESET).

  // HALF's rates above which one more empty window is needed, at M. A count of C8 sets K
  // from C8 over 8, 18 and 28 (C8 + 1 over 9, 19 and 29: 102, 136 and 156 above M's
  // logarithm), with slack for 1.5 times the FB counted. A scaled rate, a bound, sets it from
  // 12, 24 and 36 (114, 146 and 165, rounded down), with slack for the control window's 1.2.
  function automatic logic [26:0] k_bounds(input logic scaled, input logic [2:0] div_in);
    case ({scaled, div_in})
      {1'b0, 3'd0}:  return {9'd252, 9'd232, 9'd198};
      {1'b0, 3'd1}:  return {9'd258, 9'd238, 9'd204};
      {1'b0, 3'd2}:  return {9'd263, 9'd243, 9'd209};
      {1'b0, 3'd3}:  return {9'd267, 9'd247, 9'd213};
      {1'b0, 3'd4}:  return {9'd271, 9'd251, 9'd217};
      {1'b1, 3'd0}:  return {9'd261, 9'd242, 9'd210};
      {1'b1, 3'd1}:  return {9'd267, 9'd248, 9'd216};
      {1'b1, 3'd2}:  return {9'd272, 9'd253, 9'd221};
      {1'b1, 3'd3}:  return {9'd276, 9'd257, 9'd225};
      {1'b1, 3'd4}:  return {9'd280, 9'd261, 9'd229};
      default:       return '0;
    endcase
  endfunction

  logic [2:0]  cycle8;
  logic [8:0]  count_then;
  logic [8:0]  count8;
  logic [5:0]  count_held;            // at most 63, FB at 2 GHz
  logic [8:0]  rate;                  // log of HALF's rate, counted or scaled
  logic [8:0]  rate_count;            // log of the count just closed, plus one, times M
  logic [4:0]  steps;                 // band codes slower
  logic [9:0]  rate_scaled;
  logic [8:0]  rate_next;             // rate on the next band
  logic        change;
  logic [8:0]  rate_new;              // the rate and DIV that the threshold follows
  logic [2:0]  div_new;
  logic [26:0] bounds;
  logic        skip;                  // drop the next count
  logic        outage;                // a count that spans a lost reference
  logic [2:0]  thermo;                // K - 1 ones: K empty windows flag a lost reference
  logic [8:0]  floor_count;           // log of the count just closed, less one, times M
  logic [3:0]  calm;                  // cycles of PRESET, up to 15
  logic        fresh;                 // no count kept since reset, a change or PRESET's rise

  assign count8     = fb_count - count_then;
  assign count_held = (count8 > 9'd63) ? 6'd63 : count8[5:0];
  assign rate_count = 9'(log_count(count_held)) + 9'(log_mult(div));

  // The threshold changes at the edge that sets the new band or DIV, which may be the last
  // before the reference stops.
  assign change      = (code_next != code) || (div_next != div);
  assign steps       = {1'b0, code_next} - {1'b0, code};
  assign rate_scaled = {1'b0, rate} + 10'(log_step(steps));
  assign rate_next   = !rate_scaled[9] ? rate_scaled[8:0] : steps[4] ? 9'd511 : 9'd0;

  // A count that spans a lost reference holds the FB edges of the whole outage, and one that
  // closes at REF's first edges back would widen the threshold for the acquisition after it.
  // LOSTREF rose while this domain stood still, so its own flop is steady at REF's return and
  // bars the count from the first edge; the synchronised copy keeps it barred until the
  // clear has passed two REF edges, so the clear's own instant is never sampled.
  assign outage = lost | lost_ref;

  // A count is kept for the floor only when PRESET was high over its whole window and a
  // cycle before it. In ACQUIRE and LOCKED VCTRL has moved from VREF, where an override's
  // acquisition starts. The first count kept on a setting replaces the floor, and later ones
  // raise it only: a count of C8 stands for C8 - 1 at least, so the largest is the closest.
  // Each spell of PRESET starts afresh, so that no bound outlives a drift of the part.
  assign floor_count = 9'(log_count_low(count_held)) + 9'(log_mult_low(div));

  assign rate_new = change ? rate_next : rate_count;
  assign div_new  = change ? div_next : div;
  assign bounds   = k_bounds(change, div_new);

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      cycle8     <= '0;
      count_then <= '0;
      rate       <= '1;
      floor      <= FLOOR_RESET;
      fresh      <= 1'b1;
      calm       <= '0;
      skip       <= 1'b1;
      thermo     <= 3'b111;           // widest until the first count
    end else begin
      cycle8 <= cycle8 + 3'd1;

      // each count
      if (cycle8 == 3'd7) begin
        count_then <= fb_count;
        skip       <= 1'b0;
      end

      // changes of band and M. The count is read 1.5 cycles late, and FB's first period after
      // a change is a mix of both settings, up to 7.3 ns long. The count that ends 3 cycles
      // after the change is dropped, and the first on the new setting ends 11 cycles after it.
      if (change) begin
        cycle8 <= 3'd5;
        skip   <= 1'b1;
      end

      if (change || (cycle8 == 3'd7 && !skip && !outage)) begin
        rate   <= rate_new;
        thermo <= {rate_new > bounds[26:18], rate_new > bounds[17:9], rate_new > bounds[8:0]};
      end

      // the floor, scaled at a change of band and kept at a change of M
      calm <= !preset ? 4'd0 : (calm == 4'd15) ? calm : calm + 4'd1;
      if (change) begin
        floor <= floor_at(floor, steps);
        fresh <= 1'b1;
      end else if (!preset) begin
        fresh <= 1'b1;
      end else if (cycle8 == 3'd7 && !skip && !outage && calm >= 4'd10) begin
        if (fresh || floor_count > floor)
          floor <= floor_count;
        fresh <= 1'b0;
      end
    end

  // ----------------------------------------------------------------------------------------
  // FB domain: levels and the acknowledge
  // ----------------------------------------------------------------------------------------
  logic [2:0] thermo_fb;
  logic       hold_fb;
  logic [1:0] ack_fb, ack_seen;

  sync2 #(.WIDTH(6), .INIT(6'b111000)) u_levels (
    .clk(fb), .rst_n(fb_rst_n),
    .d({thermo, hold_ready, ack_toggle, seq_ack_toggle}),
    .q({thermo_fb, hold_fb, ack_fb})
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
  // Empty windows are counted in every state, HOLD included, so that a reference that dies
  // again after LOSTREF has cleared is flagged as any other loss. An acknowledge counts only
  // once pll_seq, on the returned reference, holds the core safe, and it clears LOSTREF only
  // at a window with a catch: HOLD ready says that REF came back once, not that it still
  // runs. It waits for that window while pll_seq reports HOLD, and K empty windows in a row
  // drop it.
  logic [1:0] empty;                  // consecutive empty windows before this one, up to 3
  logic [2:0] limit;                  // K - 1
  logic       dead;                   // this window makes K empty windows in a row
  logic       ack, ack_wait;

  assign limit = {2'b00, thermo_fb[0]} + {2'b00, thermo_fb[1]} + {2'b00, thermo_fb[2]};
  assign dead  = !caught && ({1'b0, empty} >= limit);
  assign ack   = (ack_fb != ack_seen) || ack_wait;

  always_ff @(posedge fb or negedge fb_rst_n)
    if (!fb_rst_n) begin
      empty    <= '0;
      lost     <= 1'b0;
      ack_wait <= 1'b0;
    end else begin
      empty <= caught ? 2'd0 : (empty == 2'd3) ? empty : empty + 2'd1;

      if (!lost) begin
        ack_wait <= 1'b0;
        if (dead)
          lost <= 1'b1;
      end else if (ack && hold_fb && caught) begin
        lost     <= 1'b0;
        ack_wait <= 1'b0;
      end else
        ack_wait <= ack && hold_fb && !dead;
    end

endmodule
