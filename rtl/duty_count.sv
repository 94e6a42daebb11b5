// ------------------------------------------------------------------------------------------
// duty_count.sv  Duty-cycle sensor readout: ones over a window
// ------------------------------------------------------------------------------------------
module duty_count (
  input  logic       clk,            // REF
  input  logic       rst_n,
  input  logic       enable,         // register clock
  input  logic       q,              // the sensor's one-bit density, REF domain
  output logic       sensor_en,      // the sensor's EN
  output logic       chop,           // the sensor's CH: comparator swapped
  output logic [7:0] count,          // ones in the last whole window
  output logic       valid,          // count is from a window of the settled sensor
  output logic       out_of_band     // count outside 45 to 55 % of the window
);

  // ----------------------------------------------------------------------------------------
  // Window and band
  // ----------------------------------------------------------------------------------------
  // One count is 1/128 of the duty cycle (0.78 points). In band: 0.45 x 128 = 57.6 and
  // 0.55 x 128 = 70.4, so counts 58 to 70 (45.3 to 54.7 %) pass and 57 or 71 fail. The
  // duty bench reads these three constants from this file.
  localparam int WINDOW = 128;
  localparam int LOW    = 58;
  localparam int HIGH   = 70;

  // ----------------------------------------------------------------------------------------
  // Enable
  // ----------------------------------------------------------------------------------------
  logic en_ref;

  sync2 u_enable (.clk(clk), .rst_n(rst_n), .d(enable), .q(en_ref));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sensor_en <= 1'b0;
    else        sensor_en <= en_ref;

  // ----------------------------------------------------------------------------------------
  // Sample
  // ----------------------------------------------------------------------------------------
  // The sensor decides on REF's rising edge and Q settles within about 0.1 ns. Q is taken
  // on the falling edge, 2 ns from either change, so this input needs no synchroniser;
  // the path from q_fall to the rising-edge counter is half a period.
  logic q_fall;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) q_fall <= 1'b0;
    else        q_fall <= q;

  // ----------------------------------------------------------------------------------------
  // Count
  // ----------------------------------------------------------------------------------------
  // The first window after the enable is dropped: the sensor's integrating node starts at
  // VDD and its midpoint from where it floated, and both settle within 420 ns (slow corner).
  logic [6:0] cycle;                 // samples of the window so far
  logic [7:0] ones;
  logic       settled;               // a whole window has passed since the enable
  logic [7:0] total;

  assign total = ones + {7'd0, q_fall};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cycle       <= '0;
      ones        <= '0;
      settled     <= 1'b0;
      count       <= '0;
      valid       <= 1'b0;
      out_of_band <= 1'b0;
    end else begin
      if (!sensor_en) begin
        // parked: the last count is held
        cycle       <= '0;
        ones        <= '0;
        settled     <= 1'b0;
        valid       <= 1'b0;
        out_of_band <= 1'b0;
      end else begin
        cycle <= cycle + 7'd1;
        if (cycle == 7'(WINDOW - 1)) begin
          ones    <= '0;
          settled <= 1'b1;
          if (settled) begin
            count       <= total;
            valid       <= 1'b1;
            out_of_band <= (total < 8'(LOW)) || (total > 8'(HIGH));
          end
        end else begin
          ones <= total;
        end
      end
    end

  // ----------------------------------------------------------------------------------------
  // Chop
  // ----------------------------------------------------------------------------------------
  // The sensor swaps its comparator's inputs and outputs while chop is high, which moves the
  // comparator's offset to the other side of X's balance point. chop is high for half of
  // every window, so a whole window's count holds as many decisions of either sense and the
  // offset cancels. It changes on the falling edge, while the comparator is reset; a change
  // on the rising edge would reach the switches during a decision.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)          chop <= 1'b0;
    else if (!sensor_en) chop <= 1'b0;
    else                 chop <= cycle[6];

endmodule
