// chosel_pkg: the logic's constants: sizes, the register map, counts and time-outs.
// The design is in docs/logic.md; ctl_clk is 100 MHz, so 100 cycles are 1 us.
package chosel_pkg;

  localparam int NB = 8;                 // DQ bits of the byte

  // ---- register map (word addresses, docs/logic.md "Register map")
  localparam logic [11:0] A_CTRL     = 12'h000;
  localparam logic [11:0] A_STATUS   = 12'h001;
  localparam logic [11:0] A_DLY      = 12'h002;
  localparam logic [11:0] A_CFG      = 12'h003;
  localparam logic [11:0] A_SCANLIM  = 12'h004;
  localparam logic [11:0] A_CALSW    = 12'h005;
  localparam logic [11:0] A_LANECTL  = 12'h006;
  localparam logic [11:0] A_CENTRE0  = 12'h008;
  localparam logic [11:0] A_CENTRE1  = 12'h009;
  localparam logic [11:0] A_CENTRE2  = 12'h00A;
  localparam logic [11:0] A_FAILMASK = 12'h00B;
  localparam logic [11:0] A_VREF     = 12'h010;   // + i
  localparam logic [11:0] A_VWIN     = 12'h018;   // + i
  localparam logic [11:0] A_DAC      = 12'h040;   // + 8i + 4p + s
  localparam logic [11:0] A_ASGN     = 12'h0C0;   // + 2i + p
  localparam logic [11:0] A_CALRES   = 12'h080;   // + 8i + 4p + s
  localparam logic [11:0] A_SCAN     = 12'h100;   // + 32i + 16p + c
  localparam logic [11:0] A_ERR      = 12'h300;   // + i
  localparam logic [11:0] A_NBITS    = 12'h308;

  // ---- reset values
  localparam logic [5:0]  VREF_RESET    = 6'd34;      // 0.7075 VDDQ (cells/vref.spice)
  localparam logic [5:0]  DAC_RESET     = 6'd32;
  localparam logic [15:0] ASGN_RESET    = 16'hE4E4;   // histories 0..3 to slicers 0..3, 4..7 again
  localparam logic [5:0]  SCANLIM_LO    = 6'd22;
  localparam logic [5:0]  SCANLIM_HI    = 6'd42;
  localparam logic [5:0]  VREF_QUARTER  = 6'd16;      // a quarter of vref's 64 codes
  localparam logic [5:0]  VREF_RETRY_LO = VREF_RESET - VREF_QUARTER;   // the retries' vref codes
  localparam logic [5:0]  VREF_RETRY_HI = VREF_RESET + VREF_QUARTER;

  // ---- steps (STATUS[15:12])
  localparam logic [3:0] ST_IDLE    = 4'd0;
  localparam logic [3:0] ST_CAL     = 4'd1;
  localparam logic [3:0] ST_PRESET  = 4'd2;
  localparam logic [3:0] ST_LOCK    = 4'd3;
  localparam logic [3:0] ST_VREF    = 4'd4;
  localparam logic [3:0] ST_CAL2    = 4'd5;
  localparam logic [3:0] ST_PRESET2 = 4'd6;
  localparam logic [3:0] ST_SCAN    = 4'd7;
  localparam logic [3:0] ST_PLACE   = 4'd8;
  localparam logic [3:0] ST_CENTRE  = 4'd9;
  localparam logic [3:0] ST_SCAN2   = 4'd10;
  localparam logic [3:0] ST_PLACE2  = 4'd11;
  localparam logic [3:0] ST_CENTRE2 = 4'd12;
  localparam logic [3:0] ST_DONE    = 4'd13;

  // ---- host request kinds (STATUS[17:16]) and results (CTRL[5:4])
  localparam logic [1:0] HK_PRESET = 2'd1;
  localparam logic [1:0] HK_PLACE  = 2'd2;
  localparam logic [1:0] HK_RETRY  = 2'd3;       // the coarse sweep's retry preset (T5, U5)
  localparam logic [1:0] HR_OK         = 2'd0;
  localparam logic [1:0] HR_SCAN_FAIL  = 2'd1;
  localparam logic [1:0] HR_PLACE_FAIL = 2'd2;

  // ---- time (ctl_clk cycles at 100 MHz)
  localparam int SETTLE_CYC    = 1600;       // 16 us after a VREF, DAC or CALSW write (S4)
  localparam int ALIVE_CYC     = 2000;       // 20 us without a word: dqs_fail
  localparam int TO_CAL        = 200_000;    // 2 ms
  localparam int TO_HOST       = 100_000;    // 1 ms
  localparam int LOCK_SWEEPS   = 3;          // the coarse sweep at the reset vref, then a quarter of
                                             // vref's range below and above it (T5, U5)
  localparam int TO_SWEEP      = 100_000;    // 1 ms a sweep: a sweep that never locks takes about
                                             // half of it (docs/logic.md, "The coarse sweep's retry")
  localparam int TO_LOCK       = LOCK_SWEEPS * TO_SWEEP + (LOCK_SWEEPS - 1) * TO_HOST;
                                             // 5 ms: three sweeps and the two retries' host requests
  localparam int TO_VREF       = 400_000;    // 4 ms
  localparam int TO_SCAN       = 2_400_000;  // 24 ms
  localparam int TO_CENTRE     = 400_000;    // 4 ms
  localparam int SCAN_STEP_CYC = 6400;       // 64 us to reach a scan step's counts
  localparam int DLY_GAP_CYC   = 8;          // dly_en low before and after the code, clk_rst_b low

  // ---- counts
  localparam int CAL_N         = 256;        // decisions a calibration step
  localparam int LOCK_BITS     = 1024;       // bits a lock attempt
  localparam int LOCK_MAX_ERR  = 10;         // at most this many errors in LOCK_BITS to lock
  localparam int LOCK_TRIES    = 4;          // attempts a code in the coarse sweep
  localparam int DISCARD_WORDS = 4;          // words dropped after a delay-code change
  localparam int CENTRE_BITS   = 2048;       // bits counted a code in the centring sweep
  localparam int VREF_BITS     = 1024;       // bits counted a vref code
  localparam int SCAN_N        = 128;        // qualifying bits a scan step
  localparam int MIN_CLOUDS    = 5;          // clouds in reach a phase (dc, h0..h3)
  localparam int RECENTRE_MOVE = 2;          // centre again if the code moved more than this

  // ---- training modules' own counts (added with cal, centre, vtrain, scan and seq)
  localparam int PH_BITS       = 8;          // decisions of each phase in a 16-bit word (deser16
                                             // interleaves two clk150 cycles of q0[3:0], q1[3:0])
  localparam int SETTLE_GUARD  = 4;          // cycles from a module's last VREF, DAC or CALSW write
                                             // to its first look at settled (regs' latency)
  localparam int LOCK_WORDS    = LOCK_TRIES * (LOCK_BITS / 16 + 1) + 2;
                                             // words after a re-seed in which every bit must lock:
                                             // each attempt a seed word and 64 counted, 2 to spare

  // Every constant above is used by some module but not by each: Verilator -Wall flags a
  // package constant that the module being linted leaves unused. This sum marks them all
  // used (Verilator passes a name matching *unused*); it keeps no value of its own.
  localparam int unused_pkg = $bits({
    NB, A_CTRL, A_STATUS, A_DLY, A_CFG, A_SCANLIM, A_CALSW, A_LANECTL, A_CENTRE0, A_CENTRE1,
    A_CENTRE2, A_FAILMASK, A_VREF, A_VWIN, A_DAC, A_ASGN, A_CALRES, A_SCAN, A_ERR, A_NBITS,
    VREF_RESET, DAC_RESET, ASGN_RESET, SCANLIM_LO, SCANLIM_HI, VREF_QUARTER, VREF_RETRY_LO,
    VREF_RETRY_HI, HK_RETRY, LOCK_SWEEPS, TO_SWEEP, ST_IDLE, ST_CAL, ST_PRESET,
    ST_LOCK, ST_VREF, ST_CAL2, ST_PRESET2, ST_SCAN, ST_PLACE, ST_CENTRE, ST_SCAN2, ST_PLACE2,
    ST_CENTRE2, ST_DONE, HK_PRESET, HK_PLACE, HR_OK, HR_SCAN_FAIL, HR_PLACE_FAIL, SETTLE_CYC,
    ALIVE_CYC, TO_CAL, TO_HOST, TO_LOCK, TO_VREF, TO_SCAN, TO_CENTRE, SCAN_STEP_CYC,
    DLY_GAP_CYC, CAL_N, LOCK_BITS, LOCK_MAX_ERR, LOCK_TRIES, DISCARD_WORDS, CENTRE_BITS,
    VREF_BITS, SCAN_N, MIN_CLOUDS, RECENTRE_MOVE, PH_BITS, SETTLE_GUARD, LOCK_WORDS
  });

endpackage
