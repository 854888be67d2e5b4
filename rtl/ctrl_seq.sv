// Sequencer: OFF -> BIAS -> SEARCH -> ACQUIRE -> LOCKED, with LOST, FAIL (search_fail, loop open) and REFWAIT
// (reference lost).  Every output is a flop loaded from the next state, so none glitches.
//
//   state    pd pre pfd_rst div_rstb lock   leaves
//   OFF      1  1   1       0        0      run: BIAS (strap: ACQUIRE with the forced band)
//   BIAS     0  1   1       0        0      after BIAS_CYC cycles (bias 1 us + oscillator 0.5 us): SEARCH
//   SEARCH   0  1   1       1        0      search done: ACQUIRE with its band; search_fail: FAIL
//   ACQUIRE  0  0   1 / 0   0 / 1    0      pfd_rst high and div_rstb low for ACQ_RST cycles, both released on
//                                           one reference edge; QUAL cycles in a row with no pe_flag, and the
//                                           last monitor window (opened MON_WAIT cycles after the release and
//                                           after the last flag) within +-1 count: LOCKED; ACQ_MAX cycles
//                                           without: LOST
//   LOCKED   0  0   0       1        1      a monitor window (opened in LOCKED) with more than FLAG_LIMIT
//                                           flags or a frequency error beyond +-1 count: LOST
//   LOST     0  0   0       1        0      relock: a new search (strap: ACQUIRE)
//   FAIL     0  1   1       1        0      restart or reset only
//   REFWAIT  0  -   1       1        0      the reference back: ACQUIRE if band_valid, else SEARCH (RC-1);
//                                           pre holds what it was (1 while no band is valid)
// ref_lost (from the fb-clocked detector, through two refclk flops) sends SEARCH, ACQUIRE, LOCKED and LOST to
// REFWAIT; the detector's asynchronous copy forces pfd_rst high and lock low at the pins at once, outside this
// block.  REFWAIT is entered on the third or fourth refclk edge after the detector trips (the third after a
// stopped reference returns), and left on the third or fourth after it clears.  A decision in the edges before
// uses no count taken over the loss (RC-1): a window open over it ends no sooner than DRAIN (8) edges after its
// enable falls, and the REFWAIT entry kills it first.  restart starts a new acquisition from any state but OFF;
// run low goes to OFF from any state.
module ctrl_seq #(
    parameter int BIAS_CYC = 188,    // 1.5 us at 125 MHz
    parameter int ACQ_RST  = 4,      // div_rstb low in ACQUIRE (>= 2)
    parameter int MON_WAIT = 4,      // ACQUIRE's first monitor window opens this many cycles after the release
    parameter int QUAL     = 256,    // 2.05 us with no pe_flag
    parameter int ACQ_MAX  = 8000    // 64 us
) (
    input  logic       clk,
    input  logic       rst_n,
    // pins
    input  logic       force_acq,    // strap, sampled at reset release
    input  logic [2:0] force_band,   // forced band pins, taken at reset release
    // registers
    input  logic       run,
    input  logic       relock,
    input  logic       restart,
    input  logic       clear,
    input  logic [2:0] fband,
    // detectors
    input  logic       ref_lost,     // refclk domain, synchronised (two refclk flops)
    input  logic       flag,         // pe_flag, synchronised
    // band search
    input  logic       srch_done,
    input  logic       srch_fail,
    input  logic [2:0] srch_band,
    output logic       srch_start,
    output logic       srch_stop,
    // monitor
    input  logic       mon_result,
    input  logic       mon_freq_bad,
    input  logic       mon_flags_bad,
    input  logic       win_started,
    output logic       win_kill,
    output logic       owner_search,
    output logic       mon_active,
    // state and outputs
    output logic       started,      // low from reset until the first edge after the synchronised release
    output logic       strap,
    output logic [2:0] state,
    output logic       pd,
    output logic       pre,
    output logic       pfd_rst,
    output logic       div_rstb,
    output logic       acq,          // in ACQUIRE (a flop): the pins' release waits for the falling edge there
    output logic [2:0] band,
    output logic       lock,
    output logic       lost,
    output logic       search_fail,
    output logic       band_valid
);
  localparam logic [2:0] OFF = 3'd0, BIAS = 3'd1, SEARCH = 3'd2, ACQUIRE = 3'd3,
                         LOCKED = 3'd4, LOST = 3'd5, FAIL = 3'd6, REFWAIT = 3'd7;

  logic [12:0] cnt, cnt_d;
  logic [8:0]  qual, qual_d;
  logic [2:0]  state_d, band_d;
  logic        bv_d, sf_d, lost_d;
  logic        go_search, go_acq;
  logic        strap_now;
  logic [2:0]  fband_now;
  logic        released_d;
  logic        mon_armed;
  logic        freq_ok;

  assign strap_now    = started ? strap : force_acq;
  assign fband_now    = started ? fband : force_band;
  assign owner_search = (state == SEARCH);
  // the monitor runs in ACQUIRE from MON_WAIT cycles after the divider's release (DR-37): fb's first edge comes
  // 2-4 ns after the release, and on fb's first run after reset its first two edges release the fb-domain reset,
  // which holds the enable's two fb flops.  Opened 4.5 periods (36 ns) after the release, past fb's second edge
  // (about 14 ns at 103 MHz), the first window counts every fb edge in it and can qualify lock
  assign mon_active   = (state == ACQUIRE && cnt >= 13'(ACQ_RST + MON_WAIT)) || (state == LOCKED)
                        || (state == LOST) || (state == FAIL);
  assign srch_stop    = (state != SEARCH);

  always_comb begin
    state_d   = state;
    cnt_d     = (cnt == '1) ? cnt : cnt + 1'b1;
    band_d    = band;
    bv_d      = band_valid;
    sf_d      = search_fail;
    lost_d    = lost && !clear;
    go_search = 1'b0;
    go_acq    = 1'b0;
    case (state)
      OFF:
        if (run) begin
          if (strap_now) begin
            go_acq = 1'b1;
            band_d = fband_now;
            bv_d   = 1'b1;
          end else begin
            state_d = BIAS;
            cnt_d   = '0;
          end
        end
      BIAS:
        if (cnt >= 13'(BIAS_CYC - 1)) go_search = 1'b1;
      SEARCH: begin
        band_d = srch_band;
        if (srch_done) begin
          if (srch_fail) begin
            state_d = FAIL;
            sf_d    = 1'b1;
          end else begin
            go_acq = 1'b1;
            bv_d   = 1'b1;
          end
        end
      end
      ACQUIRE:
        if (cnt >= 13'(ACQ_RST) && qual >= 9'(QUAL - 1) && !flag && freq_ok) state_d = LOCKED;
        else if (cnt >= 13'(ACQ_MAX)) begin
          state_d = LOST;
          lost_d  = 1'b1;
        end
      LOCKED:
        if (mon_result && mon_armed && (mon_freq_bad || mon_flags_bad)) begin
          state_d = LOST;
          lost_d  = 1'b1;
        end
      LOST:
        if (relock) begin
          if (strap) begin
            go_acq = 1'b1;
            band_d = fband;
            bv_d   = 1'b1;
          end else go_search = 1'b1;
        end
      REFWAIT:
        if (!ref_lost) begin
          if (band_valid) go_acq = 1'b1;
          else go_search = 1'b1;
        end
      default: ;  // FAIL
    endcase
    if (restart && state != OFF) begin
      go_acq    = strap;
      go_search = !strap;
      if (strap) begin
        band_d = fband;
        bv_d   = 1'b1;
      end
    end
    if (ref_lost && (state == SEARCH || state == ACQUIRE || state == LOCKED || state == LOST)) begin
      go_acq    = 1'b0;
      go_search = 1'b0;
      state_d   = REFWAIT;
      band_d    = band;
      bv_d      = band_valid;
      sf_d      = search_fail;
    end
    if (!run) begin
      go_acq    = 1'b0;
      go_search = 1'b0;
      state_d   = OFF;
      band_d    = band;
      bv_d      = band_valid;
    end
    if (go_search) begin
      state_d = SEARCH;
      bv_d    = 1'b0;
      sf_d    = 1'b0;
      cnt_d   = '0;
    end
    if (go_acq) begin
      state_d = ACQUIRE;
      cnt_d   = '0;
    end
    released_d = (state_d == ACQUIRE) && (cnt_d >= 13'(ACQ_RST));
    if (state == ACQUIRE && state_d == ACQUIRE && released_d && !flag) qual_d = (qual >= 9'(QUAL)) ? qual : qual + 1'b1;
    else qual_d = '0;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      started     <= 1'b0;
      strap       <= 1'b0;
      state       <= OFF;
      cnt         <= '0;
      qual        <= '0;
      band        <= '0;
      band_valid  <= 1'b0;
      search_fail <= 1'b0;
      lost        <= 1'b0;
      srch_start  <= 1'b0;
      win_kill    <= 1'b0;
      mon_armed   <= 1'b0;
      freq_ok     <= 1'b0;
      pd          <= 1'b1;
      pre         <= 1'b1;
      pfd_rst     <= 1'b1;
      div_rstb    <= 1'b0;
      acq         <= 1'b0;
      lock        <= 1'b0;
    end else begin
      if (!started) begin
        started <= 1'b1;
        strap   <= force_acq;
      end
      state       <= state_d;
      cnt         <= cnt_d;
      qual        <= qual_d;
      band        <= band_d;
      band_valid  <= bv_d;
      search_fail <= sf_d;
      lost        <= lost_d;
      srch_start  <= go_search;
      // in ACQUIRE a flag also restarts the monitor's window, so that the window that qualifies lock follows
      // the last flag, as the no-flag count does
      win_kill    <= (state_d != state) || go_acq || go_search || (state == ACQUIRE && flag);
      mon_armed   <= (state_d == state) && (state == LOCKED) && (mon_armed || win_started);
      if (state_d != ACQUIRE || go_acq) freq_ok <= 1'b0;
      else if (mon_result) freq_ok <= !(mon_freq_bad || mon_flags_bad);
      acq         <= (state_d == ACQUIRE);
      pd          <= (state_d == OFF);
      pre         <= (state_d == OFF) || (state_d == BIAS) || (state_d == SEARCH) || (state_d == FAIL)
                     || (state_d == REFWAIT && !bv_d);
      pfd_rst     <= !((state_d == LOCKED) || (state_d == LOST) || released_d);
      div_rstb    <= !((state_d == OFF) || (state_d == BIAS) || (state_d == ACQUIRE && !released_d));
      lock        <= (state_d == LOCKED);
    end
endmodule
