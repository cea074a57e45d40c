// prbs_chk: one DQ bit's PRBS7 flywheel (R1), control domain (ctl_clk), a 16-bit word a cycle.
// Its description: docs/logic.md ("Notes of the modules", prbs_chk).
module prbs_chk (
  input  logic             clk,         // ctl_clk
  input  logic             rst_n,       // control domain reset
  input  logic             reseed,      // pulse from centre, after a delay-code change
  input  logic             wv,          // a word popped from the FIFO this cycle
  input  logic [15:0]      wd,          // the word, bit 15 oldest
  input  logic             wph,         // phase of bit 15
  output logic             cv,          // a word is presented this cycle
  output logic [15:0]      crx,         // bits received
  output logic [15:0]      cex,         // bits sent (the flywheel's prediction)
  output logic [15:0]      cph,         // phase of each bit
  output logic [15:0][2:0] htrue,       // history from the bits sent
  output logic [15:0][2:0] hdec,        // history from the bits received
  output logic             locked
);

  localparam int LOCK_MAX_ERR = chosel_pkg::LOCK_MAX_ERR;    // 10
  localparam int LOCK_WORDS   = chosel_pkg::LOCK_BITS / 16;  // 64 words of 16 bits
  localparam int WCW          = $clog2(LOCK_WORDS);          // word counter
  localparam int ECW          = $clog2(LOCK_MAX_ERR + 2);    // error counter, saturating at the limit + 1

  typedef enum logic [1:0] { SEED, CHECK, LOCK } st_t;
  st_t            st;
  logic [6:0]     lfsr;          // d[n-7] at [6] .. d[n-1] at [0]
  logic [WCW-1:0] wcnt;          // words checked in this attempt
  logic [ECW-1:0] ecnt;          // errors in this attempt, saturating at LOCK_MAX_ERR + 1
  logic           seen1, seen0;  // a one, a zero received in this attempt
  logic [2:0]     rx_last;       // the previous word's last three bits received, [0] newest
  logic [2:0]     ex_last;       // and sent

  // ---- the word's prediction: 16 steps of the PRBS7 recurrence from state s, bit 15 first
  function automatic logic [15:0] prbs7_word(input logic [6:0] s);
    logic [22:0] x;
    x = {s, 16'd0};
    for (int k = 15; k >= 0; k--)
      x[k] = x[k + 6] ^ x[k + 7];
    return x[15:0];
  endfunction
  wire [15:0] pred = prbs7_word(lfsr);

  wire seeding = reseed || (st == SEED);

  // ---- this word's errors and the attempt's totals
  function automatic logic [4:0] popcount16(input logic [15:0] v);
    logic [4:0] n;
    n = '0;
    for (int k = 0; k < 16; k++)
      n = n + {4'd0, v[k]};
    return n;
  endfunction
  wire [4:0]     nerr = popcount16(wd ^ pred);                     // 0..16
  wire [4:0]     esum = {{(5 - ECW){1'b0}}, ecnt} + nerr;          // at most 11 + 16
  wire [ECW-1:0] ecnt_n = (esum > 5'(LOCK_MAX_ERR)) ? ECW'(LOCK_MAX_ERR + 1) : esum[ECW-1:0];
  wire seen1_n = seen1 | (|wd);
  wire seen0_n = seen0 | ~(&wd);
  wire last    = (wcnt == WCW'(LOCK_WORDS - 1));
  wire pass    = (ecnt_n <= ECW'(LOCK_MAX_ERR)) && seen1_n && seen0_n;

  // ---- the bits sent this word and the histories across the word boundary
  wire [15:0] sent   = seeding ? wd : pred;
  wire [18:0] ext_rx = {rx_last, wd};      // [16] is the previous word's last bit
  wire [18:0] ext_ex = {ex_last, sent};

  // bit k's history {d[n-1], d[n-2], d[n-3]} from bits k+1, k+2, k+3 of the extended word
  function automatic logic [47:0] hist3(input logic [18:0] e);
    logic [47:0] h;
    for (int k = 0; k < 16; k++)
      h[3*k +: 3] = {e[k + 1], e[k + 2], e[k + 3]};
    return h;
  endfunction

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      st      <= SEED;
      lfsr    <= '0;
      wcnt    <= '0;
      ecnt    <= '0;
      seen1   <= 1'b0;
      seen0   <= 1'b0;
      locked  <= 1'b0;
      rx_last <= '0;
      ex_last <= '0;
      cv      <= 1'b0;
      crx     <= '0;
      cex     <= '0;
      cph     <= '0;
      htrue   <= '0;
      hdec    <= '0;
    end else begin
      cv <= wv;
      if (reseed) begin
        st     <= SEED;
        locked <= 1'b0;
      end
      if (wv) begin
        // the flywheel
        if (seeding) begin
          lfsr   <= wd[6:0];
          st     <= CHECK;
          locked <= 1'b0;
          wcnt   <= '0;
          ecnt   <= '0;
          seen1  <= 1'b0;
          seen0  <= 1'b0;
        end else begin
          lfsr <= pred[6:0];
          if (st == CHECK) begin
            wcnt  <= wcnt + 1'b1;
            ecnt  <= ecnt_n;
            seen1 <= seen1_n;
            seen0 <= seen0_n;
            if (last) begin
              if (pass) st <= LOCK;
              else      st <= SEED;
              locked <= pass;
            end
          end
        end
        // the word handed on
        rx_last <= wd[2:0];
        ex_last <= sent[2:0];
        crx     <= wd;
        cex     <= sent;
        cph     <= wph ? 16'hAAAA : 16'h5555;   // bit 15 has wph, and phases alternate
        htrue   <= hist3(ext_ex);
        hdec    <= hist3(ext_rx);
      end
    end

endmodule
