// Icarus reset test of pll_ctrl: every output bit must be 0 or 1, never x or z, after reset and after the
// synchronised release.  The flops power up unknown (Icarus starts them at x); rst_n is low from time 0 with
// refclk running.  Outputs are checked after two refclk edges in reset, just after rst_n rises, after the
// synchronised release (3 edges), and 20 cycles later with fb toggling; the whole is done without and then
// with the forced-acquire strap, from a second reset.  Prints x_outputs = the number of output bits that were
// unknown at any check.
`timescale 1ns / 1ps
module tb_reset;
  logic       refclk = 1'b0;
  logic       rst_n = 1'b0;
  logic       fb = 1'b0;
  logic       fb_run = 1'b0;
  logic       pe_flag = 1'b0;
  logic       force_acq = 1'b0;
  logic [2:0] force_band = 3'd0;
  logic       psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [3:0] paddr = 4'd0;
  logic [7:0] pwdata = 8'd0;
  wire  [7:0] prdata;
  wire  [2:0] band;
  wire        pre, pfd_rst, div_rstb, pd, lock, ref_lost;

  pll_ctrl dut (
      .refclk(refclk), .rst_n(rst_n), .fb(fb), .pe_flag(pe_flag), .force_acq(force_acq),
      .force_band(force_band), .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr),
      .pwdata(pwdata), .prdata(prdata), .band(band), .pre(pre), .pfd_rst(pfd_rst), .div_rstb(div_rstb),
      .pd(pd), .lock(lock), .ref_lost(ref_lost));

  always #4 refclk = ~refclk;                  // 125 MHz
  always #3.7 if (fb_run) fb = ~fb;            // about 135 MHz, asynchronous to refclk

  wire [18:0] outs = {prdata, band, pre, pfd_rst, div_rstb, pd, lock, ref_lost};
  logic [18:0] seen_x = '0;
  integer checks = 0;

  task automatic check(input string where);
    for (int i = 0; i < 19; i++)
      if ($isunknown(outs[i])) begin
        if (!seen_x[i]) $display("unknown output bit %0d at %0t ps (%s)", i, $time, where);
        seen_x[i] = 1'b1;
      end
    checks++;
  endtask

  task automatic run_reset(input logic strap);
    force_acq  = strap;
    force_band = strap ? 3'd5 : 3'd0;
    rst_n      = 1'b0;
    fb_run     = 1'b0;
    repeat (2) @(posedge refclk);
    #1 check("in reset");
    @(negedge refclk) rst_n = 1'b1;
    #1 check("at release");
    repeat (3) @(posedge refclk);
    #1 check("after the synchronised release");
    fb_run = 1'b1;
    repeat (20) @(posedge refclk);
    #1 check("20 cycles after release");
  endtask

  initial begin
    run_reset(1'b0);
    run_reset(1'b1);
    $display("reset checks = %0d", checks);
    $display("x_outputs = %0d", $countones(seen_x));
    $finish;
  end
endmodule
