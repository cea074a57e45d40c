// The link model (src/link) on parameter folders written by the tests: a pulse record with three
// launches, the vref, DAC and delay tables and model.txt.
#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <functional>
#include <map>

#include "link/link.h"
#include "link/margin.h"
#include "link/params.h"
#include "link/stats.h"
#include "codes.h"
#include "prbs.h"
#include "synth.h"
#include "test.h"
#include "util.h"

using namespace chosel;
using namespace chosel::link;

namespace {

// A parameter folder: responses as functions of the time after their launch (V), tables as
// functions of the code, model.txt from `model` (every key, each overridable).
struct Folder {
    double ui = 800, tp = 4000, gap_ui = 30, vlo = 0.70, step = 5;
    std::function<double(double)> p = [](double) { return 0.0; };
    std::function<double(double)> xa = [](double) { return 0.0; };
    std::function<double(double)> xb = [](double) { return 0.0; };
    std::function<double(int)> vref = [](int c) { return 0.70 + 0.005 * c; };
    std::function<double(int)> dac = [](int c) { return (c - 32) * 6.0; };
    std::function<double(int)> delay = [](int) { return 600.0; };   // d0 = d1
    std::map<std::string, std::string> model;
    std::string extra;   // lines appended to model.txt

    Folder() {
        model = {{"ui_ps", "800"}, {"t0_ps", "2000"}, {"pulse_launch_ps", "4000"}, {"aga_launch_ps", "28000"},
                 {"agb_launch_ps", "52000"}, {"noise_mv", "0"}, {"offset_sigma_mv", "0"}, {"seed", "1"},
                 {"rj_ps", "0"}, {"dj_pp_ps", "0"}, {"skew_pp_ps", "0"}, {"dqs_arrival_ps", "0"},
                 {"phase_err_extra_ps", "0"}, {"tau_vref_us", "0"}, {"tau_dac_us", "0"}, {"tau_cal_us", "0"}};
    }
    std::string write(const std::string& name) const {
        std::string dir = t::tmp(name);
        std::filesystem::create_directories(dir);
        double ta = tp + gap_ui * ui, tb = ta + gap_ui * ui;
        t::Synth s;
        s.grid(0, tb + gap_ui * ui, step);
        s.add("v(xlane.din)", [&](double t) { return vlo + p(t - tp) + xa(t - ta) + xb(t - tb); });
        s.write(dir + "/pulse.txt");
        std::FILE* f = std::fopen((dir + "/vref.txt").c_str(), "w");
        std::fprintf(f, "code v\n");
        for (int c = 0; c < 64; ++c) std::fprintf(f, "%d %.9f\n", c, vref(c));
        std::fclose(f);
        f = std::fopen((dir + "/dac.txt").c_str(), "w");
        std::fprintf(f, "code mv\n");
        for (int c = 0; c < 64; ++c) std::fprintf(f, "%d %.9f\n", c, dac(c));
        std::fclose(f);
        f = std::fopen((dir + "/delays.txt").c_str(), "w");
        std::fprintf(f, "code d0_ps d1_ps\n");
        for (int c = 0; c < 128; ++c) std::fprintf(f, "%d %.6f %.6f\n", c, delay(c), delay(c));
        std::fclose(f);
        f = std::fopen((dir + "/model.txt").c_str(), "w");
        std::fprintf(f, "# written by test_link\n");
        for (const auto& kv : model) std::fprintf(f, "%s = %s\n", kv.first.c_str(), kv.second.c_str());
        std::fprintf(f, "%s", extra.c_str());
        std::fclose(f);
        return dir;
    }
};

// Piecewise-linear response through (x_i, y_i), 0 outside.
double pwl(double t, const std::vector<std::pair<double, double>>& k) {
    if (t <= k.front().first || t >= k.back().first) return 0;
    for (size_t i = 1; i < k.size(); ++i)
        if (t <= k[i].first) return t::ramp(t, k[i - 1].first, k[i].first, k[i - 1].second, k[i].second);
    return 0;
}

// Every sample up to t.
int run_to(Link& L, double t, std::vector<Word>* words = nullptr) {
    Word w;
    int n = 0;
    while (L.next_word(t, &w)) {
        ++n;
        if (words) words->push_back(w);
    }
    return n;
}

Stimulus clean_stimulus(LinePattern::Kind dq = LinePattern::Kind::Prbs7) {
    Stimulus s = Stimulus::typical();
    for (int i = 0; i < kBits; ++i) {
        s.dq[static_cast<size_t>(i)].kind = dq;
        s.agg[static_cast<size_t>(i)][0] = {LinePattern::Kind::Zero, 1};
        s.agg[static_cast<size_t>(i)][1] = {LinePattern::Kind::Zero, 1};
    }
    return s;
}

// Cursors h_-2 .. h_5 (mV) at tau = 2700 ps after the launch, as in the codes test.
const double kTau = 2700;
const double kH[] = {2, 10, 200, 60, -30, 14, 6, -2};
double known_pulse(double t) {
    std::vector<std::pair<double, double>> k = {{kTau - 3 * 800, 0}};
    for (int j = -2; j <= 5; ++j) k.push_back({kTau + j * 800, kH[j + 2] * 1e-3});
    k.push_back({kTau + 6 * 800, 0});
    return pwl(t, k);
}

// A flat-topped pulse of 200 mV, 10 ps linear edges centred 1000 and 1800 ps after its launch,
// its top raised by 0.1% towards 1400 ps so that its peak (and the UI the model samples in)
// sits in the middle of its eye.
const double kA = 0.200;
double flat_pulse(double t) {
    double top = kA * (1 + 1e-3 * (1 - std::fabs(t - 1400) / 400));
    if (t <= 995 || t >= 1805) return 0;
    if (t < 1005) return top * (t - 995) / 10;
    if (t > 1795) return top * (1805 - t) / 10;
    return top;
}

// The clean channel's thresholds, all at its middle: vref code 20 (0.80 V) + DAC code 32 (0 mV)
// = v_lo + A/2.
Controls centred() {
    Controls c = Controls::reset();
    for (auto& b : c.bit) b.vref_code = 20;
    return c;
}

}  // namespace

