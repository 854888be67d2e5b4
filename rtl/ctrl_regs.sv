// Register block: an APB-style port on refclk (no wait states, no error response).
// A write takes effect on the rising edge of the access phase (psel, penable, pwrite); read data is taken in
// the setup phase (psel, !penable, !pwrite) and held on prdata through the access phase.
//
//   addr  name    access  reset  bits
//   0x0   CTRL    RW      0x01   [0] run  [1] relock  [2] restart (write 1, reads 0)  [3] clear (write 1: clears
//                                lost and wr_err, reads 0); [7:4] read 0, written bits ignored
//   0x1   FBAND   RW      pins   [2:0] forced band, loaded from force_band at reset release; a value above 7 is
//                                refused (the register keeps its value) and sets wr_err
//   0x2   WINK    RW      8      monitor window 2^k, k in 8..12; a value below 8 saturates to 8, above 12 to 12,
//                                and sets wr_err
//   0x3   SETTLE  RW      16     band-switch settling wait in units of 8 reference cycles (16: 1.024 us);
//                                0 saturates to 1 and sets wr_err
//   0x4   STATUS  RO             [0] lock [1] lost [2] ref_lost [3] search_fail [6:4] band [7] band_valid
//   0x5   FERR    RO             frequency error of the last monitor window, counts, two's complement, saturated
//   0x6   PERR    RO             pe_flag cycles in the last monitor window, saturated at 255
//   0x7   STATE   RO             [2:0] sequencer state  [3] forced-acquire strap  [4] wr_err
//   0x8   SCNTL   RO             count of the last search window, bits [7:0]
//   0x9   SCNTH   RO             count of the last search window, bits [9:8] in [1:0]
//   other         -              read 0; a write is refused and sets wr_err (so is a write to a read-only one)
module ctrl_regs (
    input  logic       clk,
    input  logic       rst_n,
    // APB-style port
    input  logic       psel,
    input  logic       penable,
    input  logic       pwrite,
    input  logic [3:0] paddr,
    input  logic [7:0] pwdata,
    output logic [7:0] prdata,
    // forced band from the pins, loaded at reset release
    input  logic       load_pins,
    input  logic [2:0] force_band,
    // control to the sequencer
    output logic       run,
    output logic       relock,
    output logic       restart,     // pulse
    output logic       clear,       // pulse
    output logic [2:0] fband,
    output logic [3:0] wink,
    output logic [7:0] settle,
    output logic       wr_err,
    // status from the sequencer
    input  logic [7:0] status,
    input  logic [7:0] ferr,
    input  logic [7:0] perr,
    input  logic [7:0] state,
    input  logic [9:0] scnt
);
  logic wr;
  assign wr = psel && penable && pwrite;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      run     <= 1'b1;
      relock  <= 1'b0;
      restart <= 1'b0;
      clear   <= 1'b0;
      fband   <= 3'd0;
      wink    <= 4'd8;
      settle  <= 8'd16;
      wr_err  <= 1'b0;
      prdata  <= 8'h00;
    end else begin
      restart <= 1'b0;
      clear   <= 1'b0;
      if (load_pins) fband <= force_band;
      if (clear) wr_err <= 1'b0;
      if (wr) begin
        case (paddr)
          4'h0: begin
            run     <= pwdata[0];
            relock  <= pwdata[1];
            restart <= pwdata[2];
            clear   <= pwdata[3];
          end
          4'h1:
            if (pwdata > 8'd7) wr_err <= 1'b1;
            else fband <= pwdata[2:0];
          4'h2:
            if (pwdata < 8'd8) begin
              wink   <= 4'd8;
              wr_err <= 1'b1;
            end else if (pwdata > 8'd12) begin
              wink   <= 4'd12;
              wr_err <= 1'b1;
            end else wink <= pwdata[3:0];
          4'h3:
            if (pwdata == 8'd0) begin
              settle <= 8'd1;
              wr_err <= 1'b1;
            end else settle <= pwdata;
          default: wr_err <= 1'b1;
        endcase
      end
      if (psel && !penable && !pwrite)
        case (paddr)
          4'h0:    prdata <= {6'd0, relock, run};
          4'h1:    prdata <= {5'd0, fband};
          4'h2:    prdata <= {4'd0, wink};
          4'h3:    prdata <= settle;
          4'h4:    prdata <= status;
          4'h5:    prdata <= ferr;
          4'h6:    prdata <= perr;
          4'h7:    prdata <= state;
          4'h8:    prdata <= scnt[7:0];
          4'h9:    prdata <= {6'd0, scnt[9:8]};
          default: prdata <= 8'h00;
        endcase
    end
endmodule
