// Band search: successive approximation on the three band bits, then one comparison with the neighbour band.
// Each trial band is held for a settling wait (settle x 8 reference cycles) and then counted over one
// 256-cycle window; at 4.0 GHz / 32 against 125 MHz the count is TARGET = 256.  A count at or below the target
// keeps the trial bit set (the band is too slow or right: code 0 is the slowest band), a count above clears it.
// After three windows the search has measured one of C and C + 1, where C is the last code whose count did
// not exceed the target; the fourth window measures the other (C = 7: band 6).  Of the two, the band whose
// count is nearer the target wins (a tie goes to the lower code).  The search fails, leaving that nearest band,
// when the upper band's count is not above the lower's (counts that do not rise with frequency), or when the
// pair does not bracket the target and the nearer count is more than END_TOL counts from it.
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

  logic [1:0]  st;
  logic [2:0]  code;      // bits decided so far
  logic [1:0]  bitidx;    // bit under trial (SAR)
  logic        neigh;     // the fourth window: the neighbour band
  logic [10:0] timer;
  logic [2:0]  code_a;    // band measured by the last SAR window, and its count
  logic [9:0]  cnt_a;
  logic [2:0]  code_b;    // the neighbour band and its count
  logic [9:0]  cnt_b;
  logic [9:0]  c;

  assign c       = (win_count > W'(1023)) ? 10'd1023 : win_count[9:0];
  assign win_req = (st == WIN);
  assign busy    = (st != IDLE);

  // decision on the pair (lower code l, upper code u)
  logic [2:0] l_code, u_code, near_code;
  logic [9:0] l_cnt, u_cnt;
  logic [9:0] l_dist, u_dist, near_dist;
  logic       rising, bracket;
  always_comb begin
    if (code_a < code_b) begin
      l_code = code_a; l_cnt = cnt_a; u_code = code_b; u_cnt = cnt_b;
    end else begin
      l_code = code_b; l_cnt = cnt_b; u_code = code_a; u_cnt = cnt_a;
    end
    l_dist    = (l_cnt > 10'(TARGET)) ? l_cnt - 10'(TARGET) : 10'(TARGET) - l_cnt;
    u_dist    = (u_cnt > 10'(TARGET)) ? u_cnt - 10'(TARGET) : 10'(TARGET) - u_cnt;
    near_code = (l_dist <= u_dist) ? l_code : u_code;
    near_dist = (l_dist <= u_dist) ? l_dist : u_dist;
    rising    = (u_cnt > l_cnt);
    bracket   = (l_cnt <= 10'(TARGET)) && (u_cnt > 10'(TARGET));
  end

  // the neighbour of the SAR's result
  logic [2:0] sar_c, nb;
  always_comb begin
    sar_c = (c > 10'(TARGET)) ? code : (code | (3'b001 << bitidx));  // code after this window's decision
    if (c > 10'(TARGET)) nb = sar_c;                   // measured C + 1: measure C
    else nb = (sar_c == 3'd7) ? 3'd6 : sar_c + 3'd1;   // measured C: measure C + 1 (C = 7: band 6)
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      st         <= IDLE;
      code       <= '0;
      bitidx     <= '0;
      neigh      <= 1'b0;
      timer      <= '0;
      band       <= '0;
      code_a     <= '0;
      cnt_a      <= '0;
      code_b     <= '0;
      cnt_b      <= '0;
      done       <= 1'b0;
      fail       <= 1'b0;
      last_count <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        code   <= '0;
        bitidx <= 2'd2;
        neigh  <= 1'b0;
        band   <= 3'b100;
        fail   <= 1'b0;
        timer  <= {settle, 3'b000} - 1'b1;
        st     <= SETTLE;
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
              last_count <= c;
              if (!neigh) begin
                code <= sar_c;
                if (bitidx == 2'd0) begin
                  code_a <= band;
                  cnt_a  <= c;
                  neigh  <= 1'b1;
                  band   <= nb;
                end else begin
                  bitidx <= bitidx - 1'b1;
                  band   <= sar_c | (3'b001 << (bitidx - 1'b1));
                end
                timer <= {settle, 3'b000} - 1'b1;
                st    <= SETTLE;
              end else begin
                code_b <= band;
                cnt_b  <= c;
                st     <= DECIDE;
              end
            end
          default: begin  // DECIDE
            band <= near_code;
            fail <= !rising || (!bracket && near_dist > 10'(END_TOL));
            done <= 1'b1;
            st   <= IDLE;
          end
        endcase
      end
    end
endmodule
