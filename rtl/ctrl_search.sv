// Band search: successive approximation on the three band bits, then the comparison with the neighbour band.
// Each trial band is held for a settling wait (settle x 8 reference cycles) and then counted over one
// 256-cycle window; at 4.0 GHz / 32 against 125 MHz the count is TARGET = 256.  A count at or below the target
// keeps the trial bit set (the band is too slow or right: code 0 is the slowest band), a count above clears it.
// The three windows leave C, the last code whose count did not exceed the target, and every count they took.
// The pair is (C, C + 1), or (6, 7) when C = 7.  The SAR has counted both bands of the pair for every result
// but C = 0, whose band 0 takes a fourth window.  Of the pair, the band whose count is nearer the target wins
// (a tie goes to the lower code).  The search fails, leaving that nearest band, when the counts taken do not
// rise with the band code (each band counted above every slower band counted), or when the pair does not
// bracket the target and the nearer count is more than END_TOL counts from it (no band reaches 4.0 GHz).
module ctrl_search #(
    parameter int W       = 14,
    parameter int TARGET  = 256,
    parameter int END_TOL = 2
) (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         start,      // pulse: begin a search (from any state)
    input  logic         stop,       // abandon the search (the sequencer has left SEARCH)
    input  logic [7:0]   settle,     // settling wait before each window, in units of 8 reference cycles (>= 1)
    input  logic         win_done,
    input  logic [W-1:0] win_count,
    output logic         win_req,
    output logic         busy,
    output logic [2:0]   band,       // trial band while busy, then the chosen one
    output logic         done,       // pulse: band is the result
    output logic         fail,       // with done: the search did not succeed
    output logic [9:0]   last_count  // count of the last window, saturated at 1023
);
  localparam logic [1:0] IDLE = 2'd0, SETTLE = 2'd1, WIN = 2'd2, DECIDE = 2'd3;
  localparam logic [9:0] TGT = 10'(TARGET);

  logic [1:0]  st;
  logic [2:0]  code;        // bits decided so far
  logic [1:0]  bitidx;      // bit under trial (SAR)
  logic        sar_done;    // the three SAR windows are in
  logic [10:0] timer;
  logic [9:0]  c;
  // the counts taken: band and count of each window (at most four)
  logic [2:0]  e_code [4];
  logic [9:0]  e_cnt  [4];
  logic [3:0]  e_ok;
  logic [1:0]  e_n;

  assign c       = (win_count > W'(1023)) ? 10'd1023 : win_count[9:0];
  assign win_req = (st == WIN);
  assign busy    = (st != IDLE);

  // the pair, and what the counts say about it
  logic [2:0] l_code, u_code, near_code;
  logic [9:0] l_cnt, u_cnt, l_dist, u_dist, near_dist;
  logic       l_ok, u_ok, rising, bracket;
  always_comb begin
    l_code = (code == 3'd7) ? 3'd6 : code;
    u_code = l_code + 3'd1;
    l_ok   = 1'b0;
    u_ok   = 1'b0;
    l_cnt  = '0;
    u_cnt  = '0;
    rising = 1'b1;
    for (int i = 0; i < 4; i++) begin
      if (e_ok[i] && e_code[i] == l_code) begin
        l_ok  = 1'b1;
        l_cnt = e_cnt[i];
      end
      if (e_ok[i] && e_code[i] == u_code) begin
        u_ok  = 1'b1;
        u_cnt = e_cnt[i];
      end
      for (int j = 0; j < 4; j++)
        if (e_ok[i] && e_ok[j] && e_code[i] < e_code[j] && e_cnt[i] >= e_cnt[j]) rising = 1'b0;
    end
    l_dist    = (l_cnt > TGT) ? l_cnt - TGT : TGT - l_cnt;
    u_dist    = (u_cnt > TGT) ? u_cnt - TGT : TGT - u_cnt;
    near_code = (l_dist <= u_dist) ? l_code : u_code;
    near_dist = (l_dist <= u_dist) ? l_dist : u_dist;
    bracket   = (l_cnt <= TGT) && (u_cnt > TGT);
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      st         <= IDLE;
      code       <= '0;
      bitidx     <= '0;
      sar_done   <= 1'b0;
      timer      <= '0;
      band       <= '0;
      e_ok       <= '0;
      e_n        <= '0;
      for (int i = 0; i < 4; i++) begin
        e_code[i] <= '0;
        e_cnt[i]  <= '0;
      end
      done       <= 1'b0;
      fail       <= 1'b0;
      last_count <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        code     <= '0;
        bitidx   <= 2'd2;
        sar_done <= 1'b0;
        band     <= 3'b100;
        fail     <= 1'b0;
        e_ok     <= '0;
        e_n      <= '0;
        timer    <= {settle, 3'b000} - 1'b1;
        st       <= SETTLE;
      end else if (stop) begin
        st <= IDLE;
      end else begin
        case (st)
          IDLE: ;
          SETTLE:
            if (timer == '0) st <= WIN;
            else timer <= timer - 1'b1;
          WIN:
            if (win_done) begin
              last_count    <= c;
              e_code[e_n]   <= band;
              e_cnt[e_n]    <= c;
              e_ok[e_n]     <= 1'b1;
              e_n           <= e_n + 1'b1;
              if (!sar_done) begin
                if (c <= TGT) code <= code | (3'b001 << bitidx);
                if (bitidx == 2'd0) begin
                  sar_done <= 1'b1;
                  st       <= DECIDE;
                end else begin
                  bitidx <= bitidx - 1'b1;
                  band   <= ((c <= TGT) ? (code | (3'b001 << bitidx)) : code) | (3'b001 << (bitidx - 1'b1));
                  timer  <= {settle, 3'b000} - 1'b1;
                  st     <= SETTLE;
                end
              end else st <= DECIDE;
            end
          default:  // DECIDE
            if (!l_ok || !u_ok) begin
              // a band of the pair not counted yet (band 0): one more window
              band  <= l_ok ? u_code : l_code;
              timer <= {settle, 3'b000} - 1'b1;
              st    <= SETTLE;
            end else begin
              band <= near_code;
              fail <= !rising || (!bracket && near_dist > 10'(END_TOL));
              done <= 1'b1;
              st   <= IDLE;
            end
        endcase
      end
    end
endmodule