// Q^-1 at the targets; the Gaussian draws' mean and variance.
TEST(link_stats_q_inverse_and_gaussian_draws) {
    CHECK_NEAR(inv_q(1e-12), 7.0345, 1e-4);
    CHECK_NEAR(inv_q(1e-15), 7.9413, 1e-4);
    CHECK_NEAR(inv_q(0.5), 0.0, 1e-12);
    CHECK_NEAR(q_func(inv_q(3e-7)), 3e-7, 1e-16);
    CHECK_THROWS(inv_q(0.0), "(0, 1)");
    Rng r(7);
    const int n = 2000000;
    double s = 0, s2 = 0, s4 = 0;
    long beyond4 = 0;
    for (int i = 0; i < n; ++i) {
        double x = r.gauss();
        s += x;
        s2 += x * x;
        s4 += x * x * x * x;
        beyond4 += std::fabs(x) > 4;
    }
    CHECK_NEAR(s / n, 0.0, 0.003);
    CHECK_NEAR(s2 / n, 1.0, 0.004);
    CHECK_NEAR(s4 / n, 3.0, 0.03);
    // P(|x| > 4) = 6.33e-5: 127 expected in 2e6, the tails computed exactly
    CHECK(beyond4 > 80 && beyond4 < 180);
}

// din at each sample is v_lo + sum_k h_k d[m-k], from the known cursors and the PRBS7 bits; each
// decision is din against its slicer's threshold. Sampling: t0 = 2000, d0 = d1 = 1100, so cycle
// k's phase 0 samples bit m = 2k - 2 at 2700 ps after its launch, phase 1 bit 2k - 1.
TEST(link_din_from_known_cursors) {
    Folder F;
    F.p = known_pulse;
    F.delay = [](int) { return 1100.0; };
    Params P = Params::read(F.write("link_known"));
    CHECK_NEAR(P.v_lo(), 0.70, 1e-9);
    Stimulus S = clean_stimulus();
    Link L(P, S, Controls::reset());
    std::vector<SampleRecord> tr;
    L.trace(&tr);
    run_to(L, 200000);
    CHECK(tr.size() > 1000);
    for (int i = 0; i < kBits; ++i)
        for (int p = 0; p < 2; ++p) CHECK_EQ(L.cursors_kept(i, p, 0), 8);
    // the bits sent, from the PRBS7 register itself (prbs.h), not from the link's own store
    std::vector<std::vector<int>> sent;
    for (int i = 0; i < kBits; ++i) {
        Prbs g(7, S.dq[static_cast<size_t>(i)].seed);
        std::vector<int> b;
        for (int m = 0; m < 400; ++m) b.push_back(g.next());
        sent.push_back(b);
        for (long m = -3; m < 400; ++m) CHECK_EQ(L.dq_bit(i, m), m < 0 ? 0 : b[static_cast<size_t>(m)]);
    }
    auto bit = [&](int i, long m) { return m < 0 ? 0 : sent[static_cast<size_t>(i)][static_cast<size_t>(m % 127)]; };
    for (const SampleRecord& r : tr) {
        CHECK_EQ(r.m, 2 * r.cycle - 2 + r.phase);
        double want = 0.70;
        for (int k = -2; k <= 5; ++k) want += kH[k + 2] * 1e-3 * bit(r.bit, r.m - k);
        CHECK_NEAR(r.din, want, 2e-6);
        CHECK_EQ(r.decision, r.din > r.threshold ? 1 : 0);
    }
}

