// tb_scan: unit bench of scan (self-checking; prints TB_PASS or TB_FAIL lines).
//
// Behavioural clouds, in DAC codes: the bit of phase p with true history h (d1 d2 d3) and bit
// b sits at
//     C = 32 + dc + (2b-1) 30 + (2 d1 - 1) 8 + (2 d2 - 1) 3 + (2 d3 - 1) 1 - (vref - vref0)
// (vref0 the bit's vref at start; one vref code moves the clouds one DAC code), and a slicer
// at code x decides 1 when x < C + n, n uniform in -1, 0, 1 (the cloud's spread). So the
// centre found is C - 1 (more than half: 2/3 at C - 1, 1/3 at C; checked within one code),
// the inner edge max(C - 2, 0) for b = 1 and min(C + 1, 63) for b = 0 (exact), clipped high
// for C >= 64, clipped low for C <= 0. The assignment gives histories 2k and 2k + 1 to
// slicer k, each slicer placed at its group's middle, so decisions are right except those of
// the slicer being scanned (whose errors spoil the decided history of the next bits).
//
// With dc in {0, 1} and SCANLIM at its reset (22, 42), every bit has in each phase 8 clouds in
// reach, 4 clipped high (C 66..75) and 4 clipped low (C -10..0); the rescan with vref at 42
// brings the high ones to 58..67 (some in reach, some still clipped), with vref at 22 the low
// ones to 2..12 (all in reach). Bit 2 starts at vref 36. Bit 5 phase 1 has h0 = 60: every
// cloud out of reach even after the rescan (scan_fail). Bit 6's flywheel is not locked: no
// qualifying bit, every cloud unmeasured (scan_fail), after SCAN_STEP_CYC a step. Bits 3 and 4
// lose their flywheels from the first pass's clouds 6 and 10 on: 3 and 5 clouds in reach in
// each phase (scan_fail for bit 3 only: the MIN_CLOUDS boundary).
`timescale 1ns / 1ps
module tb_scan;
  import chosel_pkg::*;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  always #5 clk = ~clk;

  int fails = 0;
  task automatic check(input logic ok, input string what);
    if (!ok) begin
      fails++;
      $display("TB_FAIL tb_scan: %s (t=%0t)", what, $time);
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

  assign gen_on = 1'b1;

  // a bit's flywheel lost from the first pass's cloud drop_at[i] on (bit 6: never locked)
  int drop_at [NB];
  logic [NB-1:0] dropped = '0;
  always @(posedge clk)
    for (int i = 0; i < NB; i++)
      if (dut.busy && dut.pss == 2'd0 && int'(dut.c) >= drop_at[i]) dropped[i] <= 1'b1;
  assign locked = ~dropped;

  int dc [NB][2];
  int h0 [NB][2];
  int vref0 [NB];

  function automatic int cloud(int i, int p, int h, int b, int vref);
    int d1, d2, d3;
    d1 = (h >> 2) & 1;
    d2 = (h >> 1) & 1;
    d3 = h & 1;
    return 32 + dc[i][p] + (2 * b - 1) * h0[i][p] + (2 * d1 - 1) * 8 + (2 * d2 - 1) * 3
           + (2 * d3 - 1) - (vref - vref0[i]);
  endfunction

  function automatic logic decide(int i, int p, int h, int b, int hd, int k);
    int x, cc, n;
    x  = int'(u_regs.eff_dac[i][p][k]);
    cc = cloud(i, p, h, b, int'(u_regs.eff_vref[i]));
    n  = int'(urand() % 3) - 1;
    return x < cc + n;
  endfunction

  `include "tb_words.svh"

  tb_regs #(.SETTLE(100), .LAT(4)) u_regs (
    .clk, .rst_n, .wr_en, .wr_addr, .wr_data, .busy, .settled, .vref_q, .dac_q, .asgn_q,
    .dly_q, .scanlim_lo, .scanlim_hi, .calsw_q, .lanectl_q
  );

  scan dut (
    .clk, .rst_n, .start, .abort(abort_p), .busy, .done, .fail, .wr_en, .wr_addr, .wr_data,
    .cv, .crx, .cex, .cph, .htrue, .hdec, .locked, .settled, .vref_q, .dac_q, .asgn_q, .dly_q,
    .scanlim_lo, .scanlim_hi, .failmask
  );

  // every DAC write is to the slicer of the cloud's history (k = h >> 1 here)
  int ndac = 0, nvref = 0, nsteps = 0, step_cyc = 0, step_max = 0;
  always @(posedge clk) begin
    if (dut.st_clr) begin
      nsteps++;
      step_cyc = 0;
    end else begin
      step_cyc++;
    end
    if (dut.st_eval && step_cyc > step_max) step_max = step_cyc;
    if (wr_en && wr_addr >= A_DAC && wr_addr < A_DAC + 12'd64) begin
      ndac++;
      check(wr_addr[1:0] == dut.c[3:2],
            $sformatf("DAC write to slicer %0d while scanning cloud %0d", wr_addr[1:0], dut.c));
    end
    if (wr_en && wr_addr >= A_VREF && wr_addr < A_VREF + 12'd8) nvref++;
  end

  int dac0 [NB][2][4];
  int nrun_unmeasured = 0;

  task automatic check_cloud(input int i, input int p, input int c);
    int h, b, cc, vr, want_c, want_in, ctr;
    logic [31:0] w;
    logic hi, lo, in;
    h  = c >> 1;
    b  = c & 1;
    w  = u_regs.scan[i][p][c];
    vr = vref0[i];
    cc = cloud(i, p, h, b, vr);
    // unmeasured: scanned after the flywheel was lost, or clipped before and rescanned after
    if (c >= drop_at[i] || cc >= 64 || cc <= 0) begin
      if (drop_at[i] < 16) begin
        check(w[31:28] == 4'b0000 && w[13:0] == 0,
              $sformatf("SCAN[%0d][%0d][%0d] = 0x%08h: unmeasured", i, p, c, w));
        return;
      end
    end
    if (cc >= 64) begin
      vr = int'(SCANLIM_HI);
      cc = cloud(i, p, h, b, vr);
    end else if (cc <= 0) begin
      vr = int'(SCANLIM_LO);
      cc = cloud(i, p, h, b, vr);
    end
    hi = (cc >= 64);
    lo = (cc <= 0);
    in = !hi && !lo;
    want_c = cc - 1;
    if (want_c < 0) want_c = 0;
    if (want_c > 63) want_c = 63;
    want_in = b ? cc - 2 : cc + 1;
    if (want_in < 0) want_in = 0;
    if (want_in > 63) want_in = 63;
    ctr = int'(w[5:0]);
    // a run cloud (0000, 1111) in reach: the preceding bits of the run have histories that the
    // scanned slicer decides too, so at a passing trial below the cloud they are decided
    // wrong and few bits qualify; the step may time out (docs/notes/scan-run-clouds.md)
    if ((c == 0 || c == 15) && in)
      $display("tb_scan: run cloud SCAN[%0d][%0d][%0d] in reach (C %0d at vref %0d): %s", i, p, c,
               cc, vr, w[29] ? "measured" : "unmeasured");
    if ((c == 0 || c == 15) && in && !w[29]) begin
      nrun_unmeasured++;
      check(w[31:28] == 4'b0000, $sformatf("SCAN[%0d][%0d][%0d]: unmeasured run cloud flags", i, p, c));
      return;
    end
    check(w[31] == hi && w[30] == lo && w[29] && w[28] == in,
          $sformatf("SCAN[%0d][%0d][%0d] = 0x%08h: flags %b%b%b%b, want clipped high %0d, low %0d, measured, in reach %0d (C %0d at vref %0d)",
                    i, p, c, w, w[31], w[30], w[29], w[28], hi, lo, in, cc, vr));
    check(ctr >= want_c - 1 && ctr <= want_c + 1,
          $sformatf("SCAN[%0d][%0d][%0d]: centre %0d, want %0d +- 1 (C %0d at vref %0d)", i, p, c,
                    ctr, want_c, cc, vr));
    check(int'(w[13:8]) == want_in,
          $sformatf("SCAN[%0d][%0d][%0d]: inner edge %0d, want %0d (C %0d at vref %0d)", i, p, c,
                    w[13:8], want_in, cc, vr));
    check(int'(w[21:16]) == vr,
          $sformatf("SCAN[%0d][%0d][%0d]: vref code %0d, want %0d", i, p, c, w[21:16], vr));
    check(int'(w[25:24]) == (h >> 1),
          $sformatf("SCAN[%0d][%0d][%0d]: slicer %0d, want %0d", i, p, c, w[25:24], h >> 1));
  endtask

  initial begin
    int n, nin;
    start = 1'b0;
    abort_p = 1'b0;
    for (int i = 0; i < NB; i++) begin
      vref0[i] = (i == 2) ? 36 : 34;
      for (int p = 0; p < 2; p++) begin
        dc[i][p] = int'(urand() % 2);
        h0[i][p] = 30;
      end
    end
    h0[5][1] = 60;
    for (int i = 0; i < NB; i++) drop_at[i] = 99;
    drop_at[6] = 0;     // never locked: every cloud unmeasured
    drop_at[3] = 6;     // clouds 1, 3, 5 in reach: 3 a phase, a scan_fail
    drop_at[4] = 10;    // clouds 1, 3, 5, 7, 8 in reach: 5 a phase, just enough
    repeat (5) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);
    // the placed state before the scan: vref, the assignment, each slicer at its group's middle
    for (int i = 0; i < NB; i++) begin
      u_regs.vref[i] = 6'(vref0[i]);
      u_regs.eff_vref[i] = 6'(vref0[i]);
      for (int p = 0; p < 2; p++) begin
        u_regs.asgn[i][p] = 16'hFA50;
        for (int k = 0; k < 4; k++) begin
          dac0[i][p][k] = 32 + dc[i][p] + (2 * (k >> 1) - 1) * 8 + (2 * (k & 1) - 1) * 3;
          u_regs.dac[i][p][k] = 6'(dac0[i][p][k]);
          u_regs.eff_dac[i][p][k] = 6'(dac0[i][p][k]);
        end
      end
    end
    repeat (20) @(negedge clk);

    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    n = 0;
    while (!done && n < 2000000) begin
      @(negedge clk);
      n++;
    end
    check(done, "done within 2000000 cycles");
    $display("tb_scan: the scan took %0d cycles (settling 100 cycles a step in this bench)", n);
    $display("tb_scan: %0d DAC writes, %0d VREF writes, %0d counting steps", ndac, nvref, nsteps);
    $display("tb_scan: with the product's %0d-cycle settling wait: about %0d cycles (time-out %0d)",
             SETTLE_CYC, n + nsteps * (SETTLE_CYC - 100), TO_SCAN);
    @(negedge clk);

    for (int i = 0; i < NB; i++)
      for (int p = 0; p < 2; p++)
        for (int c = 0; c < 16; c++) check_cloud(i, p, c);
    for (int i = 0; i < NB; i++) begin
      check(int'(u_regs.vref[i]) == vref0[i], $sformatf("bit %0d: vref put back", i));
      for (int p = 0; p < 2; p++)
        for (int k = 0; k < 4; k++)
          check(int'(u_regs.dac[i][p][k]) == dac0[i][p][k],
                $sformatf("DAC[%0d][%0d][%0d] put back", i, p, k));
    end
    nin = 0;
    for (int c = 0; c < 16; c++) nin += int'(u_regs.scan[0][0][c][28]);
    $display("tb_scan: bit 0 phase 0 has %0d clouds in reach; %0d run clouds in reach were left unmeasured",
             nin, nrun_unmeasured);
    check(failmask == 8'b0110_1000, $sformatf("failmask %b, want 01101000", failmask));
    for (int p = 0; p < 2; p++) begin
      nin = 0;
      for (int c = 0; c < 16; c++) nin += int'(u_regs.scan[4][p][c][28]);
      check(nin == 5, $sformatf("bit 4 phase %0d: %0d clouds in reach, want 5", p, nin));
    end
    check(fail && !busy, "fail, busy low");
    check(step_max == SCAN_STEP_CYC + 1,
          $sformatf("the longest step: %0d cycles from its start to its verdict (limit %0d)",
                    step_max, SCAN_STEP_CYC));
    check(nvref == 24, $sformatf("%0d VREF writes (8 high, 8 low, 8 put back)", nvref));

    // abort mid-scan
    begin
      int nw;
      @(negedge clk) start = 1'b1;
      @(negedge clk) start = 1'b0;
      repeat (5000) @(negedge clk);
      abort_p = 1'b1;
      @(negedge clk) abort_p = 1'b0;
      check(!busy, "busy falls on abort");
      nw = u_regs.nwrites;
      repeat (2000) @(negedge clk);
      check(u_regs.nwrites == nw, "no write after abort");
    end

    check(u_regs.errors == 0, "register port rules (see lines above)");
    if (fails == 0) $display("TB_PASS tb_scan");
    else $display("TB_FAIL tb_scan: %0d checks failed", fails);
    $finish;
  end

  initial begin
    repeat (3000000) @(posedge clk);
    $display("TB_FAIL tb_scan: watchdog (3000000 cycles)");
    $finish;
  end

endmodule
