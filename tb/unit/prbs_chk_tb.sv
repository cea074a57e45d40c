// prbs_chk_tb: the PRBS7 flywheel, self-checking (Icarus Verilog, iverilog -g2012).
//
// Words go in on ctl_clk with idle cycles between some of them (a fixed pseudo-random pattern,
// as the FIFO gives them). Two kinds of check:
// - every cycle, against a bit-serial model of the logic's design ("prbs_chk: the flywheel"): cv one
//   cycle after the word; the bits received, the bits sent, each bit's phase; each bit's history
//   4 d[n-1] + 2 d[n-2] + d[n-3] from the bits sent and from the bits received, taken across word
//   boundaries from a list of every bit so far; locked;
// - the cases' own counts, which do not use the model: a clean PRBS7 locks with the 64th word
//   after the seed; a lock stays through slipped and noisy words and the flywheel keeps
//   predicting the stream it locked on (the bits sent are that stream's); only a re-seed drops
//   it, and the next word seeds it; a re-seed in the cycle of a word seeds from that word; 11
//   errors in an attempt do not lock, 10 do; an inverted PRBS7 and all zeros never lock.
// Not told apart by any stimulus: the rule that zeros must have been received. With at most 10
// errors against a PRBS7 prediction over 1024 bits, zeros are always received (the prediction
// from a non-zero seed is half zeros, from a zero seed all zeros).
// Prints `prbs_chk: PASS` or `FAIL <case>: ...` lines and ends through $fatal.
`timescale 1ns / 1ps
module prbs_chk_tb;

  localparam int LOCK_WORDS = chosel_pkg::LOCK_BITS / 16;   // 64
  localparam int MAX_ERR    = chosel_pkg::LOCK_MAX_ERR;      // 10

  logic clk = 1'b0, rst_n = 1'b0;
  always #5.0 clk = ~clk;

  logic             reseed = 1'b0, wv = 1'b0, wph = 1'b0;
  logic [15:0]      wd = '0;
  logic             cv, locked;
  logic [15:0]      crx, cex, cph;
  logic [15:0][2:0] htrue, hdec;
  prbs_chk dut (.*);

  // ---- the true PRBS7 stream, bit-serial: d[n] = d[n-6] xor d[n-7]
  // 16 bits on from register s: {the register after them, the bits (bit 15 first)}
  function automatic logic [22:0] prbs_adv(input logic [6:0] s);
    logic [15:0] w;
    for (int k = 15; k >= 0; k--) begin
      w[k] = s[5] ^ s[6];
      s    = {s[5:0], w[k]};
    end
    return {s, w};
  endfunction
  logic [6:0] g;                         // the true stream's register
  function automatic logic [15:0] true_word();
    logic [15:0] w;
    {g, w} = prbs_adv(g);
    return w;
  endfunction

  // ---- the model
  int         m_st = 0;                  // 0 seed, 1 check, 2 locked
  logic [6:0] m_reg = '0;                // the flywheel's register, [0] newest
  int         m_words = 0, m_err = 0;
  bit         m_one = 0, m_zero = 0;
  bit         rx_bits [$];               // every bit received, oldest first
  bit         ex_bits [$];               // every bit sent

  // expected outputs of the cycle just driven
  bit          e_cv = 0, e_locked = 0;
  logic [15:0] e_rx, e_ex, e_ph;
  logic [47:0] e_ht, e_hd;

  int    nfail = 0;
  string cname = "reset";
  task automatic fail(input string msg);
    $display("FAIL %s: %s", cname, msg);
    nfail++;
    if (nfail >= 20) begin
      $display("prbs_chk: FAIL (stopped at %0d failed checks)", nfail);
      $fatal(1, "prbs_chk: failed");
    end
  endtask

  // bit n's history {d[n-1], d[n-2], d[n-3]} from the bits sent (sent = 1) or received
  function automatic logic [2:0] hist(input bit from_sent, input int n);
    logic [2:0] h;
    for (int j = 1; j <= 3; j++)
      if (n - j < 0)      h[3 - j] = 1'b0;
      else if (from_sent) h[3 - j] = ex_bits[n - j];
      else                h[3 - j] = rx_bits[n - j];
    return h;
  endfunction

  // one cycle: check the outputs of the previous one, then drive this one's inputs
  int word_no = 0;                       // words since the case's last seed
  int lock_word = -1;                    // word_no of the first cv with locked = 1
  task automatic cycle(input bit v, input logic [15:0] d, input bit ph, input bit rs);
    logic [15:0] sent;
    int n0;
    @(negedge clk);
    // check
    if (cv !== e_cv) fail($sformatf("cv %b, expected %b", cv, e_cv));
    if (locked !== e_locked) fail($sformatf("locked %b, expected %b", locked, e_locked));
    if (e_cv) begin
      if (crx !== e_rx)   fail($sformatf("crx %h, expected %h", crx, e_rx));
      if (cex !== e_ex)   fail($sformatf("cex %h, expected %h", cex, e_ex));
      if (cph !== e_ph)   fail($sformatf("cph %h, expected %h", cph, e_ph));
      if (htrue !== e_ht) fail($sformatf("htrue %h, expected %h", htrue, e_ht));
      if (hdec !== e_hd)  fail($sformatf("hdec %h, expected %h", hdec, e_hd));
      if (locked && lock_word < 0) lock_word = word_no;
    end
    // the model
    e_cv = v;
    if (rs) begin
      m_st = 0;
    end
    if (v) begin
      if (m_st == 0) begin
        sent    = d;
        m_reg   = d[6:0];
        m_st    = 1;
        m_words = 0; m_err = 0; m_one = 0; m_zero = 0;
        word_no = 0;
      end else begin
        {m_reg, sent} = prbs_adv(m_reg);
        word_no++;
        if (m_st == 1) begin
          for (int k = 0; k < 16; k++) m_err += (d[k] != sent[k]);
          m_one  = m_one  | (|d);
          m_zero = m_zero | ~(&d);
          m_words++;
          if (m_words == LOCK_WORDS)
            m_st = (m_err <= MAX_ERR && m_one && m_zero) ? 2 : 0;
        end
      end
      n0 = rx_bits.size();
      for (int k = 15; k >= 0; k--) begin
        rx_bits.push_back(d[k]);
        ex_bits.push_back(sent[k]);
      end
      e_rx = d;
      e_ex = sent;
      for (int k = 0; k < 16; k++) begin
        e_ph[k] = ph ^ ((15 - k) % 2);
        e_ht[3*k +: 3] = hist(1'b1, n0 + 15 - k);
        e_hd[3*k +: 3] = hist(1'b0, n0 + 15 - k);
      end
    end
    e_locked = (m_st == 2);
    // drive
    wv = v; wd = d; wph = ph; reseed = rs;
  endtask

  // a fixed pseudo-random pattern of idle cycles (about one in four) and error positions
  int unsigned lcg = 32'd12345;
  function automatic int unsigned rnd();
    lcg = lcg * 32'd1103515245 + 32'd12345;
    return lcg >> 8;
  endfunction
  logic ph_next = 1'b0;
  task automatic word(input logic [15:0] d);
    while (rnd() % 4 == 0) cycle(0, '0, 0, 0);
    cycle(1, d, ph_next, 0);
    ph_next = ~ph_next;                  // the phase of bit 15 varies from word to word
  endtask
  task automatic idle(input int n);
    repeat (n) cycle(0, '0, 0, 0);
  endtask

  // a mask of exactly n error bits among the next words, spread at pseudo-random places
  logic [15:0] emask [LOCK_WORDS];
  task automatic make_errors(input int n);
    int w, b;
    for (int i = 0; i < LOCK_WORDS; i++) emask[i] = '0;
    for (int i = 0; i < n; i++) begin
      do begin
        w = rnd() % LOCK_WORDS;
        b = rnd() % 16;
      end while (emask[w][b]);
      emask[w][b] = 1'b1;
    end
  endtask

  task automatic expect_lock_at(input int n);
    if (lock_word != n) fail($sformatf("locked with word %0d after the seed, expected %0d",
                                       lock_word, n));
  endtask

  logic [15:0] e;
  initial begin
    #12.3 rst_n = 1'b1;
    g = 7'h5B;

    // ---- a clean PRBS7 locks with the 64th word after the seed
    cname = "prbs7_locks";
    lock_word = -1;
    for (int i = 0; i <= LOCK_WORDS + 50; i++) word(true_word());
    idle(2);
    expect_lock_at(LOCK_WORDS);

    // ---- locked: slipped and noisy words keep it locked and the flywheel on its stream
    cname = "no_reseed_without_request";
    for (int i = 0; i < 200; i++) begin
      e = 16'(rnd()) & 16'(rnd());       // about a quarter of the bits in error
      word(true_word() ^ e);            // the flywheel's stream, noisy: it must stay locked
    end
    idle(3);
    if (locked !== 1'b1) fail("a noisy stream dropped the lock");
    // a bit-slip of the received stream: the flywheel keeps its own stream (cex checked)
    g = {g[5:0], g[5] ^ g[6]};           // the received stream skips a bit
    for (int i = 0; i < 100; i++) word(true_word());
    idle(3);
    if (locked !== 1'b1) fail("a bit-slip dropped the lock");

    // ---- only a re-seed drops it, and the next word seeds it (on the slipped stream)
    cname = "reseed";
    cycle(0, '0, 0, 1);                  // re-seed pulse, no word
    idle(1);
    if (locked !== 1'b0) fail("the re-seed did not drop the lock");
    lock_word = -1;
    for (int i = 0; i <= LOCK_WORDS + 10; i++) word(true_word());
    idle(2);
    expect_lock_at(LOCK_WORDS);

    // ---- a re-seed in the cycle of a word, while locked, seeds from that word
    cname = "reseed_with_word";
    cycle(1, true_word(), ph_next, 1);
    ph_next = ~ph_next;
    lock_word = -1;
    for (int i = 0; i < LOCK_WORDS + 5; i++) word(true_word());
    idle(2);
    expect_lock_at(LOCK_WORDS);


    // ---- 11 errors in an attempt do not lock; the next word seeds; 10 errors lock
    cname = "errors_11_then_10";
    cycle(0, '0, 0, 1);
    word(true_word());                  // seed, clean
    make_errors(MAX_ERR + 1);
    lock_word = -1;
    for (int i = 0; i < LOCK_WORDS; i++) word(true_word() ^ emask[i]);
    idle(2);
    if (locked !== 1'b0 || lock_word >= 0) fail("locked with 11 errors in 1024 bits");
    word(true_word());                  // the next seed, clean
    make_errors(MAX_ERR);
    for (int i = 0; i < LOCK_WORDS; i++) word(true_word() ^ emask[i]);
    idle(2);
    expect_lock_at(LOCK_WORDS);

    // ---- an inverted PRBS7 never locks
    cname = "inverted_prbs7";
    cycle(0, '0, 0, 1);
    lock_word = -1;
    for (int i = 0; i < 20 * (LOCK_WORDS + 1); i++) word(~true_word());
    idle(2);
    if (lock_word >= 0 || locked !== 1'b0) fail("locked on an inverted PRBS7");

    // ---- all zeros never lock (no errors, but no one either)
    cname = "all_zeros";
    cycle(0, '0, 0, 1);
    for (int i = 0; i < 10 * (LOCK_WORDS + 1); i++) word(16'h0000);
    idle(2);
    if (lock_word >= 0 || locked !== 1'b0) fail("locked on all zeros");

    if (nfail != 0) begin
      $display("prbs_chk: FAIL (%0d failed checks)", nfail);
      $fatal(1, "prbs_chk: failed");
    end
    $display("prbs_chk: PASS (%0d bits checked)", rx_bits.size());
    $finish;
  end

endmodule
