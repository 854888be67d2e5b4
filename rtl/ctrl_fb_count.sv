// fb-domain edge counter.  fb (up to 154 MHz in the search) cannot be sampled by the 125 MHz reference, so the
// count lives here: the window enable crosses in from refclk through two fb flops, and the count leaves as a
// registered Gray code (one bit changes per fb edge) for the two-flop synchroniser on refclk.
module ctrl_fb_count #(
    parameter int W = 14
) (
    input  logic         fb,
    input  logic         rst_fb_n,   // fb-domain reset (asynchronous assertion, release synchronised to fb)
    input  logic         en,         // window enable, refclk domain
    output logic [W-1:0] gray        // count of fb rising edges while enabled, Gray code
);
  logic         en1, en2;
  logic [W-1:0] cnt;
  logic [W-1:0] nxt;

  assign nxt = cnt + 1'b1;

  always_ff @(posedge fb or negedge rst_fb_n)
    if (!rst_fb_n) begin
      en1  <= 1'b0;
      en2  <= 1'b0;
      cnt  <= '0;
      gray <= '0;
    end else begin
      en1 <= en;
      en2 <= en1;
      if (en2) begin
        cnt  <= nxt;
        gray <= nxt ^ (nxt >> 1);
      end
    end
endmodule
