// tb_centre: unit bench of centre (self-checking; prints TB_PASS or TB_FAIL lines).
//
// A behavioural window of delay codes and a behavioural flywheel. Per bit and code: outside
// the bit's lock window the flywheel never locks; inside it locks after `att` attempts of a
// seed word and 64 counted words each (att 1..3, and given codes that need exactly 4 or 5: at
// 5 it does lock, later than the sweep may wait);
// inside the lock window but outside the bit's error-free window, one bit in 300 is received
// wrong (locks, but fails the error count of 2048 bits). The code that the lane sees is the DLY
// register; no words flow while LANECTL dly_en is 0.
//
// The delay-code change is checked on every change: DLY written only with dly_en low, at least
// DLY_GAP_CYC cycles after dly_en fell; clk_rst_b low for DLY_GAP_CYC cycles after the code;
// dly_en back only after clk_rst_b; the re-seed after DISCARD_WORDS words once dly_en is back.
//
// Cases: (1) lock mode, a long run broken by one code that needs 5 attempts, a shorter run
// elsewhere: the middle of the longest run; (2) error mode, two error-free runs as long: the
// first wins; (3) no code locks: fail; (4) the chosen code does not lock when set: fail.
`timescale 1ns / 1ps
module tb_centre;
  import chosel_pkg::*;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  always #5 clk = ~clk;

  int fails = 0;
  task automatic check(input logic ok, input string what);
    if (!ok) begin
      fails++;
      $display("TB_FAIL tb_centre: %s (t=%0t)", what, $time);
    end
  endtask

  logic start, abort_p, busy, done, fail, wr_en, settled, gen_on, mode, reseed;
  logic [1:0] slot;
  logic [6:0] chosen;
  logic [11:0] wr_addr;
  logic [31:0] wr_data;
  logic [NB-1:0] locked;
  logic [NB-1:0][5:0] vref_q;
  logic [NB-1:0][1:0][3:0][5:0] dac_q;
  logic [NB-1:0][1:0][15:0] asgn_q;
  logic [6:0] dly_q;
  logic [5:0] scanlim_lo, scanlim_hi;
  logic calsw_q;
  logic [2:0] lanectl_q;

  // ---- the behavioural lane: per bit and code, the attempts to lock (0: never) and errors
  int att_tab [NB][128];
  logic err_tab [NB][128];
  logic never;          // case 4: nothing locks once set
  int err_div [NB];

  function automatic logic decide(int i, int p, int h, int b, int hd, int k);
    if (err_tab[i][dly_q]) begin
      err_div[i] = err_div[i] + 1;
      if (err_div[i] >= 300) begin
        err_div[i] = 0;
        return ~b[0];
      end
    end
    return b[0];
  endfunction

  assign gen_on = lanectl_q[1];
  `include "tb_words.svh"

  // the flywheel's lock: after a re-seed, att x 65 words
  int fw_words [NB];
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      locked <= '0;
      for (int i = 0; i < NB; i++) fw_words[i] <= 0;
    end else if (reseed) begin
      locked <= '0;
      for (int i = 0; i < NB; i++) fw_words[i] <= 0;
    end else if (cv) begin
      for (int i = 0; i < NB; i++) begin
        fw_words[i] <= fw_words[i] + 1;
        if (!never && att_tab[i][dly_q] != 0 &&
            fw_words[i] + 1 == 65 * att_tab[i][dly_q])
          locked[i] <= 1'b1;
      end
    end
  end

  tb_regs #(.SETTLE(100), .LAT(4)) u_regs (
    .clk, .rst_n, .wr_en, .wr_addr, .wr_data, .busy, .settled, .vref_q, .dac_q, .asgn_q,
    .dly_q, .scanlim_lo, .scanlim_hi, .calsw_q, .lanectl_q
  );

  centre dut (
    .clk, .rst_n, .start, .abort(abort_p), .busy, .done, .fail, .wr_en, .wr_addr, .wr_data,
    .cv, .crx, .cex, .cph, .htrue, .hdec, .locked, .settled, .vref_q, .dac_q, .asgn_q, .dly_q,
    .scanlim_lo, .scanlim_hi, .mode, .slot, .reseed, .chosen
  );

  // ---- the delay-code change, checked as it happens
  int cyc = 0, t_en_fall = -1000, t_code = -1000, t_rst_fall = -1000, t_rst_rise = -1000;
  int t_en_rise = -1000, words_since_en = 0, nchanges = 0, nreseeds = 0;
  always @(posedge clk) begin
    cyc++;
    if (cv && lanectl_q[1]) words_since_en++;
    if (wr_en && wr_addr == A_LANECTL) begin
      check(wr_data[0] == 1'b1, "dqs_en stays 1");
      if (lanectl_q[1] && !wr_data[1]) t_en_fall = cyc;
      if (lanectl_q[2] && !wr_data[2]) begin
        t_rst_fall = cyc;
        check(t_code >= t_en_fall && !lanectl_q[1], "clk_rst_b falls after the code, dly_en low");
      end
      if (!lanectl_q[2] && wr_data[2]) begin
        t_rst_rise = cyc;
        check(cyc - t_rst_fall >= DLY_GAP_CYC,
              $sformatf("clk_rst_b low %0d cycles", cyc - t_rst_fall));
      end
      if (!lanectl_q[1] && wr_data[1]) begin
        t_en_rise = cyc;
        words_since_en = 0;
        check(wr_data[2] && t_rst_rise > t_code, "dly_en rises after clk_rst_b is released");
      end
    end
    if (wr_en && wr_addr == A_DLY) begin
      t_code = cyc;
      nchanges++;
      check(!lanectl_q[1], "DLY written with dly_en low");
      check(cyc - t_en_fall >= DLY_GAP_CYC,
            $sformatf("DLY written %0d cycles after dly_en fell", cyc - t_en_fall));
    end
    if (reseed) begin
      nreseeds++;
      check(lanectl_q[1] && t_en_rise > t_code, "re-seed after dly_en is back");
      check(words_since_en >= DISCARD_WORDS,
            $sformatf("re-seed after %0d words (discard %0d)", words_since_en, DISCARD_WORDS));
    end
  end

  int ndone = 0;
  always @(posedge clk) if (done) ndone++;

  task automatic run(input logic m, input logic [1:0] s, input int limit);
    int n;
    n = 0;
    mode = m;
    slot = s;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    while (!done && n < limit) begin
      @(negedge clk);
      n++;
    end
    check(done, $sformatf("done within %0d cycles", limit));
    $display("tb_centre: mode %0d slot %0d took %0d cycles", m, s, n);
    @(negedge clk);
  endtask

  // a window: codes lo..hi lock after att attempts for every bit
  task automatic set_lock(input int lo, input int hi);
    for (int i = 0; i < NB; i++)
      for (int c = lo; c <= hi; c++) att_tab[i][c] = 1 + int'(urand() % 3);
  endtask

  task automatic check_centre(input int k, input int first, input int last, input string tag);
    logic [31:0] want;
    want = {9'd0, 7'(last), 1'b0, 7'(first), 1'b0, 7'((first + last) / 2)};
    check(u_regs.centre[k] == want,
          $sformatf("%s: CENTRE%0d = 0x%06h, want first %0d last %0d chosen %0d (0x%06h)", tag,
                    k, u_regs.centre[k], first, last, (first + last) / 2, want));
    check(chosen == 7'((first + last) / 2), $sformatf("%s: chosen %0d", tag, chosen));
    check(dly_q == 7'((first + last) / 2), $sformatf("%s: DLY %0d set", tag, dly_q));
    check(!fail && !busy, $sformatf("%s: no fail, busy low", tag));
    check(u_regs.lanectl_q == 3'b111, $sformatf("%s: LANECTL back to 111", tag));
  endtask

  initial begin
    start = 1'b0;
    abort_p = 1'b0;
    mode = 1'b0;
    slot = 2'd0;
    never = 1'b0;
    for (int i = 0; i < NB; i++) begin
      err_div[i] = 0;
      for (int c = 0; c < 128; c++) begin
        att_tab[i][c] = 0;
        err_tab[i][c] = 1'b0;
      end
    end
    repeat (5) @(negedge clk);
    rst_n = 1'b1;
    repeat (5) @(negedge clk);

    // (1) lock mode. Bit i locks over 40+i .. 100-(i%3): every bit over 47..98; code 60 needs
    // 5 attempts for bit 2 (fails), code 61 exactly 4 for bit 5 (passes); a run at 10..20.
    set_lock(10, 20);
    for (int i = 0; i < NB; i++) begin
      for (int c = 40 + i; c <= 100 - (i % 3); c++) att_tab[i][c] = 1 + int'(urand() % 3);
    end
    att_tab[2][60] = 5;
    att_tab[5][61] = 4;
    u_regs.centre[1] = 32'hDEAD;
    u_regs.centre[2] = 32'hBEEF;
    run(1'b0, 2'd0, 200000);
    check_centre(0, 61, 98, "case 1");
    check(u_regs.centre[1] == 0 && u_regs.centre[2] == 0, "case 1: CENTRE1 and CENTRE2 cleared");
    check(nchanges == 129 && nreseeds == 129,
          $sformatf("case 1: %0d changes, %0d re-seeds (129)", nchanges, nreseeds));

    // (2) error mode. Everything from 30 to 110 locks; errors except over 56..70 and 72..86
    // (two runs of 15: the first wins)
    set_lock(30, 110);
    for (int i = 0; i < NB; i++)
      for (int c = 0; c < 128; c++) err_tab[i][c] = !((c >= 56 && c <= 70) || (c >= 72 && c <= 86));
    err_tab[3][56] = 1'b1;     // bit 3 errs at 56: the first run is 57..70 (14), the second wins
    run(1'b1, 2'd1, 400000);
    check_centre(1, 72, 86, "case 2");
    err_tab[3][56] = 1'b0;     // now both runs are 15 long: the first wins
    u_regs.centre[2] = 32'hBEEF;
    run(1'b1, 2'd1, 400000);
    check_centre(1, 56, 70, "case 2 (equal runs)");
    check(u_regs.centre[2] == 0, "case 2: CENTRE2 cleared");

    // (3) bit 6 never locks: no passing code
    for (int c = 0; c < 128; c++) att_tab[6][c] = 0;
    run(1'b0, 2'd0, 200000);
    check(fail && !busy, "case 3: fail, busy low");
    check(u_regs.centre[0] == 0, "case 3: CENTRE0 = 0");

    // (4) the sweep passes, the chosen code does not lock when set
    set_lock(30, 110);
    for (int i = 0; i < NB; i++)
      for (int c = 0; c < 128; c++) err_tab[i][c] = 1'b0;
    fork
      run(1'b1, 2'd2, 400000);
      begin
        wait (wr_en && wr_addr == A_CENTRE2);
        never = 1'b1;
      end
    join
    check(fail, "case 4: fail when the chosen code does not lock");
    check(u_regs.centre[2] == {9'd0, 7'd110, 1'b0, 7'd30, 1'b0, 7'd70}, "case 4: CENTRE2 written");
    never = 1'b0;

    // (5) abort mid-sweep
    begin
      int nw;
      @(negedge clk) start = 1'b1;
      @(negedge clk) start = 1'b0;
      repeat (3000) @(negedge clk);
      abort_p = 1'b1;
      @(negedge clk) abort_p = 1'b0;
      check(!busy, "case 5: busy falls on abort");
      nw = u_regs.nwrites;
      repeat (2000) @(negedge clk);
      check(u_regs.nwrites == nw, "case 5: no write after abort");
    end

    check(u_regs.errors == 0, "register port rules (see lines above)");
    if (fails == 0) $display("TB_PASS tb_centre");
    else $display("TB_FAIL tb_centre: %0d checks failed", fails);
    $finish;
  end

  initial begin
    repeat (3000000) @(posedge clk);
    $display("TB_FAIL tb_centre: watchdog (3000000 cycles)");
    $finish;
  end

endmodule
