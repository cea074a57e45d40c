// centre: the DQS delay sweeps (docs/logic.md, "Delay sweeps" and "A delay-code change").
// Its description: docs/logic.md ("Notes of the modules", centre).
module centre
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
  input  logic                          mode,
  input  logic [1:0]                    slot,
  output logic                          reseed,
  output logic [6:0]                    chosen
);

  localparam int CW = $clog2(2 * DLY_GAP_CYC + 3);   // change-sequence counter
  localparam int WW = $clog2(LOCK_WORDS + 1);        // word counter (lock wait, error count)
  localparam int GW = $clog2(SETTLE_GUARD + 1);
  localparam int NERR = CENTRE_BITS / 16;            // words counted for errors: 128

  // the change sequence's writes, by its counter
  localparam logic [CW-1:0] C_GATE  = CW'(0);
  localparam logic [CW-1:0] C_CODE  = CW'(DLY_GAP_CYC);
  localparam logic [CW-1:0] C_RST   = CW'(DLY_GAP_CYC + 1);
  localparam logic [CW-1:0] C_REL   = CW'(2 * DLY_GAP_CYC + 1);
  localparam logic [CW-1:0] C_EN    = CW'(2 * DLY_GAP_CYC + 2);

  typedef enum logic [3:0] {
    S_IDLE, S_CLR, S_GUARD, S_WAIT, S_CHG, S_DISC, S_RESEED, S_LOCK, S_ERR, S_NEXT, S_RES
  } state_t;

  state_t         state;
  logic           md;           // mode, held
  logic [1:0]     sl;           // slot, held
  logic           fin;          // the change sets the chosen code (the last lock wait)
  logic [6:0]     code;         // code under test, or the chosen code
  logic [CW-1:0]  cc;
  logic [WW-1:0]  wcnt;
  logic [GW-1:0]  gcnt;
  logic [1:0]     clr;          // next CENTRE register to clear
  logic           err;          // an error seen at this code
  logic           pass;
  // the longest run of passing codes
  logic [7:0]     cur_len, best_len;
  logic [6:0]     cur_first, best_first;

  logic [6:0] best_last, mid;
  assign best_last = best_first + 7'(best_len - 8'd1);
  assign mid       = best_first + 7'((best_len - 8'd1) >> 1);

  logic word_err;
  always_comb begin
    word_err = 1'b0;
    for (int i = 0; i < NB; i++) word_err = word_err | (|(crx[i] ^ cex[i]));
  end

  // ---- the write port (zero when not writing)
  always_comb begin
    wr_en   = 1'b0;
    wr_addr = '0;
    wr_data = '0;
    case (state)
      S_CLR: begin
        wr_en = 1'b1; wr_addr = A_CENTRE0 + {10'd0, clr};
      end
      S_CHG: begin
        case (cc)
          C_GATE: begin wr_en = 1'b1; wr_addr = A_LANECTL; wr_data = 32'b101; end
          C_CODE: begin wr_en = 1'b1; wr_addr = A_DLY;     wr_data = {25'd0, code}; end
          C_RST:  begin wr_en = 1'b1; wr_addr = A_LANECTL; wr_data = 32'b001; end
          C_REL:  begin wr_en = 1'b1; wr_addr = A_LANECTL; wr_data = 32'b101; end
          C_EN:   begin wr_en = 1'b1; wr_addr = A_LANECTL; wr_data = 32'b111; end
          default: ;
        endcase
      end
      S_RES: begin
        wr_en = 1'b1; wr_addr = A_CENTRE0 + {10'd0, sl};
        if (best_len != 8'd0) wr_data = {9'd0, best_last, 1'b0, best_first, 1'b0, mid};
      end
      default: ;
    endcase
  end

  assign reseed = (state == S_RESEED);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= S_IDLE;
      busy       <= 1'b0;
      done       <= 1'b0;
      fail       <= 1'b0;
      chosen     <= '0;
      md         <= 1'b0;
      sl         <= '0;
      fin        <= 1'b0;
      code       <= '0;
      cc         <= '0;
      wcnt       <= '0;
      gcnt       <= '0;
      clr        <= '0;
      err        <= 1'b0;
      pass       <= 1'b0;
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
        busy       <= 1'b1;
        fail       <= 1'b0;
        md         <= mode;
        sl         <= slot;
        fin        <= 1'b0;
        code       <= '0;
        cur_len    <= '0;
        best_len   <= '0;
        cur_first  <= '0;
        best_first <= '0;
        clr        <= slot + 2'd1;
        gcnt       <= '0;
        if (slot >= 2'd2) state <= S_GUARD;
        else state <= S_CLR;
      end else begin
        case (state)
          // CENTRE registers of later slots to 0
          S_CLR: begin
            clr <= clr + 2'd1;
            if (clr == 2'd2) state <= S_GUARD;
          end
          S_GUARD: begin
            gcnt <= gcnt + 1'b1;
            if (gcnt == GW'(SETTLE_GUARD - 1)) state <= S_WAIT;
          end
          S_WAIT: begin
            if (settled) begin
              state <= S_CHG;
              cc    <= '0;
            end
          end
          S_CHG: begin
            cc <= cc + 1'b1;
            if (cc == C_EN) begin
              state <= S_DISC;
              wcnt  <= '0;
            end
          end
          S_DISC: begin
            if (cv) begin
              wcnt <= wcnt + 1'b1;
              if (wcnt == WW'(DISCARD_WORDS - 1)) state <= S_RESEED;
            end
          end
          S_RESEED: begin
            state <= S_LOCK;
            wcnt  <= '0;
          end
          // every bit locked (looked at from the second word on, when the re-seed has
          // cleared the old lock), or the attempts used up
          S_LOCK: begin
            if (cv) wcnt <= wcnt + 1'b1;
            if ((&locked) && wcnt >= WW'(2)) begin
              if (fin) begin
                state  <= S_IDLE;
                busy   <= 1'b0;
                done   <= 1'b1;
              end else if (md) begin
                state <= S_ERR;
                wcnt  <= '0;
                err   <= 1'b0;
              end else begin
                state <= S_NEXT;
                pass  <= 1'b1;
              end
            end else if (wcnt == WW'(LOCK_WORDS)) begin
              if (fin) begin
                state <= S_IDLE;
                busy  <= 1'b0;
                done  <= 1'b1;
                fail  <= 1'b1;
              end else begin
                state <= S_NEXT;
                pass  <= 1'b0;
              end
            end
          end
          S_ERR: begin
            if (cv) begin
              wcnt <= wcnt + 1'b1;
              err  <= err | word_err;
              if (wcnt == WW'(NERR - 1)) begin
                state <= S_NEXT;
                pass  <= ~(err | word_err);
              end
            end
          end
          // the run of passing codes; the first of equal runs stays
          S_NEXT: begin
            if (pass) begin
              cur_len <= cur_len + 8'd1;
              if (cur_len == 8'd0) cur_first <= code;
              if (cur_len + 8'd1 > best_len) begin
                best_len   <= cur_len + 8'd1;
                best_first <= (cur_len == 8'd0) ? code : cur_first;
              end
            end else begin
              cur_len <= '0;
            end
            if (code == 7'd127) begin
              state <= S_RES;
            end else begin
              code  <= code + 7'd1;
              state <= S_CHG;
              cc    <= '0;
            end
          end
          S_RES: begin
            if (best_len == 8'd0) begin
              state <= S_IDLE;
              busy  <= 1'b0;
              done  <= 1'b1;
              fail  <= 1'b1;
            end else begin
              code   <= mid;
              chosen <= mid;
              fin    <= 1'b1;
              state  <= S_CHG;
              cc     <= '0;
            end
          end
          default: ;
        endcase
      end
    end
  end

  // inputs of the common frame that the sweeps do not use
  logic unused;
  assign unused = ^{cph, htrue, hdec, vref_q, dac_q, asgn_q, dly_q, scanlim_lo, scanlim_hi};

endmodule
