// Reset synchroniser: asynchronous assertion, release on the second rising edge of clk.
module ctrl_rst_sync (
    input  logic clk,
    input  logic rst_n,        // asynchronous, active low
    output logic rst_sync_n    // asserted with rst_n, released in step with clk
);
  logic s1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      s1         <= 1'b0;
      rst_sync_n <= 1'b0;
    end else begin
      s1         <= 1'b1;
      rst_sync_n <= s1;
    end
endmodule