// With RJ and DJ, din at the jittered instant against the exact sum of a smooth response over
// the bits sent: within the expansion's own error at the largest |delta| seen, plus the dropped
// cursors' bound. The run passes 32767 bits (26 us), so the aggressors' kept sums are read back.
TEST(link_din_with_jitter_follows_the_response) {
    Folder F;
    F.p = [](double t) {
        return 0.2 * std::exp(-std::pow((t - 1500) / 350, 2)) + 0.04 * std::exp(-std::pow((t - 2400) / 500, 2)) -
               0.01 * std::exp(-std::pow((t - 5000) / 900, 2));
    };
    F.xa = [](double t) { return 0.01 * (t - 1500) / 300 * std::exp(-std::pow((t - 1500) / 300, 2)); };
    F.model["rj_ps"] = "8";
    F.model["dj_pp_ps"] = "40";
    F.model["skew_pp_ps"] = "21";
    Params P = Params::read(F.write("link_jitter"));
    Stimulus S = Stimulus::typical();
    Link L(P, S, Controls::reset());
    std::vector<SampleRecord> tr;
    L.trace(&tr);
    run_to(L, 3.0e7);
    double dmax = 0;
    for (const SampleRecord& r : tr) dmax = std::max(dmax, std::fabs(r.t - r.t_nom));
    CHECK(dmax > 20 && dmax < 20 + 8 * 8);
    CHECK(tr.back().m > 32767 + 100);
    double bound = L.taylor_error_mv(dmax) * 1e-3 + 3 * kDropBoundMv * 1e-3 + 1e-6;
    double worst = 0;
    std::vector<std::vector<int>> d, a;
    for (int i = 0; i < kBits; ++i) {
        d.push_back(pattern_bits(S.dq[static_cast<size_t>(i)], 40000));
        a.push_back(pattern_bits(S.agg[static_cast<size_t>(i)][0], 40000));
    }
    for (const SampleRecord& r : tr) {
        double v = P.v_lo();
        for (long j = std::max(0L, r.m - 10); j <= r.m + 10; ++j) {
            double Tj = P.t0 + static_cast<double>(j) * P.ui;
            v += d[static_cast<size_t>(r.bit)][static_cast<size_t>(j)] * P.dq.at(r.t - Tj - P.skew_ps[r.bit]);
            v += a[static_cast<size_t>(r.bit)][static_cast<size_t>(j)] * P.xa.at(r.t - Tj);
        }
        worst = std::max(worst, std::fabs(r.din - v));
    }
    std::printf("     jitter: largest |delta| %.1f ps, din error %.4f mV, bound %.4f mV (expansion %.4f mV)\n", dmax,
                worst * 1e3, bound * 1e3, L.taylor_error_mv(dmax));
    CHECK(worst <= bound);
}

// A vref step, then a step back before it settled, then a DAC step: each threshold moves from
// the value it had at the step towards the new table value with its time constant (S4); cal puts
// din on vref with tau_cal.
TEST(link_settling_follows_its_time_constants) {
    Folder F;
    F.p = flat_pulse;
    F.model["tau_vref_us"] = "2";
    F.model["tau_dac_us"] = "1";
    F.model["tau_cal_us"] = "0.5";
    Params P = Params::read(F.write("link_settle"));
    Stimulus S = clean_stimulus(LinePattern::Kind::Zero);   // din = v_lo throughout
    Controls c = Controls::reset();
    Link L(P, S, c);
    std::vector<SampleRecord> tr;
    L.trace(&tr);
    const double t1 = 10e6, t2 = 11e6, t3 = 20e6, t4 = 30e6, tend = 40e6;
    const double v34 = P.vref_v[34], v40 = P.vref_v[40], dac32 = P.dac_mv[32] * 1e-3, dac50 = P.dac_mv[50] * 1e-3;
    run_to(L, t1);
    c.bit[0].vref_code = 40;
    L.apply(t1, c);
    run_to(L, t2);
    c.bit[0].vref_code = 34;
    L.apply(t2, c);
    run_to(L, t3);
    for (int p = 0; p < 2; ++p)
        for (int s = 0; s < 4; ++s) c.bit[0].dac[static_cast<size_t>(p)][static_cast<size_t>(s)] = 50;
    L.apply(t3, c);
    run_to(L, t4);
    c.cal = true;
    L.apply(t4, c);
    run_to(L, tend);
    const double x2 = v40 + (v34 - v40) * std::exp(-(t2 - t1) / 2e6);   // vref at t2
    long checked = 0;
    for (const SampleRecord& r : tr) {
        if (r.bit != 0) continue;
        double t = r.t_nom, vref, dac = dac32;
        if (t < t1) vref = v34;
        else if (t < t2) vref = v40 + (v34 - v40) * std::exp(-(t - t1) / 2e6);
        else vref = v34 + (x2 - v34) * std::exp(-(t - t2) / 2e6);
        if (t >= t3) dac = dac50 + (dac32 - dac50) * std::exp(-(t - t3) / 1e6);
        CHECK_NEAR(r.threshold, vref + dac, 2e-7);
        double din = P.v_lo();
        if (t >= t4) din += (1 - std::exp(-(t - t4) / 0.5e6)) * (vref - din);
        CHECK_NEAR(r.din, din, 2e-7);
        ++checked;
    }
    CHECK(checked > 40000);
    // the other bits never moved
    for (const SampleRecord& r : tr)
        if (r.bit == 1 && r.t_nom < t4) CHECK_NEAR(r.threshold, v34 + dac32, 1e-12);
}

