// Two-flop synchroniser of one level onto clk.
module ctrl_sync2 (
    input  logic clk,
    input  logic rst_n,
    input  logic d,      // asynchronous to clk
    output logic q
);
  logic s1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      s1 <= 1'b0;
      q  <= 1'b0;
    end else begin
      s1 <= d;
      q  <= s1;
    end
endmodule
