// deser16: one DQ bit's deserialiser, strobe domain (clk150, 8 UI a cycle at 1.2 Gb/s).
//
// Each rising clk150 takes the bit's two 4-bit words, q0 from phase 0 and q1 from phase 1 (bit 3
// oldest), as 8 bits in time order:
//   order 0: q1[3] q0[3] q1[2] q0[2] q1[1] q0[1] q1[0] q0[0]
//   order 1: q0[3] q1[3] q0[2] q1[2] q0[1] q1[1] q0[0] q1[0]
// Order 0 (the reset value) is the lane's: each demux4 runs on its own phase's clock, and phase
// 1's word holds the decisions of the DQS cycles one before phase 0's (rx_lane), so its bit 3 is
// the oldest of the 8 and phase 0's bit 0 the newest. Order 1 is for two words of the same four
// DQS cycles, phase 0 first in each.
// Every other cycle it writes a 16-bit word (bit 15 oldest) and ph_first, the phase of bit 15.
// With slip = k the word's window is taken k bits further back in the stream (bit-slip), so
// the 23 bits before this cycle's 8 are kept beside them (16 + 15 bits in all).
//
// order and slip are CFG fields of the control domain. They are quasi-static: the register port
// takes a CFG write only while the training is idle, done or failed, and the training's steps
// (the logic design) write no CFG field, so they never change while the training uses words.
// Each bit is synchronised here by two flops; the fields may be seen mixed for a cycle or two
// after a write, and the words of those cycles are meaningless.
module deser16 (
  input  logic        clk,        // clk150
  input  logic        rst_n,      // clk150's reset (asynchronous assertion, synchronous release)
  input  logic [3:0]  q0,         // phase 0's decisions of this cycle, bit 3 oldest
  input  logic [3:0]  q1,         // phase 1's
  input  logic        order,      // CFG[1] (control domain, quasi-static)
  input  logic [3:0]  slip,       // CFG[5:2] (control domain, quasi-static)
  output logic        wr,         // a word this cycle: every other cycle
  output logic [15:0] word,       // bit 15 oldest
  output logic        ph_first    // phase (0 or 1) of word bit 15
);

  // two-flop synchronisers of the quasi-static CFG fields
  logic [4:0] cfg_m, cfg_s;       // {order, slip}
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cfg_m <= '0;
      cfg_s <= '0;
    end else begin
      cfg_m <= {order, slip};
      cfg_s <= cfg_m;
    end
  wire       order_s = cfg_s[4];
  wire [3:0] slip_s  = cfg_s[3:0];

  // this cycle's 8 bits in time order, oldest at [7]
  logic [7:0] s8;
  always_comb
    for (int j = 0; j < 4; j++) begin
      s8[7 - 2*j] = order_s ? q0[3 - j] : q1[3 - j];
      s8[6 - 2*j] = order_s ? q1[3 - j] : q0[3 - j];
    end

  // the newest 31 bits of the stream, newest at [0]: 16 for the word and up to 15 of slip
  logic [22:0] hist;
  wire  [30:0] win = {hist, s8};

  // ph_first: win[0] (the last bit of the cycle) is phase 0 under order 0, phase 1 under
  // order 1, and phases alternate along the stream; word bit 15 is win[15 + slip].
  logic half;                     // a word is written on the cycles where half is 1
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      hist     <= '0;
      half     <= 1'b0;
      wr       <= 1'b0;
      word     <= '0;
      ph_first <= 1'b0;
    end else begin
      hist <= win[22:0];
      half <= ~half;
      wr   <= half;
      if (half) begin
        word     <= win[{1'b0, slip_s} +: 16];
        ph_first <= ~order_s ^ slip_s[0];
      end
    end

endmodule
