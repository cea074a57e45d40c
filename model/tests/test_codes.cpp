// The codes subcommand on a synthetic pulse response with known cursors.
#include <cstdio>
#include <fstream>
#include <sstream>

#include "codes.h"
#include "synth.h"
#include "test.h"
#include "util.h"

using namespace chosel;

namespace {

const double kUi = 800, kTp = 4000, kTau = 2700, kVlo = 0.70;
// cursors h_-2 .. h_5 (mV) at tau = 2700 ps after the launch; 0 elsewhere
const double kH[] = {2, 10, 200, 60, -30, 14, 6, -2};

// p(t) piecewise linear through (tau + k UI, h_k), 0 up to tau - 3 UI and from tau + 6 UI.
double pulse(double t) {
    std::vector<std::pair<double, double>> knots = {{kTau - 3 * kUi, 0}};
    for (int k = -2; k <= 5; ++k) knots.push_back({kTau + k * kUi, kH[k + 2] * 1e-3});
    knots.push_back({kTau + 6 * kUi, 0});
    if (t <= knots.front().first || t >= knots.back().first) return 0;
    for (size_t i = 1; i < knots.size(); ++i)
        if (t <= knots[i].first) return t::ramp(t, knots[i - 1].first, knots[i].first, knots[i - 1].second, knots[i].second);
    return 0;
}

void write_tables(double dac_step_mv, int missing_delay_code = -1, int nan_dac_code = -1) {
    t::Synth s;
    s.grid(0, kTp + 45 * kUi, 10.0);
    s.add("v(xlane.din)", [](double x) { return kVlo + pulse(x - kTp); });
    s.write(t::tmp("codes_pulse.txt"));
    std::FILE* f = std::fopen(t::tmp("codes_delays.txt").c_str(), "w");
    std::fprintf(f, "code d0_ps d1_ps\n");
    for (int c = 0; c < 128; ++c) {
        if (c == missing_delay_code) continue;
        // codes 60..70 put both phases on the pulse's peak (tau 2700 after reduction), the
        // others on the edge of the window (2300)
        double d = (c >= 60 && c <= 70) ? kTau + kUi : 3100;
        std::fprintf(f, "%d %.3f %.3f\n", c, d, d);
    }
    std::fclose(f);
    f = std::fopen(t::tmp("codes_dac.txt").c_str(), "w");
    std::fprintf(f, "code mv\n");
    for (int c = 0; c < 64; ++c) {
        if (c == nan_dac_code) std::fprintf(f, "%d nan\n", c);
        else std::fprintf(f, "%d %.4f\n", c, (c - 31.5) * dac_step_mv);
    }
    std::fclose(f);
    f = std::fopen(t::tmp("codes_vref.txt").c_str(), "w");
    std::fprintf(f, "code v\n");
    for (int c = 0; c < 64; ++c) std::fprintf(f, "%d %.6f\n", c, 0.70 + 0.005 * c);
    std::fclose(f);
}

CodesOptions options() {
    CodesOptions o;
    o.ui = kUi;
    o.tp = kTp;
    o.pulse = t::tmp("codes_pulse.txt");
    o.delays = t::tmp("codes_delays.txt");
    o.dac = t::tmp("codes_dac.txt");
    o.vref = t::tmp("codes_vref.txt");
    o.out = t::tmp("codes.spice");
    o.report = t::tmp("codes.txt");
    return o;
}

std::string slurp(const std::string& path) {
    std::ifstream in(path);
    std::stringstream s;
    s << in.rdbuf();
    return s.str();
}

}  // namespace

