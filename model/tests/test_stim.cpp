#include <algorithm>
// PRBS period and balance; the stimulus edges (20-80% time, 50% point at T_m), DQS and the
// files of bits sent.
#include "prbs.h"
#include "stim.h"
#include "test.h"
#include "util.h"

using namespace chosel;

TEST(prbs7_period_127_and_balance) {
    Prbs g(7, 0x7F);
    std::vector<int> b;
    for (int i = 0; i < 127 * 3; ++i) {
        b.push_back(g.next());
        if (i < 126) CHECK(g.state() != 0x7F);   // no shorter period
    }
    CHECK_EQ(g.state(), 0x7Fu);                 // back to the seed after 3 x 127 steps
    int ones = 0;
    for (int i = 0; i < 127; ++i) ones += b[static_cast<size_t>(i)];
    CHECK_EQ(ones, 64);                          // 2^6 ones, 2^6 - 1 zeros
    for (size_t i = 0; i + 127 < b.size(); ++i) CHECK_EQ(b[i], b[i + 127]);
    for (size_t n = 7; n < b.size(); ++n) CHECK_EQ(b[n], b[n - 6] ^ b[n - 7]);   // x^7 + x^6 + 1
    // the longest run of ones is 7, of zeros 6
    int run = 0, longest1 = 0, longest0 = 0;
    for (size_t i = 0; i < 127 * 2; ++i) {
        run = (i && b[i] == b[i - 1]) ? run + 1 : 1;
        (b[i] ? longest1 : longest0) = std::max(b[i] ? longest1 : longest0, run);
    }
    CHECK_EQ(longest1, 7);
    CHECK_EQ(longest0, 6);
}

TEST(prbs15_period_and_balance) {
    Prbs g(15, 0x1234);
    int ones = 0;
    for (int i = 1; i <= 32767; ++i) {
        ones += g.next();
        if (i < 32767) CHECK(g.state() != 0x1234u);
    }
    CHECK_EQ(g.state(), 0x1234u);
    CHECK_EQ(ones, 16384);
}

TEST(patterns_and_bad_seeds) {
    std::vector<int> p = pattern_bits("pulse:3", 6);
    CHECK(p == std::vector<int>({0, 0, 0, 1, 0, 0}));
    CHECK(pattern_bits("zero", 4) == std::vector<int>({0, 0, 0, 0}));
    {
        // an alternating run in place of the last bits; the bits before it are the pattern's
        std::vector<int> base = pattern_bits("prbs7:0x7F", 20);
        std::vector<int> alt = pattern_bits("prbs7:0x7F+alt:6", 20);
        CHECK(std::equal(base.begin(), base.begin() + 14, alt.begin()));
        CHECK(std::vector<int>(alt.begin() + 14, alt.end()) == std::vector<int>({1, 0, 1, 0, 1, 0}));
        CHECK_THROWS(pattern_bits("prbs7:0x7F+alt:21", 20), "does not fit");
        CHECK_THROWS(pattern_bits("prbs7:0x7F+pulse:3", 20), "only +alt");
    }
    CHECK_THROWS(pattern_bits("prbs7:0", 10), "nonzero");
    CHECK_THROWS(pattern_bits("prbs7:0x80", 10), "nonzero");
    CHECK_THROWS(pattern_bits("prbs9:1", 10), "not prbs7");
    CHECK_THROWS(pattern_bits("pulse:12", 10), "outside");
}

// Time at which the PWL crosses `level` going in direction dir, searched from t_from.
static double cross(const Pwl& w, double level, int dir, double t_from) {
    for (size_t i = 1; i < w.size(); ++i) {
        if (w[i].first < t_from) continue;
        double a = dir * (w[i - 1].second - level), b = dir * (w[i].second - level);
        if (a < 0 && b >= 0) return w[i - 1].first + (w[i].first - w[i - 1].first) * (-a) / (b - a);
    }
    throw t::Failure("no crossing of " + fmt("%.2f", level));
}