// Each sample's slicer is the phase's assignment of the history made of the bit's previous
// three decisions in time order (the other phase's included); its threshold is that slicer's
// vref + DAC + offset; each word holds the decisions of 4 cycles, bit 3 the oldest.
TEST(link_crossbar_selects_by_the_decided_history) {
    Folder F;
    F.p = flat_pulse;
    F.model["noise_mv"] = "20";   // decisions that differ from the bits sent, now and then
    F.model["offset_sigma_mv"] = "5";
    F.extra = "offset_mv.3.1.2 = 17.5\n";
    Params P = Params::read(F.write("link_xbar"));
    CHECK_NEAR(P.offset_v[3][1][2], 17.5e-3, 1e-12);
    CHECK(std::fabs(P.offset_v[3][1][1]) > 0);
    Controls c = Controls::reset();
    for (int i = 0; i < kBits; ++i) {
        c.bit[static_cast<size_t>(i)].asgn = {static_cast<uint16_t>(0x9C63 + 0x101 * i), static_cast<uint16_t>(0x4E2D ^ (0x1111 * i))};
        c.bit[static_cast<size_t>(i)].dac = {{{28, 30, 33, 35}, {27, 31, 34, 36}}};
        c.bit[static_cast<size_t>(i)].vref_code = 30 + i;
    }
    Link L(P, clean_stimulus(), c);
    std::vector<SampleRecord> tr;
    std::vector<Word> words;
    L.trace(&tr);
    run_to(L, 400000, &words);
    CHECK(words.size() > 50);
    std::vector<std::vector<const SampleRecord*>> by_bit(kBits);
    for (const SampleRecord& r : tr) by_bit[static_cast<size_t>(r.bit)].push_back(&r);
    long wrong = 0;
    for (int i = 0; i < kBits; ++i) {
        const auto& v = by_bit[static_cast<size_t>(i)];
        const BitControls& b = c.bit[static_cast<size_t>(i)];
        for (size_t n = 3; n < v.size(); ++n) {
            const SampleRecord& r = *v[n];
            CHECK(r.t_nom > v[n - 1]->t_nom);
            CHECK_EQ(r.phase, 1 - v[n - 1]->phase);
            int h = 4 * v[n - 1]->decision + 2 * v[n - 2]->decision + v[n - 3]->decision;
            CHECK_EQ(r.history, h);
            int s = (b.asgn[static_cast<size_t>(r.phase)] >> (2 * h)) & 3;
            CHECK_EQ(r.slicer, s);
            double thr = P.vref_v[static_cast<size_t>(b.vref_code)] +
                         P.dac_mv[static_cast<size_t>(b.dac[static_cast<size_t>(r.phase)][static_cast<size_t>(s)])] * 1e-3 +
                         P.offset_v[i][r.phase][s];
            CHECK_NEAR(r.threshold, thr, 1e-12);
            CHECK_EQ(r.decision, r.din + r.noise > r.threshold ? 1 : 0);
            wrong += r.decision != L.dq_bit(i, r.m);
        }
    }
    CHECK(wrong > 0);
    // words: the first starts at the first cycle sampled; bit 3 the oldest
    for (size_t w = 0; w < 3; ++w)
        for (int i = 0; i < kBits; ++i) {
            const auto& v = by_bit[static_cast<size_t>(i)];
            int q0 = 0, q1 = 0;
            for (int cyc = 0; cyc < 4; ++cyc) {
                q0 = (q0 << 1) | v[8 * w + 2 * static_cast<size_t>(cyc)]->decision;
                q1 = (q1 << 1) | v[8 * w + 2 * static_cast<size_t>(cyc) + 1]->decision;
            }
            CHECK_EQ(static_cast<int>(words[w].q0[static_cast<size_t>(i)]), q0);
            CHECK_EQ(static_cast<int>(words[w].q1[static_cast<size_t>(i)]), q1);
            CHECK_EQ(words[w].m0[static_cast<size_t>(i)], v[8 * w]->m);
            CHECK_NEAR(words[w].t_ps, v[8 * w + 7]->t_nom + 2 * P.ui, 1e-6);
        }
}

