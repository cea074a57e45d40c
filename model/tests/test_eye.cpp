// The eye subcommand on small synthetic lane waveforms written here.
#include <cstdio>
#include <fstream>

#include "eye.h"
#include "prbs.h"
#include "stim.h"
#include "synth.h"
#include "test.h"
#include "util.h"

using namespace chosel;

namespace {

const double kUi = 800, kT0 = 2000, kTau = 300, kVdd = 1.8;
const int kBits = 60;

void write_codes(const std::string& path, const std::string& slicers, const std::string& dac_mv, double vref) {
    std::ofstream f(path);
    f << "# hand-written codes report for the eye tests\n"
      << "ui_ps = 800\nvref_v = " << vref << "\n"
      << "p0.tau_ps = 300\np1.tau_ps = 300\n"
      << "p0.slicer_of_h = " << slicers << "\np1.slicer_of_h = " << slicers << "\n"
      << "p0.dac_mv = " << dac_mv << "\np1.dac_mv = " << dac_mv << "\n";
}

double centre(int m) { return kT0 + m * kUi + kTau; }

// A lane record: din(t), both clocks rising at the bit centres (clk0 on even bits), eight
// threshold columns, vref.
void write_lane(const std::string& path, const std::function<double(double)>& din,
                const std::vector<double>& th, bool with_clk0 = true, bool drop_th3 = false,
                double clk0_gap_at = -1) {
    t::Synth s;
    s.grid(0, kT0 + (kBits + 4) * kUi, 1.0);
    s.add("v(xlane.din)", din);
    // clk0_gap_at: one clk0 pulse left out (its rising edge at that time)
    auto c0 = [clk0_gap_at](double x) {
        if (clk0_gap_at > 0 && x > clk0_gap_at - 50 && x < clk0_gap_at + kUi + 50) return 0.0;
        return t::half_rate_clock(x, centre(0), kUi, kVdd);
    };
    if (with_clk0) s.add("v(xlane.clk0)", c0);
    else s.add("v(xlane.clk0)", [](double) { return 0.0; });
    s.add("v(xlane.clk1)", [](double x) { return t::half_rate_clock(x, centre(1), kUi, kVdd); });
    for (int k = 0; k < 8; ++k) {
        if (drop_th3 && k == 3) continue;
        double v = th[static_cast<size_t>(k)];
        s.add("v(xlane.xs" + std::to_string(k) + ".th)", [v](double) { return v; });
    }
    s.add("v(xlane.vref)", [](double) { return 0.6; });
    s.write(path);
}

std::vector<int> sent_bits() {
    std::vector<int> b = pattern_bits("prbs7:0x7F", kBits);
    write_sent(t::tmp("eye_sent.txt"), "dq", "prbs7:0x7F", b, kT0, kUi);
    return b;
}

}  // namespace

