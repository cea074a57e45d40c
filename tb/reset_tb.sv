// reset_tb: rx_byte's reset test (Icarus Verilog, iverilog -g2012).
//
// Both clocks run while rst_n is held low; rst_n is released between clock edges; then the
// logic runs with no strobe (clk150 stopped: no words), with words (clk150 and a PRBS7 on every
// bit), the register port reading every address of the map, a START, the strobe stopping again,
// and a second reset asserted while everything runs. Every output of rx_byte is sampled on each
// falling edge of both clocks from the first reset assertion on: one X or Z bit is a failure.
// While rst_n is low the outputs must also hold their reset values (the logic's design). Before the
// START, NBITS must have counted and every ERR be 0 (the words reached every flywheel).
// Prints `reset_test: PASS`, or `reset_test: FAIL ...` and ends through $fatal.
`timescale 1ns / 1ps
module reset_tb;
  localparam int NB = chosel_pkg::NB;

  logic              rst_n = 1'b1;
  logic              clk150 = 1'b0, ctl_clk = 1'b0;
  logic              strobe = 1'b1;       // clk150 runs
  logic [4*NB-1:0]   q0 = '0, q1 = '0;
  logic [11:0]       addr = '0;
  logic [31:0]       wdata = '0;
  logic              we = 1'b0;
  logic [31:0]       rdata;
  logic [6*NB-1:0]   vref_code;
  logic [48*NB-1:0]  dac_code;
  logic [32*NB-1:0]  asgn;
  logic [6:0]        dly_code;
  logic              cal, odt_en_b, dqs_en, dly_en, clk_rst_b;
  logic [31:0]       status;

  rx_byte #(.NB(NB)) dut (.*);

  always #5.0    ctl_clk = ~ctl_clk;                 // 100 MHz
  always #3.3333 if (strobe) clk150 = ~clk150;       // 150 MHz, stops with the strobe
                 else clk150 = 1'b0;

  // a PRBS7 on every bit, each bit at its own offset, 8 UI a clk150 cycle (order 0)
  logic [NB-1:0][6:0] prbs = '0;
  initial for (int i = 0; i < NB; i++) prbs[i] = 7'(i * 13 + 1);
  always @(posedge clk150) begin : drive
    logic [6:0] s;
    logic b;
    for (int i = 0; i < NB; i++) begin
      s = prbs[i];
      for (int t = 0; t < 8; t++) begin
        b = s[5] ^ s[6];
        s = {s[5:0], b};
        // the lane's interleave (deser16's order 0): phase 1's word is one DQS cycle older, so
        // each cycle's 8 bits in time order are q1[3] q0[3] q1[2] q0[2] ... q1[0] q0[0]
        if (t % 2 == 0) q1[4*i + 3 - t/2] <= #0.5 b;
        else            q0[4*i + 3 - t/2] <= #0.5 b;
      end
      prbs[i] <= s;
    end
  end

  // ---- the check
  int  nsamp = 0;
  bit  armed = 1'b0;                              // from the first reset assertion on
  task automatic check(input string edge_name);
    if (!armed) return;
    nsamp++;
    if (^{rdata, vref_code, dac_code, asgn, dly_code, cal, odt_en_b, dqs_en, dly_en, clk_rst_b,
          status} === 1'bx) begin
      $display("reset_test: FAIL at %0d ns (%s edge): an output is X or Z", $time, edge_name);
      $display("  rdata=%h status=%h dly_code=%b cal=%b odt_en_b=%b dqs_en=%b dly_en=%b clk_rst_b=%b",
               rdata, status, dly_code, cal, odt_en_b, dqs_en, dly_en, clk_rst_b);
      $display("  vref_code=%h", vref_code);
      $display("  asgn=%h", asgn);
      $display("  dac_code=%h", dac_code);
      $fatal(1, "reset_test: unknown output");
    end
    if (!rst_n && (vref_code !== {NB{chosel_pkg::VREF_RESET}} ||
                   dac_code !== {(8*NB){chosel_pkg::DAC_RESET}} ||
                   asgn !== {(2*NB){chosel_pkg::ASGN_RESET}} ||
                   dly_code !== 7'd0 || cal !== 1'b0 || odt_en_b !== 1'b0 ||
                   dqs_en !== 1'b1 || dly_en !== 1'b1 || clk_rst_b !== 1'b1 ||
                   rdata !== 32'd0 || status !== 32'd0)) begin
      $display("reset_test: FAIL at %0d ns (%s edge): an output is not at its reset value",
               $time, edge_name);
      $fatal(1, "reset_test: wrong reset value");
    end
  endtask
  always @(negedge ctl_clk) check("ctl_clk");
  always @(negedge clk150)  check("clk150");

  // ---- the register port, driven on falling ctl_clk edges
  task automatic port_write(input logic [11:0] a, input logic [31:0] d);
    @(negedge ctl_clk);
    addr = a; wdata = d; we = 1'b1;
    @(negedge ctl_clk);
    we = 1'b0; wdata = '0;
  endtask
  task automatic port_read(input logic [11:0] a, output logic [31:0] d);
    @(negedge ctl_clk);
    addr = a;
    @(negedge ctl_clk);
    d = rdata;
  endtask
  task automatic read_all;
    for (int a = 0; a < 12'h400; a++) begin
      @(negedge ctl_clk);
      addr = 12'(a);
    end
    @(negedge ctl_clk);
    addr = '0;
  endtask

  initial begin
    logic [31:0] d;
    #3.1  rst_n = 1'b0;  armed = 1'b1;            // first assertion, both clocks running
    #500.0 strobe = 1'b0;                         // the strobe stops during reset
    #20.37 rst_n = 1'b1;                          // release between edges
    #3000.0;                                      // no words: 3 us
    port_write(chosel_pkg::A_CFG, 32'h0);
    port_write(chosel_pkg::A_VREF, 32'd30);       // a settling wait starts
    strobe = 1'b1;                                // words
    read_all();                                   // every address, 10.24 us
    // the words went through: every flywheel locked on its PRBS7 and counted no error
    port_read(chosel_pkg::A_NBITS, d);
    if (d == 0) begin
      $display("reset_test: FAIL: NBITS is 0 after 10 us of PRBS7 words (no flywheel locked)");
      $fatal(1, "reset_test: no words");
    end
    for (int i = 0; i < NB; i++) begin
      port_read(chosel_pkg::A_ERR + 12'(i), d);
      if (d != 0) begin
        $display("reset_test: FAIL: ERR[%0d] = %0d on a clean PRBS7", i, d);
        $fatal(1, "reset_test: errors");
      end
    end
    port_write(chosel_pkg::A_ERR, 32'd0);         // clear ERR and NBITS
    port_write(chosel_pkg::A_CTRL, 32'h1);        // START
    #5000.0;
    read_all();
    strobe = 1'b0;                                // the strobe stops mid-run
    #3000.0;
    strobe = 1'b1;
    #1000.0;
    #1.234 rst_n = 1'b0;                          // a second reset while everything runs
    #300.0 rst_n = 1'b1;
    #3000.0;
    $display("reset_test: PASS (%0d samples, last at %0d ns)", nsamp, $time);
    $finish;
  end
endmodule
