// regs: the register map of rx_byte (the logic's design, "Register map"), control domain.
// Its description: docs/logic.md ("Notes of the modules", regs).
module regs #(
  parameter int NB = chosel_pkg::NB     // DQ bits: at most 8 (the map's layout)
) (
  input  logic                        clk,         // ctl_clk
  input  logic                        rst_n,       // control domain reset
  // register port
  input  logic [11:0]                 addr,
  input  logic [31:0]                 wdata,
  input  logic                        we,
  output logic [31:0]                 rdata,
  // internal write port (the training modules, ORed)
  input  logic                        iwe,
  input  logic [11:0]                 iaddr,
  input  logic [31:0]                 idata,
  // status sources
  input  logic                        busy,        // seq's busy
  input  logic [31:0]                 seq_status,  // STATUS from seq, bit 11 at 0
  input  logic                        ovf,         // the FIFO's sticky overflow
  input  logic [NB-1:0]               cal_fm,      // cal's failmask
  input  logic [NB-1:0]               vref_fm,     // vtrain's
  input  logic [NB-1:0]               scan_fm,     // scan's
  // the flywheel's words, for ERR and NBITS
  input  logic                        cv,
  input  logic [NB-1:0][15:0]         crx,
  input  logic [NB-1:0][15:0]         cex,
  input  logic [NB-1:0]               locked,
  // STATUS, registered (rx_byte's status output)
  output logic [31:0]                 status,
  // code views, [bit][phase][slicer][code bit]
  output logic [NB-1:0][5:0]          vref_q,
  output logic [NB-1:0][1:0][3:0][5:0] dac_q,
  output logic [NB-1:0][1:0][15:0]    asgn_q,
  output logic [6:0]                  dly_q,
  output logic [5:0]                  scanlim_lo,
  output logic [5:0]                  scanlim_hi,
  // CFG, CALSW, LANECTL
  output logic                        odt_en_b,
  output logic                        order,
  output logic [3:0]                  slip,
  output logic                        cal,
  output logic                        dqs_en,
  output logic                        dly_en,
  output logic                        clk_rst_b,
  // settling and CTRL
  output logic                        settled,
  output logic                        ctl_start,   // CTRL pulses, one cycle: START
  output logic                        ctl_abort,   // ABORT
  output logic                        ctl_ack,     // HOST_ACK
  output logic [1:0]                  ctl_result   // HOST_RESULT of the last CTRL write
);

  // ---- addresses and sizes
  localparam logic [11:0] A_CTRL     = chosel_pkg::A_CTRL;
  localparam logic [11:0] A_STATUS   = chosel_pkg::A_STATUS;
  localparam logic [11:0] A_DLY      = chosel_pkg::A_DLY;
  localparam logic [11:0] A_CFG      = chosel_pkg::A_CFG;
  localparam logic [11:0] A_SCANLIM  = chosel_pkg::A_SCANLIM;
  localparam logic [11:0] A_CALSW    = chosel_pkg::A_CALSW;
  localparam logic [11:0] A_LANECTL  = chosel_pkg::A_LANECTL;
  localparam logic [11:0] A_CENTRE0  = chosel_pkg::A_CENTRE0;
  localparam logic [11:0] A_FAILMASK = chosel_pkg::A_FAILMASK;
  localparam logic [11:0] A_VREF     = chosel_pkg::A_VREF;
  localparam logic [11:0] A_VWIN     = chosel_pkg::A_VWIN;
  localparam logic [11:0] A_DAC      = chosel_pkg::A_DAC;
  localparam logic [11:0] A_ASGN     = chosel_pkg::A_ASGN;
  localparam logic [11:0] A_CALRES   = chosel_pkg::A_CALRES;
  localparam logic [11:0] A_SCAN     = chosel_pkg::A_SCAN;
  localparam logic [11:0] A_ERR      = chosel_pkg::A_ERR;
  localparam logic [11:0] A_NBITS    = chosel_pkg::A_NBITS;
  localparam int          SETTLE_CYC = chosel_pkg::SETTLE_CYC;
  localparam int          SCW        = $clog2(SETTLE_CYC + 1);   // settling counter

  // a lies in the range of n words from base
  function automatic logic in_range(input logic [11:0] a, input logic [11:0] base,
                                    input int n);
    return (a >= base) && ({20'd0, a} < {20'd0, base} + n);
  endfunction

  // a + b, saturating at 2**32 - 1
  function automatic logic [31:0] sat_add(input logic [31:0] a, input logic [4:0] b);
    logic [32:0] t;
    t = {1'b0, a} + {28'd0, b};
    return t[32] ? 32'hFFFF_FFFF : t[31:0];
  endfunction

  // ---- the stored registers (flat vectors; entry k of a range at [W*k +: W])
  logic [6:0]          dly;
  logic [5:0]          cfg;          // [0] odt_en_b, [1] order, [5:2] slip
  logic [5:0]          lim_lo, lim_hi;
  logic                calsw;
  logic [2:0]          lanectl;      // [0] dqs_en, [1] dly_en, [2] clk_rst_b
  logic [3*21-1:0]     centre;       // CENTRE0..2: {last, first, chosen}, 7 bits each
  logic [NB*6-1:0]     vref;         // VREF[i]
  logic [NB*12-1:0]    vwin;         // VWIN[i]: {last, first}
  logic [NB*8*6-1:0]   dac;          // DAC[i][p][s] at entry 8i + 4p + s
  logic [NB*2*16-1:0]  asgn_r;       // ASGN[i][p] at entry 2i + p
  logic [NB*8*7-1:0]   calres;       // CALRES[i][p][s]: {outside, code}
  logic [NB*32*24-1:0] scan;         // SCAN[i][p][c] at entry 32i + 16p + c: {clip hi, clip lo,
                                     // measured, in reach, slicer, vref code, inner edge, centre}
  logic [NB*32-1:0]    err;          // ERR[i]
  logic [31:0]         nbits;
  logic [SCW-1:0]      settle_cnt;

  // ---- the write taken this cycle
  wire        host_req = seq_status[2];
  wire        port_rw  = (addr == A_DLY) || (addr == A_CFG) || (addr == A_SCANLIM) ||
                         (addr == A_CALSW) || (addr == A_LANECTL) || (addr == A_ERR) ||
                         in_range(addr, A_VREF, NB) || in_range(addr, A_DAC, 8 * NB) ||
                         in_range(addr, A_ASGN, 2 * NB);       // what the port may write
  wire        port_w   = we && port_rw && (!busy || host_req);
  wire        w        = iwe || port_w;
  wire [11:0] wa       = iwe ? iaddr : addr;
  wire [31:0] wd       = iwe ? idata : wdata;
  wire        unused_wd = ^{wd[27:26], wd[23]};   // bits no register of the map holds

  // the range a write falls in; where ranges overlap, the one listed first in the map wins
  wire wh_centre = in_range(wa, A_CENTRE0, 3);
  wire wh_vref   = in_range(wa, A_VREF, NB);
  wire wh_vwin   = in_range(wa, A_VWIN, NB);
  wire wh_dac    = in_range(wa, A_DAC, 8 * NB);
  wire wh_asgn   = in_range(wa, A_ASGN, 2 * NB);
  wire wh_calres = in_range(wa, A_CALRES, 8 * NB);
  wire wh_scan   = in_range(wa, A_SCAN, 32 * NB)   && !wh_calres;   // they overlap
  wire [11:0] wo_centre = wa - A_CENTRE0;        // offsets into the ranges
  wire [11:0] wo_vref   = wa - A_VREF;
  wire [11:0] wo_vwin   = wa - A_VWIN;
  wire [11:0] wo_dac    = wa - A_DAC;
  wire [11:0] wo_asgn   = wa - A_ASGN;
  wire [11:0] wo_calres = wa - A_CALRES;
  wire [11:0] wo_scan   = wa - A_SCAN;

  wire settle_w = w && ((wa == A_CALSW) || wh_vref || wh_dac);
  wire clear_w  = w && (wa == A_ERR);
  wire ctrl_w   = we && (addr == A_CTRL);

  // ---- the flywheel's words: errors of each bit, counted while every bit is locked
  function automatic logic [4:0] popcount16(input logic [15:0] v);
    logic [4:0] n;
    n = '0;
    for (int k = 0; k < 16; k++)
      n = n + {4'd0, v[k]};
    return n;
  endfunction
  wire [NB*16-1:0] crx_f = crx;
  wire [NB*16-1:0] cex_f = cex;
  wire             count = cv && (&locked);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      dly        <= '0;
      cfg        <= '0;
      lim_lo     <= chosel_pkg::SCANLIM_LO;
      lim_hi     <= chosel_pkg::SCANLIM_HI;
      calsw      <= 1'b0;
      lanectl    <= 3'b111;
      centre     <= '0;
      vref       <= {NB{chosel_pkg::VREF_RESET}};
      vwin       <= '0;
      dac        <= {(8 * NB){chosel_pkg::DAC_RESET}};
      asgn_r     <= {(2 * NB){chosel_pkg::ASGN_RESET}};
      calres     <= '0;
      scan       <= '0;
      err        <= '0;
      nbits      <= '0;
      settle_cnt <= SCW'(SETTLE_CYC);
      ctl_start  <= 1'b0;
      ctl_abort  <= 1'b0;
      ctl_ack    <= 1'b0;
      ctl_result <= '0;
    end else begin
      // stored registers
      if (w) begin
        if (wa == A_DLY)     dly     <= wd[6:0];
        if (wa == A_CFG)     cfg     <= wd[5:0];
        if (wa == A_SCANLIM) {lim_hi, lim_lo} <= {wd[13:8], wd[5:0]};
        if (wa == A_CALSW)   calsw   <= wd[0];
        if (wa == A_LANECTL) lanectl <= wd[2:0];
        for (int k = 0; k < 3; k++)
          if (wh_centre && wo_centre == 12'(k))
            centre[21*k +: 21] <= {wd[22:16], wd[14:8], wd[6:0]};
        for (int k = 0; k < NB; k++) begin
          if (wh_vref && wo_vref == 12'(k)) vref[6*k +: 6]  <= wd[5:0];
          if (wh_vwin && wo_vwin == 12'(k)) vwin[12*k +: 12] <= {wd[13:8], wd[5:0]};
        end
        for (int k = 0; k < 8 * NB; k++) begin
          if (wh_dac && wo_dac == 12'(k))       dac[6*k +: 6]    <= wd[5:0];
          if (wh_calres && wo_calres == 12'(k)) calres[7*k +: 7] <= {wd[8], wd[5:0]};
        end
        for (int k = 0; k < 2 * NB; k++)
          if (wh_asgn && wo_asgn == 12'(k)) asgn_r[16*k +: 16] <= wd[15:0];
        for (int k = 0; k < 32 * NB; k++)
          if (wh_scan && wo_scan == 12'(k))
            scan[24*k +: 24] <= {wd[31:28], wd[25:24], wd[21:16], wd[13:8], wd[5:0]};
      end

      // CTRL: pulses and the host's result, from the register port at any time
      ctl_start <= ctrl_w && wdata[0];
      ctl_abort <= ctrl_w && wdata[1];
      ctl_ack   <= ctrl_w && wdata[2];
      if (ctrl_w)
        ctl_result <= wdata[5:4];
      // a new training starts with the CENTRE registers at 0 (CENTRE2 stays 0 if not run)
      if (ctl_start)
        centre <= '0;

      // settling
      if (settle_w)
        settle_cnt <= SCW'(SETTLE_CYC);
      else if (settle_cnt != '0)
        settle_cnt <= settle_cnt - 1'b1;

      // ERR and NBITS: cleared by a write to ERR[0], else counted, saturating
      if (clear_w) begin
        err   <= '0;
        nbits <= '0;
      end else if (count) begin
        for (int i = 0; i < NB; i++)
          err[32*i +: 32] <= sat_add(err[32*i +: 32], popcount16(crx_f[16*i +: 16] ^
                                                                 cex_f[16*i +: 16]));
        nbits <= sat_add(nbits, 5'd16);
      end
    end

  // ---- reads: the range, then its entry (AND-OR)
  wire rh_centre = in_range(addr, A_CENTRE0, 3);
  wire rh_vref   = in_range(addr, A_VREF, NB);
  wire rh_vwin   = in_range(addr, A_VWIN, NB);
  wire rh_dac    = in_range(addr, A_DAC, 8 * NB);
  wire rh_asgn   = in_range(addr, A_ASGN, 2 * NB);
  wire rh_calres = in_range(addr, A_CALRES, 8 * NB);
  wire rh_scan   = in_range(addr, A_SCAN, 32 * NB)  && !rh_calres;   // they overlap
  wire rh_err    = in_range(addr, A_ERR, NB);
  wire [11:0] ro_centre = addr - A_CENTRE0;
  wire [11:0] ro_vref   = addr - A_VREF;
  wire [11:0] ro_vwin   = addr - A_VWIN;
  wire [11:0] ro_dac    = addr - A_DAC;
  wire [11:0] ro_asgn   = addr - A_ASGN;
  wire [11:0] ro_calres = addr - A_CALRES;
  wire [11:0] ro_scan   = addr - A_SCAN;
  wire [11:0] ro_err    = addr - A_ERR;

  wire [31:0] status_w = seq_status | {20'd0, ovf, 11'd0};   // seq leaves bit 11 at 0

  // the 32-bit words of the stored forms
  logic [3*32-1:0]     centre_rw;
  logic [NB*32*32-1:0] scan_rw;
  for (genvar k = 0; k < 3; k++) begin : g_centre_rw
    wire [20:0] r = centre[21*k +: 21];
    assign centre_rw[32*k +: 32] = {9'd0, r[20:14], 1'b0, r[13:7], 1'b0, r[6:0]};
  end
  for (genvar k = 0; k < 32 * NB; k++) begin : g_scan_rw
    wire [23:0] r = scan[24*k +: 24];
    assign scan_rw[32*k +: 32] = {r[23:20], 2'd0, r[19:18], 2'd0, r[17:12], 2'd0, r[11:6], 2'd0,
                                  r[5:0]};
  end

  logic [31:0] rd;
  always_comb begin
    rd = '0;
    if (addr == A_STATUS)   rd = rd | status_w;
    if (addr == A_DLY)      rd = rd | {25'd0, dly};
    if (addr == A_CFG)      rd = rd | {26'd0, cfg};
    if (addr == A_SCANLIM)  rd = rd | {18'd0, lim_hi, 2'd0, lim_lo};
    if (addr == A_CALSW)    rd = rd | {31'd0, calsw};
    if (addr == A_LANECTL)  rd = rd | {29'd0, lanectl};
    if (addr == A_FAILMASK) rd = rd | {8'd0, 8'(scan_fm), 8'(vref_fm), 8'(cal_fm)};
    if (addr == A_NBITS)    rd = rd | nbits;
    for (int k = 0; k < 3; k++)
      if (rh_centre && ro_centre == 12'(k)) rd = rd | centre_rw[32*k +: 32];
    for (int k = 0; k < NB; k++) begin
      if (rh_vref && ro_vref == 12'(k)) rd = rd | {26'd0, vref[6*k +: 6]};
      if (rh_vwin && ro_vwin == 12'(k))
        rd = rd | {18'd0, vwin[12*k + 6 +: 6], 2'd0, vwin[12*k +: 6]};
      if (rh_err && ro_err == 12'(k))   rd = rd | err[32*k +: 32];
    end
    for (int k = 0; k < 8 * NB; k++) begin
      if (rh_dac && ro_dac == 12'(k)) rd = rd | {26'd0, dac[6*k +: 6]};
      if (rh_calres && ro_calres == 12'(k))
        rd = rd | {23'd0, calres[7*k + 6], 2'd0, calres[7*k +: 6]};
    end
    for (int k = 0; k < 2 * NB; k++)
      if (rh_asgn && ro_asgn == 12'(k)) rd = rd | {16'd0, asgn_r[16*k +: 16]};
    for (int k = 0; k < 32 * NB; k++)
      if (rh_scan && ro_scan == 12'(k)) rd = rd | scan_rw[32*k +: 32];
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      rdata  <= '0;
      status <= '0;
    end else begin
      rdata  <= rd;
      status <= status_w;
    end

  // ---- views
  assign vref_q     = vref;
  assign dac_q      = dac;
  assign asgn_q     = asgn_r;
  assign dly_q      = dly;
  assign scanlim_lo = lim_lo;
  assign scanlim_hi = lim_hi;
  assign odt_en_b   = cfg[0];
  assign order      = cfg[1];
  assign slip       = cfg[5:2];
  assign cal        = calsw;
  assign dqs_en     = lanectl[0];
  assign dly_en     = lanectl[1];
  assign clk_rst_b  = lanectl[2];
  assign settled    = (settle_cnt == '0);

endmodule
