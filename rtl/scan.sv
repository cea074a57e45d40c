// scan: the pattern-conditioned scan with the S1 rescan (docs/logic.md, "The scan").
// Its description: docs/logic.md ("Notes of the modules", scan).
module scan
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

  localparam int NJ = 2 * NB;                     // datapaths, j = {bit, phase}
  localparam int QW = $clog2(SCAN_N + 16);        // counts: SCAN_N and one word over
  localparam int TW = $clog2(SCAN_STEP_CYC);      // step timer
  localparam int GW = $clog2(SETTLE_GUARD + 1);

  typedef enum logic [3:0] {
    S_IDLE, S_GAP, S_CLOUD, S_WDAC, S_GUARD, S_WAIT, S_COUNT, S_EVAL, S_WEND, S_ADV, S_VREF,
    S_FGUARD, S_FWAIT
  } state_t;

  typedef enum logic [1:0] {M_CEN, M_ZERO, M_INNER} meas_t;

  // passes: the first, the rescan with vref high, with vref low, then vref put back
  localparam logic [1:0] P_FIRST = 2'd0;
  localparam logic [1:0] P_HIGH  = 2'd1;
  localparam logic [1:0] P_LOW   = 2'd2;
  localparam logic [1:0] P_BACK  = 2'd3;

  state_t         state;
  meas_t          ms;
  logic [1:0]     pss;
  logic [3:0]     c;           // cloud
  logic [5:0]     mask;        // trial bit, one-hot
  logic [4:0]     idx;         // write index
  logic [GW-1:0]  gcnt;
  logic [TW-1:0]  tmr;
  logic [NB-1:0][5:0] vsave;   // vref at start

  logic [2:0] h;
  logic       b;
  assign h = c[3:1];
  assign b = c[0];

  // ---- strobes from the sequencer to the datapaths
  logic st_init, st_clr, st_cnt, st_tout, st_eval, st_last, st_wend;
  assign st_init = (state == S_CLOUD);
  assign st_clr  = (state == S_WAIT) && settled;
  assign st_cnt  = (state == S_COUNT) && cv;
  assign st_tout = (state == S_COUNT) && (tmr == TW'(SCAN_STEP_CYC - 1));
  assign st_eval = (state == S_EVAL);
  assign st_last = (mask == 6'b000001);
  assign st_wend = (state == S_WEND) && (idx == 5'd31);

  // ---- per-datapath views for the sequencer and the write port
  logic [NJ-1:0]       selc;     // in this cloud (this pass's rule), sampled at S_CLOUD
  logic [NJ-1:0]       sel;      // in this cloud
  logic [NJ-1:0]       part;     // in this step
  logic [NJ-1:0]       full;     // counts reached
  logic [NJ-1:0]       cz;       // a centre of 0 just found: the code-0 step follows
  logic [NJ-1:0][1:0]  kk;       // the slicer scanned
  logic [NJ-1:0][5:0]  trial;    // its code in this step
  logic [NJ-1:0][5:0]  orig;     // its code before the cloud
  logic [NJ-1:0][31:0] word;     // SCAN of this cloud
  logic [NJ-1:0]       clh_any, cll_any;   // a cloud clipped high / low in the first pass
  logic [NJ-1:0]       lowin;    // fewer than MIN_CLOUDS in reach

  function automatic logic [4:0] pop16(input logic [15:0] v);
    logic [4:0] n;
    n = '0;
    for (int k = 0; k < 16; k++) n = n + {4'd0, v[k]};
    return n;
  endfunction

  for (genvar j = 0; j < NJ; j++) begin : g_dp
    localparam int I = j / 2;
    localparam int P = j % 2;

    logic          sel_r;       // in this cloud
    logic          act;         // still measured in this cloud
    logic          clo;         // code 0 failed too: clipped low
    logic [5:0]    sar, cen, org;
    logic [QW-1:0] qn, on;
    logic [2:0]    nreach;
    logic [15:0]   clh, cll;    // clipped high / low, by cloud, in the first pass

    // the slicer of history h in this phase, and its code now
    logic [1:0] k;
    assign k     = asgn_q[I][P][{h, 1'b0} +: 2];
    assign kk[j] = k;

    // qualifying bits of this word, and their ones
    logic [15:0] q;
    logic [4:0]  nq, no;
    always_comb begin
      for (int n = 0; n < 16; n++)
        q[n] = locked[I] && (cph[I][n] == 1'(P)) && (htrue[I][n] == h) && (hdec[I][n] == h)
               && (cex[I][n] == b);
      nq = pop16(q);
      no = pop16(q & crx[I]);
    end

    // the step's verdict: more than half, all, or none decided 1
    logic ok, okc;
    always_comb begin
      if (ms == M_INNER) ok = b ? (on == qn) : (on == '0);
      else               ok = (on > (qn >> 1));
    end
    assign okc = ok;

    logic [5:0] sar_next;
    assign sar_next = okc ? (sar | mask) : sar;

    assign part[j]  = act && (ms != M_ZERO || cen == 6'd0);
    assign full[j]  = (qn >= QW'(SCAN_N));
    assign cz[j]    = act && (sar_next == 6'd0);
    assign sel[j]   = sel_r;
    assign orig[j]  = org;
    assign trial[j] = (ms == M_ZERO) ? 6'd0 : ((sar | mask) ^ {6{(ms == M_INNER) && !b}});

    always_comb begin
      case (pss)
        P_FIRST: selc[j] = 1'b1;
        P_HIGH:  selc[j] = clh[c];
        P_LOW:   selc[j] = cll[c];
        default: selc[j] = 1'b0;
      endcase
    end

    // this cloud's SCAN word
    logic       reach, chi, clw;
    logic [5:0] inner;
    assign inner = sar ^ {6{!b}};
    assign reach = act && (cen != 6'd0) && (cen != 6'd63);
    assign chi   = act && (cen == 6'd63);
    assign clw   = act && clo;
    assign word[j] = {chi, clw, act, reach, 2'd0, k, 2'd0, vref_q[I], 2'd0,
                      act ? inner : 6'd0, 2'd0, act ? cen : 6'd0};

    assign clh_any[j] = |clh;
    assign cll_any[j] = |cll;
    assign lowin[j]   = (nreach < 3'(MIN_CLOUDS));

    always_ff @(posedge clk or negedge rst_n) begin
      if (!rst_n) begin
        sel_r  <= 1'b0;
        act    <= 1'b0;
        clo    <= 1'b0;
        sar    <= '0;
        cen    <= '0;
        org    <= '0;
        qn     <= '0;
        on     <= '0;
        nreach <= '0;
        clh    <= '0;
        cll    <= '0;
      end else if (start && !abort) begin
        sel_r  <= 1'b0;
        act    <= 1'b0;
        nreach <= '0;
        clh    <= '0;
        cll    <= '0;
      end else begin
        if (st_init) begin
          sel_r <= selc[j];
          act   <= selc[j];
          org   <= dac_q[I][P][k];
          sar   <= '0;
          cen   <= '0;
          clo   <= 1'b0;
        end
        if (st_clr) begin
          qn <= '0;
          on <= '0;
        end
        if (st_cnt && part[j] && !full[j]) begin
          qn <= qn + QW'(nq);
          on <= on + QW'(no);
        end
        if (st_tout && part[j] && !full[j]) act <= 1'b0;
        if (st_eval && part[j]) begin
          case (ms)
            M_CEN: begin
              if (st_last) begin
                cen <= sar_next;
                sar <= '0;
              end else begin
                sar <= sar_next;
              end
            end
            M_ZERO:  clo <= !okc;
            default: sar <= sar_next;
          endcase
        end
        if (st_wend && sel_r) begin
          if (reach && nreach != 3'd7) nreach <= nreach + 3'd1;
          if (pss == P_FIRST) begin
            clh[c] <= chi;
            cll[c] <= clw;
          end
        end
      end
    end
  end

  // bits with a cloud clipped high / low (either phase)
  logic [NB-1:0] has_h, has_l;
  always_comb begin
    for (int i = 0; i < NB; i++) begin
      has_h[i] = clh_any[2 * i] | clh_any[2 * i + 1];
      has_l[i] = cll_any[2 * i] | cll_any[2 * i + 1];
    end
  end

  // ---- the write port (zero when not writing)
  logic [3:0] jd, je;
  assign jd = idx[3:0];
  assign je = idx[4:1];
  always_comb begin
    wr_en   = 1'b0;
    wr_addr = '0;
    wr_data = '0;
    case (state)
      S_WDAC: if (part[jd]) begin
        wr_en = 1'b1; wr_addr = A_DAC + {6'd0, jd, kk[jd]}; wr_data = {26'd0, trial[jd]};
      end
      S_WEND: if (sel[je]) begin
        wr_en = 1'b1;
        if (!idx[0]) begin
          wr_addr = A_SCAN + {4'd0, je, c};
          wr_data = word[je];
        end else begin
          wr_addr = A_DAC + {6'd0, je, kk[je]};
          wr_data = {26'd0, orig[je]};
        end
      end
      S_VREF: begin
        wr_en = 1'b1; wr_addr = A_VREF + {9'd0, idx[2:0]};
        case (pss)
          P_HIGH:  wr_data = {26'd0, has_h[idx[2:0]] ? scanlim_hi : vsave[idx[2:0]]};
          P_LOW:   wr_data = {26'd0, has_l[idx[2:0]] ? scanlim_lo : vsave[idx[2:0]]};
          default: wr_data = {26'd0, vsave[idx[2:0]]};
        endcase
      end
      default: ;
    endcase
  end

  // ---- the sequencer
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state    <= S_IDLE;
      busy     <= 1'b0;
      done     <= 1'b0;
      fail     <= 1'b0;
      failmask <= '0;
      ms       <= M_CEN;
      pss      <= P_FIRST;
      c        <= '0;
      mask     <= '0;
      idx      <= '0;
      gcnt     <= '0;
      tmr      <= '0;
      vsave    <= '0;
    end else begin
      done <= 1'b0;
      if (abort) begin
        state <= S_IDLE;
        busy  <= 1'b0;
      end else if (start) begin
        state    <= S_GAP;
        busy     <= 1'b1;
        fail     <= 1'b0;
        failmask <= '0;
        pss      <= P_FIRST;
        c        <= '0;
        gcnt     <= '0;
        vsave    <= vref_q;
      end else begin
        case (state)
          // a few cycles for the put-back writes to reach dac_q, then the next cloud
          S_GAP: begin
            gcnt <= gcnt + 1'b1;
            if (gcnt == GW'(SETTLE_GUARD - 1)) state <= S_CLOUD;
          end
          S_CLOUD: begin
            idx  <= '0;
            ms   <= M_CEN;
            mask <= 6'b100000;
            if (|selc) state <= S_WDAC;
            else state <= S_ADV;
          end
          S_WDAC: begin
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
            if (!(|part)) state <= S_EVAL;     // every datapath of the cloud dropped out
            else if (settled) begin
              state <= S_COUNT;
              tmr   <= '0;
            end
          end
          S_COUNT: begin
            tmr <= tmr + 1'b1;
            if (&(~part | full) || st_tout) state <= S_EVAL;
          end
          S_EVAL: begin
            idx   <= '0;
            state <= S_WDAC;
            case (ms)
              M_CEN: begin
                if (st_last) begin
                  mask <= 6'b100000;
                  if (|cz) ms <= M_ZERO;
                  else ms <= M_INNER;
                end else begin
                  mask <= mask >> 1;
                end
              end
              M_ZERO: begin
                ms   <= M_INNER;
                mask <= 6'b100000;
              end
              default: begin
                if (st_last) state <= S_WEND;
                else mask <= mask >> 1;
              end
            endcase
          end
          // SCAN and the put-back of each datapath of the cloud
          S_WEND: begin
            idx <= idx + 5'd1;
            if (idx == 5'd31) state <= S_ADV;
          end
          // next cloud, or the next pass
          S_ADV: begin
            gcnt <= '0;
            idx  <= '0;
            if (c != 4'd15) begin
              c     <= c + 4'd1;
              state <= S_GAP;
            end else begin
              c     <= '0;
              state <= S_VREF;
              if (pss == P_FIRST && (|has_h)) pss <= P_HIGH;
              else if (pss != P_LOW && (|has_l)) pss <= P_LOW;
              else pss <= P_BACK;
            end
          end
          S_VREF: begin
            idx <= idx + 5'd1;
            if (idx[2:0] == 3'd7) begin
              gcnt <= '0;
              if (pss == P_BACK) state <= S_FGUARD;
              else state <= S_GAP;
            end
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
              for (int i = 0; i < NB; i++) failmask[i] <= lowin[2 * i] | lowin[2 * i + 1];
              fail  <= |lowin;
            end
          end
          default: ;
        endcase
      end
    end
  end

  // inputs of the common frame that the scan does not use
  logic unused;
  assign unused = ^{dly_q};

endmodule
