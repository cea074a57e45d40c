// afifo: asynchronous FIFO, depth 8, from the strobe domain (clk150) to the control domain
// Its description: docs/logic.md ("Notes of the modules", afifo).
module afifo #(
  parameter int W = 17                  // word width: NB * 17 in rx_byte
) (
  // write side (clk150)
  input  logic         wclk,
  input  logic         wrst_n,
  input  logic         wen,             // write wdata this cycle (dropped while full)
  input  logic [W-1:0] wdata,
  // read side (ctl_clk)
  input  logic         rclk,
  input  logic         rrst_n,
  input  logic         ren,             // pop the head word (ignored while empty)
  output logic         rvalid,          // a word is there: rdata is the head word
  output logic [W-1:0] rdata,
  output logic         ovf              // sticky: a write was dropped (read domain)
);

  localparam int AW = 3;                // depth 8

  logic [W-1:0] mem [1 << AW];          // not reset: a word is read only after it is written

  logic [AW:0] wbin, wgray;             // write pointer, one bit more than the address
  logic [AW:0] rgray_m, rgray_s;        // read pointer, synchronised into the write domain
  logic        ovf_w;                   // sticky overflow, write domain
  logic [AW:0] rbin, rgray;             // read pointer
  logic [AW:0] wgray_m, wgray_s;        // write pointer, synchronised into the read domain
  logic        ovf_m;                   // overflow's first synchroniser flop

  // ---- write side
  wire  [AW:0] wbin_n  = wbin + 1'b1;
  wire  [AW:0] wgray_n = wbin_n ^ (wbin_n >> 1);
  // full: the write pointer is one lap ahead of the read pointer (Gray: top two bits inverted)
  wire         full    = (wgray == {~rgray_s[AW:AW-1], rgray_s[AW-2:0]});

  always_ff @(posedge wclk or negedge wrst_n)
    if (!wrst_n) begin
      wbin    <= '0;
      wgray   <= '0;
      rgray_m <= '0;
      rgray_s <= '0;
      ovf_w   <= 1'b0;
    end else begin
      rgray_m <= rgray;
      rgray_s <= rgray_m;
      if (wen && !full) begin
        wbin  <= wbin_n;
        wgray <= wgray_n;
      end
      if (wen && full)
        ovf_w <= 1'b1;
    end

  always_ff @(posedge wclk)
    if (wen && !full)
      mem[wbin[AW-1:0]] <= wdata;

  // ---- read side
  wire  [AW:0] rbin_n  = rbin + 1'b1;
  wire  [AW:0] rgray_n = rbin_n ^ (rbin_n >> 1);

  assign rvalid = (rgray != wgray_s);
  assign rdata  = mem[rbin[AW-1:0]];

  always_ff @(posedge rclk or negedge rrst_n)
    if (!rrst_n) begin
      rbin    <= '0;
      rgray   <= '0;
      wgray_m <= '0;
      wgray_s <= '0;
      ovf_m   <= 1'b0;
      ovf     <= 1'b0;
    end else begin
      wgray_m <= wgray;
      wgray_s <= wgray_m;
      ovf_m   <= ovf_w;
      ovf     <= ovf_m;
      if (ren && rvalid) begin
        rbin  <= rbin_n;
        rgray <= rgray_n;
      end
    end

endmodule