// No strobe: no word, no sample. A strobe that stops: words up to then, none after. The clocks
// stopped by dly_en: no word until they run again, then words framed from the next DQS edge.
TEST(link_stopped_strobe_gives_no_words) {
    Folder F;
    F.p = flat_pulse;
    Params P = Params::read(F.write("link_strobe"));
    Stimulus S = clean_stimulus();
    S.strobe.kind = Strobe::Kind::Absent;
    {
        Link L(P, S, Controls::reset());
        CHECK_EQ(run_to(L, 100e6), 0);
        CHECK_EQ(L.samples(), 0L);
    }
    S.strobe = {Strobe::Kind::Stops, 5e6};
    {
        Link L(P, S, Controls::reset());
        std::vector<Word> w;
        run_to(L, 50e6, &w);
        CHECK(w.size() > 700);
        CHECK(w.back().t_ps < 5e6 + 4 * P.ui);
        CHECK(w.back().t_ps > 5e6 - 16 * P.ui);
        long n = L.samples();
        CHECK_EQ(run_to(L, 100e6), 0);
        CHECK_EQ(L.samples(), n);
    }
    S.strobe = {Strobe::Kind::On, 0};
    {
        Link L(P, S, Controls::reset());
        Controls c = Controls::reset();
        std::vector<Word> w;
        run_to(L, 2e6, &w);
        size_t before = w.size();
        c.dly_en = false;
        L.apply(2e6, c);
        CHECK_EQ(run_to(L, 3e6, &w), 0);
        c.dly_en = true;
        c.dly_code = 5;
        L.apply(3e6, c);
        run_to(L, 4e6, &w);
        CHECK(w.size() > before + 100);
        CHECK(w[before - 1].t_ps <= 2e6);
        // the first word after the restart: its first cycle the first DQS edge at or after 3 us
        double e0 = P.t0 + 2 * P.ui * std::ceil((3e6 - P.t0) / (2 * P.ui));
        CHECK_NEAR(w[before].t_ps, e0 + 3 * 2 * P.ui + P.ui + P.d1[5] + 2 * P.ui, 1e-6);
        // a control may not reach back before a sample already taken
        CHECK_THROWS(L.apply(3.5e6, c), "before a sample already taken");
    }
}

namespace {

// The clean channel's BER with RJ only: beyond each edge of the eye (400 ps either side) every
// bit whose neighbour differs errs, half of them, so
//   BER(delta) = 0.5 Q((400 - delta) / rj) + 0.5 Q((400 + delta) / rj)
// and the side at a target is found by bisection.
double closed_form_side(double target, double rj, double off) {
    double a = 0, b = 400;   // distance from the eye's centre
    for (int k = 0; k < 200; ++k) {
        double m = 0.5 * (a + b);
        double ber = 0.5 * q_func((400 - m) / rj) + 0.5 * q_func((400 + m) / rj);
        (ber < target ? a : b) = m;
    }
    return a - off;   // from a point `off` towards that side
}

}  // namespace

// RJ alone on the clean channel against the closed form. A wrong-side sample errs only where the
// bit differs from its neighbour (half of random data), so the 1e-12 point lies at
// Q^-1(2e-12) = 6.93 rj inside the edge; the 7.03 rj of the timing budget is Q^-1(1e-12), which
// counts every bit past the edge as an error.
TEST(link_margin_rj_only_matches_the_gaussian_closed_form) {
    Folder F;
    F.p = flat_pulse;
    F.model["rj_ps"] = "8";
    Params P = Params::read(F.write("link_margin_rj"));
    Controls c = centred();
    CHECK_NEAR(P.vref_v[20] + P.dac_mv[32] * 1e-3, P.v_lo() + kA / 2, 1e-9);
    MarginResult r = compute_margin(P, c);
    CHECK_EQ(r.at.size(), static_cast<size_t>(2));
    double want12 = closed_form_side(1e-12, 8, 0), want15 = closed_form_side(1e-15, 8, 0);
    CHECK_NEAR((400 - want12) / 8, inv_q(2e-12), 1e-3);
    for (int i = 0; i < kBits; ++i)
        for (int p = 0; p < 2; ++p) {
            CHECK_NEAR(r.tau_ps[i][p], 1400, 1e-9);
            CHECK_NEAR(r.at[0].left[i][p], want12, 0.1);
            CHECK_NEAR(r.at[0].right[i][p], want12, 0.1);
            CHECK_NEAR(r.at[1].right[i][p], want15, 0.1);
        }
    CHECK_NEAR(r.at[0].margin_ui, 2 * want12 / 800, 0.1 / 400);
    CHECK_NEAR(r.at[0].window_ps, 2 * want12, 0.2);
    CHECK(!r.at[0].closed && !r.at[0].capped);
    std::printf("     margin: 1e-12 side %.2f ps (closed form %.2f, %.3f rj inside the edge), 1e-15 side %.2f ps (%.2f)\n",
                r.at[0].right_ps, want12, (400 - r.at[0].right_ps) / 8, r.at[1].right_ps, want15);
}

