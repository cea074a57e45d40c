// tb_seq: unit bench of seq (self-checking; prints TB_PASS or TB_FAIL lines).
//
// Behavioural modules: each of cal, centre, vtrain and scan, once started, is busy for a few
// hundred cycles and ends with done, failing if the bench has chosen the running step to fail,
// or never ending if it has chosen it to hang; centre reports a chosen code per step. A
// behavioural host answers each host request after a few hundred cycles with HOST_RESULT ok,
// or the failure the bench has chosen, or never. Words (wv) come every other cycle unless the
// bench stops them.
//
// Cases: the order of a clean run without and with step 12 (code moved by 2 and by 3), each
// step's failure and its flag (and the host's two results), a module's and a host's time-out,
// no strobe from the start and mid-run, ABORT, and START during a run. The coarse sweep's retries
// (T5, U5): a lock at the first and at the second retry, the VREF writes of each (a quarter of
// vref's range below, then above, the reset code) and its host request (kind 3), lock_fail after
// three sweeps with the reset code put back, the host refusing a retry, and step 3's time-out in
// the third sweep (three sweeps under one time-out).
`timescale 1ns / 1ps
module tb_seq;
  import chosel_pkg::*;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  always #5 clk = ~clk;

  int fails = 0;
  task automatic check(input logic ok, input string what);
    if (!ok) begin
      fails++;
      $display("TB_FAIL tb_seq: %s (t=%0t)", what, $time);
    end
  endtask

  logic start, abort_p, host_ack, wv, busy;
  logic [1:0] host_result;
  logic cal_busy, cal_done, cal_fail, centre_busy, centre_done, centre_fail;
  logic vtrain_busy, vtrain_done, vtrain_fail, scan_busy, scan_done, scan_fail;
  logic [6:0] centre_chosen;
  logic cal_start, cal_abort, centre_start, centre_abort, centre_mode;
  logic [1:0] centre_slot;
  logic vtrain_start, vtrain_abort, scan_start, scan_abort;
  logic [31:0] status;
  logic wr_en;
  logic [11:0] wr_addr;
  logic [31:0] wr_data;

  seq dut (.*, .abort(abort_p));

  // ---- the bench's choices
  int fail_step = 0;          // this step fails (0: none)
  int hang_step = 0;          // this step never ends (0: none)
  logic [1:0] host_fail_res = HR_PLACE_FAIL;
  logic host_fail_retry = 1'b0;   // the failing step's host refuses a retry preset too
  int lock_fails = 0;             // this many of step 3's sweeps fail (fail_step 3: every one)
  int hang_sweep = 0;             // step 3's sweep that never ends (0: none)
  int ch3 = 60, ch9 = 61, ch12 = 62;
  logic words_on = 1'b1;

  int cur_step;
  assign cur_step = int'(status[15:12]);

  // step 3's sweeps started in this training
  int nsweep = 0;
  always @(posedge clk) begin
    if (start) nsweep <= 0;
    else if (centre_start && cur_step == 3) nsweep <= nsweep + 1;
  end

  // ---- behavioural modules
  logic hang_now, fail_now, c_hang, c_fail;
  assign hang_now = (hang_step == cur_step);
  assign fail_now = (fail_step == cur_step);
  // centre's sweep n of step 3 starts while nsweep is n - 1 and ends with nsweep at n
  assign c_hang = hang_now || (cur_step == 3 && nsweep + 1 == hang_sweep);
  assign c_fail = fail_now || (cur_step == 3 && nsweep <= lock_fails);
  tb_stub #(.DUR(300)) u_cal (.clk, .rst_n, .start(cal_start), .abort(cal_abort), .hang(hang_now),
    .fail_now, .busy(cal_busy), .done(cal_done), .fail(cal_fail));
  tb_stub #(.DUR(400)) u_centre (.clk, .rst_n, .start(centre_start), .abort(centre_abort),
    .hang(c_hang), .fail_now(c_fail), .busy(centre_busy), .done(centre_done), .fail(centre_fail));
  tb_stub #(.DUR(350)) u_vtrain (.clk, .rst_n, .start(vtrain_start), .abort(vtrain_abort),
    .hang(hang_now), .fail_now, .busy(vtrain_busy), .done(vtrain_done), .fail(vtrain_fail));
  tb_stub #(.DUR(500)) u_scan (.clk, .rst_n, .start(scan_start), .abort(scan_abort),
    .hang(hang_now), .fail_now, .busy(scan_busy), .done(scan_done), .fail(scan_fail));
  // centre's chosen code, by step
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) centre_chosen <= '0;
    else if (u_centre.busy && u_centre.cnt == 1)
      centre_chosen <= 7'(cur_step == 3 ? ch3 : cur_step == 9 ? ch9 : ch12);
  end

  // ---- behavioural host
  int hcnt = -1;
  logic req_d = 1'b0;
  always @(posedge clk) begin
    host_ack    <= 1'b0;
    host_result <= HR_OK;
    req_d       <= status[2];
    if (status[2] && !req_d) hcnt <= (hang_step == cur_step) ? -1 : 200;
    else if (hcnt > 0) hcnt <= hcnt - 1;
    else if (hcnt == 0) begin
      hcnt <= -1;
      if (status[2]) begin
        host_ack    <= 1'b1;
        host_result <= (fail_step == cur_step && (status[17:16] != HK_RETRY || host_fail_retry))
                       ? host_fail_res : HR_OK;
      end
    end
  end

  // ---- words
  always @(posedge clk) wv <= words_on && !wv;

  // ---- the order seen: module starts and host requests, as codes
  //  1 cal, 2 host preset, 3 host place, 6 host retry preset, 4 vtrain, 5 scan,
  //  100 + 10 mode + slot centre
  int ev [$];
  int naborts = 0;
  int wlog [$];                   // seq's writes: 1000 x (address - VREF) + code
  int wbad = 0;                   // writes elsewhere, or a port not at 0 while not writing
  always @(posedge clk) begin
    if (cal_start) ev.push_back(1);
    if (vtrain_start) ev.push_back(4);
    if (scan_start) ev.push_back(5);
    if (centre_start) ev.push_back(100 + 10 * int'(centre_mode) + int'(centre_slot));
    if (status[2] && !req_d)
      ev.push_back(status[17:16] == HK_PRESET ? 2 : status[17:16] == HK_RETRY ? 6 : 3);
    if (wr_en) begin
      if (wr_addr < A_VREF || wr_addr >= A_VREF + 12'(NB) || wr_data[31:6] != '0) wbad++;
      else wlog.push_back(1000 * int'(wr_addr - A_VREF) + int'(wr_data[5:0]));
    end else if (wr_addr != '0 || wr_data != '0) wbad++;
    if (cal_abort && cal_busy) naborts++;
    if (centre_abort && centre_busy) naborts++;
    if (vtrain_abort && vtrain_busy) naborts++;
    if (scan_abort && scan_busy) naborts++;
  end

  // the step's flag in status (bits 3..10)
  function automatic logic [7:0] flags();
    return status[10:3];
  endfunction
  localparam logic [7:0] F_CAL = 8'h01, F_LOCK = 8'h02, F_VREF = 8'h04, F_SCAN = 8'h08;
  localparam logic [7:0] F_PLACE = 8'h10, F_CENTRE = 8'h20, F_DQS = 8'h40, F_TOUT = 8'h80;

  int cycles;
  task automatic train(input int limit);
    ev.delete();
    wlog.delete();
    naborts = 0;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    cycles = 0;
    while (busy && cycles < limit) begin
      @(negedge clk);
      cycles++;
    end
    check(!busy, $sformatf("training ends within %0d cycles", limit));
    repeat (3) @(negedge clk);
  endtask

  function automatic string evs();
    string s;
    s = "";
    foreach (ev[k]) s = {s, $sformatf("%0d ", ev[k])};
    return s;
  endfunction

  task automatic check_order(input int want [$], input string tag);
    logic same;
    same = (ev.size() == want.size());
    if (same) foreach (want[k]) if (ev[k] != want[k]) same = 1'b0;
    check(same, $sformatf("%s: order %s", tag, evs()));
  endtask

  task automatic check_end(input logic want_done, input int want_step, input logic [7:0] want_f,
                           input string tag);
    check(status[0] == want_done && status[1] == 1'b0 && status[2] == 1'b0,
          $sformatf("%s: done %b busy %b host_req %b", tag, status[0], status[1], status[2]));
    check(cur_step == want_step, $sformatf("%s: step %0d, want %0d", tag, cur_step, want_step));
    check(flags() == want_f, $sformatf("%s: flags %b, want %b", tag, flags(), want_f));
    check(status[11] == 1'b0 && status[31:20] == 0, $sformatf("%s: unused bits 0", tag));
  endtask

  // every bit's VREF written with one code, in bit order
  function automatic logic vref_writes(input int codes [$]);
    if (wlog.size() != NB * codes.size()) return 1'b0;
    foreach (codes[k])
      for (int i = 0; i < NB; i++)
        if (wlog[NB * k + i] != 1000 * i + codes[k]) return 1'b0;
    return 1'b1;
  endfunction
  function automatic string ws();
    string s;
    s = "";
    foreach (wlog[k]) s = {s, $sformatf("%0d ", wlog[k])};
    return s;
  endfunction

  int clean [$] = '{1, 2, 100, 4, 1, 2, 5, 3, 111, 5, 3};
  int retry1 [$] = '{1, 2, 100, 6, 100, 4, 1, 2, 5, 3, 111, 5, 3};
  int retry2 [$] = '{1, 2, 100, 6, 100, 6, 100, 4, 1, 2, 5, 3, 111, 5, 3};
  int nolock [$] = '{1, 2, 100, 6, 100, 6, 100};
  int clean12 [$] = '{1, 2, 100, 4, 1, 2, 5, 3, 111, 5, 3, 112};
  logic [7:0] step_flag [13] = '{8'h00, F_CAL, F_PLACE, F_LOCK, F_VREF, F_CAL, F_PLACE, F_SCAN,
                                 F_PLACE, F_CENTRE, F_SCAN, F_PLACE, F_CENTRE};

  initial begin
    start = 1'b0;
    abort_p = 1'b0;
    repeat (5) @(negedge clk);
    rst_n = 1'b1;
    repeat (5) @(negedge clk);
    check(status == 32'd0 && !busy, "idle after reset");

    // (1) clean, code moved by 1 and by 2 (no step 12), by 3 (step 12), and back by 3
    ch3 = 60; ch9 = 61;
    train(100000);
    check_order(clean, "clean, moved 1");
    check_end(1'b1, 13, 8'h00, "clean, moved 1");
    check(wlog.size() == 0 && status[19:18] == 2'd0,
          $sformatf("clean: no VREF write, retry field %0d (%s)", status[19:18], ws()));
    ch9 = 62;
    train(100000);
    check_order(clean, "clean, moved 2");
    check_end(1'b1, 13, 8'h00, "clean, moved 2");
    ch9 = 63;
    train(100000);
    check_order(clean12, "clean, moved 3");
    check_end(1'b1, 13, 8'h00, "clean, moved 3");
    ch9 = 57;
    train(100000);
    check_order(clean12, "clean, moved -3");

    // (2) each step's failure and its flag; host steps with place_fail, then scan_fail
    ch9 = 64;
    for (int s = 1; s <= 12; s++) begin
      fail_step = s;
      host_fail_res = HR_PLACE_FAIL;
      train(100000);
      check_end(1'b0, s, step_flag[s], $sformatf("step %0d fails", s));
      if (s == 3) begin
        // no lock in three sweeps: below, then above the reset code, then the reset code back
        check_order(nolock, "step 3 fails in every sweep");
        check(vref_writes('{int'(VREF_RETRY_LO), int'(VREF_RETRY_HI), int'(VREF_RESET)}),
              $sformatf("step 3 fails: VREF writes %s", ws()));
        check(status[19:18] == 2'd2, $sformatf("step 3 fails: retry field %0d", status[19:18]));
      end else begin
        check(ev.size() == (s == 12 ? 12 : s), $sformatf("step %0d fails: nothing after it (%s)", s, evs()));
      end
    end
    foreach (clean[k]) begin
      if (clean[k] == 2 || clean[k] == 3) begin
        fail_step = k + 1;
        host_fail_res = HR_SCAN_FAIL;
        train(100000);
        check_end(1'b0, k + 1, F_SCAN, $sformatf("host at step %0d answers scan_fail", k + 1));
      end
    end
    fail_step = 0;

    // (2b) the coarse sweep's retries (T5, U5): a lock at the first retry, at the second; the
    // host refusing the first retry's preset
    ch9 = 61;
    lock_fails = 1;
    train(100000);
    check_order(retry1, "lock at the first retry");
    check_end(1'b1, 13, 8'h00, "lock at the first retry");
    check(vref_writes('{int'(VREF_RETRY_LO)}), $sformatf("lock at the first retry: VREF writes %s", ws()));
    check(status[19:18] == 2'd1, $sformatf("lock at the first retry: retry field %0d", status[19:18]));
    lock_fails = 2;
    train(100000);
    check_order(retry2, "lock at the second retry");
    check_end(1'b1, 13, 8'h00, "lock at the second retry");
    check(vref_writes('{int'(VREF_RETRY_LO), int'(VREF_RETRY_HI)}),
          $sformatf("lock at the second retry: VREF writes %s", ws()));
    check(status[19:18] == 2'd2, $sformatf("lock at the second retry: retry field %0d", status[19:18]));
    lock_fails = 0;
    fail_step = 3;
    host_fail_retry = 1'b1;
    host_fail_res = HR_PLACE_FAIL;
    train(100000);
    check_order('{1, 2, 100, 6}, "the host refuses the retry");
    check_end(1'b0, 3, F_PLACE, "the host refuses the retry");
    host_fail_res = HR_SCAN_FAIL;
    train(100000);
    check_end(1'b0, 3, F_SCAN, "the host refuses the retry with scan_fail");
    host_fail_retry = 1'b0;
    host_fail_res = HR_PLACE_FAIL;
    fail_step = 0;
    check(wbad == 0, $sformatf("seq's write port: %0d writes outside VREF or not at 0 while idle", wbad));

    // (3) time-outs: cal never ends (step 1); the host never answers (step 8)
    hang_step = 1;
    train(TO_CAL + 1000);
    check_end(1'b0, 1, F_CAL | F_TOUT, "cal hangs");
    check(cycles >= TO_CAL && cycles <= TO_CAL + 3,
          $sformatf("cal hangs: ends after %0d cycles (time-out %0d)", cycles, TO_CAL));
    check(naborts == 1, $sformatf("cal hangs: the module aborted (%0d)", naborts));
    hang_step = 8;
    train(200000);
    check_end(1'b0, 8, F_PLACE | F_TOUT, "host hangs at step 8");
    // step 3's one time-out covers its three sweeps: the third never ends
    lock_fails = 2;
    hang_sweep = 3;
    train(TO_LOCK + 10000);
    check_end(1'b0, 3, F_LOCK | F_TOUT, "the third sweep hangs");
    check(cycles >= TO_LOCK && cycles <= TO_LOCK + 3000,
          $sformatf("the third sweep hangs: ends after %0d cycles (time-out %0d)", cycles, TO_LOCK));
    check(naborts == 1, $sformatf("the third sweep hangs: centre aborted (%0d)", naborts));
    check(vref_writes('{int'(VREF_RETRY_LO), int'(VREF_RETRY_HI), int'(VREF_RESET)}),
          $sformatf("the third sweep hangs: VREF writes %s", ws()));
    // the first sweep hangs: the time-out without a retry, no VREF write
    lock_fails = 0;
    hang_sweep = 1;
    train(TO_LOCK + 10000);
    check_end(1'b0, 3, F_LOCK | F_TOUT, "the first sweep hangs");
    check(wlog.size() == 0, $sformatf("the first sweep hangs: VREF writes %s", ws()));
    hang_sweep = 0;
    hang_step = 9;
    train(TO_CENTRE + 10000);
    check_end(1'b0, 9, F_CENTRE | F_TOUT, "centre hangs at step 9");
    hang_step = 0;

    // (4) no strobe: from the start (cal would never end: the strobe's count ends it), and
    // from inside step 4 (vtrain would never end)
    words_on = 1'b0;
    hang_step = 1;
    train(10000);
    check_end(1'b0, 1, F_DQS, "no strobe");
    check(cycles >= ALIVE_CYC && cycles <= ALIVE_CYC + 3,
          $sformatf("no strobe: ends after %0d cycles (%0d)", cycles, ALIVE_CYC));
    check(naborts == 1, $sformatf("no strobe: cal aborted (%0d)", naborts));
    words_on = 1'b1;
    hang_step = 4;
    fork
      train(100000);
      begin
        wait (cur_step == 4);
        repeat (100) @(negedge clk);
        words_on = 1'b0;
      end
    join
    words_on = 1'b1;
    hang_step = 0;
    check_end(1'b0, 4, F_DQS, "strobe stops at step 4");
    check(naborts == 1, $sformatf("strobe stops: vtrain aborted (%0d)", naborts));

    // (5) ABORT mid-run: idle, step 0; (6) START mid-run: from step 1 again
    fork
      train(100000);
      begin
        wait (cur_step == 7);
        repeat (50) @(negedge clk);
        abort_p = 1'b1;
        @(negedge clk) abort_p = 1'b0;
      end
    join
    check_end(1'b0, 0, 8'h00, "abort at step 7");
    check(naborts == 1, "abort: scan aborted");
    ch9 = 61;
    ev.delete();
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    wait (cur_step == 5);
    repeat (20) @(negedge clk);
    train(100000);
    check_order(clean, "restart at step 5");
    check_end(1'b1, 13, 8'h00, "restart at step 5");

    if (fails == 0) $display("TB_PASS tb_seq");
    else $display("TB_FAIL tb_seq: %0d checks failed", fails);
    $finish;
  end

  initial begin
    repeat (3000000) @(posedge clk);
    $display("TB_FAIL tb_seq: watchdog (3000000 cycles)");
    $finish;
  end

endmodule
