// deser_fifo_tb: deser16 and afifo together, self-checking (Icarus Verilog, iverilog -g2012).
//
// A PRBS31 stream (long enough that a 16-bit window and its alignment name one place in it) is
// the DQ bit's decisions in time order: stream bit t is phase t % 2's decision of DQS cycle t / 2.
// The bench makes the two words of each clk150 cycle as the lane's demux4 do (rx_lane): a cycle
// that covers DQS cycles c .. c+3 gives q0 = phase 0's decisions of c .. c+3 and q1 = phase 1's of
// c-1 .. c+2, one DQS cycle older (bit 3 oldest); deser16 reads them with CFG order 0. For order 1
// it makes both words of the same DQS cycles c .. c+3. They go into deser16, through afifo, and
// out on a read clock unrelated to clk150. Every word read must be 16 consecutive bits of the
// stream (bit 15 oldest) whose newest bit sits where the bit-slip puts it: at slip 0 the newest
// decision of a clk150 cycle (phase 0's of DQS cycle c+3 under order 0, phase 1's under order 1),
// at slip k that place moved k bits back; consecutive words must be 16 bits apart (none lost,
// none repeated); ph_first must be the phase of the word's oldest bit. Cases: order 0 and 1,
// several slips, read clocks of 100 MHz and 77.5 MHz, and a 50 MHz read clock that must
// overflow the FIFO: the overflow bit must rise and stay, and the words still read must be whole.
// One case reads the lane's words with CFG order 1: its words must not be the stream.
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
  logic      order = 1'b0;                     // deser16's CFG field
  logic      framing = 1'b0;                   // the tb's words: 0 the lane's, 1 the same cycles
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
  // phase of stream bit t
  function automatic bit phase_of(input int t);
    return bit'(t % 2);
  endfunction

  // drive the next cycle's words after each rising clk150: DQS cycles c .. c+3, c = wpos / 2;
  // phase 1's decision of DQS cycle n is stream bit 2n + 1
  always @(posedge wclk) begin
    for (int k = 0; k < 4; k++) begin
      q0[3 - k] <= #0.5 stream[wpos + 2*k];
      if (framing)              q1[3 - k] <= #0.5 stream[wpos + 2*k + 1];
      else if (wpos + 2*k >= 1) q1[3 - k] <= #0.5 stream[wpos + 2*k - 1];
      else                      q1[3 - k] <= #0.5 1'b0;
    end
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
  int    align = -1;                           // newest bit mod 16 at order 0, slip 0 (the first
                                               // case); one later under order 1
  int    nbad = 0;                             // words that fit no place (the case expects so)
  int    nwords = 0, nlost = 0;
  logic  exp_order = 1'b0;
  int    exp_slip = 0;
  bit    allow_loss = 1'b0;                    // the overflow case drops words
  bit    expect_bad = 1'b0;                    // the case's words must not be the stream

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
        if (match_at(t, w) && (align < 0 || ((t + exp_slip - align - exp_order) % 16 == 0))) begin
          nfound++;
          found = t;
        end
    end
    if (expect_bad) begin
      if (nfound == 0) nbad++;
      nwords++;
    end else if (nfound != 1) begin
      fail($sformatf("word %h fits %0d places in the stream where a word may be", w, nfound));
      have_prev = 1'b0;
    end else begin
      if (align < 0 && exp_slip == 0 && exp_order == 1'b0) align = found % 16;
      if (!have_prev && exp_slip == 0 && found % 8 != (exp_order ? 7 : 6))
        fail($sformatf("at slip 0 the newest bit is stream bit 8c + %0d, not the cycle's newest",
                       found % 8));
      if (have_prev && found != prev_t + 16) begin
        if (allow_loss && (found - prev_t) % 16 == 0)
          nlost += (found - prev_t) / 16 - 1;
        else
          fail($sformatf("word moved %0d bits from the previous one", found - prev_t));
      end
      if (ph !== phase_of(found - 15))
        fail($sformatf("ph_first %b, the oldest bit's phase is %b", ph, phase_of(found - 15)));
      have_prev = 1'b1;
      prev_t    = found;
      nwords++;
    end
  end

  // ---- a case: set order and slip, let them settle, check n words. The checker's flags change
  // on falling read-clock edges, away from the checker's rising ones.
  task automatic run_case(input string name, input logic ord, input int slp, input real period,
                          input int n, input logic frm = 1'bx);
    @(negedge rclk);
    cname     = name;
    checking  = 1'b0;
    have_prev = 1'b0;
    @(posedge wclk);
    order   = ord;                             // the CFG field, and the tb's words to match
    framing = (frm === 1'bx) ? ord : frm;      // unless the case sets them apart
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
    // the lane's words read with CFG order 1 (phase 0 first in each pair): not the stream; a
    // PRBS31 16-bit word may still fit one of the aligned places in 320 bits by chance (about
    // 1 in 3000 a word), hence 190 of 200
    expect_bad = 1'b1;
    nbad = 0;
    run_case("lane_words_as_order1", 1'b1, 0,  10.0,  200, 1'b0);
    cname = "lane_words_as_order1";
    $display("  lane_words_as_order1: %0d of 200 words fit no place in the stream", nbad);
    if (nbad < 190) fail($sformatf("only %0d of 200 words fit no place in the stream", nbad));
    expect_bad = 1'b0;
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