// Levels 0.5 / 0.7 V with 200 ps linear transitions centred on the bit boundaries, every
// threshold at 0.62 V. By hand: height (0.70 - 0.62) + (0.62 - 0.50) = 200 mV; a 1 after a 0
// crosses 0.62 V 20 ps after its boundary (-380 ps from its centre) and a 1 before a 0 crosses
// it 20 ps before the next (+380 ps); the 0s cross 20 ps outside theirs: width 760 ps = 0.95 UI.
TEST(eye_open_eye_known_height_and_width) {
    std::vector<int> b = sent_bits();
    auto level = [&](long m) { return (m < 0 || m >= kBits) ? 0.5 : (b[static_cast<size_t>(m)] ? 0.7 : 0.5); };
    auto din = [&](double x) {
        long m = std::lround(std::floor((x - kT0 - kTau + kUi / 2) / kUi));   // bit whose UI holds x
        double bnd = centre(static_cast<int>(m)) - kUi / 2, nxt = bnd + kUi;
        if (x < bnd + 100) return t::ramp(x, bnd - 100, bnd + 100, level(m - 1), level(m));
        if (x > nxt - 100) return t::ramp(x, nxt - 100, nxt + 100, level(m), level(m + 1));
        return level(m);
    };
    write_lane(t::tmp("eye_lane.txt"), din, std::vector<double>(8, 0.62));
    write_codes(t::tmp("eye_codes.txt"), "0 1 2 3 0 1 2 3", "0 0 0 0", 0.6);
    EyeOptions o;
    o.windows.resize(1);
    o.windows[0].wave = t::tmp("eye_lane.txt");
    o.codes = t::tmp("eye_codes.txt");
    o.windows[0].sent = t::tmp("eye_sent.txt");
    o.vdd = kVdd;
    o.dump = t::tmp("eye_dump.csv");
    EyeResult r = compute_eye(o);
    CHECK_NEAR(r.lane.height_mv, 200.0, 1e-6);
    CHECK_NEAR(r.lane.width_ui, 760.0 / 800.0, 1e-6);
    CHECK_NEAR(r.lane.left_ps, -380, 1e-6);
    CHECK_EQ(r.bits, static_cast<long>(kBits - 3));   // every bit after the first 3
    // the command line prints exactly the two figures
    std::string out, err;
    CHECK_EQ(t::run_chosel("eye --wave " + o.windows[0].wave + " --codes " + o.codes + " --sent " + o.windows[0].sent + " --vdd 1.8", &out, &err), 0);
    CHECK_EQ(out, std::string("eye_height_mv = 200.000\neye_width_ui = 0.9500\n"));
    std::ifstream dump(o.dump);
    std::string head;
    std::getline(dump, head);
    CHECK_EQ(head, std::string("offset_ps,v_minus_vth_mv,bit,phase"));
    // two windows of a run: the same record given twice gives the same eye over twice the bits
    EyeOptions two = o;
    two.dump.clear();
    two.windows.push_back(o.windows[0]);
    EyeResult r2 = compute_eye(two);
    CHECK_NEAR(r2.lane.height_mv, r.lane.height_mv, 1e-9);
    CHECK_NEAR(r2.lane.width_ui, r.lane.width_ui, 1e-9);
    CHECK_EQ(r2.bits, 2 * r.bits);
    CHECK_EQ(t::run_chosel("eye --wave " + o.windows[0].wave + "," + o.windows[0].wave + " --codes " + o.codes +
                           " --sent " + o.windows[0].sent + "," + o.windows[0].sent + " --vdd 1.8", &out, &err), 0);
    CHECK_EQ(out, std::string("eye_height_mv = 200.000\neye_width_ui = 0.9500\n"));
    CHECK(t::run_chosel("eye --wave " + o.windows[0].wave + "," + o.windows[0].wave + " --codes " + o.codes +
                        " --sent " + o.windows[0].sent + " --vdd 1.8", &out, &err) != 0);   // one sent for two windows
}

