// regs_tb: the register map, self-checking (Icarus Verilog, iverilog -g2012).
//
// Against the map of the logic's design ("Register map"), written out here as a table of address,
// name, access, bits held and reset value:
// - every address 0x000..0x3FF reads its reset value (0 where nothing is held);
// - the port writes and reads back every RW register (only the bits held); its writes to R
//   registers change nothing; the internal port writes every register it holds, R ones too;
// - while busy, port writes are refused except CTRL, and taken again during a host request;
// - CTRL gives one-cycle START, ABORT and HOST_ACK pulses and holds HOST_RESULT;
// - settling: a VREF, DAC or CALSW write from either port holds settled low for SETTLE_CYC
//   cycles, a refused write or another register's does not;
// - STATUS is seq's status with the overflow bit ORed in at bit 11; FAILMASK the three masks;
// - ERR and NBITS count only while every bit is locked, and a write to ERR[0] clears them.
// - no address of the map belongs to two ranges.
// Prints `regs: PASS` (with any MISS lines) or `FAIL <case>: ...` lines and ends through $fatal.
`timescale 1ns / 1ps
module regs_tb;
  import chosel_pkg::*;

  logic clk = 1'b0, rst_n = 1'b0;
  always #5.0 clk = ~clk;

  logic [11:0] addr = '0, iaddr = '0;
  logic [31:0] wdata = '0, idata = '0, rdata, seq_status = '0, status;
  logic        we = 1'b0, iwe = 1'b0, busy = 1'b0, ovf = 1'b0;
  logic [NB-1:0] cal_fm = '0, vref_fm = '0, scan_fm = '0, locked = '0;
  logic        cv = 1'b0;
  logic [NB-1:0][15:0] crx = '0, cex = '0;
  logic [NB-1:0][5:0]          vref_q;
  logic [NB-1:0][1:0][3:0][5:0] dac_q;
  logic [NB-1:0][1:0][15:0]    asgn_q;
  logic [6:0]  dly_q;
  logic [5:0]  scanlim_lo, scanlim_hi;
  logic        odt_en_b, order, cal, dqs_en, dly_en, clk_rst_b, settled;
  logic [3:0]  slip;
  logic        ctl_start, ctl_abort, ctl_ack;
  logic [1:0]  ctl_result;
  regs #(.NB(NB)) dut (.*);
  wire [6*NB-1:0]  vref_f = vref_q;      // flat views, [bit][phase][slicer] as rx_byte's ports
  wire [48*NB-1:0] dac_f  = dac_q;
  wire [32*NB-1:0] asgn_f = asgn_q;

  int    nfail = 0;
  string cname = "reset";
  task automatic fail(input string msg);
    $display("FAIL %s: %s", cname, msg);
    nfail++;
    if (nfail >= 30) begin
      $display("regs: FAIL (stopped at %0d failed checks)", nfail);
      $fatal(1, "regs: failed");
    end
  endtask

  // ---- the map, as the tb reads the design: how many ranges hold an address, and the first
  // lookup(a) sets r_name, r_rw (the port writes it), r_mask (bits held), r_rst (reset value)
  // and r_n (how many ranges hold a); a register of two ranges gets the first one's fields
  string       r_name;
  bit          r_rw;
  logic [31:0] r_mask, r_rst;
  int          r_n;
  function automatic void lookup(input int a);
    r_name = ""; r_rw = 0; r_mask = 0; r_rst = 0; r_n = 0;
    // fixed registers
    case (a)
      'h002: begin r_name = "DLY";     r_rw = 1; r_mask = 32'h7F;   r_n = 1; end
      'h003: begin r_name = "CFG";     r_rw = 1; r_mask = 32'h3F;   r_n = 1; end
      'h004: begin r_name = "SCANLIM"; r_rw = 1; r_mask = 32'h3F3F; r_n = 1;
                   r_rst = (32'(SCANLIM_HI) << 8) | 32'(SCANLIM_LO); end
      'h005: begin r_name = "CALSW";   r_rw = 1; r_mask = 32'h1;    r_n = 1; end
      'h006: begin r_name = "LANECTL"; r_rw = 1; r_mask = 32'h7;    r_n = 1; r_rst = 32'h7; end
      'h008, 'h009, 'h00A:
             begin r_name = $sformatf("CENTRE%0d", a - 'h8); r_mask = 32'h7F7F7F; r_n = 1; end
      default: ;
    endcase
    if (a >= 'h010 && a < 'h010 + NB) begin
      r_name = $sformatf("VREF[%0d]", a - 'h010); r_rw = 1; r_mask = 32'h3F; r_rst = 34; r_n++;
    end
    if (a >= 'h018 && a < 'h018 + NB) begin
      r_name = $sformatf("VWIN[%0d]", a - 'h018); r_mask = 32'h3F3F; r_n++;
    end
    if (a >= 'h040 && a < 'h040 + 8*NB) begin
      r_name = $sformatf("DAC[%0d][%0d][%0d]", (a - 'h40) / 8, (a - 'h40) / 4 % 2, (a - 'h40) % 4);
      r_rw = 1; r_mask = 32'h3F; r_rst = 32; r_n++;
    end
    if (a >= 'h0C0 && a < 'h0C0 + 2*NB) begin
      r_name = $sformatf("ASGN[%0d][%0d]", (a - 'hC0) / 2, (a - 'hC0) % 2);
      r_rw = 1; r_mask = 32'hFFFF; r_rst = 32'hE4E4; r_n++;
    end
    if (a >= A_CALRES && a < A_CALRES + 8*NB) begin
      if (r_n == 0) begin
        r_name = $sformatf("CALRES[%0d][%0d][%0d]", (a - A_CALRES) / 8, (a - A_CALRES) / 4 % 2,
                           (a - A_CALRES) % 4);
        r_mask = 32'h13F;
      end
      r_n++;
    end
    if (a >= 'h100 && a < 'h100 + 32*NB) begin
      if (r_n == 0) begin
        r_name = $sformatf("SCAN[%0d][%0d][%0d]", (a - 'h100) / 32, (a - 'h100) / 16 % 2,
                           (a - 'h100) % 16);
        r_mask = 32'hF33F3F3F;
      end else
        r_name = {r_name, $sformatf(" and SCAN[%0d][%0d][%0d]", (a - 'h100) / 32,
                                    (a - 'h100) / 16 % 2, (a - 'h100) % 16)};
      r_n++;
    end
  endfunction

  // ---- the ports, driven on falling edges
  task automatic pwrite(input logic [11:0] a, input logic [31:0] d);
    @(negedge clk); addr = a; wdata = d; we = 1'b1;
    @(negedge clk); we = 1'b0; wdata = '0;
  endtask
  task automatic iwrite(input logic [11:0] a, input logic [31:0] d);
    @(negedge clk); iaddr = a; idata = d; iwe = 1'b1;
    @(negedge clk); iwe = 1'b0; idata = '0; iaddr = '0;
  endtask
  task automatic pread(input logic [11:0] a, output logic [31:0] d);
    @(negedge clk); addr = a;
    @(negedge clk); d = rdata;
  endtask
  task automatic expect_read(input logic [11:0] a, input logic [31:0] e, input string what);
    logic [31:0] d;
    pread(a, d);
    if (d !== e) fail($sformatf("%s: 0x%03h reads %h, expected %h", what, a, d, e));
  endtask

  // a value for address a in the bits that register holds, different from address to address
  function automatic logic [31:0] pattern(input int a, input int salt);
    logic [31:0] x;
    x = 32'(a) * 32'h9E37_79B9 + 32'(salt) * 32'h85EB_CA6B;
    return x ^ (x >> 13);
  endfunction

  initial begin
    logic [31:0] d;
    int          n;
    #12.3 rst_n = 1'b1;

    // ---- every address reads its reset value
    cname = "reset_values";
    for (int a = 0; a < 'h400; a++) begin
      lookup(a);
      if (r_n == 0) r_name = "nothing";
      expect_read(12'(a), r_rst, r_name);
    end

    // ---- the map has no address in two ranges
    cname = "map_disjoint";
    n = 0;
    for (int a = 0; a < 'h1000; a++) begin
      lookup(a);
      if (r_n > 1) begin
        if (n == 0) $display("FAIL map_disjoint: address 0x%03h is %s and more", 12'(a), r_name);
        n++;
      end
    end
    if (n > 0) begin
      $display("FAIL map_disjoint: %0d addresses belong to two ranges", n);
      nfail++;
    end

    // ---- the port writes RW registers; R registers ignore it
    cname = "port_round_trip";
    for (int a = 0; a < 'h400; a++) begin
      lookup(a);
      if (r_n == 1 && a != A_ERR) pwrite(12'(a), pattern(a, 1));
    end
    for (int a = 0; a < 'h400; a++) begin
      lookup(a);
      if (r_n == 1) expect_read(12'(a), r_rw ? (pattern(a, 1) & r_mask) : r_rst, r_name);
    end

    // ---- the internal port writes every register held, R ones too
    cname = "internal_round_trip";
    for (int a = 0; a < 'h400; a++) begin
      lookup(a);
      if (r_n == 1 && r_mask != 0) iwrite(12'(a), pattern(a, 2));
    end
    for (int a = 0; a < 'h400; a++) begin
      lookup(a);
      if (r_n == 1 && r_mask != 0) expect_read(12'(a), pattern(a, 2) & r_mask, r_name);
    end
    // the views follow the registers
    if (dly_q !== 7'(pattern(A_DLY, 2))) fail("dly_q");
    for (int i = 0; i < NB; i++) begin
      if (vref_f[6*i +: 6] !== 6'(pattern(A_VREF + i, 2))) fail($sformatf("vref_q[%0d]", i));
      for (int p = 0; p < 2; p++) begin
        if (asgn_f[32*i + 16*p +: 16] !== 16'(pattern(A_ASGN + 2*i + p, 2))) fail("asgn_q");
        for (int s = 0; s < 4; s++)
          if (dac_f[48*i + 24*p + 6*s +: 6] !== 6'(pattern(A_DAC + 8*i + 4*p + s, 2)))
            fail("dac_q");
      end
    end
    d = pattern(A_CFG, 2);
    if ({slip, order, odt_en_b} !== d[5:0]) fail("CFG fields");
    d = pattern(A_LANECTL, 2);
    if ({clk_rst_b, dly_en, dqs_en} !== d[2:0]) fail("LANECTL fields");
    d = pattern(A_SCANLIM, 2);
    if ({scanlim_hi, scanlim_lo} !== {d[13:8], d[5:0]}) fail("SCANLIM fields");

    // ---- busy: port writes refused except CTRL; taken during a host request
    cname = "busy";
    pwrite(A_DLY, 32'h11);
    busy = 1'b1;
    pwrite(A_DLY, 32'h22);
    expect_read(A_DLY, 32'h11, "DLY written while busy");
    pwrite(A_DAC, 32'h05);
    expect_read(A_DAC, pattern(A_DAC, 2) & 32'h3F, "DAC written while busy");
    seq_status = 32'h6;                            // busy and host_req
    pwrite(A_DAC, 32'h05);
    expect_read(A_DAC, 32'h05, "DAC written during a host request");
    pwrite(A_ASGN + 1, 32'h1234);
    expect_read(A_ASGN + 1, 32'h1234, "ASGN written during a host request");
    seq_status = 32'h2;
    busy = 1'b0;

    // ---- CTRL pulses, at any time
    cname = "ctrl";
    busy = 1'b1;
    @(negedge clk); addr = A_CTRL; wdata = 32'h25; we = 1'b1;    // START, HOST_ACK, result 2
    @(negedge clk); we = 1'b0; wdata = '0;
    if ({ctl_start, ctl_abort, ctl_ack} !== 3'b101 || ctl_result !== 2'd2)
      fail($sformatf("after START|HOST_ACK: start %b abort %b ack %b result %0d",
                     ctl_start, ctl_abort, ctl_ack, ctl_result));
    @(negedge clk);
    if ({ctl_start, ctl_abort, ctl_ack} !== 3'b000 || ctl_result !== 2'd2)
      fail("the pulses last more than a cycle, or the result is not held");
    pwrite(A_CTRL, 32'h2);                         // ABORT
    @(posedge clk); #1;
    busy = 1'b0;
    pwrite(A_CTRL, 32'h12);
    if (ctl_result !== 2'd1) fail("HOST_RESULT not taken");
    iwrite(A_CTRL, 32'h1);                         // the internal port does not start anything
    if (ctl_start !== 1'b0) fail("an internal CTRL write gave START");
    expect_read(A_CTRL, 32'h0, "CTRL read");

    // ---- settling
    cname = "settling";
    repeat (SETTLE_CYC + 2) @(negedge clk);
    if (settled !== 1'b1) fail("not settled long after the last write");
    for (int k = 0; k < 5; k++) begin
      logic [11:0] a;
      bit          internal;
      case (k)
        0: begin a = A_VREF + 3;        internal = 0; end
        1: begin a = A_DAC + 17;        internal = 0; end
        2: begin a = A_CALSW;           internal = 0; end
        3: begin a = A_DAC + 8*NB - 1;  internal = 1; end
        default: begin a = A_VREF;      internal = 1; end
      endcase
      if (internal) iwrite(a, 32'h1); else pwrite(a, 32'h1);
      // the write was taken at the rising edge half a cycle ago; settled is low from then for
      // SETTLE_CYC cycles, so SETTLE_CYC more falling edges find it low, this one included
      n = 0;
      while (!settled && n < 2 * SETTLE_CYC) begin
        n++;
        @(negedge clk);
      end
      if (n != SETTLE_CYC)
        fail($sformatf("write to 0x%03h: settled low for %0d cycles, expected %0d",
                       a, n, SETTLE_CYC));
    end
    pwrite(A_ASGN, 32'h1);
    if (settled !== 1'b1) fail("an ASGN write started the settling wait");
    busy = 1'b1;
    pwrite(A_VREF, 32'h2);
    if (settled !== 1'b1) fail("a refused VREF write started the settling wait");
    busy = 1'b0;

    // ---- STATUS and FAILMASK
    cname = "status";
    seq_status = 32'h0003_5042;
    @(negedge clk);
    expect_read(A_STATUS, 32'h0003_5042, "STATUS");
    if (status !== 32'h0003_5042) fail("status output");
    ovf = 1'b1;
    expect_read(A_STATUS, 32'h0003_5842, "STATUS with overflow");
    if (status !== 32'h0003_5842) fail("status output with overflow");
    seq_status = '0;
    cal_fm = 8'hA5; vref_fm = 8'h3C; scan_fm = 8'h81;
    expect_read(A_FAILMASK, 32'h0081_3CA5, "FAILMASK");

    // ---- ERR and NBITS
    cname = "err_nbits";
    pwrite(A_ERR, 32'h0);
    locked = '1;
    for (int w = 0; w < 10; w++) begin
      @(negedge clk);
      cv = 1'b1;
      for (int i = 0; i < NB; i++) begin
        cex[i] = 16'(pattern(w, i));
        crx[i] = cex[i] ^ ((16'h1 << i) - 16'h1);  // bit i: i errors a word
      end
    end
    @(negedge clk); cv = 1'b0;
    locked[3] = 1'b0;                              // one bit unlocked: nothing counted
    @(negedge clk); cv = 1'b1;
    @(negedge clk); cv = 1'b0;
    locked = '1;
    @(negedge clk); cv = 1'b1; crx = cex;          // a clean word
    @(negedge clk); cv = 1'b0;
    for (int i = 0; i < NB; i++) expect_read(A_ERR + 12'(i), 32'(10 * i), $sformatf("ERR[%0d]", i));
    expect_read(A_NBITS, 32'd176, "NBITS");
    busy = 1'b1;
    pwrite(A_ERR, 32'h0);                          // refused while busy
    expect_read(A_NBITS, 32'd176, "NBITS after a refused clear");
    iwrite(A_ERR, 32'h0);                          // the internal port clears
    expect_read(A_NBITS, 32'd0, "NBITS after the internal clear");
    expect_read(A_ERR + 12'(NB - 1), 32'd0, "ERR after the internal clear");
    busy = 1'b0;

    if (nfail != 0) begin
      $display("regs: FAIL (%0d failed checks)", nfail);
      $fatal(1, "regs: failed");
    end
    $display("regs: PASS");
    $finish;
  end

endmodule
