// link: the analog side of Chosel's 8 DQ bits, bit by bit, for a Verilated rx_byte.
//
// Time in ps. DQ bit m of line i is launched at T_m = t0 + m UI + skew_i, its two aggressors'
// bits at t0 + m UI. DQS rises at the pins at e_k = t0 + 2k UI + dqs_arrival (every k with
// e_k >= 0 while the strobe runs). Cycle k samples
//   phase 0 at  e_k + d0(code)                        + delta
//   phase 1 at  e_k + 1 UI + d1(code) + phase_err_extra + delta
// delta = rj N(0,1) + (+-dj_pp/2, equal odds), drawn anew for every sample of every bit.
//
//   din(t)     = v_lo + sum_m d_m p(t - T_m) + sum_m a_m xa(t - t0 - m UI) + sum_m b_m xb(t - t0 - m UI)
//   cal        din <- din + w(t) (vref(t) - din); w moves to 1 (cal = 1) or 0 with tau_cal
//   decision   d[n] = [din + n > vref(t) + dac_s(t) + offset_s],  n ~ N(0, noise_mv)
//              s = a[2h+1:2h] of the phase's assignment, h = 4 d[n-1] + 2 d[n-2] + d[n-3]: the
//              bit's previous three decisions in time order, the other phase's included
//   settling   a vref or DAC code applied at t_a moves its value x from x(t_a) to the new table
//              value x_new:  x(t) = x_new + (x(t_a) - x_new) exp(-(t - t_a) / tau)   (S4)
//
// Evaluation (per bit, phase and response, rebuilt for each delay code): with r the nominal
// instant less the launch of the newest bit that the response reaches,
//   c_n = R(r + n UI),  c'_n = [R(r + n UI + h) - R(r + n UI - h)] / 2h,
//   c''_n = [R(r + n UI + h) - 2 R(r + n UI) + R(r + n UI - h)] / 2h^2,   h = max(5 ps, rms jitter)
//   R(nominal + delta) summed over the bits = sum_n bit_n (c_n + delta c'_n + delta^2 c''_n)
// The three dot products with the bits take a look-up a chunk of 6 consecutive cursors, in
// tables of every 6-bit pattern (float sums). Cursors are dropped from both ends of each response
// while the dropped ones' worst case, sum of |c_n| + dmax |c'_n| + dmax^2 |c''_n| with
// dmax = 8 rj + dj_pp/2, stays within kDropBoundMv (0.05 mV a response, 0.15 mV on din); at most
// 64 cursors are kept (an Error beyond). taylor_error_mv() gives the expansion's own error.
// The patterns repeat (PRBS7: 127 bits, PRBS15: 32767), so from bit 63 on, a bit's window of
// its lines of one period depends only on (2k) mod that period: the three sums of those lines
// are kept by that place once computed (until the next delay code), and a cycle then costs a
// load a period group (the DQ line; both aggressors together), fetched ahead.
//
// Controls take effect from apply()'s time, which must not precede a sample already taken.
// dly_en = 0, clk_rst_b = 0 or dqs_en = 0 stops the slicer clocks: the word in progress (and a
// word whose clk150 edge has not come) is lost. Once all are 1 again, sampling restarts on the
// next DQS rising edge at the pins with the current code's delays, and the word framing restarts.
// A delay code changed while the clocks run restarts the same way, at once. The decision history
// is kept through a stop. A word: q0[3:0] and q1[3:0] of each bit from 4 DQS cycles, bit 3 the
// oldest; its clk150 edge comes 2 UI after its last nominal sample, and only if the strobe rises
// once more after its last cycle.
#pragma once
#include <array>
#include <cstdint>
#include <vector>

#include "params.h"
#include "stats.h"

namespace chosel::link {

constexpr double kDropBoundMv = 0.05;

struct LinePattern {
    enum class Kind { Prbs7, Prbs7Inverted, Prbs15, Zero };
    Kind kind = Kind::Zero;
    uint32_t seed = 1;   // the register's start state (prbs.h)
};

struct Strobe {
    enum class Kind { On, Absent, Stops };
    Kind kind = Kind::On;
    double t_stop_ps = 0;   // Stops: no rising edge at the pins at or after this time
};

struct Stimulus {
    std::array<LinePattern, kBits> dq;
    std::array<std::array<LinePattern, 2>, kBits> agg;   // A, B of each DQ bit
    Strobe strobe;
    // DQ bit i PRBS7 from seed 0x7F - 9i, its aggressors PRBS15 from 0x1234 + 0x111 i and
    // 0x4321 + 0x222 i; the strobe on.
    static Stimulus typical();
};

// Bit m of a line (0 before bit 0): the pattern's period repeated from bit 0. pattern_bit makes
// the period afresh on each call; pattern_bits gives bits 0 .. n-1 at once.
int pattern_bit(const LinePattern& p, long m);
std::vector<int> pattern_bits(const LinePattern& p, long n);

// rx_byte's outputs, as the link sees them.
struct BitControls {
    int vref_code = 34;
    std::array<std::array<int, kSlicers>, kPhases> dac{{{32, 32, 32, 32}, {32, 32, 32, 32}}};
    std::array<uint16_t, kPhases> asgn{0xE4E4, 0xE4E4};   // a[2h+1:2h]: slicer of history h
};

struct Controls {
    int dly_code = 0;
    bool cal = false, dqs_en = true, dly_en = true, clk_rst_b = true;
    std::array<BitControls, kBits> bit{};
    // rx_byte's reset values (the logic's register map)
    static Controls reset() { return Controls{}; }
};

struct Word {
    double t_ps = 0;                      // the clk150 edge
    std::array<uint8_t, kBits> q0{}, q1{};
    std::array<long, kBits> m0{};         // DQ bit that phase 0's oldest sample decides (nominal)
};

// One sample, for tests and traces.
struct SampleRecord {
    double t_nom = 0, t = 0;   // nominal and jittered instant
    long cycle = 0, m = 0;     // DQS cycle, DQ bit decided (nominal)
    int bit = 0, phase = 0, history = 0, slicer = 0, decision = 0;
    double din = 0, noise = 0, threshold = 0;   // V
};

class Link {
public:
    Link(const Params& p, const Stimulus& s, const Controls& initial);