// History-dependent levels v_m = 0.6 + 0.1 (2 d_m - 1) + 0.04 (2 d_{m-1} - 1) V; slicer 0 at
// 0.56 V serves histories with d[n-1] = 0, slicer 2 at 0.64 V those with d[n-1] = 1 (slicers 1
// and 3 at 0.50 and 0.70 V are assigned nothing). By hand every bit is 100 mV on its side of
// its own threshold: height 200 mV. With every history on slicer 0 the 0s after a 1 sit at
// 0.54 V, 20 mV under 0.56 V: height 100 + 20 = 120 mV.
TEST(eye_uses_the_assigned_slicer_of_each_history) {
    std::vector<int> b = sent_bits();
    auto lvl = [&](long m) {
        if (m < 0 || m >= kBits) return 0.46;
        int d = b[static_cast<size_t>(m)], d1 = m > 0 ? b[static_cast<size_t>(m - 1)] : 0;
        return 0.6 + 0.1 * (2 * d - 1) + 0.04 * (2 * d1 - 1);
    };
    auto din = [&](double x) {
        long m = std::lround(std::floor((x - kT0 - kTau + kUi / 2) / kUi));
        double bnd = centre(static_cast<int>(m)) - kUi / 2;
        if (x < bnd + 10) return t::ramp(x, bnd - 10, bnd + 10, lvl(m - 1), lvl(m));
        if (x > bnd + kUi - 10) return t::ramp(x, bnd + kUi - 10, bnd + kUi + 10, lvl(m), lvl(m + 1));
        return lvl(m);
    };
    std::vector<double> th = {0.56, 0.50, 0.64, 0.70, 0.56, 0.50, 0.64, 0.70};
    write_lane(t::tmp("eye2_lane.txt"), din, th);
    EyeOptions o;
    o.windows.resize(1);
    o.windows[0].wave = t::tmp("eye2_lane.txt");
    o.codes = t::tmp("eye2_codes.txt");
    o.windows[0].sent = t::tmp("eye_sent.txt");
    o.vdd = kVdd;
    write_codes(o.codes, "0 0 0 0 2 2 2 2", "0 0 0 0", 0.6);
    EyeResult r = compute_eye(o);
    CHECK_NEAR(r.lane.height_mv, 200.0, 1e-6);
    CHECK(r.lane.width_ui > 0.97);
    write_codes(o.codes, "0 0 0 0 0 0 0 0", "0 0 0 0", 0.6);
    r = compute_eye(o);
    CHECK_NEAR(r.lane.height_mv, 120.0, 1e-6);
}

TEST(eye_missing_column_and_no_crossing_fail) {
    sent_bits();
    auto din = [](double) { return 0.6; };
    write_codes(t::tmp("eye3_codes.txt"), "0 1 2 3 0 1 2 3", "0 0 0 0", 0.6);
    write_lane(t::tmp("eye3_lane.txt"), din, std::vector<double>(8, 0.6), true, true);
    std::string args = "eye --wave " + t::tmp("eye3_lane.txt") + " --codes " + t::tmp("eye3_codes.txt") + " --sent " +
                       t::tmp("eye_sent.txt") + " --vdd 1.8";
    std::string out, err;
    CHECK_EQ(t::run_chosel(args, &out, &err), 1);
    CHECK(err.find("missing column v(xlane.xs3.th)") != std::string::npos);
    CHECK(out.empty());
    write_lane(t::tmp("eye3_lane.txt"), din, std::vector<double>(8, 0.6), false);
    CHECK_EQ(t::run_chosel(args, &out, &err), 1);
    CHECK(err.find("no rising crossing of clk0") != std::string::npos);
    CHECK(out.empty());
    write_lane(t::tmp("eye3_lane.txt"), din, std::vector<double>(8, 0.6), true, false, centre(20));
    CHECK_EQ(t::run_chosel(args, &out, &err), 1);
    CHECK(err.find("no clock crossing samples bit 20") != std::string::npos);
    CHECK(out.empty());
}

