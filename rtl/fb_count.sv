// ------------------------------------------------------------------------------------------
// fb_count.sv  FB edge count, read on REF's falling edge
// ------------------------------------------------------------------------------------------
module fb_count (
  input  logic       fb,
  input  logic       fb_rst_n,
  input  logic       ref_clk,
  input  logic       ref_rst_n,
  output logic [8:0] count          // REF domain: FB rising edges, modulo 512
);

  // FB domain: binary count and its registered Gray copy
  logic [8:0] bin, gray;

  always_ff @(posedge fb or negedge fb_rst_n)
    if (!fb_rst_n) begin
      bin  <= '0;
      gray <= '0;
    end else begin
      bin  <= bin + 9'd1;
      gray <= (bin + 9'd1) ^ ((bin + 9'd1) >> 1);
    end

  // REF domain: sampled on the falling edge, 2 ns from any locked FB edge
  logic [8:0] g_fall, g_sync;

  always_ff @(negedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) g_fall <= '0;
    else            g_fall <= gray;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) g_sync <= '0;
    else            g_sync <= g_fall;

  // Gray to binary
  for (genvar i = 0; i < 9; i++) begin : g_bin
    assign count[i] = ^g_sync[8:i];
  end

endmodule