TEST(stim_edges_and_sent_bits) {
    StimOptions o;
    o.ui = 833.333333;
    o.t0 = 20000;
    o.bits = 40;
    o.edge = 100;
    o.out = t::tmp("stim.spice");
    o.sent = t::tmp("sent.txt");
    o.sent_aga = t::tmp("sent_aga.txt");
    o.dq = "pulse:5";
    o.dqs_lead = 16;
    run_stim(o);
    Pwl dq = read_pwl_source(o.out, "Vu_dq");
    double tm = o.t0 + 5 * o.ui, tn = o.t0 + 6 * o.ui;
    // rising edge of bit 5: 50% at T_5, 20-80% in 100 ps; falling edge at T_6
    CHECK_NEAR(cross(dq, 0.5, +1, 0), tm, 0.01);
    CHECK_NEAR(cross(dq, 0.8, +1, 0) - cross(dq, 0.2, +1, 0), 100.0, 0.01);
    CHECK_NEAR(cross(dq, 0.5, -1, 0), tn, 0.01);
    CHECK_NEAR(cross(dq, 0.2, -1, 0) - cross(dq, 0.8, -1, 0), 100.0, 0.01);
    CHECK_NEAR(pwl_at(dq, tm + o.ui / 2), 1.0, 1e-9);     // holds between edges
    CHECK_NEAR(pwl_at(dq, tm - o.ui / 2), 0.0, 1e-9);
    // a handful of points an edge, none between edges: 1 + 2 edges x (segments + 1) + end
    CHECK_EQ(dq.size(), static_cast<size_t>(1 + 2 * (kEdgeSegments + 1) + 1));
    // the S-curve: at each vertex of the written edge (a 1/kEdgeSegments step of its time) its
    // cosine value
    EdgeShape e = edge_shape(100);
    for (int k = 0; k <= kEdgeSegments; ++k) {
        double x = static_cast<double>(k) / kEdgeSegments;
        CHECK_NEAR(pwl_at(dq, tm - e.full / 2 + x * e.full), s_curve(x), 1e-6);
    }
    // DQS: dqs_t rises at T_m for even m, falls for odd m, from 16 bits before bit 0
    Pwl st = read_pwl_source(o.out, "Vu_dqst"), sc = read_pwl_source(o.out, "Vu_dqsc");
    double first_rise = cross(st, 0.5, +1, 0);
    CHECK_NEAR(first_rise, o.t0 - 16 * o.ui, 0.01);
    CHECK_NEAR(cross(st, 0.5, -1, 0), o.t0 - 15 * o.ui, 0.01);
    CHECK_NEAR(cross(st, 0.5, +1, o.t0 - o.ui), o.t0, 0.01);             // rising at bit 0
    CHECK_NEAR(cross(st, 0.5, -1, o.t0), o.t0 + o.ui, 0.01);             // falling at bit 1
    CHECK_NEAR(cross(sc, 0.5, -1, o.t0 - o.ui), o.t0, 0.01);             // dqs_c its complement
    CHECK_NEAR(pwl_at(st, first_rise - 200), 0.0, 1e-9);
    CHECK_NEAR(pwl_at(sc, first_rise - 200), 1.0, 1e-9);
    for (double x = 0; x < o.t0 + 60 * o.ui; x += 7.0) CHECK_NEAR(pwl_at(st, x) + pwl_at(sc, x), 1.0, 1e-6);
    // the bits sent read back
    Sent s = read_sent(o.sent);
    CHECK_EQ(s.bits.size(), static_cast<size_t>(40));
    CHECK_NEAR(s.ui, o.ui, 1e-4);
    CHECK_NEAR(s.t0, o.t0, 1e-6);
    CHECK_EQ(s.bits[5], 1);
    CHECK_EQ(s.bits[4] + s.bits[6], 0);
    Sent a = read_sent(o.sent_aga);
    std::vector<int> want = pattern_bits("prbs15:0x1234", 40);
    CHECK(a.bits == want);
    // the aggressor's PWL follows its bits: level at every bit's middle
    Pwl ag = read_pwl_source(o.out, "Vu_aga");
    for (int m = 0; m < 40; ++m) CHECK_NEAR(pwl_at(ag, o.t0 + (m + 0.5) * o.ui), want[static_cast<size_t>(m)], 1e-9);
    // a later window of the stream: its bits are the patterns' bits from `skip` on, its
    // alternating tail still the last bits of the whole stream
    StimOptions w = o;
    w.dq = "prbs7:0x7F+alt:6";
    w.skip = 24;
    w.bits = 16;
    w.out = t::tmp("stim_w.spice");
    w.sent = t::tmp("sent_w.txt");
    w.sent_aga = t::tmp("sent_aga_w.txt");
    run_stim(w);
    std::vector<int> whole = pattern_bits("prbs7:0x7F+alt:6", 40), part = read_sent(w.sent).bits;
    CHECK(part == std::vector<int>(whole.begin() + 24, whole.end()));
    std::vector<int> whole_a = pattern_bits(o.aga, 40), part_a = read_sent(w.sent_aga).bits;
    CHECK(part_a == std::vector<int>(whole_a.begin() + 24, whole_a.end()));
    // the first window of the same stream ends before the tail: no alternating bits in it
    w.skip = 0;
    w.stream = 40;
    run_stim(w);
    part = read_sent(w.sent).bits;
    CHECK(part == std::vector<int>(whole.begin(), whole.begin() + 16));
    w.skip = 24;
    w.stream = 30;
    CHECK_THROWS(run_stim(w), "shorter than the window");
}

TEST(stim_parked_dqs_and_refusals) {
    StimOptions o;
    o.ui = 800;
    o.t0 = 5000;
    o.bits = 8;
    o.out = t::tmp("stim_low.spice");
    o.sent = t::tmp("sent_low.txt");
    o.dqs_clock = false;
    run_stim(o);
    Pwl st = read_pwl_source(o.out, "Vu_dqst"), sc = read_pwl_source(o.out, "Vu_dqsc");
    CHECK_EQ(st.size(), static_cast<size_t>(2));
    CHECK_NEAR(pwl_at(st, 9000), 0.0, 1e-12);
    CHECK_NEAR(pwl_at(sc, 9000), 1.0, 1e-12);
    StimOptions b = o;
    b.dqs_clock = true;
    b.dqs_lead = 16;   // 16 x 800 ps before 5 ns: before t = 0
    CHECK_THROWS(run_stim(b), "before t = 0");
    b = o;
    b.edge = 500;      // 0-100% (5/3 of the 20-80% time, a straight ramp) longer than the UI
    CHECK_THROWS(run_stim(b), "longer than the UI");
    b = o;
    b.dqs_lead = 3;
    CHECK_THROWS(run_stim(b), "even");
    std::string out, err;
    CHECK_EQ(t::run_chosel("stim --ui-ps 800 --t0-ps 5000 --bits 8 --out " + t::tmp("x.spice"), &out, &err), 1);
    CHECK(err.find("--sent") != std::string::npos);
    CHECK_EQ(t::run_chosel("stim --ui-ps 800 --t0-ps 5000 --bits 8 --out " + t::tmp("x.spice") + " --sent " +
                           t::tmp("x.txt") + " --dq prbs7:0", &out, &err), 1);
    CHECK(err.find("nonzero") != std::string::npos);
}
