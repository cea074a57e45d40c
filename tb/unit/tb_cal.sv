// tb_cal: unit bench of cal (self-checking; prints TB_PASS or TB_FAIL lines).
//
// Behavioural slicers: with cal on (din on vref), slicer (i, p, s) decides 1 when its
// effective DAC code is below its trip code T, with noisy decisions near it: ones 90% of the
// time at T - 2, 65% at T - 1, 35% at T, 10% at T + 1, certain elsewhere. The calibration's
// code is then T - 1, the largest code with more than half ones (65% of 256 is 5 sigma above
// half, 35% 5 sigma below). With cal off
// the slicers decide the data, so counting before CALSW or DAC has settled gives a wrong code.
//
// Cases: (1) trips spread over the range, none failing, non-reset assignments to put back;
// (2) one slicer's trip beyond the DAC's top (always 1: code 63) and one at the bottom
// (always 0: code 0), each a cal_fail of its bit; (3) an abort mid-run.
`timescale 1ns / 1ps
module tb_cal;
  import chosel_pkg::*;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  always #5 clk = ~clk;

  int fails = 0;
  task automatic check(input logic ok, input string what);
    if (!ok) begin
      fails++;
      $display("TB_FAIL tb_cal: %s (t=%0t)", what, $time);
    end
  endtask

  // ---- the module and the behavioural registers
  logic start, abort_p, busy, done, fail, wr_en, settled, gen_on;
  logic [11:0] wr_addr;
  logic [31:0] wr_data;
  logic [NB-1:0] locked, failmask;
  logic [NB-1:0][5:0] vref_q;
  logic [NB-1:0][1:0][3:0][5:0] dac_q;
  logic [NB-1:0][1:0][15:0] asgn_q;
  logic [6:0] dly_q;
  logic [5:0] scanlim_lo, scanlim_hi;
  logic calsw_q;
  logic [2:0] lanectl_q;

  assign locked = '1;

  // trip codes of the behavioural slicers (T; the calibration finds T - 1)
  int trip [NB][2][4];

  function automatic logic decide(int i, int p, int h, int b, int hd, int k);
    int x, t;
    if (!u_regs.eff_cal) return b[0];
    x = int'(u_regs.eff_dac[i][p][k]);
    t = trip[i][p][k];
    if (x <= t - 3) return 1'b1;
    if (x == t - 2) return (urand() % 100) < 90;
    if (x == t - 1) return (urand() % 100) < 65;
    if (x == t)     return (urand() % 100) < 35;
    if (x == t + 1) return (urand() % 100) < 10;
    return 1'b0;
  endfunction

  `include "tb_words.svh"

  tb_regs #(.SETTLE(100), .LAT(4)) u_regs (
    .clk, .rst_n, .wr_en, .wr_addr, .wr_data, .busy, .settled, .vref_q, .dac_q, .asgn_q,
    .dly_q, .scanlim_lo, .scanlim_hi, .calsw_q, .lanectl_q
  );

  cal dut (
    .clk, .rst_n, .start, .abort(abort_p), .busy, .done, .fail, .wr_en, .wr_addr, .wr_data,
    .cv, .crx, .cex, .cph, .htrue, .hdec, .locked, .settled, .vref_q, .dac_q, .asgn_q, .dly_q,
    .scanlim_lo, .scanlim_hi, .failmask
  );

  // the first DAC write of each slicer's approximation is code 32
  int ndone = 0;
  logic prev_asgn = 1'b0;
  always @(posedge clk) begin
    if (done) ndone++;
    if (wr_en && wr_addr >= A_DAC && wr_addr < A_DAC + 12'd64 && prev_asgn)
      check(wr_data[5:0] == 6'd32, "the approximation starts at code 32");
    if (wr_en) prev_asgn = (wr_addr >= A_ASGN && wr_addr < A_ASGN + 12'd16);
  end

  task automatic run_and_wait(input int limit, output int cycles);
    cycles = 0;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    while (!done && cycles < limit) begin
      @(negedge clk);
      cycles++;
    end
  endtask

  logic [15:0] asgn0 [NB][2];

  task automatic check_results(input logic [NB-1:0] want_mask, input string tag);
    for (int i = 0; i < NB; i++)
      for (int p = 0; p < 2; p++) begin
        for (int s = 0; s < 4; s++) begin
          int want;
          logic out;
          want = trip[i][p][s] - 1;
          if (want < 0) want = 0;
          if (want > 63) want = 63;
          out = (want == 0 || want == 63);
          check(u_regs.calres[i][p][s] == {out, 2'b00, 6'(want)},
                $sformatf("%s: CALRES[%0d][%0d][%0d] = 0x%03h, want code %0d, outside %0d", tag,
                          i, p, s, u_regs.calres[i][p][s], want, out));
          check(u_regs.dac[i][p][s] == 6'(want),
                $sformatf("%s: DAC[%0d][%0d][%0d] = %0d, want %0d", tag, i, p, s,
                          u_regs.dac[i][p][s], want));
        end
        check(u_regs.asgn[i][p] == asgn0[i][p],
              $sformatf("%s: ASGN[%0d][%0d] put back", tag, i, p));
      end
    check(u_regs.calsw_q == 1'b0, {tag, ": CALSW back to 0"});
    check(failmask == want_mask,
          $sformatf("%s: failmask %b, want %b", tag, failmask, want_mask));
    check(fail == |want_mask, $sformatf("%s: fail %b", tag, fail));
    check(!busy, {tag, ": busy falls"});
  endtask

  initial begin
    int cyc;
    int n0;
    start = 1'b0;
    abort_p = 1'b0;
    gen_on = 1'b1;
    for (int i = 0; i < NB; i++)
      for (int p = 0; p < 2; p++)
        for (int s = 0; s < 4; s++) trip[i][p][s] = 2 + int'(urand() % 62);   // T - 1 in 1..62
    trip[0][0][0] = 2;    // code 1, the lowest that passes
    trip[7][1][3] = 63;   // code 62, the highest that passes
    repeat (5) @(negedge clk);
    rst_n = 1'b1;
    // assignments other than the reset's, to be put back
    for (int i = 0; i < NB; i++)
      for (int p = 0; p < 2; p++) begin
        u_regs.asgn[i][p] = 16'(16'hFA50 ^ (i * 16'h0101) ^ (p * 16'h1000));
        asgn0[i][p] = u_regs.asgn[i][p];
      end
    repeat (5) @(negedge clk);

    // (1) every slicer within range
    n0 = ndone;
    run_and_wait(40000, cyc);
    check(done, "case 1: done within 40000 cycles");
    @(negedge clk);
    check(ndone == n0 + 1, "case 1: done pulses once");
    check_results('0, "case 1");
    $display("tb_cal: case 1 took %0d cycles (settling 100 cycles a trial in this bench)", cyc);

    // (2) trips beyond the DAC: bit 3 (always 1: code 63), bit 5 (always 0: code 0)
    trip[3][1][2] = 80;
    trip[5][0][1] = 0;
    run_and_wait(40000, cyc);
    check(done, "case 2: done within 40000 cycles");
    @(negedge clk);
    check_results(8'b0010_1000, "case 2");

    // (3) abort mid-run: busy falls at once, no done, no more writes
    begin
      int nw;
      @(negedge clk) start = 1'b1;
      @(negedge clk) start = 1'b0;
      repeat (1500) @(negedge clk);
      check(busy, "case 3: busy during the run");
      abort_p = 1'b1;
      @(negedge clk) abort_p = 1'b0;
      check(!busy, "case 3: busy falls on abort");
      nw = u_regs.nwrites;
      n0 = ndone;
      repeat (3000) @(negedge clk);
      check(u_regs.nwrites == nw, "case 3: no write after abort");
      check(ndone == n0, "case 3: no done after abort");
    end

    check(u_regs.errors == 0, "register port rules (see lines above)");
    if (fails == 0) $display("TB_PASS tb_cal");
    else $display("TB_FAIL tb_cal: %0d checks failed", fails);
    $finish;
  end

  // a limit by count: the bench never runs past this many cycles
  initial begin
    repeat (200000) @(posedge clk);
    $display("TB_FAIL tb_cal: watchdog (200000 cycles)");
    $finish;
  end

endmodule
