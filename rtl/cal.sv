// cal: offset calibration of every slicer (docs/logic.md, "Calibration").
// Its description: docs/logic.md ("Notes of the modules", cal).
module cal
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

  localparam int NJ = 2 * NB;                    // datapaths, j = {bit, phase}
  localparam int NW = CAL_N / PH_BITS;           // words a trial: 32
  localparam int WW = $clog2(NW);                // word counter: 5 bits
  localparam int OW = $clog2(CAL_N + 1);         // ones count: 9 bits (0..256)
  localparam int GW = $clog2(SETTLE_GUARD + 1);

  typedef enum logic [3:0] {
    S_IDLE, S_CALON, S_ASGN, S_DAC, S_GUARD, S_WAIT, S_COUNT, S_EVAL, S_RES, S_BACK,
    S_CALOFF, S_FGUARD, S_FWAIT
  } state_t;

  state_t                  state;
  logic [1:0]              s;           // slicer under calibration
  logic [5:0]              mask;        // trial bit, one-hot
  logic [4:0]              idx;         // write index
  logic [GW-1:0]           gcnt;
  logic [WW-1:0]           wcnt;
  logic [NJ-1:0][5:0]      code;        // bits kept so far
  logic [NJ-1:0][OW-1:0]   ones;
  logic [NJ-1:0][15:0]     asgn_sv;     // assignments at start, put back at the end

  // ---- the phase's ones in a word: bits of bit i whose tag is p
  function automatic logic [4:0] pop16(input logic [15:0] v);
    logic [4:0] n;
    n = '0;
    for (int k = 0; k < 16; k++) n = n + {4'd0, v[k]};
    return n;
  endfunction

  logic [NJ-1:0][4:0] word_ones;
  always_comb begin
    for (int j = 0; j < NJ; j++) begin
      word_ones[j] = pop16(crx[j/2] & (j % 2 == 1 ? cph[j/2] : ~cph[j/2]));
    end
  end

  // ---- the write port (zero when not writing: rx_byte ORs the modules' ports)
  logic [3:0] jw;      // datapath of a two-writes-a-datapath index
  assign jw = idx[4:1];
  always_comb begin
    wr_en   = 1'b0;
    wr_addr = '0;
    wr_data = '0;
    case (state)
      S_CALON: begin
        wr_en = 1'b1; wr_addr = A_CALSW; wr_data = 32'd1;
      end
      S_ASGN: begin
        wr_en = 1'b1; wr_addr = A_ASGN + {8'd0, idx[3:0]}; wr_data = {16'd0, {8{s}}};
      end
      S_DAC: begin
        wr_en = 1'b1; wr_addr = A_DAC + {6'd0, idx[3:0], s};
        wr_data = {26'd0, code[idx[3:0]] | mask};
      end
      S_RES: begin
        wr_en = 1'b1;
        if (!idx[0]) begin
          wr_addr = A_CALRES + {6'd0, jw, s};
          wr_data = {23'd0, (code[jw] == 6'd0) || (code[jw] == 6'd63), 2'd0, code[jw]};
        end else begin
          wr_addr = A_DAC + {6'd0, jw, s};
          wr_data = {26'd0, code[jw]};
        end
      end
      S_BACK: begin
        wr_en = 1'b1; wr_addr = A_ASGN + {8'd0, idx[3:0]}; wr_data = {16'd0, asgn_sv[idx[3:0]]};
      end
      S_CALOFF: begin
        wr_en = 1'b1; wr_addr = A_CALSW; wr_data = 32'd0;
      end
      default: ;
    endcase
  end

  // ---- sequence
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state    <= S_IDLE;
      busy     <= 1'b0;
      done     <= 1'b0;
      fail     <= 1'b0;
      failmask <= '0;
      s        <= '0;
      mask     <= '0;
      idx      <= '0;
      gcnt     <= '0;
      wcnt     <= '0;
      code     <= '0;
      ones     <= '0;
      asgn_sv  <= '0;
    end else begin
      done <= 1'b0;
      if (abort) begin
        state <= S_IDLE;
        busy  <= 1'b0;
      end else if (start) begin
        state    <= S_CALON;
        busy     <= 1'b1;
        fail     <= 1'b0;
        failmask <= '0;
        s        <= 2'd0;
        asgn_sv  <= asgn_q;
      end else begin
        case (state)
          S_CALON: begin
            state <= S_ASGN;
            idx   <= '0;
          end
          // every history of every bit and phase to slicer s, then the first trial
          S_ASGN: begin
            idx <= idx + 5'd1;
            if (idx[3:0] == 4'd15) begin
              state <= S_DAC;
              idx   <= '0;
              mask  <= 6'b100000;
              code  <= '0;
            end
          end
          S_DAC: begin
            idx <= idx + 5'd1;
            if (idx[3:0] == 4'd15) begin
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
              ones  <= '0;
            end
          end
          S_COUNT: begin
            if (cv) begin
              for (int j = 0; j < NJ; j++) ones[j] <= ones[j] + {{(OW - 5){1'b0}}, word_ones[j]};
              wcnt <= wcnt + 1'b1;
              if (wcnt == WW'(NW - 1)) state <= S_EVAL;
            end
          end
          S_EVAL: begin
            for (int j = 0; j < NJ; j++) begin
              if (ones[j] > OW'(CAL_N / 2)) code[j] <= code[j] | mask;
            end
            mask <= mask >> 1;
            idx  <= '0;
            if (mask == 6'b000001) state <= S_RES;
            else state <= S_DAC;
          end
          // CALRES and DAC of each datapath; a trip code outside 1..62 fails the bit
          S_RES: begin
            idx <= idx + 5'd1;
            if (idx[0] == 1'b0 && (code[jw] == 6'd0 || code[jw] == 6'd63))
              failmask[jw[3:1]] <= 1'b1;
            if (idx == 5'd31) begin
              idx <= '0;
              if (s == 2'd3) begin
                state <= S_BACK;
              end else begin
                s     <= s + 2'd1;
                state <= S_ASGN;
              end
            end
          end
          S_BACK: begin
            idx <= idx + 5'd1;
            if (idx[3:0] == 4'd15) state <= S_CALOFF;
          end
          S_CALOFF: begin
            state <= S_FGUARD;
            gcnt  <= '0;
          end
          S_FGUARD: begin
            gcnt <= gcnt + 1'b1;
            if (gcnt == GW'(SETTLE_GUARD - 1)) state <= S_FWAIT;
          end
          S_FWAIT: begin
            if (settled) begin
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

  // inputs of the common frame that calibration does not use
  logic unused;
  assign unused = ^{cex, htrue, hdec, locked, vref_q, dac_q, dly_q, scanlim_lo, scanlim_hi};

endmodule
