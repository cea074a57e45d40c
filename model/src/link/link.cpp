#include "link.h"

#include <cmath>
#include <string>

#include "prbs.h"
#include "util.h"

namespace chosel::link {

namespace {

// One period of a line's bits.
std::vector<int> period_bits(const LinePattern& p) {
    std::vector<int> b;
    switch (p.kind) {
    case LinePattern::Kind::Zero:
        b.push_back(0);
        break;
    case LinePattern::Kind::Prbs7:
    case LinePattern::Kind::Prbs7Inverted: {
        Prbs g(7, p.seed);
        for (int i = 0; i < 127; ++i) b.push_back(g.next());
        if (p.kind == LinePattern::Kind::Prbs7Inverted)
            for (int& x : b) x ^= 1;
        break;
    }
    case LinePattern::Kind::Prbs15: {
        Prbs g(15, p.seed);
        for (int i = 0; i < 32767; ++i) b.push_back(g.next());
        break;
    }
    }
    return b;
}

long mod(long a, long m) {
    long r = a % m;
    return r < 0 ? r + m : r;
}

const Pulse& response(const Params& P, int l) { return l == 0 ? P.dq : l == 1 ? P.xa : P.xb; }

constexpr double kSettleEpsV = 1e-7;    // a reference is settled within 0.1 uV
constexpr double kSettleEpsW = 1e-9;    // the calibration switch's weight

}  // namespace

Stimulus Stimulus::typical() {
    Stimulus s;
    for (int i = 0; i < kBits; ++i) {
        s.dq[static_cast<size_t>(i)] = {LinePattern::Kind::Prbs7, static_cast<uint32_t>(0x7F - 9 * i)};
        s.agg[static_cast<size_t>(i)][0] = {LinePattern::Kind::Prbs15, static_cast<uint32_t>(0x1234 + 0x111 * i)};
        s.agg[static_cast<size_t>(i)][1] = {LinePattern::Kind::Prbs15, static_cast<uint32_t>(0x4321 + 0x222 * i)};
    }
    return s;
}

std::vector<int> pattern_bits(const LinePattern& p, long n) {
    std::vector<int> b = period_bits(p), out(static_cast<size_t>(std::max(n, 0L)));
    for (long m = 0; m < n; ++m) out[static_cast<size_t>(m)] = b[static_cast<size_t>(m % static_cast<long>(b.size()))];
    return out;
}

int pattern_bit(const LinePattern& p, long m) {
    if (m < 0 || p.kind == LinePattern::Kind::Zero) return 0;
    std::vector<int> b = period_bits(p);
    return b[static_cast<size_t>(m % static_cast<long>(b.size()))];
}

int Link::dq_bit(int bit, long m) const {
    if (m < 0) return 0;
    const Packed& pk = line_[bit][0];
    long y = mod(-m, pk.period);   // R[y] = bit((-y) mod P)
    return static_cast<int>((pk.w[static_cast<size_t>(y >> 6)] >> (y & 63)) & 1u);
}

double Link::Settle::at(double t) const {
    return t >= t_done ? to : to + (from - to) * std::exp(-(t - t_a) / tau);
}

void Link::Settle::retarget(double t, double v, double tau_ps, double eps) {
    if (v == to) return;   // already on its way there (the exponential has no memory)
    double now = at(t);
    from = now;
    to = v;
    t_a = t;
    tau = tau_ps;
    double d = std::fabs(from - to);
    t_done = (tau_ps <= 0 || d <= eps) ? t : t + tau_ps * std::log(d / eps);
}

// The bits of a line are stored backwards, R[y] = bit((-y) mod P) for y in [0, P + 64), bit y
// at word y / 64, place y % 64: so the 64 bits from y0 = (-j) mod P up are the bits j, j - 1,
// ..., j - 63, newest in bit 0, with two word reads whatever j is.
inline uint64_t Link::window(const Packed& pk, int jm, long jhi) const {
    int y0 = jm ? pk.period - jm : 0;
    size_t idx = static_cast<size_t>(y0 >> 6);
    int sh = y0 & 63;
    uint64_t w = pk.w[idx] >> sh;
    if (sh) w |= pk.w[idx + 1] << (64 - sh);
    if (jhi < 63) w &= ~0ull >> (63 - jhi);   // nothing before bit 0
    return w;
}

Link::Link(const Params& p, const Stimulus& s, const Controls& initial) : P_(p), stim_(s), ctl_(initial) {
    for (int i = 0; i < kBits; ++i)
        for (int l = 0; l < 3; ++l) {
            const LinePattern& lp = l == 0 ? s.dq[static_cast<size_t>(i)] : s.agg[static_cast<size_t>(i)][static_cast<size_t>(l - 1)];
            std::vector<int> b = period_bits(lp);
            Packed& pk = line_[i][l];
            pk.period = static_cast<int>(b.size());
            pk.zero = lp.kind == LinePattern::Kind::Zero;
            pk.w.assign(static_cast<size_t>((pk.period + 64) / 64 + 2), 0);
            for (int y = 0; y < pk.period + 64; ++y)
                if (b[static_cast<size_t>(mod(-y, pk.period))]) pk.w[static_cast<size_t>(y >> 6)] |= 1ull << (y & 63);
        }
    // groups: the lines of a bit that are not all 0, by period
    for (int i = 0; i < kBits; ++i) {
        for (int l = 0; l < 3; ++l) {
            const Packed& pk = line_[i][l];
            if (pk.zero) continue;
            int g = 0;
            while (g < ngroups_[i] && group_[i][g].period != pk.period) ++g;
            if (g == ngroups_[i]) group_[i][ngroups_[i]++].period = pk.period;
            Group& G = group_[i][g];
            G.line[G.n++] = l;
        }
        for (int g = 0; g < ngroups_[i]; ++g)
            for (int ph = 0; ph < kPhases; ++ph) memo_[i][ph][g].assign(static_cast<size_t>(group_[i][g].period), Entry{0, 0, 0, 0u});
    }
    apply(0, initial);   // validates
    for (int i = 0; i < kBits; ++i) {
        BitState& B = bit_[i];
        B.rng = Rng(stream_seed(P_.seed, 1 + static_cast<uint64_t>(i)));
        const BitControls& bc = ctl_.bit[static_cast<size_t>(i)];
        B.vref.set(P_.vref_v[static_cast<size_t>(bc.vref_code)]);
        for (int ph = 0; ph < kPhases; ++ph)
            for (int k = 0; k < kSlicers; ++k)
                B.dac[ph][k].set(P_.dac_mv[static_cast<size_t>(bc.dac[static_cast<size_t>(ph)][static_cast<size_t>(k)])] * 1e-3);
    }
    cal_w_.set(initial.cal ? 1.0 : 0.0);
    build(initial.dly_code);
    if (initial.dqs_en && initial.dly_en && initial.clk_rst_b) restart(0);
    started_ = true;
}

// Cursor tables of every bit, phase and response at delay code `code`.
void Link::build(int code) {
    const double ui = P_.ui;
    h_ = std::max(5.0, std::sqrt(P_.rj_ps * P_.rj_ps + 0.25 * P_.dj_pp_ps * P_.dj_pp_ps));
    dmax_ = 8 * P_.rj_ps + P_.dj_pp_ps / 2;
    const double bound = kDropBoundMv * 1e-3;
    double i0 = P_.instant(code, 0), i1 = P_.instant(code, 1);
    inst_[0] = i0;
    inst_[1] = i1;
    if (!(i1 - i0 > 0 && i1 - i0 < 2 * ui))
        throw Error("delay code " + std::to_string(code) + ": phase 1's instant lies " + fmt("%.1f", i1 - i0 - ui) +
                    " ps from 1 UI after phase 0's; the phases would not alternate");
    for (int i = 0; i < kBits; ++i)
        for (int p = 0; p < kPhases; ++p) {
            double inst = P_.instant(code, p);
            double base_dq = inst - P_.skew_ps[i];
            double tau = tau_in_window(base_dq, ui, P_.dq.t_peak);
            m_off_[i][p] = static_cast<int>(std::lround((base_dq - tau) / ui));
            for (int l = 0; l < 3; ++l) {
                Combo& c = combo_[i][p][l];
                c = Combo();
                const Packed& pk = line_[i][l];
                if (pk.zero) continue;
                const Pulse& R = response(P_, l);
                double base = l == 0 ? base_dq : inst;
                double ext = dmax_ + h_;
                double tb = R.t_begin - ext;
                c.o = static_cast<int>(std::floor((base - tb) / ui));
                c.r = base - c.o * ui;
                int N = static_cast<int>(std::floor((R.t_end + ext - c.r) / ui)) + 1;
                std::vector<double> a0, a1, a2, cost;
                for (int n = 0; n < N; ++n) {
                    double t = c.r + n * ui;
                    double ym = R.at(t - h_), y0 = R.at(t), yp = R.at(t + h_);
                    a0.push_back(y0);
                    a1.push_back((yp - ym) / (2 * h_));
                    a2.push_back((yp - 2 * y0 + ym) / (2 * h_ * h_));
                    cost.push_back(std::fabs(y0) + dmax_ * std::fabs(a1.back()) + dmax_ * dmax_ * std::fabs(a2.back()));
                }
                // drop the cheaper end while the dropped cursors' worst case stays within bound
                int lo = 0, hi = N - 1;
                double dropped = 0;
                while (lo <= hi) {
                    bool low_first = cost[static_cast<size_t>(lo)] <= cost[static_cast<size_t>(hi)];
                    double cl = cost[static_cast<size_t>(lo)], ch = cost[static_cast<size_t>(hi)];
                    if (low_first && dropped + cl <= bound) { dropped += cl; ++lo; }
                    else if (dropped + ch <= bound) { dropped += ch; --hi; }
                    else if (dropped + cl <= bound) { dropped += cl; ++lo; }
                    else break;
                }
                if (lo > hi) continue;   // the whole response is under the bound
                if (hi >= 64)
                    throw Error("bit " + std::to_string(i) + " phase " + std::to_string(p) + ": the " +
                                (l == 0 ? std::string("pulse") : std::string("crosstalk")) + " response keeps " +
                                std::to_string(hi + 1) + " cursors above the bound; the model holds 64");
                c.skip = false;
                c.o_mod = static_cast<int>(mod(c.o, pk.period));
                c.n_lo = lo;
                c.n_hi = hi;
                c.c0.assign(a0.begin() + lo, a0.begin() + hi + 1);
                c.c1.assign(a1.begin() + lo, a1.begin() + hi + 1);
                c.c2.assign(a2.begin() + lo, a2.begin() + hi + 1);
                c.chunk_lo = lo / kChunk;
                c.nchunks = hi / kChunk - c.chunk_lo + 1;
                c.table.assign(static_cast<size_t>(c.nchunks) * kEntries, Entry{0, 0, 0, 0u});
                for (int ch = 0; ch < c.nchunks; ++ch) {
                    std::vector<double> e0(kEntries, 0), e1(kEntries, 0), e2(kEntries, 0);
                    for (int b = 1; b < kEntries; ++b) {
                        int q = __builtin_ctz(static_cast<unsigned>(b));
                        int prev = b & (b - 1);
                        int n = kChunk * (c.chunk_lo + ch) + q;
                        bool in = n >= lo && n <= hi;
                        size_t k = static_cast<size_t>(n - lo);
                        e0[static_cast<size_t>(b)] = e0[static_cast<size_t>(prev)] + (in ? c.c0[k] : 0);
                        e1[static_cast<size_t>(b)] = e1[static_cast<size_t>(prev)] + (in ? c.c1[k] : 0);
                        e2[static_cast<size_t>(b)] = e2[static_cast<size_t>(prev)] + (in ? c.c2[k] : 0);
                    }
                    for (int b = 0; b < kEntries; ++b)
                        c.table[static_cast<size_t>(ch * kEntries + b)] = {static_cast<float>(e0[static_cast<size_t>(b)]),
                                                                       static_cast<float>(e1[static_cast<size_t>(b)]),
                                                                       static_cast<float>(e2[static_cast<size_t>(b)]), 0u};
                }
            }
        }
    for (int i = 0; i < kBits; ++i)
        for (int p = 0; p < kPhases; ++p)
            for (int g = 0; g < ngroups_[i]; ++g) {
                int lo = 1 << 30;
                for (int n = 0; n < group_[i][g].n; ++n) {
                    const Combo& c = combo_[i][p][group_[i][g].line[n]];
                    if (!c.skip) lo = std::min(lo, c.o);
                }
                min_o_[i][p][g] = lo == (1 << 30) ? 0 : lo;
            }
    built_code_ = code;
    prepared_ = false;
    ++gen_;   // every kept sum is stale
}

double Link::taylor_error_mv(double delta) const {
    double worst = 0;
    for (int i = 0; i < kBits; ++i)
        for (int p = 0; p < kPhases; ++p) {
            double e = 0;
            for (int l = 0; l < 3; ++l) {
                const Combo& c = combo_[i][p][l];
                if (c.skip) continue;
                const Pulse& R = response(P_, l);
                for (int n = c.n_lo; n <= c.n_hi; ++n) {
                    size_t k = static_cast<size_t>(n - c.n_lo);
                    double t = c.r + n * P_.ui;
                    double err = 0;
                    for (double d : {-delta, delta})
                        err = std::max(err, std::fabs(R.at(t + d) - (c.c0[k] + d * c.c1[k] + d * d * c.c2[k])));
                    e += err;
                }
            }
            worst = std::max(worst, e);
        }
    return worst * 1e3;
}

int Link::cursors_kept(int i, int p, int l) const {
    const Combo& c = combo_[i][p][l];
    return c.skip ? 0 : c.n_hi - c.n_lo + 1;
}

void Link::apply(double t, const Controls& c) {
    if (!finite(t)) throw Error("apply: the time is not finite");
    if (t < t_sim_)
        throw Error("apply at " + fmt("%.3f", t) + " ps comes before a sample already taken at " + fmt("%.3f", t_sim_) + " ps");
    if (c.dly_code < 0 || c.dly_code >= kDelayCodes) throw Error("delay code " + std::to_string(c.dly_code) + " is outside 0..127");
    for (int i = 0; i < kBits; ++i) {
        const BitControls& b = c.bit[static_cast<size_t>(i)];
        if (b.vref_code < 0 || b.vref_code >= kVrefCodes)
            throw Error("bit " + std::to_string(i) + ": vref code " + std::to_string(b.vref_code) + " is outside 0..63");
        for (int p = 0; p < kPhases; ++p)
            for (int s = 0; s < kSlicers; ++s) {
                int d = b.dac[static_cast<size_t>(p)][static_cast<size_t>(s)];
                if (d < 0 || d >= kDacCodes)
                    throw Error("bit " + std::to_string(i) + " phase " + std::to_string(p) + " slicer " + std::to_string(s) +
                                ": DAC code " + std::to_string(d) + " is outside 0..63");
            }
    }
    const double us = 1e6;   // ps
    if (started_) {   // not the constructor's own call
        for (int i = 0; i < kBits; ++i) {
            const BitControls& b = c.bit[static_cast<size_t>(i)];
            BitState& B = bit_[i];
            B.vref.retarget(t, P_.vref_v[static_cast<size_t>(b.vref_code)], P_.tau_vref_us * us, kSettleEpsV);
            for (int p = 0; p < kPhases; ++p)
                for (int s = 0; s < kSlicers; ++s)
                    B.dac[p][s].retarget(t, P_.dac_mv[static_cast<size_t>(b.dac[static_cast<size_t>(p)][static_cast<size_t>(s)])] * 1e-3,
                                         P_.tau_dac_us * us, kSettleEpsV);
        }
        cal_w_.retarget(t, c.cal ? 1.0 : 0.0, P_.tau_cal_us * us, kSettleEpsW);
    }
    bool run = c.dqs_en && c.dly_en && c.clk_rst_b;
    bool code_changed = c.dly_code != ctl_.dly_code;
    ctl_ = c;
    if (!started_) return;   // the constructor starts the clocks itself
    if (running_ && (!run || code_changed)) {
        if (word_ready_ && ready_.t_ps > t) word_ready_ = false;   // its clk150 edge never comes
        running_ = false;
    }
    if (!running_ && run) restart(t);
}

void Link::restart(double t) {
    if (built_code_ != ctl_.dly_code) build(ctl_.dly_code);
    const double e0 = P_.t0 + P_.dqs_arrival_ps;   // DQS launch of cycle 0 at the pins
    double from = std::max(t, 0.0);
    k_ = static_cast<long>(std::ceil((from - e0) / (2 * P_.ui)));
    while (e0 + 2 * P_.ui * static_cast<double>(k_) < from) ++k_;
    phase_ = 0;
    cycles_ = 0;
    k_word_ = k_;
    for (BitState& B : bit_) B.q[0] = B.q[1] = 0;
    running_ = true;
    stalled_ = false;
}

// (2k) mod each group's period: stepped by 2 from the cycle before, divided afresh otherwise.
void Link::prepare_cycle(long k) {
    bool step = prepared_ && k == k_prepared_ + 1;
    for (int i = 0; i < kBits; ++i)
        for (int g = 0; g < ngroups_[i]; ++g) {
            int P = group_[i][g].period;
            if (step) {
                int j = jm_[i][g] + 2;
                while (j >= P) j -= P;
                jm_[i][g] = j;
            } else {
                jm_[i][g] = static_cast<int>(mod(2 * k, P));
            }
        }
    k_prepared_ = k;
    prepared_ = true;
}

// The three sums of one response over the bits in its window: a look-up a chunk of cursors.
inline void Link::chunk_sum(const Combo& c, const Packed& pk, int jm2k, long k2, float* a) const {
    long jhi = k2 + c.o;
    if (jhi < 0) return;
    int jm = jm2k + c.o_mod;
    if (jm >= pk.period) jm -= pk.period;
    uint64_t w = window(pk, jm, jhi) >> (kChunk * c.chunk_lo);
    const Entry* e = c.table.data();
    for (int ch = 0; ch < c.nchunks; ++ch, w >>= kChunk, e += kEntries) {
        const Entry& x = e[w & (kEntries - 1)];
        a[0] += x.v;
        a[1] += x.d1;
        a[2] += x.d2;
    }
}

// The cached sums of group g of bit i (computed on a miss), added to s.
inline void Link::group_sum(int i, int p, int g, long k, double* s) {
    const Group& G = group_[i][g];
    const int jm = jm_[i][g];
    float a[3] = {0, 0, 0};
    if (2 * k + min_o_[i][p][g] < 63) {   // bits before bit 0 in some window: not periodic yet
        for (int n = 0; n < G.n; ++n) {
            const Combo& c = combo_[i][p][G.line[n]];
            if (!c.skip) chunk_sum(c, line_[i][G.line[n]], jm, 2 * k, a);
        }
        s[0] += a[0];
        s[1] += a[1];
        s[2] += a[2];
        return;
    }
    Entry* memo = memo_[i][p][g].data();
    int ja = jm + 12;   // the sums 6 cycles on, fetched ahead: a long period's do not stay in cache
    if (ja >= G.period) ja -= G.period;
    __builtin_prefetch(memo + ja, 1);
    Entry& m = memo[jm];
    if (m.stamp != gen_) {
        for (int n = 0; n < G.n; ++n) {
            const Combo& c = combo_[i][p][G.line[n]];
            if (!c.skip) chunk_sum(c, line_[i][G.line[n]], jm, 2 * k, a);
        }
        m = Entry{a[0], a[1], a[2], gen_};
    }
    s[0] += m.v;
    s[1] += m.d1;
    s[2] += m.d2;
}

// Phase p of cycle k for every bit: first the responses' sums, then the draws, then the
// decisions (three passes, so that the bits' independent loads and draws overlap).
void Link::sample_phase(long k, int p) {
    const double t_nom = P_.t0 + 2 * P_.ui * static_cast<double>(k) + inst_[p];
    const double rj = P_.rj_ps, dj2 = P_.dj_pp_ps / 2, sn = P_.noise_mv * 1e-3;
    const double w_cal = cal_w_.at(t_nom);
    double sum[kBits][3];
    for (int i = 0; i < kBits; ++i) {
        sum[i][0] = sum[i][1] = sum[i][2] = 0;
        for (int g = 0; g < ngroups_[i]; ++g) group_sum(i, p, g, k, sum[i]);
    }
    double delta[kBits] = {}, noise[kBits] = {};
    if (rj > 0 || dj2 > 0 || sn > 0)
        for (int i = 0; i < kBits; ++i) {
            double g1, g2;
            int dj_bit;
            bit_[i].rng.gauss2(&g1, &g2, &dj_bit);
            delta[i] = rj * g1 + (dj_bit ? dj2 : -dj2);
            noise[i] = sn * g2;
        }
    const double v_lo = P_.v_lo();
    for (int i = 0; i < kBits; ++i) {
        BitState& B = bit_[i];
        const double dl = delta[i];
        double din = v_lo + sum[i][0] + dl * (sum[i][1] + dl * sum[i][2]);
        double vref = B.vref.at(t_nom);
        if (w_cal != 0) din += w_cal * (vref - din);
        int s = (ctl_.bit[static_cast<size_t>(i)].asgn[static_cast<size_t>(p)] >> (2 * B.hist)) & 3;
        double thr = vref + B.dac[p][s].at(t_nom) + P_.offset_v[i][p][s];
        int d = din + noise[i] > thr ? 1 : 0;
        if (trace_) {
            SampleRecord rec;
            rec.t_nom = t_nom;
            rec.t = t_nom + dl;
            rec.cycle = k;
            rec.m = 2 * k + m_off_[i][p];
            rec.bit = i;
            rec.phase = p;
            rec.history = B.hist;
            rec.slicer = s;
            rec.decision = d;
            rec.din = din;
            rec.noise = noise[i];
            rec.threshold = thr;
            trace_->push_back(rec);
        }
        B.hist = (d << 2) | (B.hist >> 1);
        B.q[p] = static_cast<uint8_t>(((B.q[p] << 1) | d) & 15);
    }
    samples_ += kBits;
}

bool Link::next_word(double t_limit, Word* out) {
    const double ui = P_.ui;
    const Strobe& st = stim_.strobe;
    auto edge = [&](long k) {   // the DQS rising edge of cycle k at the pins comes
        double e = P_.t0 + P_.dqs_arrival_ps + 2 * ui * static_cast<double>(k);
        if (st.kind == Strobe::Kind::Absent) return false;
        if (st.kind == Strobe::Kind::Stops && e >= st.t_stop_ps) return false;
        return e >= 0;
    };
    for (;;) {
        if (word_ready_) {
            if (ready_.t_ps > t_limit) return false;
            *out = ready_;
            word_ready_ = false;
            return true;
        }
        if (!running_ || stalled_) return false;
        if (!edge(k_)) {
            stalled_ = true;   // the strobe is gone; the partial word is lost
            return false;
        }
        double t = P_.t0 + 2 * ui * static_cast<double>(k_) + inst_[phase_];
        if (t > t_limit) return false;
        if (!prepared_ || k_prepared_ != k_) prepare_cycle(k_);
        sample_phase(k_, phase_);
        t_sim_ = t;
        if (phase_ == 0) {
            phase_ = 1;
            continue;
        }
        phase_ = 0;
        ++k_;
        if (++cycles_ < 4) continue;
        cycles_ = 0;
        if (edge(k_)) {   // clk150 needs the strobe once more
            word_ready_ = true;
            ready_.t_ps = t + 2 * ui;
            for (int i = 0; i < kBits; ++i) {
                ready_.q0[static_cast<size_t>(i)] = bit_[i].q[0];
                ready_.q1[static_cast<size_t>(i)] = bit_[i].q[1];
                ready_.m0[static_cast<size_t>(i)] = 2 * k_word_ + m_off_[i][0];
            }
        }
        for (BitState& B : bit_) B.q[0] = B.q[1] = 0;
        k_word_ = k_;
    }
}

}  // namespace chosel::link
