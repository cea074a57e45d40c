// deser16: one DQ bit's deserialiser, strobe domain (clk150, 8 UI a cycle at 1.2 Gb/s).
// Its description: docs/logic.md ("Notes of the modules", deser16).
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