// Worked by hand:
//   sum of cursors 2 + 10 + 200 + 60 - 30 + 14 + 6 - 2 = 260 mV, v_mid = 700 + 130 = 830 mV:
//   vref code 26 (0.70 + 0.005 x 26 V).
//   L_h - vref = 700 + 200/2 + (2 + 10 + 6 - 2)/2 - 830 + 60 d1 - 30 d2 + 14 d3
//              = -22, -8, -52, -38, 38, 52, 8, 22 mV for h = 0..7;
//   sorted -52 (h2) -38 (h3) -22 (h0) -8 (h1) 8 (h6) 22 (h7) 38 (h4) 52 (h5), gaps 14 16 14 16
//   14 16 14: the four gap-14 pairs, D(8,4) = 14, thresholds -45 -15 15 45 mV, DAC codes
//   (31.5 + thr/6) 24 29 34 39; histories to slicers 1 1 0 0 3 3 2 2, a15..a0 =
//   10 10 11 11 00 00 01 01; eye 200 - 14 - (2 + 10 + 6 + 2) = 166 mV.
//   Delay: codes 60..70 sample the peak; the smoothed worse eye is equal (166 mV) on 62..68,
//   whose middle is 65.
TEST(codes_on_a_pulse_with_known_cursors) {
    write_tables(6.0);
    CodesOptions o = options();
    CodesResult r = compute_codes(o);
    CHECK_NEAR(r.v_lo, kVlo, 1e-9);
    CHECK_NEAR(r.t_peak, kTau, 1e-6);
    CHECK_NEAR(r.v_mid, 0.830, 1e-9);
    CHECK_EQ(r.vref_code, 26);
    CHECK_EQ(r.delay_code, 65);
    const double want_L[8] = {-22, -8, -52, -38, 38, 52, 8, 22};
    const int want_s[8] = {1, 1, 0, 0, 3, 3, 2, 2};
    const double want_thr[4] = {-45, -15, 15, 45};
    const int want_code[4] = {24, 29, 34, 39};
    for (int ph = 0; ph < 2; ++ph) {
        const PhaseCodes& pc = r.ph[ph];
        CHECK_NEAR(pc.tau, kTau, 1e-9);
        CHECK_EQ(pc.cur.K(), 40);
        for (int k = -2; k <= 5; ++k) CHECK_NEAR(pc.cur.at(k) * 1e3, kH[k + 2], 1e-6);
        for (int k = 6; k <= 40; ++k) CHECK_NEAR(pc.cur.at(k), 0.0, 1e-12);
        for (int h = 0; h < 8; ++h) {
            CHECK_NEAR(pc.level[static_cast<size_t>(h)] * 1e3, want_L[h], 1e-6);
            CHECK_EQ(pc.slicer_of_h[static_cast<size_t>(h)], want_s[h]);
        }
        CHECK_NEAR(pc.pl.max_span * 1e3, 14.0, 1e-6);
        for (int g = 0; g < 4; ++g) {
            CHECK_NEAR(pc.pl.threshold[static_cast<size_t>(g)] * 1e3, want_thr[g], 1e-6);
            CHECK_EQ(pc.dac_code[static_cast<size_t>(g)], want_code[g]);
        }
        CHECK_EQ(pc.assign_bits(), std::string("1010111100000101"));
        CHECK_NEAR(pc.eye * 1e3, 166.0, 1e-6);
    }
    // the command line writes the code sources and the report
    std::string args = "codes --ui-ps 800 --pulse " + o.pulse + " --pulse-launch-ps 4000 --delays " + o.delays +
                       " --dac " + o.dac + " --vref " + o.vref + " --out " + o.out + " --report " + o.report;
    std::string out, err;
    CHECK_EQ(t::run_chosel(args, &out, &err), 0);
    std::string sp = slurp(o.out);
    for (const char* line : {"Vvr5 vr5 0 0\n", "Vvr4 vr4 0 {vdd}\n", "Vvr0 vr0 0 0\n",          // 26 = 011010
                             "Vdl6 dl6 0 {vdd}\n", "Vdl5 dl5 0 0\n", "Vdl0 dl0 0 {vdd}\n",     // 65 = 1000001
                             "Vp0s0_c5 p0s0_c5 0 0\n", "Vp0s0_c4 p0s0_c4 0 {vdd}\n",          // 24 = 011000
                             "Vp1s3_c5 p1s3_c5 0 {vdd}\n", "Vp1s3_c0 p1s3_c0 0 {vdd}\n",      // 39 = 100111
                             "Vp0a15 p0a15 0 {vdd}\n", "Vp0a14 p0a14 0 0\n", "Vp1a0 p1a0 0 {vdd}\n"})
        if (sp.find(line) == std::string::npos) throw t::Failure(std::string("codes.spice lacks ") + line);
    int sources = 0;
    for (char ch : sp) sources += ch == '\n';
    CHECK_EQ(sources, 3 + 6 + 7 + 48 + 32);   // header, vref, delay, 8 DACs, 2 assignments
    CodesReport rep = CodesReport::read(o.report);
    CHECK_EQ(rep.get("delay_code"), std::string("65"));
    CHECK_EQ(rep.get("p1.assign_a15_a0"), std::string("1010111100000101"));
    CHECK_NEAR(rep.tau(1), kTau, 1e-6);
    CHECK_NEAR(rep.vref_v(), 0.83, 1e-9);
    CHECK(rep.slicer_of_h(0) == (std::array<int, 8>{1, 1, 0, 0, 3, 3, 2, 2}));
    CHECK_NEAR(rep.dac_mv(0)[3], 45.0, 1e-9);
}

TEST(codes_threshold_beyond_the_dac_is_place_fail) {
    write_tables(1.0);   // DAC reaches only +-31.5 mV: the -45 mV threshold is beyond code 0
    CHECK_THROWS(compute_codes(options()), "place_fail: phase 0 group 0 threshold -45.00 mV");
    CodesOptions o = options();
    std::string out, err;
    CHECK_EQ(t::run_chosel("codes --ui-ps 800 --pulse " + o.pulse + " --pulse-launch-ps 4000 --delays " + o.delays +
                           " --dac " + o.dac + " --vref " + o.vref + " --out " + t::tmp("pf.spice") + " --report " +
                           t::tmp("pf.txt"), &out, &err), 1);
    CHECK(err.find("place_fail") != std::string::npos);
}

TEST(codes_missing_code_or_nan_named) {
    write_tables(6.0, 77);
    CHECK_THROWS(compute_codes(options()), "code 77 is missing from the delay table");
    write_tables(6.0, -1, 5);
    CHECK_THROWS(compute_codes(options()), "DAC of code 5 is not finite");
    write_tables(6.0);
    CodesOptions o = options();
    o.pulse = t::tmp("codes_nodin.txt");
    t::Synth s;
    s.grid(0, 1000, 10);
    s.add("v(other)", [](double) { return 0.0; });
    s.write(o.pulse);
    CHECK_THROWS(compute_codes(o), "missing column v(xlane.din)");
}
