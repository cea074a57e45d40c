// deser_fifo_tb: deser16 and afifo together, self-checking (Icarus Verilog, iverilog -g2012).
//
// A PRBS31 stream (long enough that a 16-bit window and its alignment name one place in it)
// goes into deser16 at 8 bits a clk150 cycle, through afifo, and out on a read clock unrelated to
// clk150. Every word read must be 16 consecutive bits of the stream (bit 15 oldest) whose newest
// bit sits where the bit-slip puts it: at slip 0 the last bit of a clk150 cycle, at slip k that
// place moved k bits back; consecutive words must be 16 bits apart (none lost, none repeated);
// ph_first must be the phase of the word's oldest bit. Cases: order 0 and 1, several slips, read
// clocks of 100 MHz and 77.5 MHz, and a 50 MHz read clock that must overflow the FIFO: the
// overflow bit must rise and stay, and the words still read must be whole.
// Prints `deser_fifo: PASS` or `FAIL <case>: ...` lines and ends through $fatal.
`timescale 1ns / 1ps
module deser_fifo_tb;

  localparam int NBITS = 1 << 19;             // stream length: far more than the run uses

  // ---- clocks and resets
  logic  wclk = 1'b0, rclk = 1'b0;
  real   tr = 10.0;                            // read clock period (ns)
  logic  wrst_n = 1'b0, rrst_n = 1'b0;
  always #3.3333 wclk = ~wclk;                 // 150 MHz
  always #(tr / 2.0) rclk = ~rclk;

  // ---- the stream
  bit        stream [NBITS];
  int        wpos = 0;                         // next stream bit to drive
  logic      order = 1'b0;                     // the tb's mapping, and deser16's CFG field
  logic [3:0] slip = '0;
  logic [3:0] q0 = '0, q1 = '0;
  initial begin : gen
    logic [30:0] s;
    s = 31'h5A5A_1234;
    for (int t = 0; t < NBITS; t++) begin
      stream[t] = s[30] ^ s[27];               // x^31 + x^28 + 1
      s = {s[29:0], stream[t]};
    end
  end
  // phase of stream bit t: even bits are phase 0 under order 0, phase 1 under order 1
  function automatic bit phase_of(input int t, input logic ord);
    return bit'(t % 2) ^ ord;
  endfunction

  // drive the next cycle's 8 bits after each rising clk150
  always @(posedge wclk) begin
    for (int j = 0; j < 8; j++)
      if ((j % 2 == 0) ^ order) q0[3 - j/2] <= #0.5 stream[wpos + j];
      else                      q1[3 - j/2] <= #0.5 stream[wpos + j];
    wpos <= wpos + 8;
  end

  // ---- the DUTs
  logic        wr, ph_first, rvalid, ovf;
  logic [15:0] word;
  logic [16:0] rdata;
  deser16 u_deser (.clk(wclk), .rst_n(wrst_n), .q0(q0), .q1(q1), .order(order), .slip(slip),
                   .wr(wr), .word(word), .ph_first(ph_first));
  afifo #(.W(17)) u_fifo (.wclk(wclk), .wrst_n(wrst_n), .wen(wr), .wdata({ph_first, word}),
                          .rclk(rclk), .rrst_n(rrst_n), .ren(rvalid), .rvalid(rvalid),
                          .rdata(rdata), .ovf(ovf));

  // ---- the checker, on the read side
  int    nfail = 0;
  string cname = "reset";
  bit    checking = 1'b0;                      // words are checked
  bit    have_prev = 1'b0;                     // the previous word's place is known
  int    prev_t = 0;                           // newest bit of the previous word
  int    align = -1;                           // newest bit mod 16 at slip 0 (from the first case)
  int    nwords = 0, nlost = 0;
  logic  exp_order = 1'b0;
  int    exp_slip = 0;
  bit    allow_loss = 1'b0;                    // the overflow case drops words

  task automatic fail(input string msg);
    $display("FAIL %s: %s", cname, msg);
    nfail++;
    if (nfail >= 20) begin
      $display("deser_fifo: FAIL (stopped at %0d failed checks)", nfail);
      $fatal(1, "deser_fifo: failed");
    end
  endtask

  function automatic bit match_at(input int t, input logic [15:0] w);
    if (t < 15) return 1'b0;
    for (int k = 0; k < 16; k++)
      if (stream[t - k] != w[k]) return 1'b0;
    return 1'b1;
  endfunction

  logic [15:0] w;                              // the checker's word, its phase tag, its place
  logic        ph;
  int          found, nfound, lo;
  always @(posedge rclk) if (rvalid && checking) begin
    w  = rdata[15:0];
    ph = rdata[16];
    // the place that follows the previous word, if the case drops none; else every aligned
    // place in the last 320 bits written (more than the FIFO and its synchronisers hold)
    nfound = 0;
    found  = -1;
    if (have_prev && !allow_loss) begin
      if (match_at(prev_t + 16, w)) begin
        nfound = 1;
        found  = prev_t + 16;
      end
    end else begin
      lo = (wpos > 320) ? wpos - 320 : 15;
      if (have_prev && lo <= prev_t) lo = prev_t + 1;
      for (int t = lo; t < wpos; t++)
        if (match_at(t, w) && (align < 0 || ((t + exp_slip - align) % 16 == 0))) begin
          nfound++;
          found = t;
        end
    end
    if (nfound != 1) begin
      fail($sformatf("word %h fits %0d places in the stream where a word may be", w, nfound));
      have_prev = 1'b0;
    end else begin
      if (align < 0 && exp_slip == 0) begin
        align = found % 16;
        if (found % 8 != 7) fail("at slip 0 the newest bit is not a cycle's last bit");
      end
      if (have_prev && found != prev_t + 16) begin
        if (allow_loss && (found - prev_t) % 16 == 0)
          nlost += (found - prev_t) / 16 - 1;
        else
          fail($sformatf("word moved %0d bits from the previous one", found - prev_t));
      end
      if (ph !== phase_of(found - 15, exp_order))
        fail($sformatf("ph_first %b, the oldest bit's phase is %b", ph,
                       phase_of(found - 15, exp_order)));
      have_prev = 1'b1;
      prev_t    = found;
      nwords++;
    end
  end

  // ---- a case: set order and slip, let them settle, check n words. The checker's flags change
  // on falling read-clock edges, away from the checker's rising ones.
  task automatic run_case(input string name, input logic ord, input int slp, input real period,
                          input int n);
    @(negedge rclk);
    cname     = name;
    checking  = 1'b0;
    have_prev = 1'b0;
    @(posedge wclk);
    order = ord;                               // the tb's mapping and the CFG field together
    slip  = 4'(slp);
    tr    = period;
    repeat (40) @(negedge rclk);               // synchronisers and the FIFO's words in flight
    exp_order = ord;
    exp_slip  = slp;
    nwords    = 0;
    checking  = 1'b1;
    while (nwords < n) @(negedge rclk);
    checking  = 1'b0;
    $display("  %-24s order %0d slip %2d read %5.1f ns: %0d words checked", name, ord, slp,
             period, nwords);
  endtask

  initial begin
    #20.3 wrst_n = 1'b1;                       // each side out of reset between its edges
    #7.1  rrst_n = 1'b1;
    run_case("order0_slip0",        1'b0, 0,  10.0,  300);
    if (ovf !== 1'b0) fail("overflow at a 100 MHz read clock");
    run_case("order0_slip1",        1'b0, 1,  10.0,  200);
    run_case("order0_slip5",        1'b0, 5,  10.0,  200);
    run_case("order0_slip8",        1'b0, 8,  10.0,  200);
    run_case("order0_slip15",       1'b0, 15, 10.0,  200);
    run_case("order1_slip0",        1'b1, 0,  10.0,  200);
    run_case("order1_slip3",        1'b1, 3,  10.0,  200);
    run_case("order1_slip14",       1'b1, 14, 10.0,  200);
    run_case("read77M5_order0_slip7", 1'b0, 7, 12.903, 1000);
    run_case("read77M5_order1_slip2", 1'b1, 2, 12.903, 1000);
    cname = "no_overflow";
    if (ovf !== 1'b0) fail("overflow while the read clock is above 75 MHz");
    // the read clock below 75 MHz: the FIFO fills, drops words, and says so
    allow_loss = 1'b1;
    run_case("read50M_overflow",    1'b0, 0,  20.0,  300);
    cname = "read50M_overflow";
    if (ovf !== 1'b1) fail("no overflow bit with the read clock at 50 MHz");
    if (nlost == 0)   fail("no word dropped with the read clock at 50 MHz");
    allow_loss = 1'b0;
    run_case("after_overflow",      1'b0, 0,  10.0,  200);
    if (ovf !== 1'b1) fail("the overflow bit did not stay");
    if (nfail != 0) begin
      $display("deser_fifo: FAIL (%0d failed checks)", nfail);
      $fatal(1, "deser_fifo: failed");
    end
    $display("deser_fifo: PASS (words dropped in the overflow case: %0d)", nlost);
    $finish;
  end

  // a limit by count: the run never needs more than this many read cycles
  initial begin
    repeat (200000) @(posedge rclk);
    $display("deser_fifo: FAIL: the run did not end within 200000 read cycles");
    $fatal(1, "deser_fifo: stuck");
  end

endmodule
