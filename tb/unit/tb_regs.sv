// tb_regs: the unit benches' behavioural register file and references (not product logic).
//
// Holds what the training modules write (docs/logic.md, "Register map") and gives the code
// views of the common frame. `settled` follows a write to a VREF, DAC or CALSW register by
// SETTLE cycles (the benches use a short wait; the modules only look at `settled`). The
// effective values (eff_*) that the benches' behavioural slicers use move to the written codes
// only LAT cycles before `settled` rises, so a module that counts decisions before `settled`
// sees the old codes and finds the wrong answer.
//
// Checks (counted in `errors`): a write only while the module is busy, address and data zero
// when not writing, no write to an address outside the map.
//
// The register map places CALRES (0x0E0 + 8i + 4p + s, up to 0x11F) over SCAN (0x100 +
// 32i + 16p + c) for bits 4 to 7; this bench keeps the two in separate arrays and files a write
// in 0x100..0x11F under both, so each bench reads the one its module writes.
module tb_regs
  import chosel_pkg::*;
#(
  parameter int SETTLE = 100,
  parameter int LAT    = 4
) (
  input  logic                          clk,
  input  logic                          rst_n,
  input  logic                          wr_en,
  input  logic [11:0]                   wr_addr,
  input  logic [31:0]                   wr_data,
  input  logic                          busy,
  output logic                          settled,
  output logic [NB-1:0][5:0]            vref_q,
  output logic [NB-1:0][1:0][3:0][5:0]  dac_q,
  output logic [NB-1:0][1:0][15:0]      asgn_q,
  output logic [6:0]                    dly_q,
  output logic [5:0]                    scanlim_lo,
  output logic [5:0]                    scanlim_hi,
  output logic                          calsw_q,
  output logic [2:0]                    lanectl_q
);

  // storage (unpacked, so that the benches index it with variables)
  logic [5:0]   vref  [NB];
  logic [5:0]   dac   [NB][2][4];
  logic [15:0]  asgn  [NB][2];
  logic [5:0]   eff_vref [NB];
  logic [5:0]   eff_dac  [NB][2][4];
  logic         eff_cal;
  logic [8:0]   calres [NB][2][4];
  logic [31:0]  scan   [NB][2][16];
  logic [31:0]  centre [3];
  logic [13:0]  vwin   [NB];
  int           errors;
  int           nwrites;
  int           nsettle;        // writes that start the settling wait
  int           cnt;

  for (genvar i = 0; i < NB; i++) begin : g_view
    assign vref_q[i] = vref[i];
    for (genvar p = 0; p < 2; p++) begin : g_ph
      assign asgn_q[i][p] = asgn[i][p];
      for (genvar s = 0; s < 4; s++) begin : g_sl
        assign dac_q[i][p][s] = dac[i][p][s];
      end
    end
  end

  logic settle_wr;
  assign settle_wr = wr_en && (wr_addr == A_CALSW || (wr_addr >= A_VREF && wr_addr < A_VREF + 12'd8)
                               || (wr_addr >= A_DAC && wr_addr < A_DAC + 12'd64));
  assign settled = (cnt == 0);

  logic [11:0] o_dac, o_asgn, o_cal, o_scan, o_vref, o_vwin;
  assign o_dac  = wr_addr - A_DAC;
  assign o_asgn = wr_addr - A_ASGN;
  assign o_cal  = wr_addr - A_CALRES;
  assign o_scan = wr_addr - A_SCAN;
  assign o_vref = wr_addr - A_VREF;
  assign o_vwin = wr_addr - A_VWIN;

  initial begin
    errors  = 0;
    nwrites = 0;
    nsettle = 0;
  end

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cnt <= 0;
      for (int i = 0; i < NB; i++) begin
        vref[i]     <= VREF_RESET;
        eff_vref[i] <= VREF_RESET;
        vwin[i]     <= '0;
        for (int p = 0; p < 2; p++) begin
          asgn[i][p] <= ASGN_RESET;
          for (int s = 0; s < 4; s++) begin
            dac[i][p][s]     <= DAC_RESET;
            eff_dac[i][p][s] <= DAC_RESET;
            calres[i][p][s]  <= '0;
          end
          for (int c = 0; c < 16; c++) scan[i][p][c] <= '0;
        end
      end
      for (int k = 0; k < 3; k++) centre[k] <= '0;
      eff_cal    <= 1'b0;
      dly_q      <= '0;
      scanlim_lo <= SCANLIM_LO;
      scanlim_hi <= SCANLIM_HI;
      calsw_q    <= 1'b0;
      lanectl_q  <= 3'b111;
    end else begin
      if (settle_wr) begin
        cnt <= SETTLE;
        nsettle <= nsettle + 1;
      end else if (cnt != 0) begin
        cnt <= cnt - 1;
      end
      if (cnt == LAT + 1 && !settle_wr) begin
        for (int i = 0; i < NB; i++) begin
          eff_vref[i] <= vref[i];
          for (int p = 0; p < 2; p++)
            for (int s = 0; s < 4; s++) eff_dac[i][p][s] <= dac[i][p][s];
        end
        eff_cal <= calsw_q;
      end
      if (wr_en) begin
        nwrites <= nwrites + 1;
        if (!busy) begin
          errors <= errors + 1;
          $display("TB_FAIL %m: write at 0x%03h while not busy (t=%0t)", wr_addr, $time);
        end
        if (wr_addr == A_CALSW) calsw_q <= wr_data[0];
        else if (wr_addr == A_LANECTL) lanectl_q <= wr_data[2:0];
        else if (wr_addr == A_DLY) dly_q <= wr_data[6:0];
        else if (wr_addr >= A_CENTRE0 && wr_addr <= A_CENTRE2) centre[wr_addr - A_CENTRE0] <= wr_data;
        else if (wr_addr >= A_VREF && wr_addr < A_VREF + 12'd8) vref[o_vref[2:0]] <= wr_data[5:0];
        else if (wr_addr >= A_VWIN && wr_addr < A_VWIN + 12'd8) vwin[o_vwin[2:0]] <= wr_data[13:0];
        else if (wr_addr >= A_DAC && wr_addr < A_DAC + 12'd64)
          dac[o_dac[5:3]][o_dac[2]][o_dac[1:0]] <= wr_data[5:0];
        else if (wr_addr >= A_ASGN && wr_addr < A_ASGN + 12'd16)
          asgn[o_asgn[3:1]][o_asgn[0]] <= wr_data[15:0];
        else if ((wr_addr >= A_CALRES && wr_addr < A_CALRES + 12'd64) ||
                 (wr_addr >= A_SCAN && wr_addr < A_SCAN + 12'd256)) begin
          if (wr_addr >= A_CALRES && wr_addr < A_CALRES + 12'd64)
            calres[o_cal[5:3]][o_cal[2]][o_cal[1:0]] <= wr_data[8:0];
          if (wr_addr >= A_SCAN && wr_addr < A_SCAN + 12'd256)
            scan[o_scan[7:5]][o_scan[4]][o_scan[3:0]] <= wr_data;
        end else begin
          errors <= errors + 1;
          $display("TB_FAIL %m: write at 0x%03h outside the map (t=%0t)", wr_addr, $time);
        end
      end else if (wr_addr != '0 || wr_data != '0) begin
        errors <= errors + 1;
        $display("TB_FAIL %m: address or data not zero without wr_en (t=%0t)", $time);
      end
    end
  end

endmodule
