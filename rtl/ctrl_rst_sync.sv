// Reset synchroniser: asynchronous assertion, release on the second rising edge of clk (a two-flop synchroniser
// of a constant 1, cleared by the reset itself).
module ctrl_rst_sync (
    input  logic clk,
    input  logic rst_n,        // asynchronous, active low
    output logic rst_sync_n    // asserted with rst_n, released in step with clk
);
  ctrl_sync2 u_sync (.clk(clk), .rst_n(rst_n), .d(1'b1), .q(rst_sync_n));
endmodule
