// tb_vtrain: unit bench of vtrain (self-checking; prints TB_PASS or TB_FAIL lines).
//
// A behavioural vref window per bit: at an effective vref code inside the bit's passing codes
// every bit is received right; outside, one bit in 50 is received wrong (about 20 errors in
// the 1024 bits counted). The effective code follows VREF only when the settling wait ends, so
// counting before `settled` tests the previous code.
//
// Cases: windows of different widths (odd and even lengths), a bit with two runs where the
// later is longer, a bit with two equal runs (the first wins), a bit passing at codes 0 and 63
// (runs that touch the ends), and a bit with no passing code (vref_fail: its VREF put back,
// VWIN 0, its bit in failmask); then an abort.
`timescale 1ns / 1ps
module tb_vtrain;
  import chosel_pkg::*;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  always #5 clk = ~clk;

  int fails = 0;
  task automatic check(input logic ok, input string what);
    if (!ok) begin
      fails++;
      $display("TB_FAIL tb_vtrain: %s (t=%0t)", what, $time);
    end
  endtask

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
  assign gen_on = 1'b1;

  logic pass_tab [NB][64];
  int err_div [NB];

  function automatic logic decide(int i, int p, int h, int b, int hd, int k);
    if (!pass_tab[i][u_regs.eff_vref[i]]) begin
      err_div[i] = err_div[i] + 1;
      if (err_div[i] >= 50) begin
        err_div[i] = 0;
        return ~b[0];
      end
    end
    return b[0];
  endfunction

  `include "tb_words.svh"

  tb_regs #(.SETTLE(100), .LAT(4)) u_regs (
    .clk, .rst_n, .wr_en, .wr_addr, .wr_data, .busy, .settled, .vref_q, .dac_q, .asgn_q,
    .dly_q, .scanlim_lo, .scanlim_hi, .calsw_q, .lanectl_q
  );

  vtrain dut (
    .clk, .rst_n, .start, .abort(abort_p), .busy, .done, .fail, .wr_en, .wr_addr, .wr_data,
    .cv, .crx, .cex, .cph, .htrue, .hdec, .locked, .settled, .vref_q, .dac_q, .asgn_q, .dly_q,
    .scanlim_lo, .scanlim_hi, .failmask
  );

  task automatic win(input int i, input int lo, input int hi);
    for (int c = lo; c <= hi; c++) pass_tab[i][c] = 1'b1;
  endtask

  // expected first, last per bit (first < 0: no passing code)
  int wf [NB], wl [NB];

  initial begin
    int n;
    start = 1'b0;
    abort_p = 1'b0;
    for (int i = 0; i < NB; i++) begin
      err_div[i] = 0;
      for (int c = 0; c < 64; c++) pass_tab[i][c] = 1'b0;
    end
    win(0, 20, 45);  wf[0] = 20; wl[0] = 45;      // even length: middle 32
    win(1, 25, 41);  wf[1] = 25; wl[1] = 41;      // odd length: middle 33
    win(2, 10, 14);  win(2, 30, 50);  wf[2] = 30; wl[2] = 50;   // the later run is longer
    win(3, 5, 14);   win(3, 40, 49);  wf[3] = 5;  wl[3] = 14;   // equal runs: the first
    win(4, 0, 9);    wf[4] = 0;  wl[4] = 9;       // from code 0
    win(5, 50, 63);  wf[5] = 50; wl[5] = 63;      // to code 63
    wf[6] = -1;      wl[6] = -1;                  // no passing code: vref_fail
    win(7, 33, 33);  wf[7] = 33; wl[7] = 33;      // a single code
    repeat (5) @(negedge clk);
    rst_n = 1'b1;
    repeat (5) @(negedge clk);
    u_regs.vref[6] = 6'd37;                       // put back after the failure
    u_regs.vwin[6] = 14'h1234;

    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    n = 0;
    while (!done && n < 200000) begin
      @(negedge clk);
      n++;
    end
    check(done, "done within 200000 cycles");
    $display("tb_vtrain: the sweep took %0d cycles (settling 100 cycles a code in this bench)", n);
    @(negedge clk);
    for (int i = 0; i < NB; i++) begin
      if (wf[i] < 0) begin
        check(u_regs.vref[i] == 6'd37, $sformatf("bit %0d: VREF put back (%0d)", i, u_regs.vref[i]));
        check(u_regs.vwin[i] == 0, $sformatf("bit %0d: VWIN 0", i));
        check(failmask[i], $sformatf("bit %0d: in failmask", i));
      end else begin
        check(u_regs.vref[i] == 6'((wf[i] + wl[i]) / 2),
              $sformatf("bit %0d: VREF %0d, want %0d", i, u_regs.vref[i], (wf[i] + wl[i]) / 2));
        check(u_regs.vwin[i] == {2'd0, 6'(wl[i]), 2'd0, 6'(wf[i])},
              $sformatf("bit %0d: VWIN 0x%04h, want first %0d last %0d", i, u_regs.vwin[i],
                        wf[i], wl[i]));
        check(!failmask[i], $sformatf("bit %0d: not in failmask", i));
      end
    end
    check(fail && !busy, "fail (bit 6), busy low");
    check(u_regs.nsettle >= 64 * 8, "VREF written for every code and bit");

    // all bits passing somewhere: no fail
    win(6, 30, 36);
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    n = 0;
    while (!done && n < 200000) begin
      @(negedge clk);
      n++;
    end
    @(negedge clk);
    check(!fail && failmask == '0, "no fail when every bit passes somewhere");
    check(u_regs.vref[6] == 6'd33, "bit 6: VREF 33");

    // abort
    begin
      int nw;
      @(negedge clk) start = 1'b1;
      @(negedge clk) start = 1'b0;
      repeat (2000) @(negedge clk);
      abort_p = 1'b1;
      @(negedge clk) abort_p = 1'b0;
      check(!busy, "busy falls on abort");
      nw = u_regs.nwrites;
      repeat (2000) @(negedge clk);
      check(u_regs.nwrites == nw, "no write after abort");
    end

    check(u_regs.errors == 0, "register port rules (see lines above)");
    if (fails == 0) $display("TB_PASS tb_vtrain");
    else $display("TB_FAIL tb_vtrain: %0d checks failed", fails);
    $finish;
  end

  initial begin
    repeat (1000000) @(posedge clk);
    $display("TB_FAIL tb_vtrain: watchdog (1000000 cycles)");
    $finish;
  end

endmodule
