// Frequency and phase monitor: over each window of 2^k reference cycles, the signed error of the fb count
// against its target 2^k (4.0 GHz / 32 against 125 MHz), and the number of cycles with pe_flag.
// Both are saturated to 8 bits for the register block.  freq_bad: the error is beyond +-1 count (a count of
// +-1 is the window's own uncertainty, DR-6); flags_bad: more than FLAG_LIMIT flags in the window.
module ctrl_monitor #(
    parameter int W          = 14,
    parameter int FLAG_LIMIT = 8
) (
    input  logic         clk,
    input  logic         rst_n,
    input  logic [3:0]   k,          // the ended window's 2^k, k in 8..12 (WINK as it was when it opened)
    input  logic         win_done,   // a monitor window ended
    input  logic [W-1:0] win_count,
    input  logic [W-1:0] win_flags,
    output logic [7:0]   ferr,       // two's complement, -128..127
    output logic [7:0]   perr,       // 0..255
    output logic         result,     // pulse: ferr, perr, freq_bad and flags_bad are new
    output logic         freq_bad,
    output logic         flags_bad
);
  logic signed [W:0] err;
  assign err = $signed({1'b0, win_count}) - $signed((W+1)'(1) <<< k);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ferr      <= '0;
      perr      <= '0;
      result    <= 1'b0;
      freq_bad  <= 1'b0;
      flags_bad <= 1'b0;
    end else begin
      result <= 1'b0;
      if (win_done) begin
        result    <= 1'b1;
        if (err > 127) ferr <= 8'sd127;
        else if (err < -128) ferr <= 8'h80;
        else ferr <= err[7:0];
        perr      <= (win_flags > W'(255)) ? 8'd255 : win_flags[7:0];
        freq_bad  <= (err > 1) || (err < -1);
        flags_bad <= (win_flags > W'(FLAG_LIMIT));
      end
    end
endmodule