// A trained point 100 ps right of the centre: the right side is the smaller and counts twice
// (R4); the window is both sides. Phase 1 displaced 30 ps further (the phase error) sets the
// byte's right side; the skew spread sets which bit holds each side.
TEST(link_margin_counts_the_smaller_side_twice) {
    Folder F;
    F.p = flat_pulse;
    F.delay = [](int) { return 700.0; };
    F.model["rj_ps"] = "8";
    Params P = Params::read(F.write("link_margin_off"));
    Controls c = centred();
    MarginResult r = compute_margin(P, c);
    double right = closed_form_side(1e-12, 8, 100), left = closed_form_side(1e-12, 8, -100);
    CHECK_NEAR(r.at[0].right_ps, right, 0.1);
    CHECK_NEAR(r.at[0].left_ps, left, 0.1);
    CHECK_NEAR(r.at[0].margin_ui, 2 * right / 800, 0.2 / 800);
    CHECK_NEAR(r.at[0].window_ps, left + right, 0.2);

    F.model["phase_err_extra_ps"] = "30";
    F.model["skew_pp_ps"] = "14";   // bit 0 at -7 ps, bit 7 at +7 ps
    P = Params::read(F.write("link_margin_off2"));
    r = compute_margin(P, c);
    // bit 0's DQ comes 7 ps early, so its instant sits 7 ps later in its eye: the least right
    CHECK_EQ(r.at[0].right_bit, 0);
    CHECK_EQ(r.at[0].right_phase, 1);
    CHECK_NEAR(r.at[0].right_ps, closed_form_side(1e-12, 8, 100 + 30 + 7), 0.1);
    CHECK_EQ(r.at[0].left_bit, 7);
    CHECK_EQ(r.at[0].left_phase, 0);
    CHECK_NEAR(r.at[0].left_ps, closed_form_side(1e-12, 8, -100 + 7), 0.1);
    CHECK_NEAR(r.at[0].margin_ui, 2 * r.at[0].right_ps / 800, 1e-12);
}

// Equation 2 by hand: the clean channel with 10 mV of noise, thresholds at A/2 = 100 mV above
// v_lo, and aggressor A's crosstalk a single 40 mV cursor at the sampling instant, so that the
// residual is 0 or 40 mV with equal odds. Over the clouds (b, r):
//   b = 1: Q((200 + r - 100) / 10) = Q(10), Q(14);   b = 0: Q((100 - r) / 10) = Q(10), Q(6)
//   BER = [Q(10) + Q(14) + Q(10) + Q(6)] / 4 = 2.47e-10
// (the pulse's top at the instant is 200.2 mV, which the b = 1 terms carry: Q(10.02), Q(14.02))
TEST(link_margin_ber_expression_with_noise_and_crosstalk) {
    Folder F;
    F.p = flat_pulse;
    F.xa = [](double t) { return t > 1200 && t < 1600 ? 0.040 * (1 - std::fabs(t - 1400) / 200) : 0.0; };
    F.model["noise_mv"] = "10";
    Params P = Params::read(F.write("link_margin_eq2"));
    BerCurve c(P, centred(), 5, 1, 0.5);
    double want = (q_func(10.02) + q_func(14.02) + q_func(10) + q_func(6)) / 4;
    CHECK_NEAR(c.voltage_ber(0) / want, 1.0, 1e-9);
    CHECK_NEAR(c.ber(0) / want, 1.0, 1e-9);   // no jitter: the same
    // a threshold 30 mV higher on slicer 0, which the reset assignment (0xE4E4) gives histories
    // 0 and 4: their clouds see b = 1: Q(7), Q(11); b = 0: Q(13), Q(9); the other six as before
    Controls k = centred();
    k.bit[5].dac[1][0] = 37;   // +30 mV (5 codes of 6 mV)
    BerCurve c2(P, k, 5, 1, 0.5);
    double h0 = (q_func(7.02) + q_func(11.02) + q_func(13) + q_func(9)) / 4;
    CHECK_NEAR(c2.voltage_ber(0) / ((2 * h0 + 6 * want) / 8), 1.0, 1e-9);
    // phase 0 of the same bit keeps its thresholds
    BerCurve c3(P, k, 5, 0, 0.5);
    CHECK_NEAR(c3.voltage_ber(0) / want, 1.0, 1e-9);
}

// The noiseless composite eye of a trained bit on the clean channel: height A (each side A/2),
// width 1 UI (the edges' midpoints 400 ps either side).
TEST(link_trained_eye_of_the_clean_channel) {
    Folder F;
    F.p = flat_pulse;
    Params P = Params::read(F.write("link_eye"));
    EyeFigure e = trained_eye(P, centred(), clean_stimulus(), 2);
    CHECK_NEAR(e.height_mv, 200.0, 0.3);
    CHECK_NEAR(e.width_ui, 1.0, 0.01);
}