// The model's eye against a lane record made of the same pulse responses: a DQ pulse
// (sin^2 over 2 UI, 300 mV, and a -40 mV echo 2 UI later) and aggressor A's crosstalk pulse
// (a +-15 mV doublet). The record is the model's own sum, so the two eyes agree to the
// interpolation of the 1 ps grids; without the aggressor's bits the model's eye differs.
TEST(eye_model_matches_a_record_of_its_own_pulses) {
    const double TP = 5000, TA = 30000, vlo = 0.70;
    auto sin2 = [](double x, double a, double w) {
        if (x <= a || x >= a + w) return 0.0;
        double s = std::sin(3.14159265358979 * (x - a) / w);
        return s * s;
    };
    auto p = [&](double x) { return 0.30 * sin2(x, 200, 1600) - 0.04 * sin2(x, 1800, 1600); };
    auto xa = [&](double x) { return 0.015 * sin2(x, 100, 400) - 0.015 * sin2(x, 500, 400); };
    t::Synth ps;
    ps.grid(0, 50000, 1.0);
    ps.add("v(xlane.din)", [&](double x) { return vlo + p(x - TP) + xa(x - TA); });
    ps.write(t::tmp("eye4_pulse.txt"));
    std::vector<int> b = sent_bits();
    std::vector<int> a = pattern_bits("prbs15:0x1234", kBits);
    write_sent(t::tmp("eye4_aga.txt"), "aga", "prbs15:0x1234", a, kT0, kUi);
    auto din = [&](double x) {
        double v = vlo;
        for (int j = 0; j < kBits; ++j) {
            v += b[static_cast<size_t>(j)] * p(x - kT0 - j * kUi);
            v += a[static_cast<size_t>(j)] * xa(x - kT0 - j * kUi);
        }
        return v;
    };
    // sampling at tau = 1000 ps after each launch (the pulse's peak); every slicer at vref + 0
    std::ofstream f(t::tmp("eye4_codes.txt"));
    f << "ui_ps = 800\nvref_v = 0.85\np0.tau_ps = 1000\np1.tau_ps = 1000\n"
      << "p0.slicer_of_h = 0 0 0 0 0 0 0 0\np1.slicer_of_h = 0 0 0 0 0 0 0 0\n"
      << "p0.dac_mv = 0 0 0 0\np1.dac_mv = 0 0 0 0\n";
    f.close();
    t::Synth s;
    s.grid(0, kT0 + (kBits + 4) * kUi, 1.0);
    s.add("v(xlane.din)", din);
    s.add("v(xlane.clk0)", [](double x) { return t::half_rate_clock(x, kT0 + 1000, kUi, kVdd); });
    s.add("v(xlane.clk1)", [](double x) { return t::half_rate_clock(x, kT0 + kUi + 1000, kUi, kVdd); });
    for (int k = 0; k < 8; ++k) s.add("v(xlane.xs" + std::to_string(k) + ".th)", [](double) { return 0.85; });
    s.add("v(xlane.vref)", [](double) { return 0.85; });
    s.write(t::tmp("eye4_lane.txt"));
    EyeOptions o;
    o.windows.resize(1);
    o.windows[0].wave = t::tmp("eye4_lane.txt");
    o.codes = t::tmp("eye4_codes.txt");
    o.windows[0].sent = t::tmp("eye_sent.txt");
    o.vdd = kVdd;
    o.pulse = t::tmp("eye4_pulse.txt");
    o.tp = TP;
    o.ta = TA;
    o.windows[0].sent_aga = t::tmp("eye4_aga.txt");
    EyeResult r = compute_eye(o);
    CHECK(r.with_model);
    CHECK(r.lane.height_mv > 50);
    CHECK_NEAR(r.model.height_mv, r.lane.height_mv, 0.01);
    CHECK_NEAR(r.model.width_ui, r.lane.width_ui, 0.002);
    std::string out, err;
    std::string args = "eye --wave " + o.windows[0].wave + " --codes " + o.codes + " --sent " + o.windows[0].sent + " --vdd 1.8 --pulse " +
                       o.pulse + " --pulse-launch-ps 5000 --aga-launch-ps 30000 --sent-aga " + o.windows[0].sent_aga;
    CHECK_EQ(t::run_chosel(args, &out, &err), 0);
    CHECK(out.find("model_height_mv = ") != std::string::npos);
    CHECK(out.find("height_error_pct = 0.0") != std::string::npos);
    CHECK(out.find("width_error_pct = ") != std::string::npos);
    std::vector<std::string> lines = split(trim(out), '\n');
    CHECK_EQ(lines.size(), static_cast<size_t>(6));
    // without the aggressor's bits the model misses the crosstalk
    o.windows[0].sent_aga.clear();
    EyeResult r2 = compute_eye(o);
    CHECK(std::fabs(r2.model.height_mv - r.lane.height_mv) > 1.0);
}
