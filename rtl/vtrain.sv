// vtrain: vref centring of every bit at once (docs/logic.md, "vref centring").
// Its description: docs/logic.md ("Notes of the modules", vtrain).
module vtrain
  import chosel_pkg::*;
(
  input  logic                          clk,
  input  logic                          rst_n,
  input  logic                          start,
  /* verilator lint_off SYMRSVDWORD */  // 'abort': the interface's name, also a C++ word
  input  logic                          abort,
  /* verilator lint_on SYMRSVDWORD */
  output logic                          busy,
  output logic                          done,
  output logic                          fail,
  output logic                          wr_en,
  output logic [11:0]                   wr_addr,
  output logic [31:0]                   wr_data,
  input  logic                          cv,
  input  logic [NB-1:0][15:0]           crx,
  input  logic [NB-1:0][15:0]           cex,
  input  logic [NB-1:0][15:0]           cph,
  input  logic [NB-1:0][15:0][2:0]      htrue,
  input  logic [NB-1:0][15:0][2:0]      hdec,
  input  logic [NB-1:0]                 locked,
  input  logic                          settled,
  input  logic [NB-1:0][5:0]            vref_q,
  input  logic [NB-1:0][1:0][3:0][5:0]  dac_q,
  input  logic [NB-1:0][1:0][15:0]      asgn_q,
  input  logic [6:0]                    dly_q,
  input  logic [5:0]                    scanlim_lo,
  input  logic [5:0]                    scanlim_hi,
  output logic [NB-1:0]                 failmask
);

  localparam int NW = VREF_BITS / 16;            // words a code: 64
  localparam int WW = $clog2(NW);
  localparam int GW = $clog2(SETTLE_GUARD + 1);

  typedef enum logic [2:0] {
    S_IDLE, S_WR, S_GUARD, S_WAIT, S_COUNT, S_NEXT, S_RES
  } state_t;

  state_t              state;
  logic [5:0]          v;            // vref code under test
  logic [3:0]          idx;          // write index
  logic [GW-1:0]       gcnt;
  logic [WW-1:0]       wcnt;
  logic [NB-1:0]       err;
  logic [NB-1:0][5:0]  vsave;        // vref at start, for a bit that fails
  logic [NB-1:0][6:0]  cur_len, best_len;
  logic [NB-1:0][5:0]  cur_first, best_first;

  logic [NB-1:0] word_err;
  always_comb begin
    for (int i = 0; i < NB; i++) word_err[i] = (|(crx[i] ^ cex[i])) | ~locked[i];
  end

  // ---- results of the bit being written
  logic [2:0] iw;
  logic [5:0] first_w, last_w, mid_w;
  logic       none_w;
  always_comb begin
    iw      = idx[3:1];
    none_w  = (best_len[iw] == 7'd0);
    first_w = best_first[iw];
    last_w  = best_first[iw] + 6'(best_len[iw] - 7'd1);
    mid_w   = best_first[iw] + 6'((best_len[iw] - 7'd1) >> 1);
  end

  // ---- the write port (zero when not writing)
  always_comb begin
    wr_en   = 1'b0;
    wr_addr = '0;
    wr_data = '0;
    case (state)
      S_WR: begin
        wr_en = 1'b1; wr_addr = A_VREF + {9'd0, idx[2:0]}; wr_data = {26'd0, v};
      end
      S_RES: begin
        wr_en = 1'b1;
        if (!idx[0]) begin
          wr_addr = A_VREF + {9'd0, iw};
          wr_data = {26'd0, none_w ? vsave[iw] : mid_w};
        end else begin
          wr_addr = A_VWIN + {9'd0, iw};
          if (!none_w) wr_data = {18'd0, last_w, 2'd0, first_w};
        end
      end
      default: ;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= S_IDLE;
      busy       <= 1'b0;
      done       <= 1'b0;
      fail       <= 1'b0;
      failmask   <= '0;
      v          <= '0;
      idx        <= '0;
      gcnt       <= '0;
      wcnt       <= '0;
      err        <= '0;
      vsave      <= '0;
      cur_len    <= '0;
      best_len   <= '0;
      cur_first  <= '0;
      best_first <= '0;
    end else begin
      done <= 1'b0;
      if (abort) begin
        state <= S_IDLE;
        busy  <= 1'b0;
      end else if (start) begin
        state      <= S_WR;
        busy       <= 1'b1;
        fail       <= 1'b0;
        failmask   <= '0;
        v          <= '0;
        idx        <= '0;
        vsave      <= vref_q;
        cur_len    <= '0;
        best_len   <= '0;
        cur_first  <= '0;
        best_first <= '0;
      end else begin
        case (state)
          S_WR: begin
            idx <= idx + 4'd1;
            if (idx[2:0] == 3'd7) begin
              state <= S_GUARD;
              gcnt  <= '0;
            end
          end
          S_GUARD: begin
            gcnt <= gcnt + 1'b1;
            if (gcnt == GW'(SETTLE_GUARD - 1)) state <= S_WAIT;
          end
          S_WAIT: begin
            if (settled) begin
              state <= S_COUNT;
              wcnt  <= '0;
              err   <= '0;
            end
          end
          S_COUNT: begin
            if (cv) begin
              err  <= err | word_err;
              wcnt <= wcnt + 1'b1;
              if (wcnt == WW'(NW - 1)) state <= S_NEXT;
            end
          end
          // each bit's run of passing codes; the first of equal runs stays
          S_NEXT: begin
            for (int i = 0; i < NB; i++) begin
              if (!err[i]) begin
                cur_len[i] <= cur_len[i] + 7'd1;
                if (cur_len[i] == 7'd0) cur_first[i] <= v;
                if (cur_len[i] + 7'd1 > best_len[i]) begin
                  best_len[i]   <= cur_len[i] + 7'd1;
                  best_first[i] <= (cur_len[i] == 7'd0) ? v : cur_first[i];
                end
              end else begin
                cur_len[i] <= '0;
              end
            end
            idx <= '0;
            if (v == 6'd63) begin
              state <= S_RES;
            end else begin
              v     <= v + 6'd1;
              state <= S_WR;
            end
          end
          S_RES: begin
            idx <= idx + 4'd1;
            if (!idx[0] && none_w) failmask[iw] <= 1'b1;
            if (idx == 4'd15) begin
              state <= S_IDLE;
              busy  <= 1'b0;
              done  <= 1'b1;
              fail  <= |failmask;
            end
          end
          default: ;
        endcase
      end
    end
  end

  // inputs of the common frame that vref centring does not use
  logic unused;
  assign unused = ^{cph, htrue, hdec, dac_q, asgn_q, dly_q, scanlim_lo, scanlim_hi};

endmodule
