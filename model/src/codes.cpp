#include "codes.h"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <sstream>

#include "util.h"
#include "wave.h"

namespace chosel {

static const char* kDin = "v(xlane.din)";

std::vector<std::vector<double>> read_code_table(const std::string& path, int ncodes, int ncols,
                                                 const std::string& what) {
    std::ifstream in(path);
    if (!in) throw Error("cannot read the " + what + " table " + path);
    std::string line;
    if (!std::getline(in, line)) throw Error(path + ": empty " + what + " table");
    std::vector<std::vector<double>> rows(static_cast<size_t>(ncodes));
    std::vector<bool> seen(static_cast<size_t>(ncodes), false);
    long lineno = 1;
    while (std::getline(in, line)) {
        ++lineno;
        std::vector<std::string> w = split_ws(line);
        if (w.empty()) continue;
        std::string where = path + " line " + std::to_string(lineno);
        if (w.size() != static_cast<size_t>(ncols + 1))
            throw Error(where + ": expected a code and " + std::to_string(ncols) + " value(s)");
        long c = parse_long(w[0], where);
        if (c < 0 || c >= ncodes) throw Error(where + ": code " + std::to_string(c) + " is outside 0.." + std::to_string(ncodes - 1));
        if (seen[static_cast<size_t>(c)]) throw Error(where + ": code " + std::to_string(c) + " appears twice");
        seen[static_cast<size_t>(c)] = true;
        for (int i = 1; i <= ncols; ++i) {
            double x = parse_double(w[static_cast<size_t>(i)], where);
            if (!finite(x)) throw Error(path + ": " + what + " of code " + std::to_string(c) + " is not finite");
            rows[static_cast<size_t>(c)].push_back(x);
        }
    }
    for (int c = 0; c < ncodes; ++c)
        if (!seen[static_cast<size_t>(c)]) throw Error(path + ": code " + std::to_string(c) + " is missing from the " + what + " table");
    return rows;
}

std::string PhaseCodes::assign_bits() const {
    std::string s;
    for (int h = 7; h >= 0; --h) {
        int g = slicer_of_h[static_cast<size_t>(h)];
        s += (g & 2) ? '1' : '0';
        s += (g & 1) ? '1' : '0';
    }
    return s;
}

// Cursors, levels relative to vref, placement and predicted eye of one phase at tau.
static PhaseCodes evaluate_phase(const Pulse& p, double tau, double ui, double vref_v) {
    PhaseCodes pc;
    pc.tau = tau;
    pc.cur = sample_cursors(p, tau, ui);
    std::array<double, 8> L = isi_levels(pc.cur, p.v_lo);
    std::vector<double> rel;
    for (int h = 0; h < 8; ++h) {
        pc.level[static_cast<size_t>(h)] = L[static_cast<size_t>(h)] - vref_v;
        rel.push_back(pc.level[static_cast<size_t>(h)]);
    }
    pc.pl = place_thresholds(rel, kSlicers);
    pc.eye = predicted_eye(pc.cur, pc.pl.max_span);
    return pc;
}

// DAC code of each group: the nearest in the table; a threshold beyond code 0 or 63 is
// place_fail, naming the phase, the group and its levels.
static void map_to_dac(PhaseCodes& pc, int phase, const std::vector<double>& dac_mv) {
    for (int g = 0; g < kSlicers; ++g) {
        double thr = pc.pl.threshold[static_cast<size_t>(g)] * 1e3;
        if (thr < dac_mv.front() || thr > dac_mv.back()) {
            std::string levels;
            for (int i = pc.pl.first[static_cast<size_t>(g)]; i <= pc.pl.last[static_cast<size_t>(g)]; ++i) {
                int h = pc.pl.order[static_cast<size_t>(i)];
                levels += (levels.empty() ? "" : ", ") + std::string("h") + std::to_string(h) + " " +
                          fmt("%.2f", pc.level[static_cast<size_t>(h)] * 1e3) + " mV";
            }
            throw Error("place_fail: phase " + std::to_string(phase) + " group " + std::to_string(g) +
                        " threshold " + fmt("%.2f", thr) + " mV (levels " + levels +
                        ") is beyond the DAC's reach (code 0 at " + fmt("%.2f", dac_mv.front()) +
                        " mV, code 63 at " + fmt("%.2f", dac_mv.back()) + " mV)");
        }
        int best = 0;
        for (int c = 1; c < kDacCodes; ++c)
            if (std::fabs(dac_mv[static_cast<size_t>(c)] - thr) < std::fabs(dac_mv[static_cast<size_t>(best)] - thr)) best = c;
        pc.dac_code[static_cast<size_t>(g)] = best;
        pc.dac_mv[static_cast<size_t>(g)] = dac_mv[static_cast<size_t>(best)];
    }
    for (int h = 0; h < 8; ++h) pc.slicer_of_h[static_cast<size_t>(h)] = pc.pl.group_of[static_cast<size_t>(h)];
}

// Middle of the longest run of codes whose value is within tol of the largest (the first
// such run if two are as long).
static int middle_of_best(const std::vector<double>& s, double tol) {
    double best = s[0];
    for (double x : s) best = std::max(best, x);
    int run_a = -1, run_len = 0;
    for (size_t i = 0; i < s.size();) {
        if (s[i] < best - tol) { ++i; continue; }
        size_t j = i;
        while (j + 1 < s.size() && s[j + 1] >= best - tol) ++j;
        int len = static_cast<int>(j - i + 1);
        if (len > run_len) { run_len = len; run_a = static_cast<int>(i); }
        i = j + 1;
    }
    return run_a + (run_len - 1) / 2;
}

// Largest |x(t)| of a crosstalk response over its window, in mV (1 ps steps).
static double peak_mv(const Pulse& x) {
    double pk = 0;
    for (double t = x.t_begin; t <= x.t_end; t += 1.0) pk = std::max(pk, std::fabs(x.at(t)));
    return pk * 1e3;
}

static void check_launches(const CodesOptions& o) {
    if (!(o.ui > 0) || !finite(o.ui)) throw Error("--ui-ps must be a positive number");
    if (o.tb >= 0 && o.ta < 0) throw Error("--agb-launch-ps needs --aga-launch-ps");
    if (o.ta >= 0 && o.ta <= o.tp) throw Error("aggressor A must be launched after the DQ pulse");
    if (o.tb >= 0 && o.tb <= o.ta) throw Error("aggressor B must be launched after aggressor A");
}

// The vref code whose table value is nearest v_mid.
static int nearest_vref(const std::vector<std::vector<double>>& vref, double v_mid) {
    int best = 0;
    for (int c = 1; c < kVrefCodes; ++c)
        if (std::fabs(vref[static_cast<size_t>(c)][0] - v_mid) < std::fabs(vref[static_cast<size_t>(best)][0] - v_mid)) best = c;
    return best;
}

// Predicted eye of both phases at every delay code, and the worse phase's mean over c-2..c+2.
static std::vector<ScanRow> scan_delays(const Pulse& p, const std::vector<std::vector<double>>& delays,
                                        double ui, double vref_v) {
    std::vector<ScanRow> scan;
    for (int c = 0; c < kDelayCodes; ++c) {
        double tau[2], eye[2];
        for (int ph = 0; ph < 2; ++ph) {
            tau[ph] = tau_in_window(delays[static_cast<size_t>(c)][static_cast<size_t>(ph)], ui, p.t_peak);
            try {
                eye[ph] = evaluate_phase(p, tau[ph], ui, vref_v).eye;
            } catch (const Error& e) {
                throw Error("delay code " + std::to_string(c) + " phase " + std::to_string(ph) + ": " + e.what());
            }
        }
        scan.push_back({tau[0], tau[1], eye[0], eye[1], 0.0});
    }
    for (int c = 0; c < kDelayCodes; ++c) {
        double s = 0;
        int n = 0;
        for (int j = std::max(0, c - 2); j <= std::min(kDelayCodes - 1, c + 2); ++j, ++n)
            s += std::min(scan[static_cast<size_t>(j)].eye0, scan[static_cast<size_t>(j)].eye1);
        scan[static_cast<size_t>(c)].smooth = s / n;
    }
    return scan;
}

CodesResult compute_codes(const CodesOptions& o) {
    check_launches(o);
    std::vector<std::vector<double>> delays = read_code_table(o.delays, kDelayCodes, 2, "delay");
    std::vector<std::vector<double>> dac_rows = read_code_table(o.dac, kDacCodes, 1, "DAC");
    std::vector<std::vector<double>> vref_rows = read_code_table(o.vref, kVrefCodes, 1, "vref");
    std::vector<double> dac_mv;
    for (const auto& r : dac_rows) dac_mv.push_back(r[0]);
    if (!(dac_mv.back() > dac_mv.front())) throw Error(o.dac + ": DAC code 63 is not above code 0");

    Signal din = Table::read(o.pulse).signal(kDin);
    Pulse p = cut_pulse(din, o.tp, o.ta >= 0 ? o.ta : din.end(), o.ui);
    CodesResult r;
    r.ui = o.ui;
    r.tp = o.tp;
    r.v_lo = p.v_lo;
    r.t_peak = p.t_peak;
    r.tail_mv = p.tail() * 1e3;
    if (p.tail() > 0.01 * sample_cursors(p, p.t_peak, o.ui).at(0))
        std::cerr << "chosel codes: note: the pulse response has not decayed: " << fmt("%.2f", r.tail_mv)
                  << " mV in the window's last ns\n";
    if (o.ta >= 0) r.xtalk_peak_mv[0] = peak_mv(cut_pulse(din, o.ta, o.tb >= 0 ? o.tb : din.end(), o.ui));
    if (o.tb >= 0) r.xtalk_peak_mv[1] = peak_mv(cut_pulse(din, o.tb, din.end(), o.ui));

    // v_mid = v_lo + (sum of all cursors)/2, the same at any phase; taken at the peak
    r.v_mid = p.v_lo + sample_cursors(p, p.t_peak, o.ui).sum() / 2;
    r.vref_code = nearest_vref(vref_rows, r.v_mid);
    r.vref_v = vref_rows[static_cast<size_t>(r.vref_code)][0];
    double vmin = vref_rows[0][0], vmax = vref_rows[0][0];
    for (const auto& row : vref_rows) { vmin = std::min(vmin, row[0]); vmax = std::max(vmax, row[0]); }
    r.v_mid_in_reach = r.v_mid >= vmin && r.v_mid <= vmax;
    if (!r.v_mid_in_reach)
        std::cerr << "chosel codes: note: v_mid " << fmt("%.4f", r.v_mid) << " V is outside the vref table ("
                  << fmt("%.4f", vmin) << " to " << fmt("%.4f", vmax) << " V); vref code " << r.vref_code
                  << " is the nearest, and the levels carry the rest\n";

    r.scan = scan_delays(p, delays, o.ui, r.vref_v);
    std::vector<double> smooth;
    for (const ScanRow& s : r.scan) smooth.push_back(s.smooth);
    r.delay_code = middle_of_best(smooth, 1e-6);
    r.d0 = delays[static_cast<size_t>(r.delay_code)][0];
    r.d1 = delays[static_cast<size_t>(r.delay_code)][1];

    const ScanRow& row = r.scan[static_cast<size_t>(r.delay_code)];
    for (int ph = 0; ph < 2; ++ph) {
        r.ph[ph] = evaluate_phase(p, ph ? row.tau1 : row.tau0, o.ui, r.vref_v);
        map_to_dac(r.ph[ph], ph, dac_mv);
    }
    return r;
}

static void source(std::ostream& out, const std::string& net, int bit) {
    out << 'V' << net << ' ' << net << " 0 " << (bit ? "{vdd}" : "0") << '\n';
}

static void code_sources(std::ostream& out, const std::string& prefix, int code, int width) {
    for (int b = width - 1; b >= 0; --b) source(out, prefix + std::to_string(b), (code >> b) & 1);
}

void write_codes_spice(const std::string& path, const CodesResult& r, const CodesOptions& o) {
    std::ofstream out(path);
    if (!out) throw Error("cannot write " + path);
    out << "* Static codes of the lane, written by chosel codes (model/src/codes.cpp) from\n"
        << "* " << o.pulse << ", " << o.delays << ", " << o.dac << ", " << o.vref << ".\n"
        << "* vref code " << r.vref_code << ", delay code " << r.delay_code << "; logic 1 = {vdd}.\n";
    code_sources(out, "vr", r.vref_code, 6);
    code_sources(out, "dl", r.delay_code, 7);
    for (int ph = 0; ph < 2; ++ph)
        for (int s = 0; s < kSlicers; ++s)
            code_sources(out, "p" + std::to_string(ph) + "s" + std::to_string(s) + "_c",
                         r.ph[ph].dac_code[static_cast<size_t>(s)], 6);
    for (int ph = 0; ph < 2; ++ph) {
        std::string a = r.ph[ph].assign_bits();
        for (int b = 15; b >= 0; --b)
            source(out, "p" + std::to_string(ph) + "a" + std::to_string(b), a[static_cast<size_t>(15 - b)] == '1');
    }
    if (!out) throw Error("failed writing " + path);
}

void write_codes_report(const std::string& path, const CodesResult& r, const CodesOptions& o) {
    std::ofstream out(path);
    if (!out) throw Error("cannot write " + path);
    auto kv = [&](const std::string& k, const std::string& v) { out << k << " = " << v << '\n'; };
    out << "# Codes report written by chosel codes (model/src/codes.cpp) from " << o.pulse << ", " << o.delays
        << ", " << o.dac << ", " << o.vref << ". Voltages relative to vref unless named _v.\n";
    kv("ui_ps", fmt("%.6f", r.ui));
    kv("rate_gbps", fmt("%.6f", 1e3 / r.ui));
    kv("pulse_launch_ps", fmt("%.6f", r.tp));
    kv("v_lo_v", fmt("%.6f", r.v_lo));
    kv("t_peak_ps", fmt("%.3f", r.t_peak));
    kv("pulse_tail_mv", fmt("%.4f", r.tail_mv));
    kv("v_mid_v", fmt("%.6f", r.v_mid));
    kv("vref_code", std::to_string(r.vref_code));
    kv("vref_v", fmt("%.6f", r.vref_v));
    kv("v_mid_in_vref_range", r.v_mid_in_reach ? "yes" : "no");
    kv("delay_code", std::to_string(r.delay_code));
    kv("d0_ps", fmt("%.3f", r.d0));
    kv("d1_ps", fmt("%.3f", r.d1));
    kv("eye_pred_mv", fmt("%.3f", std::min(r.ph[0].eye, r.ph[1].eye) * 1e3));
    kv("eye_pred_smoothed_mv", fmt("%.3f", r.scan[static_cast<size_t>(r.delay_code)].smooth * 1e3));
    if (r.xtalk_peak_mv[0] >= 0) kv("xtalk_a_peak_mv", fmt("%.3f", r.xtalk_peak_mv[0]));
    if (r.xtalk_peak_mv[1] >= 0) kv("xtalk_b_peak_mv", fmt("%.3f", r.xtalk_peak_mv[1]));
    for (int ph = 0; ph < 2; ++ph) {
        const PhaseCodes& pc = r.ph[ph];
        std::string P = "p" + std::to_string(ph) + ".";
        std::vector<double> h_mv, L_mv, thr_mv, span_mv, dacv;
        for (double x : pc.cur.h) h_mv.push_back(x * 1e3);
        for (double x : pc.level) L_mv.push_back(x * 1e3);
        for (double x : pc.pl.threshold) thr_mv.push_back(x * 1e3);
        for (double x : pc.pl.span) span_mv.push_back(x * 1e3);
        for (double x : pc.dac_mv) dacv.push_back(x);
        kv(P + "tau_ps", fmt("%.3f", pc.tau));
        kv(P + "cursor_kmin", std::to_string(-kPre));
        kv(P + "cursor_kmax", std::to_string(pc.cur.K()));
        kv(P + "cursors_mv", fmt_list(h_mv, "%.4f"));
        kv(P + "levels_mv", fmt_list(L_mv, "%.4f"));
        std::string order, groups, codes, sl;
        for (int h : pc.pl.order) order += (order.empty() ? "" : " ") + std::to_string(h);
        for (int g = 0; g < kSlicers; ++g) {
            std::string hs;
            for (int i = pc.pl.first[static_cast<size_t>(g)]; i <= pc.pl.last[static_cast<size_t>(g)]; ++i)
                hs += (hs.empty() ? "" : ",") + std::to_string(pc.pl.order[static_cast<size_t>(i)]);
            groups += (groups.empty() ? "" : " ") + hs;
            codes += (codes.empty() ? "" : " ") + std::to_string(pc.dac_code[static_cast<size_t>(g)]);
        }
        for (int h = 0; h < 8; ++h) sl += (sl.empty() ? "" : " ") + std::to_string(pc.slicer_of_h[static_cast<size_t>(h)]);
        kv(P + "sorted_histories", order);
        kv(P + "groups", groups);
        kv(P + "spans_mv", fmt_list(span_mv, "%.4f"));
        kv(P + "max_span_mv", fmt("%.4f", pc.pl.max_span * 1e3));
        kv(P + "thresholds_mv", fmt_list(thr_mv, "%.4f"));
        kv(P + "dac_codes", codes);
        kv(P + "dac_mv", fmt_list(dacv, "%.4f"));
        kv(P + "slicer_of_h", sl);
        kv(P + "assign_a15_a0", pc.assign_bits());
        kv(P + "eye_pred_mv", fmt("%.4f", pc.eye * 1e3));
    }
    out << "# scan.CODE = tau0_ps tau1_ps eye0_mv eye1_mv smoothed_worse_mv\n";
    for (int c = 0; c < kDelayCodes; ++c) {
        const ScanRow& s = r.scan[static_cast<size_t>(c)];
        char buf[160];
        std::snprintf(buf, sizeof buf, "%.3f %.3f %.4f %.4f %.4f", s.tau0, s.tau1, s.eye0 * 1e3, s.eye1 * 1e3, s.smooth * 1e3);
        char key[32];
        std::snprintf(key, sizeof key, "scan.%03d", c);
        kv(key, buf);
    }
    if (!out) throw Error("failed writing " + path);
}

void run_codes(const CodesOptions& o) {
    CodesResult r = compute_codes(o);
    write_codes_spice(o.out, r, o);
    write_codes_report(o.report, r, o);
}

CodesReport CodesReport::read(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw Error("cannot read the codes report " + path);
    CodesReport r;
    r.path = path;
    std::string line;
    long lineno = 0;
    while (std::getline(in, line)) {
        ++lineno;
        std::string t = trim(line);
        if (t.empty() || t[0] == '#') continue;
        size_t eq = t.find('=');
        if (eq == std::string::npos) throw Error(path + " line " + std::to_string(lineno) + ": not a 'key = value' line");
        r.kv[trim(t.substr(0, eq))] = trim(t.substr(eq + 1));
    }
    return r;
}

const std::string& CodesReport::get(const std::string& key) const {
    auto it = kv.find(key);
    if (it == kv.end()) throw Error(path + ": missing key " + key);
    return it->second;
}

double CodesReport::num(const std::string& key) const {
    double x = parse_double(get(key), path + " " + key);
    if (!finite(x)) throw Error(path + ": " + key + " is not finite");
    return x;
}

std::vector<double> CodesReport::nums(const std::string& key, size_t n) const {
    std::vector<std::string> w = split_ws(get(key));
    if (w.size() != n) throw Error(path + ": " + key + " holds " + std::to_string(w.size()) + " values, expected " + std::to_string(n));
    std::vector<double> out;
    for (const std::string& s : w) {
        double x = parse_double(s, path + " " + key);
        if (!finite(x)) throw Error(path + ": " + key + " holds a value that is not finite");
        out.push_back(x);
    }
    return out;
}

std::array<int, 8> CodesReport::slicer_of_h(int phase) const {
    std::string key = "p" + std::to_string(phase) + ".slicer_of_h";
    std::vector<double> v = nums(key, 8);
    std::array<int, 8> out{};
    for (size_t h = 0; h < 8; ++h) {
        if (v[h] != std::floor(v[h]) || v[h] < 0 || v[h] >= kSlicers)
            throw Error(path + ": " + key + " names slicer " + fmt("%g", v[h]) + " for history " + std::to_string(h));
        out[h] = static_cast<int>(v[h]);
    }
    return out;
}

std::array<double, kSlicers> CodesReport::dac_mv(int phase) const {
    std::vector<double> v = nums("p" + std::to_string(phase) + ".dac_mv", kSlicers);
    std::array<double, kSlicers> out{};
    for (size_t i = 0; i < kSlicers; ++i) out[i] = v[i];
    return out;
}

}  // namespace chosel