    void apply(double t_ps, const Controls& c);
    // The next clk150 edge at or before t_limit with its word, or false if none comes by then
    // (the samples up to t_limit are taken either way).
    bool next_word(double t_limit_ps, Word* w);

    void trace(std::vector<SampleRecord>* sink) { trace_ = sink; }
    long samples() const { return samples_; }
    double time_simulated() const { return t_sim_; }
    int dq_bit(int bit, long m) const;   // the bit sent on DQ line `bit` (0 before bit 0)
    const Params& params() const { return P_; }

    // The worst, over bits and phases, of the second-order expansion's error on din at |delta|
    // (V summed over the three responses' kept cursors, in mV), at the current code.
    double taylor_error_mv(double delta_ps) const;
    // Cursors kept of bit i, phase p, response l (0 DQ, 1 aggressor A, 2 B) at the current code.
    int cursors_kept(int i, int p, int l) const;
    double dmax_ps() const { return dmax_; }
    double step_h_ps() const { return h_; }

private:
    static constexpr int kChunk = 6;                   // cursors a table
    static constexpr int kEntries = 1 << kChunk;
    struct Entry {
        float v, d1, d2;
        uint32_t stamp;   // kept sums: valid while it equals gen_
    };
    struct Packed {                 // a line's bits, one period, stored backwards (see link.cpp)
        int period = 1;
        bool zero = true;
        std::vector<uint64_t> w;
    };
    struct Combo {                  // one response seen by one bit and phase at the current code
        bool skip = true;
        int o = 0, o_mod = 0;        // j_hi = 2k + o; o mod the line's period
        int n_lo = 0, n_hi = -1, chunk_lo = 0, nchunks = 0;
        double r = 0;                // instant less the newest bit's launch (ps)
        std::vector<double> c0, c1, c2;   // kept cursors n_lo..n_hi
        std::vector<Entry> table;         // nchunks x kEntries
    };
    struct Group {                  // a bit's lines of one period, whose sums are kept together
        int period = 1, n = 0;
        int line[3] = {0, 0, 0};
    };
    struct Settle {
        double from = 0, to = 0, t_a = 0, tau = 0, t_done = -1e300;
        void set(double v) { from = to = v; t_done = -1e300; }
        double at(double t) const;
        void retarget(double t, double v, double tau_ps, double eps);
    };
    struct BitState {
        Rng rng;
        int hist = 0;                // h = 4 d[n-1] + 2 d[n-2] + d[n-3]
        uint8_t q[kPhases] = {0, 0};
        Settle vref;
        Settle dac[kPhases][kSlicers];
    };

    void build(int code);
    void restart(double t);
    void stop();
    void prepare_cycle(long k);
    void sample_phase(long k, int p);
    uint64_t window(const Packed& pk, int jm, long jhi) const;
    void chunk_sum(const Combo& c, const Packed& pk, int jm, long jhi, float* a) const;
    void group_sum(int i, int p, int g, long k, double* s);

    Params P_;
    Stimulus stim_;
    Controls ctl_;
    std::vector<SampleRecord>* trace_ = nullptr;

    double h_ = 5, dmax_ = 0;
    int built_code_ = -1;
    double inst_[kPhases] = {0, 0};   // the built code's instants after the DQS launch
    Combo combo_[kBits][kPhases][3];
    Group group_[kBits][3];
    int ngroups_[kBits] = {};
    // kept sums of each group by (2k) mod its period, valid from 2k + min_o >= 63
    std::vector<Entry> memo_[kBits][kPhases][3];
    int min_o_[kBits][kPhases][3] = {};
    uint32_t gen_ = 1;
    Packed line_[kBits][3];
    int m_off_[kBits][kPhases] = {};   // decided bit = 2k + m_off
    BitState bit_[kBits];
    Settle cal_w_;

    // sampling state
    bool started_ = false;       // the constructor is done
    bool running_ = false, stalled_ = false;
    long k_ = 0;                 // cycle of the next sample
    int phase_ = 0;              // phase of the next sample
    int cycles_ = 0;             // cycles of the word in progress
    long k_word_ = 0;            // first cycle of the word in progress
    bool word_ready_ = false;
    Word ready_{};
    long k_prepared_ = 0;
    bool prepared_ = false;
    int jm_[kBits][3] = {};      // (2k) mod each group's period, for k_prepared_
    double t_sim_ = -1e300;      // last nominal instant taken
    long samples_ = 0;
};

}  // namespace chosel::link