// Garbled model.txt files: each fails naming its key (or line).
TEST(link_garbled_params_fail_naming_the_key) {
    struct Case {
        const char* key;
        const char* value;
        const char* piece;
    };
    const Case cases[] = {
        {"rj_ps", "8x", "'rj_ps'"},
        {"noise_mv", "nan", "'noise_mv'"},
        {"tau_dac_us", "-1", "'tau_dac_us'"},
        {"seed", "1.5", "'seed'"},
    };
    int n = 0;
    for (const Case& k : cases) {
        Folder F;
        F.p = flat_pulse;
        F.model[k.key] = k.value;
        std::string dir = F.write("link_garbled" + std::to_string(n++));
        CHECK_THROWS(Params::read(dir), k.piece);
    }
    Folder F;
    F.p = flat_pulse;
    F.extra = "jitter_ps = 3\n";
    CHECK_THROWS(Params::read(F.write("link_garbled_unknown")), "unknown key 'jitter_ps'");
    F.extra = "offset_mv.8.0.0 = 3\n";
    CHECK_THROWS(Params::read(F.write("link_garbled_offset")), "unknown key 'offset_mv.8.0.0'");
    F.extra = "rj_ps = 3\n";
    CHECK_THROWS(Params::read(F.write("link_garbled_repeat")), "'rj_ps' is repeated");
    F.extra = "";
    F.model.erase("tau_cal_us");
    CHECK_THROWS(Params::read(F.write("link_garbled_missing")), "'tau_cal_us' is missing");
}

namespace {

// A ringing channel at 1.2 Gb/s: a 210 mV main lobe with 60 mV of post-cursor, a reflection
// tail of 8 mV decaying over 9 UI, two aggressors with 12 mV crosstalk and tails of their own;
// 1 mV of noise, offsets of 8 mV sigma, RJ 8 ps, DJ 40 ps, 40 ps of skew over the byte.
Folder ringing() {
    Folder F;
    F.ui = 1000.0 / 1.2;
    F.tp = 4000;
    F.gap_ui = 48;
    double ui = F.ui;
    F.p = [ui](double t) {
        double main = 0.21 * std::exp(-std::pow((t - 1700) / 380, 2)) + 0.06 * std::exp(-std::pow((t - 2500) / 500, 2));
        double tail = t > 2000 ? 0.008 * std::exp(-(t - 2000) / (9 * ui)) * std::sin((t - 2000) / (2.7 * ui)) : 0;
        return main + tail;
    };
    auto xa = [ui](double t) {
        double d = (t - 1700) / 250;
        double tail = t > 2000 ? 0.002 * std::exp(-(t - 2000) / (8 * ui)) * std::sin((t - 2000) / (3.1 * ui)) : 0;
        return 0.012 * d * std::exp(-d * d) + tail;
    };
    F.xa = xa;
    F.xb = [xa](double t) { return 0.8 * xa(t - 40); };
    char buf[64];
    std::snprintf(buf, sizeof buf, "%.6f", ui);
    F.model["ui_ps"] = buf;
    F.model["aga_launch_ps"] = std::to_string(F.tp + F.gap_ui * ui);
    F.model["agb_launch_ps"] = std::to_string(F.tp + 2 * F.gap_ui * ui);
    F.model["t0_ps"] = "20000";
    F.model["noise_mv"] = "1";
    F.model["offset_sigma_mv"] = "8";
    F.model["rj_ps"] = "8";
    F.model["dj_pp_ps"] = "40";
    F.model["skew_pp_ps"] = "40";
    F.delay = [](int c) { return 300.0 + 10 * c; };
    return F;
}

// The placement program's codes for the ringing channel (no offsets known to it), every bit alike.
Controls placed(const std::string& dir, const Params& P) {
    CodesOptions o;
    o.ui = P.ui;
    o.tp = P.pulse_launch;
    o.ta = P.aga_launch;
    o.tb = P.agb_launch;
    o.pulse = dir + "/pulse.txt";
    o.delays = dir + "/delays.txt";
    o.dac = dir + "/dac.txt";
    o.vref = dir + "/vref.txt";
    CodesResult r = compute_codes(o);
    Controls c = Controls::reset();
    c.dly_code = r.delay_code;
    for (auto& b : c.bit) {
        b.vref_code = r.vref_code;
        for (int p = 0; p < 2; ++p) {
            uint16_t a = 0;
            for (int h = 0; h < 8; ++h) a = static_cast<uint16_t>(a | r.ph[p].slicer_of_h[static_cast<size_t>(h)] << (2 * h));
            b.asgn[static_cast<size_t>(p)] = a;
            for (int s = 0; s < 4; ++s) b.dac[static_cast<size_t>(p)][static_cast<size_t>(s)] = r.ph[p].dac_code[static_cast<size_t>(s)];
        }
    }
    return c;
}

double seconds_since(std::chrono::steady_clock::time_point t0) {
    return std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
}

}  // namespace

