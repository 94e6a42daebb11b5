// ------------------------------------------------------------------------------------------
// band_search.sv  Band code: binary search, override and steps
// ------------------------------------------------------------------------------------------
module band_search (
  input  logic        clk,            // REF
  input  logic        rst_n,
  input  logic        start,          // search from code 8
  input  logic        abort,          // stop, keeping the code in use
  input  logic        load,           // take load_code (override, acquisition step)
  input  logic [3:0]  load_code,
  input  logic [3:0]  mult,           // target M, 8..12
  input  logic [8:0]  fb_count,       // FB edges, read on REF's falling edge
  input  logic        slip_change,    // SLIP moved this cycle
  output logic [3:0]  code,
  output logic [3:0]  code_next,      // the code that the next edge sets
  output logic [14:0] bt,             // thermometer: code segments on
  output logic        done,           // pulse: code holds the result
  output logic        fail            // pulse: no band reaches the target, or SLIP never settles
);

  // ----------------------------------------------------------------------------------------
  // Timing, in reference cycles
  // ----------------------------------------------------------------------------------------
  localparam int SETTLE = 4;          // 16 ns after a code change
  localparam int W_SHORT = 32;        // first three steps
  localparam int W_LONG = 64;         // last step and final comparison
  localparam int TRIES = 3;           // counts spoiled by SLIP before giving up

  localparam logic [1:0] IDLE = 2'd0, WAIT = 2'd1, COUNT = 2'd2, DECIDE = 2'd3;

  logic [1:0] phase;
  logic [6:0] timer;
  logic [2:0] step;                   // 0..2 short, 3 long, 4 final comparison
  logic [3:0] bit_mask;
  logic [3:0] kept;                   // largest code so far with a count at or over target
  logic [3:0] trial;
  logic [8:0] start_count;
  logic       slipped;
  logic [1:0] tries;

  // last step's record: the bracketing pair kept, kept + 1
  logic [8:0] count_fast, count_slow;
  logic       have_slow;              // kept + 1 exists (kept < 15)

  // ----------------------------------------------------------------------------------------
  // Count of the window just closed, and its target (the tspc at M = 8 during the search)
  // ----------------------------------------------------------------------------------------
  logic [8:0] window;
  logic [8:0] target;
  logic       long_window;

  assign long_window = (step >= 3'd3);
  assign window      = fb_count - start_count;
  assign target      = long_window ? {2'b00, mult, 3'b000} : {3'b000, mult, 2'b00};

  // nearer of the pair, and its error
  logic [8:0] err_fast, err_slow, err_pick;
  logic       pick_slow;

  assign err_fast  = (count_fast >= target) ? count_fast - target : target - count_fast;
  assign err_slow  = (count_slow >= target) ? count_slow - target : target - count_slow;
  assign pick_slow = have_slow && (err_slow < err_fast);
  assign err_pick  = pick_slow ? err_slow : err_fast;

  // ----------------------------------------------------------------------------------------
  // Next code: a load, the start, each step and the decision
  // ----------------------------------------------------------------------------------------
  // The watchdog sets its threshold from it at the edge that the band changes.
  logic counted;                      // the window closed with a count that SLIP left alone

  assign counted = (phase == COUNT) && (timer == 0) && !slipped && !slip_change;

  always_comb begin
    code_next = code;
    if (load)
      code_next = load_code;
    else if (abort)
      code_next = code;
    else if (start)
      code_next = 4'd8;
    else if (counted && step < 3'd3)
      code_next = ((window >= target) ? trial : kept) | (bit_mask >> 1);
    else if (counted && step == 3'd3)
      code_next = (window < target) ? trial - 4'd1 : (trial != 4'd15) ? trial + 4'd1 : code;
    else if (phase == DECIDE)
      code_next = pick_slow ? kept + 4'd1 : kept;
  end

  // ----------------------------------------------------------------------------------------
  // Search
  // ----------------------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase       <= IDLE;
      timer       <= '0;
      step        <= '0;
      bit_mask    <= 4'b1000;
      kept        <= '0;
      trial       <= 4'd8;
      code        <= 4'd0;                // the fastest band, for BYPASS after reset
      start_count <= '0;
      slipped     <= 1'b0;
      tries       <= '0;
      count_fast  <= '0;
      count_slow  <= '0;
      have_slow   <= 1'b0;
      done        <= 1'b0;
      fail        <= 1'b0;
    end else begin
      done <= 1'b0;
      fail <= 1'b0;
      code <= code_next;

      if (load || abort) begin
        phase <= IDLE;
      end else if (start) begin
        phase    <= WAIT;
        timer    <= 7'(SETTLE - 1);
        step     <= '0;
        bit_mask <= 4'b1000;
        kept     <= '0;
        trial    <= 4'd8;
        tries    <= '0;
      end else begin
        case (phase)

          // settle after a code change
          WAIT: begin
            if (timer == 0) begin
              phase       <= COUNT;
              timer       <= long_window ? 7'(W_LONG - 1) : 7'(W_SHORT - 1);
              start_count <= fb_count;
              slipped     <= 1'b0;
            end else
              timer <= timer - 7'd1;
          end

          // count FB over the window
          COUNT: begin
            if (slip_change)
              slipped <= 1'b1;
            if (timer != 0)
              timer <= timer - 7'd1;
            else if (slipped || slip_change) begin
              // a slipping divider spoils the count: repeat the step
              if (tries == 2'(TRIES - 1)) begin
                phase <= IDLE;
                fail  <= 1'b1;
              end else begin
                tries <= tries + 2'd1;
                phase <= WAIT;
                timer <= 7'(SETTLE - 1);
              end
            end else begin
              tries <= '0;
              if (step < 3'd3) begin
                // short steps: keep the trial when it is fast enough
                if (window >= target) begin
                  kept  <= trial;
                  trial <= trial | (bit_mask >> 1);
                end else
                  trial <= kept | (bit_mask >> 1);
                bit_mask <= bit_mask >> 1;
                step     <= step + 3'd1;
                phase    <= WAIT;
                timer    <= 7'(SETTLE - 1);
              end else if (step == 3'd3) begin
                // last step: one code of the pair measured, the other next
                if (window >= target) begin
                  kept       <= trial;
                  count_fast <= window;
                  have_slow  <= (trial != 4'd15);
                  if (trial == 4'd15) begin
                    step  <= 3'd5;
                    phase <= DECIDE;
                  end else begin
                    trial <= trial + 4'd1;
                    step  <= 3'd4;
                    phase <= WAIT;
                    timer <= 7'(SETTLE - 1);
                  end
                end else begin
                  kept       <= trial - 4'd1;
                  count_slow <= window;
                  have_slow  <= 1'b1;
                  trial      <= trial - 4'd1;
                  step       <= 3'd4;
                  phase      <= WAIT;
                  timer      <= 7'(SETTLE - 1);
                end
              end else begin
                // final comparison
                if (trial == kept) count_fast <= window;
                else               count_slow <= window;
                step  <= 3'd5;
                phase <= DECIDE;
              end
            end
          end

          // the nearer code of the pair; failed when it is over 1/12 from the target
          DECIDE: begin
            phase <= IDLE;
            step  <= '0;
            if (13'(err_pick) * 13'd12 > 13'(target))
              fail <= 1'b1;
            else
              done <= 1'b1;
          end

          default: ;
        endcase
      end
    end

  // thermometer: segment i on for every code above i
  always_comb
    for (int i = 0; i < 15; i++)
      bt[i] = (code > 4'(i));

endmodule
