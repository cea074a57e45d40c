// tb_words.svh: the unit benches' behavioural word source (included inside a bench module).
//
// Per DQ bit a PRBS7 stream of bits sent (d[n] = d[n-6] xor d[n-7], each bit from its own
// start), serialised 16 bits a word (bit 15 oldest), phases alternating (phase 0 first). Each
// bit is decided by the bench's `decide` function, which gets the phase, the true history,
// the bit sent and the slicer that the decided history selects through the assignment; so a
// wrong decision corrupts the decided history of the next three bits, as in the lane. A word
// is presented on 3 of every 4 ctl_clk cycles (75 MHz words on a 100 MHz clock) while
// `gen_on` is high, through a pipeline of WLAT cycles (the FIFO and prbs_chk), as a flywheel
// that is locked would present it: cex is the bit sent, htrue and hdec the histories.
//
// The including module declares clk, rst_n, gen_on, the tb_regs instance u_regs and the
// function
//   function automatic logic decide(int i, int p, int h, int b, int hd, int k);
// and gets cv, crx, cex, cph, htrue, hdec.
// (Each lane is its own generate block, so that no select has more than one variable index,
// as Icarus requires; the benches run on Verilator.)

localparam int WLAT = 3;

int unsigned rnd_state = 32'h1234_5678;
function automatic int unsigned urand();
  int unsigned x;
  x = rnd_state;
  x = x ^ (x << 13);
  x = x ^ (x >> 17);
  x = x ^ (x << 5);
  rnd_state = x;
  return x;
endfunction

int g_cyc;
logic [WLAT:0] p_cv;
logic g_word;
assign g_word = gen_on && (g_cyc % 4 != 3);

always @(posedge clk or negedge rst_n) begin
  if (!rst_n) begin
    g_cyc <= 0;
    p_cv  <= '0;
  end else begin
    g_cyc <= g_cyc + 1;
    p_cv  <= {p_cv[WLAT-1:0], g_word};
  end
end

logic                       cv;
logic [NB-1:0][15:0]        crx, cex, cph;
logic [NB-1:0][15:0][2:0]   htrue, hdec;
assign cv = p_cv[WLAT];

for (genvar gi = 0; gi < NB; gi++) begin : lane
  logic [6:0]  prbs;
  logic [2:0]  htx, hrx;              // {d[n-1], d[n-2], d[n-3]} sent / received
  logic [WLAT:0][15:0]      q_rx, q_ex, q_ph;
  logic [WLAT:0][15:0][2:0] q_ht, q_hd;

  assign crx[gi]   = q_rx[WLAT];
  assign cex[gi]   = q_ex[WLAT];
  assign cph[gi]   = q_ph[WLAT];
  assign htrue[gi] = q_ht[WLAT];
  assign hdec[gi]  = q_hd[WLAT];

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      prbs <= 7'((7'h5A + 13 * gi) | 1);
      htx  <= '0;
      hrx  <= '0;
      q_rx <= '0;
      q_ex <= '0;
      q_ph <= '0;
      q_ht <= '0;
      q_hd <= '0;
    end else begin
      for (int s = WLAT; s > 0; s--) begin
        q_rx[s] <= q_rx[s-1];
        q_ex[s] <= q_ex[s-1];
        q_ph[s] <= q_ph[s-1];
        q_ht[s] <= q_ht[s-1];
        q_hd[s] <= q_hd[s-1];
      end
      if (g_word) begin : gen
        logic [15:0]      w_rx, w_ex, w_ph;
        logic [15:0][2:0] w_ht, w_hd;
        logic [6:0]  st;
        logic [2:0]  ht, hd;
        logic        ph, d, r;
        logic [15:0] a;
        int          k;
        st = prbs;
        ht = htx;
        hd = hrx;
        ph = 1'b0;
        a  = u_regs.asgn[gi][0];
        for (int n = 15; n >= 0; n--) begin
          d  = st[5] ^ st[6];
          st = {st[5:0], d};
          a  = u_regs.asgn[gi][ph];
          k  = int'(a[2 * hd +: 2]);
          r  = decide(gi, int'(ph), int'(ht), int'(d), int'(hd), k);
          w_rx[n] = r;
          w_ex[n] = d;
          w_ph[n] = ph;
          w_ht[n] = ht;
          w_hd[n] = hd;
          ht = {d, ht[2:1]};
          hd = {r, hd[2:1]};
          ph = ~ph;
        end
        prbs    <= st;
        htx     <= ht;
        hrx     <= hd;
        q_rx[0] <= w_rx;
        q_ex[0] <= w_ex;
        q_ph[0] <= w_ph;
        q_ht[0] <= w_ht;
        q_hd[0] <= w_hd;
      end
    end
  end
end
