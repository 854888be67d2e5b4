// Two-flop synchroniser of the fb counter's Gray code onto refclk, and its conversion to binary.
module ctrl_gray_sync #(
    parameter int W = 14
) (
    input  logic         clk,
    input  logic         rst_n,
    input  logic [W-1:0] gray_in,   // fb domain
    output logic [W-1:0] bin        // refclk domain
);
  logic [W-1:0] s1, s2;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      s1 <= '0;
      s2 <= '0;
    end else begin
      s1 <= gray_in;
      s2 <= s1;
    end

  // binary bit i is the parity of the Gray bits from i up
  for (genvar i = 0; i < W; i++) begin : g_bin
    assign bin[i] = ^(s2 >> i);
  end
endmodule