// Speed: 1 ms of link time at one delay code, 8 bits (9.6 M samples), on the ringing channel;
// then 0.2 ms with a new delay code every 5 us (gated as the logic's centring does), where the
// kept sums start afresh at each code. Prints the times; nothing gates on them.
TEST(link_speed_one_ms) {
    Folder F = ringing();
    Params P = Params::read(F.write("link_speed"));
    const double ui = P.ui;
    Link L(P, Stimulus::typical(), Controls::reset());
    int kept = 0;
    for (int l = 0; l < 3; ++l) kept += L.cursors_kept(0, 0, l);
    auto t0 = std::chrono::steady_clock::now();
    long words = run_to(L, 1e9 + 20000);
    double s = seconds_since(t0);
    std::printf("     speed: %ld samples, %ld words in %.3f s (%.1f ns a sample); %d cursors kept (DQ, A, B of bit 0, "
                "phase 0); expansion error %.3f mV at 3 rj + dj/2, %.3f mV at 8 rj + dj/2\n",
                L.samples(), words, s, s / static_cast<double>(L.samples()) * 1e9, kept, L.taylor_error_mv(3 * 8 + 20),
                L.taylor_error_mv(L.dmax_ps()));
    // from link time 0 (the strobe runs from there) to 1 ms + t0: 16 samples a 2 UI cycle
    long want = 16 * static_cast<long>((1e9 + 20000) / (2 * ui));
    CHECK(L.samples() >= want - 32 && L.samples() <= want + 32);
    CHECK(words >= 149995);

    Link S(P, Stimulus::typical(), Controls::reset());
    Controls c = Controls::reset();
    t0 = std::chrono::steady_clock::now();
    long n = 0;
    for (double t = 5e6; t <= 2e8; t += 5e6) {
        n += run_to(S, t);
        c.dly_en = false;
        S.apply(t, c);
        n += run_to(S, t + 80000);
        c.dly_code = (c.dly_code + 1) % 128;
        c.dly_en = true;
        S.apply(t + 80000, c);
    }
    s = seconds_since(t0);
    std::printf("     sweep: %ld samples, %ld words in %.3f s (%.1f ns a sample), a delay code every 5 us\n", S.samples(), n, s,
                s / static_cast<double>(S.samples()) * 1e9);
    CHECK(n > 29000);
}

// The margin and the trained eye on the ringing channel at the placement program's codes: both
// sides open and inside half a UI, the 1e-15 sides inside the 1e-12 ones, the byte's sides the
// least of the bits'. Prints the figures and times.
TEST(link_margin_and_eye_on_a_ringing_channel) {
    Folder F = ringing();
    std::string dir = F.write("link_ringing");
    Params P = Params::read(dir);
    Controls c = placed(dir, P);
    auto t0 = std::chrono::steady_clock::now();
    MarginResult r = compute_margin(P, c);
    double s = seconds_since(t0);
    const MarginAt& a = r.at[0];
    const MarginAt& b = r.at[1];
    std::printf("     margin: code %d, 1e-12: left %.1f ps (bit %d phase %d), right %.1f ps (bit %d phase %d), window %.1f ps, "
                "margin %.4f UI; 1e-15: %.1f / %.1f ps, margin %.4f UI (%.2f s)\n",
                c.dly_code, a.left_ps, a.left_bit, a.left_phase, a.right_ps, a.right_bit, a.right_phase, a.window_ps,
                a.margin_ui, b.left_ps, b.right_ps, b.margin_ui, s);
    CHECK(!a.closed && !a.capped && !b.closed && !b.capped);
    CHECK(a.left_ps > 50 && a.right_ps > 50 && a.left_ps < P.ui / 2 && a.right_ps < P.ui / 2);
    CHECK(b.left_ps < a.left_ps && b.right_ps < a.right_ps);
    CHECK_NEAR(a.window_ps, a.left_ps + a.right_ps, 1e-9);
    CHECK_NEAR(a.margin_ui, 2 * std::min(a.left_ps, a.right_ps) / P.ui, 1e-12);
    for (int i = 0; i < kBits; ++i)
        for (int p = 0; p < 2; ++p) CHECK(a.left[i][p] >= a.left_ps && a.right[i][p] >= a.right_ps);
    CHECK_EQ(a.left[a.left_bit][a.left_phase], a.left_ps);
    t0 = std::chrono::steady_clock::now();
    EyeFigure e = trained_eye(P, c, Stimulus::typical(), 0);
    std::printf("     eye of bit 0: %.2f mV, %.4f UI (%.2f s)\n", e.height_mv, e.width_ui, seconds_since(t0));
    CHECK(e.height_mv > 0 && e.width_ui > 0.3 && e.width_ui < 1.0);
}
