// ------------------------------------------------------------------------------------------
// lock_detect.sv  Lock and loss of lock from counts and phase
// ------------------------------------------------------------------------------------------
module lock_detect (
  input  logic       clk,             // REF
  input  logic       rst_n,
  input  logic       enable,          // ACQUIRE or LOCKED
  input  logic       locked,          // LOCKED: watch for loss of lock
  input  logic [8:0] fb_count,        // FB edges, read on REF's falling edge
  input  logic       up,              // UPMON at the phase strobe, synchronised
  input  logic       dn,              // DNMON at the phase strobe, synchronised
  input  logic       slip_change,     // SLIP moved this cycle
  input  logic [1:0] windows,         // good windows for lock: 2 (windows + 1)
  output logic       lock,            // pulse: lock reached
  output logic       loss,            // pulse: loss of lock while locked
  output logic       lead,            // this attempt: UPMON seen more often (output slow)
  output logic       lag              // this attempt: DNMON seen more often (output fast)
);

  localparam int W = 32;              // reference cycles a window; FB count W when locked

  logic [4:0] timer;
  logic [8:0] start_count;
  logic       seen;                   // UPMON, DNMON or SLIP in this window
  logic [3:0] good;                   // consecutive good windows
  logic [8:0] ups, dns;               // strobe samples high in this attempt

  logic [8:0] window;
  logic       exact, off2;
  logic [3:0] need;

  assign window = fb_count - start_count;
  assign exact  = (window == 9'(W));
  assign off2   = (window >= 9'(W + 2)) || (window <= 9'(W - 2));
  assign need   = {1'b0, windows, 1'b0} + 4'd2;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      timer       <= '0;
      start_count <= '0;
      seen        <= 1'b0;
      good        <= '0;
      ups         <= '0;
      dns         <= '0;
      lock        <= 1'b0;
      loss        <= 1'b0;
      lead        <= 1'b0;
      lag         <= 1'b0;
    end else begin
      lock <= 1'b0;
      loss <= 1'b0;

      if (!enable) begin
        timer       <= '0;
        start_count <= fb_count;
        seen        <= 1'b0;
        good        <= '0;
        ups         <= '0;
        dns         <= '0;
        lead        <= 1'b0;
        lag         <= 1'b0;
      end else begin
        // strobe samples and SLIP through the window
        if (up && ups != '1) ups <= ups + 9'd1;
        if (dn && dns != '1) dns <= dns + 9'd1;
        lead <= (ups > dns);
        lag  <= (dns > ups);
        if (up || dn || slip_change)
          seen <= 1'b1;

        // locked: a phase error over half a reference period or a slip drops lock at once
        if (locked && (up || dn || slip_change))
          loss <= 1'b1;

        timer <= timer + 5'd1;
        if (timer == 5'(W - 1)) begin
          start_count <= fb_count;
          seen        <= 1'b0;

          if (locked) begin
            if (off2)
              loss <= 1'b1;
          end else if (exact && !seen && !up && !dn && !slip_change) begin
            if (good + 4'd1 >= need) begin
              lock <= 1'b1;
              good <= '0;
            end else
              good <= good + 4'd1;
          end else
            good <= '0;
        end
      end
    end

endmodule
