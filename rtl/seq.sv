// seq: the training order (docs/logic.md, "Training order and flags").
// Its description: docs/logic.md ("Notes of the modules", seq).
module seq
  import chosel_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  /* verilator lint_off SYMRSVDWORD */  // 'abort': the interface's name, also a C++ word
  input  logic        abort,
  /* verilator lint_on SYMRSVDWORD */
  input  logic        host_ack,
  input  logic [1:0]  host_result,
  input  logic        wv,
  input  logic        cal_busy,
  input  logic        cal_done,
  input  logic        cal_fail,
  input  logic        centre_busy,
  input  logic        centre_done,
  input  logic        centre_fail,
  input  logic        vtrain_busy,
  input  logic        vtrain_done,
  input  logic        vtrain_fail,
  input  logic        scan_busy,
  input  logic        scan_done,
  input  logic        scan_fail,
  input  logic [6:0]  centre_chosen,
  output logic        cal_start,
  output logic        cal_abort,
  output logic        centre_start,
  output logic        centre_abort,
  output logic        centre_mode,
  output logic [1:0]  centre_slot,
  output logic        vtrain_start,
  output logic        vtrain_abort,
  output logic        scan_start,
  output logic        scan_abort,
  output logic [31:0] status,
  output logic        busy,
  // the coarse sweep's retries: every bit's VREF, one a cycle (rx_byte ORs it with the modules')
  output logic        wr_en,
  output logic [11:0] wr_addr,
  output logic [31:0] wr_data
);

  localparam int TW = $clog2(TO_SCAN);          // the longest time-out: 22 bits
  localparam int AW = $clog2(ALIVE_CYC);
  localparam int IW = $clog2(NB);

  // S_VREF: the retry's VREF writes, one bit a cycle
  typedef enum logic [2:0] {S_IDLE, S_CLEAR, S_LAUNCH, S_RUN, S_VREF} state_t;

  state_t          state;
  logic [3:0]      step;
  logic [TW-1:0]   tmr;
  logic [AW-1:0]   alive;
  logic [6:0]      c3, c9;           // the codes chosen at steps 3 and 9
  logic            f_done, f_req;
  logic [1:0]      f_kind;
  logic            f_cal, f_lock, f_vref, f_scan, f_place, f_centre, f_dqs, f_tout;
  logic            mabort;           // abort pulse to every module
  // the coarse sweep's retries (step 3): 0 the sweep at the vref held, 1 at VREF_RETRY_LO, 2 at
  // VREF_RETRY_HI; after step 3, the sweep that locked
  logic [1:0]      lretry;
  logic            rq;               // step 3 waits for the host's retry preset
  logic            rend;             // S_VREF puts the reset code back, then lock_fail
  logic            rtout;            // ... and timed_out
  logic [IW-1:0]   widx;             // the bit whose VREF is written
  logic [5:0]      rcode;            // the code written

  assign cal_abort    = mabort;
  assign centre_abort = mabort;
  assign vtrain_abort = mabort;
  assign scan_abort   = mabort;

  // ---- what each step is
  logic is_cal, is_host, is_centre, is_vtrain, is_scan;
  logic [1:0] kind;
  always_comb begin
    is_cal    = (step == ST_CAL) || (step == ST_CAL2);
    is_host   = (step == ST_PRESET) || (step == ST_PRESET2) || (step == ST_PLACE) ||
                (step == ST_PLACE2);
    is_centre = (step == ST_LOCK) || (step == ST_CENTRE) || (step == ST_CENTRE2);
    is_vtrain = (step == ST_VREF);
    is_scan   = (step == ST_SCAN) || (step == ST_SCAN2);
    kind      = ((step == ST_PRESET) || (step == ST_PRESET2)) ? HK_PRESET : HK_PLACE;
  end

  // the VREF writes of S_VREF
  assign wr_en   = (state == S_VREF);
  assign wr_addr = wr_en ? (A_VREF + 12'(widx)) : 12'd0;
  assign wr_data = wr_en ? {26'd0, rcode} : 32'd0;

  assign centre_mode = (step != ST_LOCK);
  assign centre_slot = (step == ST_LOCK) ? 2'd0 : (step == ST_CENTRE) ? 2'd1 : 2'd2;

  logic [TW-1:0] tlim;
  always_comb begin
    if (is_cal)         tlim = TW'(TO_CAL - 1);
    else if (is_host)   tlim = TW'(TO_HOST - 1);
    else if (is_vtrain) tlim = TW'(TO_VREF - 1);
    else if (is_scan)   tlim = TW'(TO_SCAN - 1);
    else if (step == ST_LOCK) tlim = TW'(TO_LOCK - 1);
    else                tlim = TW'(TO_CENTRE - 1);
  end

  // the running step's module: its end and its failure
  logic m_done, m_fail, any_busy;
  always_comb begin
    m_done = (is_cal && cal_done) || (is_centre && centre_done) || (is_vtrain && vtrain_done) ||
             (is_scan && scan_done);
    m_fail = (is_cal && cal_fail) || (is_centre && centre_fail) || (is_vtrain && vtrain_fail) ||
             (is_scan && scan_fail);
    any_busy = cal_busy || centre_busy || vtrain_busy || scan_busy;
  end

  // step 12 is run if step 9 moved the code more than RECENTRE_MOVE codes
  logic [6:0] move;
  assign move = (c9 > c3) ? (c9 - c3) : (c3 - c9);

  assign busy   = (state != S_IDLE);
  assign status = {12'd0, lretry, f_req ? f_kind : 2'd0, step, 1'b0, f_tout, f_dqs, f_centre,
                   f_place, f_scan, f_vref, f_lock, f_cal, f_req, busy, f_done};

  // sets the step's flag (by a module's fail or a time-out)
  task automatic flag_step();
    if (is_cal) f_cal <= 1'b1;
    else if (is_host) f_place <= 1'b1;
    else if (step == ST_LOCK) f_lock <= 1'b1;
    else if (is_vtrain) f_vref <= 1'b1;
    else if (is_scan) f_scan <= 1'b1;
    else f_centre <= 1'b1;
  endtask

  // no lock after the retries (tout: or step 3's time-out in a retry's sweep): every bit's vref
  // back to the reset code, then lock_fail
  task automatic vref_back(input logic tout);
    state <= S_VREF;
    widx  <= '0;
    rcode <= VREF_RESET;
    rend  <= 1'b1;
    rtout <= tout;
  endtask

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= S_IDLE;
      step         <= ST_IDLE;
      tmr          <= '0;
      alive        <= '0;
      c3           <= '0;
      c9           <= '0;
      f_done       <= 1'b0;
      f_req        <= 1'b0;
      f_kind       <= '0;
      f_cal        <= 1'b0;
      f_lock       <= 1'b0;
      f_vref       <= 1'b0;
      f_scan       <= 1'b0;
      f_place      <= 1'b0;
      f_centre     <= 1'b0;
      f_dqs        <= 1'b0;
      f_tout       <= 1'b0;
      mabort       <= 1'b0;
      cal_start    <= 1'b0;
      centre_start <= 1'b0;
      vtrain_start <= 1'b0;
      scan_start   <= 1'b0;
      lretry       <= '0;
      rq           <= 1'b0;
      rend         <= 1'b0;
      rtout        <= 1'b0;
      widx         <= '0;
      rcode        <= '0;
    end else begin
      mabort       <= 1'b0;
      cal_start    <= 1'b0;
      centre_start <= 1'b0;
      vtrain_start <= 1'b0;
      scan_start   <= 1'b0;
      if (abort) begin
        state  <= S_IDLE;
        step   <= ST_IDLE;
        f_req  <= 1'b0;
        rq     <= 1'b0;
        mabort <= 1'b1;
      end else if (start) begin
        state    <= S_CLEAR;
        step     <= ST_CAL;
        alive    <= '0;
        lretry   <= '0;
        rq       <= 1'b0;
        f_done   <= 1'b0;
        f_req    <= 1'b0;
        f_cal    <= 1'b0;
        f_lock   <= 1'b0;
        f_vref   <= 1'b0;
        f_scan   <= 1'b0;
        f_place  <= 1'b0;
        f_centre <= 1'b0;
        f_dqs    <= 1'b0;
        f_tout   <= 1'b0;
        mabort   <= 1'b1;
      end else if (state != S_IDLE) begin
        // the strobe-alive counter, in every step
        if (wv) alive <= '0;
        else alive <= alive + 1'b1;
        if (!wv && alive == AW'(ALIVE_CYC - 1)) begin
          state  <= S_IDLE;
          f_dqs  <= 1'b1;
          f_req  <= 1'b0;
          rq     <= 1'b0;
          mabort <= 1'b1;
        end else begin
          case (state)
            S_CLEAR: begin
              if (!any_busy && !mabort) state <= S_LAUNCH;
            end
            S_LAUNCH: begin
              tmr   <= '0;
              state <= S_RUN;
              if (is_host) begin
                f_req  <= 1'b1;
                f_kind <= kind;
              end
              cal_start    <= is_cal;
              centre_start <= is_centre;
              vtrain_start <= is_vtrain;
              scan_start   <= is_scan;
            end
            S_RUN: begin
              tmr <= tmr + 1'b1;
              if (rq) begin
                // step 3 waits for the retry preset: then the sweep again, on the same time-out
                if (host_ack && host_result != HR_OK) begin
                  state <= S_IDLE;
                  f_req <= 1'b0;
                  rq    <= 1'b0;
                  if (host_result == HR_SCAN_FAIL) f_scan <= 1'b1;
                  else f_place <= 1'b1;
                end else if (host_ack) begin
                  f_req        <= 1'b0;
                  rq           <= 1'b0;
                  centre_start <= 1'b1;
                end else if (tmr >= tlim) begin
                  f_req  <= 1'b0;
                  rq     <= 1'b0;
                  mabort <= 1'b1;
                  vref_back(1'b1);
                end
              end else if (step == ST_LOCK && m_done && m_fail && lretry != 2'd2) begin
                // no lock: every bit's vref a quarter of its range below the reset code, then
                // above it; the host then writes the preset scaled toward it (HK_RETRY)
                lretry <= lretry + 2'd1;
                state  <= S_VREF;
                widx   <= '0;
                rcode  <= (lretry == 2'd0) ? VREF_RETRY_LO : VREF_RETRY_HI;
                rend   <= 1'b0;
              end else if (step == ST_LOCK && m_done && m_fail) begin
                // no lock after the retries: the reset code put back, then lock_fail
                vref_back(1'b0);
              end else if ((!is_host && m_done && m_fail) ||
                  (is_host && host_ack && host_result != HR_OK)) begin
                // the step failed: its flag (a host names it by its result)
                state <= S_IDLE;
                f_req <= 1'b0;
                if (is_host) begin
                  if (host_result == HR_SCAN_FAIL) f_scan <= 1'b1;
                  else f_place <= 1'b1;
                end else begin
                  flag_step();
                end
              end else if ((!is_host && m_done) || (is_host && host_ack)) begin
                // the step succeeded: the next, or done
                f_req <= 1'b0;
                if (step == ST_LOCK) c3 <= centre_chosen;
                if (step == ST_CENTRE) c9 <= centre_chosen;
                if (step == ST_CENTRE2 ||
                    (step == ST_PLACE2 && move <= 7'(RECENTRE_MOVE))) begin
                  state  <= S_IDLE;
                  step   <= ST_DONE;
                  f_done <= 1'b1;
                end else begin
                  step  <= step + 4'd1;
                  state <= S_LAUNCH;
                end
              end else if (tmr >= tlim && step == ST_LOCK && lretry != 2'd0) begin
                // step 3's time-out in a retry's sweep: the reset code put back, then lock_fail
                mabort <= 1'b1;
                vref_back(1'b1);
              end else if (tmr >= tlim) begin
                state  <= S_IDLE;
                f_req  <= 1'b0;
                f_tout <= 1'b1;
                mabort <= 1'b1;
                flag_step();
              end
            end
            S_VREF: begin
              tmr  <= tmr + 1'b1;
              widx <= widx + 1'b1;
              if (widx == IW'(NB - 1)) begin
                if (rend) begin
                  state  <= S_IDLE;
                  f_lock <= 1'b1;
                  f_tout <= rtout;
                end else begin
                  // the retry's preset from the host; the sweep starts when it answers
                  state  <= S_RUN;
                  rq     <= 1'b1;
                  f_req  <= 1'b1;
                  f_kind <= HK_RETRY;
                end
              end
            end
            default: ;
          endcase
        end
      end
    end
  end

endmodule
