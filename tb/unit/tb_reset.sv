// tb_reset: the training modules under Icarus: every output known in reset (from the first
// clock edges: rst_n is low from time 0, so the reset acts at the first edge), after it, and
// still known with every input at 0 and then START given (self-checking).
`timescale 1ns / 1ps
module tb_reset;
  import chosel_pkg::*;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  always #5 clk = ~clk;

  // common frame inputs, all 0 (no words, not settled)
  logic start = 1'b0;
  logic cv = 1'b0, settled = 1'b0;
  logic [NB-1:0][15:0] crx = '0, cex = '0, cph = '0;
  logic [NB-1:0][15:0][2:0] htrue = '0, hdec = '0;
  logic [NB-1:0] locked = '0;
  logic [NB-1:0][5:0] vref_q = '0;
  logic [NB-1:0][1:0][3:0][5:0] dac_q = '0;
  logic [NB-1:0][1:0][15:0] asgn_q = '0;
  logic [6:0] dly_q = '0;
  logic [5:0] scanlim_lo = '0, scanlim_hi = '0;

  logic [3:0] m_busy, m_done, m_fail, m_we;
  logic [3:0][11:0] m_addr;
  logic [3:0][31:0] m_data;
  logic [NB-1:0] fm_cal, fm_vt, fm_sc;
  logic reseed;
  logic [6:0] chosen;

  cal u_cal (.clk, .rst_n, .start, .abort(1'b0), .busy(m_busy[0]), .done(m_done[0]),
    .fail(m_fail[0]), .wr_en(m_we[0]), .wr_addr(m_addr[0]), .wr_data(m_data[0]), .cv, .crx, .cex,
    .cph, .htrue, .hdec, .locked, .settled, .vref_q, .dac_q, .asgn_q, .dly_q, .scanlim_lo,
    .scanlim_hi, .failmask(fm_cal));
  centre u_centre (.clk, .rst_n, .start, .abort(1'b0), .busy(m_busy[1]), .done(m_done[1]),
    .fail(m_fail[1]), .wr_en(m_we[1]), .wr_addr(m_addr[1]), .wr_data(m_data[1]), .cv, .crx, .cex,
    .cph, .htrue, .hdec, .locked, .settled, .vref_q, .dac_q, .asgn_q, .dly_q, .scanlim_lo,
    .scanlim_hi, .mode(1'b0), .slot(2'd0), .reseed, .chosen);
  vtrain u_vtrain (.clk, .rst_n, .start, .abort(1'b0), .busy(m_busy[2]), .done(m_done[2]),
    .fail(m_fail[2]), .wr_en(m_we[2]), .wr_addr(m_addr[2]), .wr_data(m_data[2]), .cv, .crx, .cex,
    .cph, .htrue, .hdec, .locked, .settled, .vref_q, .dac_q, .asgn_q, .dly_q, .scanlim_lo,
    .scanlim_hi, .failmask(fm_vt));
  scan u_scan (.clk, .rst_n, .start, .abort(1'b0), .busy(m_busy[3]), .done(m_done[3]),
    .fail(m_fail[3]), .wr_en(m_we[3]), .wr_addr(m_addr[3]), .wr_data(m_data[3]), .cv, .crx, .cex,
    .cph, .htrue, .hdec, .locked, .settled, .vref_q, .dac_q, .asgn_q, .dly_q, .scanlim_lo,
    .scanlim_hi, .failmask(fm_sc));

  logic s_cal_start, s_cal_abort, s_centre_start, s_centre_abort, s_centre_mode;
  logic s_vtrain_start, s_vtrain_abort, s_scan_start, s_scan_abort, s_busy;
  logic [1:0] s_centre_slot;
  logic [31:0] status;
  logic s_we;
  logic [11:0] s_wa;
  logic [31:0] s_wd;
  seq u_seq (.clk, .rst_n, .start, .abort(1'b0), .host_ack(1'b0), .host_result(2'd0), .wv(1'b0),
    .cal_busy(m_busy[0]), .cal_done(m_done[0]), .cal_fail(m_fail[0]), .centre_busy(m_busy[1]),
    .centre_done(m_done[1]), .centre_fail(m_fail[1]), .vtrain_busy(m_busy[2]),
    .vtrain_done(m_done[2]), .vtrain_fail(m_fail[2]), .scan_busy(m_busy[3]),
    .scan_done(m_done[3]), .scan_fail(m_fail[3]), .centre_chosen(chosen),
    .cal_start(s_cal_start), .cal_abort(s_cal_abort), .centre_start(s_centre_start),
    .centre_abort(s_centre_abort), .centre_mode(s_centre_mode), .centre_slot(s_centre_slot),
    .vtrain_start(s_vtrain_start), .vtrain_abort(s_vtrain_abort), .scan_start(s_scan_start),
    .scan_abort(s_scan_abort), .status, .busy(s_busy), .wr_en(s_we), .wr_addr(s_wa), .wr_data(s_wd));

  int fails = 0;
  task automatic known(input string when);
    if ($isunknown({m_busy, m_done, m_fail, m_we, m_addr, m_data, fm_cal, fm_vt, fm_sc, reseed,
                    chosen})) begin
      fails++;
      $display("TB_FAIL tb_reset: a training module's output unknown %s", when);
    end
    if ($isunknown({s_cal_start, s_cal_abort, s_centre_start, s_centre_abort, s_centre_mode,
                    s_centre_slot, s_vtrain_start, s_vtrain_abort, s_scan_start, s_scan_abort,
                    status, s_busy, s_we, s_wa, s_wd})) begin
      fails++;
      $display("TB_FAIL tb_reset: an output of seq unknown %s", when);
    end
  endtask

  initial begin
    repeat (2) @(negedge clk);
    known("in reset (two clock edges)");
    @(negedge clk);
    rst_n = 1'b1;
    known("after reset");
    repeat (200) @(negedge clk);
    known("200 cycles after reset");
    start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (3000) @(negedge clk);
    known("3000 cycles after START (no words, nothing settled)");
    if (fails == 0) $display("TB_PASS tb_reset");
    else $display("TB_FAIL tb_reset: %0d checks failed", fails);
    $finish;
  end

endmodule
