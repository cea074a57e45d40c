// rx_byte: Chosel's logic for one byte: NB DQ bits and the byte's DQS delay code (the logic's
// Its description: docs/logic.md ("Notes of the modules", rx_byte).
module rx_byte #(
  parameter int NB = chosel_pkg::NB      // DQ bits of the byte (at most 8: the register map)
) (
  input  logic              rst_n,       // asynchronous reset, active low, both domains
  // strobe domain
  input  logic              clk150,
  input  logic [4*NB-1:0]   q0,          // bit i's phase-0 word at [4i+3:4i], bit 4i+3 oldest
  input  logic [4*NB-1:0]   q1,          // phase 1's
  // control domain
  input  logic              ctl_clk,
  input  logic [11:0]       addr,        // register port
  input  logic [31:0]       wdata,
  input  logic              we,
  output logic [31:0]       rdata,       // the register at the previous cycle's addr
  output logic [6*NB-1:0]   vref_code,   // bit i at [6i+5:6i]
  output logic [48*NB-1:0]  dac_code,    // bit i, phase p, slicer s at [48i + 24p + 6s +: 6]
  output logic [32*NB-1:0]  asgn,        // bit i, phase p at [32i + 16p +: 16]
  output logic [6:0]        dly_code,    // the byte's DQS delay code
  output logic              cal,         // calsw: din on vref through the shunt
  output logic              odt_en_b,
  output logic              dqs_en,
  output logic              dly_en,      // 0 gates the delay line's input
  output logic              clk_rst_b,   // clkgen's rst_b
  output logic [31:0]       status       // the STATUS register
);

  localparam int FW = 17;                // FIFO bits a DQ bit: {ph_first, word}

  // the training modules take NB from chosel_pkg, so the byte's NB must be the package's
  if (NB != chosel_pkg::NB) begin : g_nb_check
    $error("rx_byte: NB differs from chosel_pkg::NB, for which the training modules are built");
  end

  // ---- reset synchronisers: asynchronous assertion, release after two edges of each clock
  logic [1:0] rsync150, rsyncctl;
  always_ff @(posedge clk150 or negedge rst_n)
    if (!rst_n) rsync150 <= '0;
    else        rsync150 <= {rsync150[0], 1'b1};
  always_ff @(posedge ctl_clk or negedge rst_n)
    if (!rst_n) rsyncctl <= '0;
    else        rsyncctl <= {rsyncctl[0], 1'b1};
  wire rst150_n = rsync150[1];
  wire rstctl_n = rsyncctl[1];

  // ---- control-domain signals
  logic                          order;          // CFG
  logic [3:0]                    slip;
  logic                          ovf;            // FIFO overflow, sticky
  logic                          fifo_valid;     // the FIFO's head word is there: popped now
  logic [NB*FW-1:0]              fifo_q;
  logic                          reseed;         // from centre, to every prbs_chk
  logic [NB-1:0]                 cv_b;           // per bit; all equal
  logic [NB-1:0][15:0]           crx, cex, cph;
  logic [NB-1:0][15:0][2:0]      htrue, hdec;
  logic [NB-1:0]                 locked;
  logic                          settled;
  logic [NB-1:0][5:0]            vref_q;
  logic [NB-1:0][1:0][3:0][5:0]  dac_q;
  logic [NB-1:0][1:0][15:0]      asgn_q;
  logic [6:0]                    dly_q;
  logic [5:0]                    scanlim_lo, scanlim_hi;
  logic                          ctl_start, ctl_abort, ctl_ack;
  logic [1:0]                    ctl_result;
  logic [31:0]                   seq_status;
  logic                          seq_busy;

  // ---- strobe domain: deserialisers and the FIFO's write side
  logic [NB-1:0]        des_wr;                  // all equal: one write toggle each
  logic [NB*FW-1:0]     fifo_d;
  for (genvar i = 0; i < NB; i++) begin : g_des
    logic [15:0] word;
    logic        ph_first;
    deser16 u_deser16 (
      .clk      (clk150),
      .rst_n    (rst150_n),
      .q0       (q0[4*i +: 4]),
      .q1       (q1[4*i +: 4]),
      .order    (order),
      .slip     (slip),
      .wr       (des_wr[i]),
      .word     (word),
      .ph_first (ph_first)
    );
    assign fifo_d[FW*i +: FW] = {ph_first, word};
  end

  afifo #(.W(NB * FW)) u_afifo (
    .wclk   (clk150),
    .wrst_n (rst150_n),
    .wen    (&des_wr),
    .wdata  (fifo_d),
    .rclk   (ctl_clk),
    .rrst_n (rstctl_n),
    .ren    (fifo_valid),
    .rvalid (fifo_valid),
    .rdata  (fifo_q),
    .ovf    (ovf)
  );

  // ---- control domain: the flywheels
  for (genvar i = 0; i < NB; i++) begin : g_chk
    prbs_chk u_prbs_chk (
      .clk    (ctl_clk),
      .rst_n  (rstctl_n),
      .reseed (reseed),
      .wv     (fifo_valid),
      .wd     (fifo_q[FW*i +: 16]),
      .wph    (fifo_q[FW*i + 16]),
      .cv     (cv_b[i]),
      .crx    (crx[i]),
      .cex    (cex[i]),
      .cph    (cph[i]),
      .htrue  (htrue[i]),
      .hdec   (hdec[i]),
      .locked (locked[i])
    );
  end
  wire cv = &cv_b;

  // ---- the training modules and their ORed write port
  logic cal_start,    cal_abort,    cal_busy,    cal_done,    cal_fail;
  logic centre_start, centre_abort, centre_busy, centre_done, centre_fail;
  logic vtrain_start, vtrain_abort, vtrain_busy, vtrain_done, vtrain_fail;
  logic scan_start,   scan_abort,   scan_busy,   scan_done,   scan_fail;
  logic        centre_mode;
  logic [1:0]  centre_slot;
  logic [6:0]  centre_chosen;
  logic [NB-1:0] cal_fm, vref_fm, scan_fm;
  logic [4:0]        m_we;                       // cal, centre, vtrain, scan, seq
  logic [4:0][11:0]  m_wa;
  logic [4:0][31:0]  m_wd;

  seq u_seq (
    .clk           (ctl_clk),
    .rst_n         (rstctl_n),
    .start         (ctl_start),
    .abort         (ctl_abort),
    .host_ack      (ctl_ack),
    .host_result   (ctl_result),
    .wv            (fifo_valid),
    .cal_busy      (cal_busy),
    .cal_done      (cal_done),
    .cal_fail      (cal_fail),
    .centre_busy   (centre_busy),
    .centre_done   (centre_done),
    .centre_fail   (centre_fail),
    .vtrain_busy   (vtrain_busy),
    .vtrain_done   (vtrain_done),
    .vtrain_fail   (vtrain_fail),
    .scan_busy     (scan_busy),
    .scan_done     (scan_done),
    .scan_fail     (scan_fail),
    .centre_chosen (centre_chosen),
    .cal_start     (cal_start),
    .cal_abort     (cal_abort),
    .centre_start  (centre_start),
    .centre_abort  (centre_abort),
    .vtrain_start  (vtrain_start),
    .vtrain_abort  (vtrain_abort),
    .scan_start    (scan_start),
    .scan_abort    (scan_abort),
    .centre_mode   (centre_mode),
    .centre_slot   (centre_slot),
    .status        (seq_status),
    .busy          (seq_busy),
    .wr_en         (m_we[4]),
    .wr_addr       (m_wa[4]),
    .wr_data       (m_wd[4])
  );

  cal u_cal (
    .clk (ctl_clk), .rst_n (rstctl_n), .start (cal_start), .abort (cal_abort),
    .busy (cal_busy), .done (cal_done), .fail (cal_fail),
    .wr_en (m_we[0]), .wr_addr (m_wa[0]), .wr_data (m_wd[0]),
    .cv (cv), .crx (crx), .cex (cex), .cph (cph), .htrue (htrue), .hdec (hdec),
    .locked (locked), .settled (settled),
    .vref_q (vref_q), .dac_q (dac_q), .asgn_q (asgn_q), .dly_q (dly_q),
    .scanlim_lo (scanlim_lo), .scanlim_hi (scanlim_hi),
    .failmask (cal_fm)
  );

  centre u_centre (
    .clk (ctl_clk), .rst_n (rstctl_n), .start (centre_start), .abort (centre_abort),
    .busy (centre_busy), .done (centre_done), .fail (centre_fail),
    .wr_en (m_we[1]), .wr_addr (m_wa[1]), .wr_data (m_wd[1]),
    .cv (cv), .crx (crx), .cex (cex), .cph (cph), .htrue (htrue), .hdec (hdec),
    .locked (locked), .settled (settled),
    .vref_q (vref_q), .dac_q (dac_q), .asgn_q (asgn_q), .dly_q (dly_q),
    .scanlim_lo (scanlim_lo), .scanlim_hi (scanlim_hi),
    .mode (centre_mode), .slot (centre_slot), .reseed (reseed), .chosen (centre_chosen)
  );

  vtrain u_vtrain (
    .clk (ctl_clk), .rst_n (rstctl_n), .start (vtrain_start), .abort (vtrain_abort),
    .busy (vtrain_busy), .done (vtrain_done), .fail (vtrain_fail),
    .wr_en (m_we[2]), .wr_addr (m_wa[2]), .wr_data (m_wd[2]),
    .cv (cv), .crx (crx), .cex (cex), .cph (cph), .htrue (htrue), .hdec (hdec),
    .locked (locked), .settled (settled),
    .vref_q (vref_q), .dac_q (dac_q), .asgn_q (asgn_q), .dly_q (dly_q),
    .scanlim_lo (scanlim_lo), .scanlim_hi (scanlim_hi),
    .failmask (vref_fm)
  );

  scan u_scan (
    .clk (ctl_clk), .rst_n (rstctl_n), .start (scan_start), .abort (scan_abort),
    .busy (scan_busy), .done (scan_done), .fail (scan_fail),
    .wr_en (m_we[3]), .wr_addr (m_wa[3]), .wr_data (m_wd[3]),
    .cv (cv), .crx (crx), .cex (cex), .cph (cph), .htrue (htrue), .hdec (hdec),
    .locked (locked), .settled (settled),
    .vref_q (vref_q), .dac_q (dac_q), .asgn_q (asgn_q), .dly_q (dly_q),
    .scanlim_lo (scanlim_lo), .scanlim_hi (scanlim_hi),
    .failmask (scan_fm)
  );

  // the five write ports ORed; each address and datum gated by its own enable, so that a module
  // that leaves them non-zero while not writing does not corrupt another's write
  logic        iwe;
  logic [11:0] iaddr;
  logic [31:0] idata;
  always_comb begin
    iwe   = |m_we;
    iaddr = '0;
    idata = '0;
    for (int m = 0; m < 5; m++) begin
      iaddr = iaddr | (m_wa[m] & {12{m_we[m]}});
      idata = idata | (m_wd[m] & {32{m_we[m]}});
    end
  end

  // ---- the register map
  regs #(.NB(NB)) u_regs (
    .clk        (ctl_clk),
    .rst_n      (rstctl_n),
    .addr       (addr),
    .wdata      (wdata),
    .we         (we),
    .rdata      (rdata),
    .iwe        (iwe),
    .iaddr      (iaddr),
    .idata      (idata),
    .busy       (seq_busy),
    .seq_status (seq_status),
    .ovf        (ovf),
    .cal_fm     (cal_fm),
    .vref_fm    (vref_fm),
    .scan_fm    (scan_fm),
    .cv         (cv),
    .crx        (crx),
    .cex        (cex),
    .locked     (locked),
    .status     (status),
    .vref_q     (vref_q),
    .dac_q      (dac_q),
    .asgn_q     (asgn_q),
    .dly_q      (dly_q),
    .scanlim_lo (scanlim_lo),
    .scanlim_hi (scanlim_hi),
    .odt_en_b   (odt_en_b),
    .order      (order),
    .slip       (slip),
    .cal        (cal),
    .dqs_en     (dqs_en),
    .dly_en     (dly_en),
    .clk_rst_b  (clk_rst_b),
    .settled    (settled),
    .ctl_start  (ctl_start),
    .ctl_abort  (ctl_abort),
    .ctl_ack    (ctl_ack),
    .ctl_result (ctl_result)
  );

  // ---- outputs: regs' registers, flattened in the ports' layout
  assign vref_code = vref_q;
  assign dac_code  = dac_q;
  assign asgn      = asgn_q;
  assign dly_code  = dly_q;

endmodule
