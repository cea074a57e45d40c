// The host code (model/host/) against the hand-worked cases of tests/cases/host/, the
// registers bit for bit, the typical levels file and its garbled forms, and a fit and placement
// through slicer offsets on an uneven DAC table.
#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <set>
#include <type_traits>

#include "host.h"
#include "test.h"
#include "util.h"

using namespace chosel;
using namespace chosel::host;

// ---------------------------------------------------------------- case files

struct HostCase {
    std::string path, name;
    std::map<std::string, std::string> kv;
    std::vector<std::string> clouds, clipped, dac_set;

    const std::string& get(const std::string& k) const {
        auto it = kv.find(k);
        if (it == kv.end()) throw t::Failure(path + ": no '" + k + "'");
        return it->second;
    }
    bool has(const std::string& k) const { return kv.count(k) != 0; }
};

static HostCase read_host_case(const std::string& path) {
    static const std::set<std::string> keys = {
        "kind", "phase", "dac_mv", "vref_v", "cal", "vref_trained", "levels_mv", "cm_lo", "cm_hi",
        "expect_taps_mv", "expect_clouds", "expect_rms_mv", "expect_codes", "expect_asgn",
        "expect_lo", "expect_hi", "expect_error", "zero_code", "expect_cal", "expect_trip_error_mv",
        "vref_code", "expect_scale"};
    HostCase c;
    c.path = path;
    c.name = std::filesystem::path(path).stem().string();
    std::ifstream in(path);
    if (!in) throw t::Failure("cannot read " + path);
    std::string line;
    for (int n = 1; std::getline(in, line); ++n) {
        size_t hash = line.find('#');
        if (hash != std::string::npos) line.erase(hash);
        line = trim(line);
        if (line.empty()) continue;
        size_t eq = line.find('=');
        if (eq == std::string::npos) throw t::Failure(path + " line " + std::to_string(n) + ": no '='");
        std::string k = trim(line.substr(0, eq)), v = trim(line.substr(eq + 1));
        if (k == "cloud") c.clouds.push_back(v);
        else if (k == "clipped") c.clipped.push_back(v);
        else if (k == "dac_mv_set") c.dac_set.push_back(v);
        else if (!keys.count(k)) throw t::Failure(path + " line " + std::to_string(n) + ": unknown key " + k);
        else if (c.kv.count(k)) throw t::Failure(path + " line " + std::to_string(n) + ": " + k + " again");
        else c.kv[k] = v;
    }
    return c;
}

static std::vector<double> nums(const std::string& s, const std::string& what) {
    std::vector<double> v;
    for (const std::string& w : split_ws(s)) v.push_back(parse_double(w, what));
    return v;
}

static std::string hex(unsigned long x, int digits) {
    char buf[24];
    std::snprintf(buf, sizeof buf, "0x%0*lX", digits, x);
    return buf;
}

static int num_int(const std::string& s, const std::string& what) { return static_cast<int>(parse_long(s, what)); }

// "linear A S": code c at A + S c.
static std::array<double, kCodes> linear(const std::string& s, const std::string& what) {
    std::vector<double> v = nums(s.substr(s.find(' ') + 1), what);
    if (s.rfind("linear ", 0) != 0 || v.size() != 2) throw t::Failure(what + ": not 'linear A S'");
    std::array<double, kCodes> a{};
    for (int c = 0; c < kCodes; ++c) a[static_cast<size_t>(c)] = v[0] + v[1] * c;
    return a;
}

static void write_table(const std::string& path, const char* header, const std::array<double, kCodes>& a) {
    std::ofstream o(path);
    o << header << "\n";
    for (int c = 0; c < kCodes; ++c) o << c << " " << fmt("%.12g", a[static_cast<size_t>(c)]) << "\n";
}

// The case's tables, written in the bench's format and read back by read_tables.
static Tables case_tables(const HostCase& c) {
    std::array<double, kCodes> dac = linear(c.get("dac_mv"), c.path + " dac_mv");
    std::array<double, kCodes> vref = linear(c.get("vref_v"), c.path + " vref_v");
    for (const std::string& s : c.dac_set) {
        std::vector<double> v = nums(s, c.path + " dac_mv_set");
        dac.at(static_cast<size_t>(v.at(0))) = v.at(1);
    }
    std::string d = t::tmp(c.name + "_dac.txt"), r = t::tmp(c.name + "_vref.txt");
    write_table(d, "code mv", dac);
    write_table(r, "code v", vref);
    return read_tables(d, r);
}

static CalCodes case_cal(const HostCase& c) {
    std::vector<double> v = nums(c.get("cal"), c.path + " cal");
    if (v.size() != 4) throw t::Failure(c.path + ": cal needs 4 codes");
    return {static_cast<int>(v[0]), static_cast<int>(v[1]), static_cast<int>(v[2]), static_cast<int>(v[3])};
}

// Every cloud through the SCAN register's encoder and decoder.
static PhaseScan case_scan(const HostCase& c) {
    PhaseScan scan{};
    std::set<int> seen;
    auto put = [&](int k, const ScanWord& w) {
        if (k < 0 || k >= kClouds || !seen.insert(k).second) throw t::Failure(c.path + ": cloud " + std::to_string(k) + " twice or out of range");
        scan[static_cast<size_t>(k)] = decode_scan(encode_scan(w));
    };
    for (const std::string& s : c.clouds) {
        std::vector<std::string> w = split_ws(s);
        if (w.size() != 4) throw t::Failure(c.path + ": cloud = C CENTRE VREF SLICER");
        ScanWord sw;
        sw.centre = num_int(w[1], c.path);
        sw.edge = sw.centre;   // the fit reads no edge
        sw.vref_code = num_int(w[2], c.path);
        sw.slicer = num_int(w[3], c.path);
        sw.in_reach = sw.measured = true;
        put(num_int(w[0], c.path), sw);
    }
    for (const std::string& s : c.clipped) {
        std::vector<std::string> w = split_ws(s);
        if (w.size() != 4 || (w[1] != "high" && w[1] != "low")) throw t::Failure(c.path + ": clipped = C high|low VREF SLICER");
        ScanWord sw;
        sw.clipped_high = w[1] == "high";
        sw.clipped_low = !sw.clipped_high;
        sw.centre = sw.edge = sw.clipped_high ? 63 : 0;
        sw.vref_code = num_int(w[2], c.path);
        sw.slicer = num_int(w[3], c.path);
        sw.measured = true;
        put(num_int(w[0], c.path), sw);
    }
    return scan;
}

// fn must throw an Error of kind E whose message holds piece.
template <class E, class F>
static void expect_refusal(F fn, const std::string& piece, const std::string& where) {
    try {
        fn();
    } catch (const Error& e) {
        if constexpr (!std::is_same_v<E, Error>)
            if (!dynamic_cast<const E*>(&e)) throw t::Failure(where + ": refused, but as another kind: " + e.what());
        if (std::string(e.what()).find(piece) == std::string::npos)
            throw t::Failure(where + ": message '" + std::string(e.what()) + "' does not hold '" + piece + "'");
        return;
    }
    throw t::Failure(where + ": not refused (expected '" + piece + "')");
}

static std::vector<HostCase> cases_of(const std::string& kind) {
    std::vector<std::string> files;
    for (const auto& e : std::filesystem::directory_iterator(t::cases_dir + "/host"))
        if (e.path().extension() == ".txt") files.push_back(e.path().string());
    std::sort(files.begin(), files.end());
    std::vector<HostCase> out;
    for (const std::string& f : files) {
        HostCase c = read_host_case(f);
        if (c.get("kind") == kind) out.push_back(c);
    }
    return out;
}

// Runs each case, gathering the failures of all of them; at least `least` cases must exist.
template <class F>
static void run_cases(const std::string& kind, size_t least, F check) {
    std::vector<HostCase> cs = cases_of(kind);
    std::string failures;
    for (const HostCase& c : cs) {
        try {
            check(c);
        } catch (const t::Failure& e) {
            failures += std::string(failures.empty() ? "" : "\n     ") + e.what();
        } catch (const std::exception& e) {
            failures += std::string(failures.empty() ? "" : "\n     ") + c.path + ": " + e.what();
        }
    }
    if (!failures.empty()) throw t::Failure(failures);
    if (cs.size() < least)
        throw t::Failure("only " + std::to_string(cs.size()) + " " + kind + " cases in " + t::cases_dir + "/host");
}

// ---------------------------------------------------------------- the hand-worked cases

TEST(host_fit_cases) {
    run_cases("fit", 4, [](const HostCase& c) {
        Tables tb = case_tables(c);
        CalCodes cal = case_cal(c);
        PhaseScan scan = case_scan(c);
        int phase = num_int(c.get("phase"), c.path), vt = num_int(c.get("vref_trained"), c.path);
        if (c.has("expect_error")) {
            expect_refusal<ScanFail>([&] { fit_taps(phase, scan, cal, vt, tb); }, c.get("expect_error"), c.path);
            return;
        }
        Fit f = fit_taps(phase, scan, cal, vt, tb);
        std::vector<double> want = nums(c.get("expect_taps_mv"), c.path);
        for (int i = 0; i < kTaps; ++i)
            if (std::fabs(f.taps_mv[static_cast<size_t>(i)] - want.at(static_cast<size_t>(i))) > 1e-9)
                throw t::Failure(c.path + ": tap " + std::to_string(i) + " = " + fmt("%.9f", f.taps_mv[static_cast<size_t>(i)]) +
                                 " mV, hand-worked " + fmt("%.9f", want[static_cast<size_t>(i)]));
        if (static_cast<int>(f.clouds.size()) != num_int(c.get("expect_clouds"), c.path))
            throw t::Failure(c.path + ": " + std::to_string(f.clouds.size()) + " clouds used");
        if (std::fabs(f.rms_mv - nums(c.get("expect_rms_mv"), c.path).at(0)) > 1e-9)
            throw t::Failure(c.path + ": rms " + fmt("%.9f", f.rms_mv) + " mV");
    });
}

TEST(host_map_cases) {
    run_cases("map", 4, [](const HostCase& c) {
        Tables tb = case_tables(c);
        CalCodes cal = case_cal(c);
        int phase = num_int(c.get("phase"), c.path);
        std::vector<double> L = nums(c.get("levels_mv"), c.path);
        if (L.size() != 8) throw t::Failure(c.path + ": levels_mv needs 8");
        std::array<double, kHist> lv{};
        std::copy(L.begin(), L.end(), lv.begin());
        Placement pl = place_thresholds(std::vector<double>{L[0] / 1e3, L[1] / 1e3, L[2] / 1e3, L[3] / 1e3,
                                                            L[4] / 1e3, L[5] / 1e3, L[6] / 1e3, L[7] / 1e3}, 4);
        if (c.has("expect_error")) {
            expect_refusal<PlaceFail>([&] { map_groups(phase, pl, cal, tb); }, c.get("expect_error"), c.path);
            expect_refusal<PlaceFail>([&] { preset(phase, lv, cal, tb); }, c.get("expect_error"), c.path + " (preset)");
            return;
        }
        Mapping m = map_groups(phase, pl, cal, tb);
        std::vector<double> want = nums(c.get("expect_codes"), c.path);
        for (int s = 0; s < kSlicers; ++s)
            if (m.dac_code[static_cast<size_t>(s)] != static_cast<int>(want.at(static_cast<size_t>(s))))
                throw t::Failure(c.path + ": slicer " + std::to_string(s) + " code " + std::to_string(m.dac_code[static_cast<size_t>(s)]) +
                                 ", hand-worked " + fmt("%.0f", want[static_cast<size_t>(s)]));
        long asgn = parse_long(c.get("expect_asgn"), c.path);
        if (m.asgn != asgn) throw t::Failure(c.path + ": assignment " + hex(m.asgn, 4) + ", hand-worked " + c.get("expect_asgn"));
        // the preset takes the same path from the levels
        Mapping p = preset(phase, lv, cal, tb);
        if (p.dac_code != m.dac_code || p.asgn != m.asgn) throw t::Failure(c.path + ": preset differs from map_groups");
        // the assignment's fields are the slicers of the histories
        for (int h = 0; h < kHist; ++h)
            CHECK_EQ(m.slicer_of_h[static_cast<size_t>(h)], (m.asgn >> (2 * h)) & 3);
    });
}

// The calibration's search as the logic runs it without noise (cal = 1, din on vref): from code 32,
// a trial bit is kept when the slicer decides 1, that is when din - vref = 0 lies above its
// threshold dac(code) + o.
static int calibrate(const Tables& t, double o) {
    int code = 0;
    for (int m = 32; m >= 1; m >>= 1)
        if (0 > t.dac_mv[static_cast<size_t>(code | m)] + o) code |= m;
    return code;
}

// trim: slicers whose trip on vref lies at a fractional code z (offset o = -dac(z), the table
// interpolated between floor(z) and floor(z) + 1): the search's code, then the mapping's codes and
// each slicer's trip against the host's placed threshold, the error within half a step.
TEST(host_trim_cases) {
    run_cases("trim", 1, [](const HostCase& c) {
        Tables tb = case_tables(c);
        int phase = num_int(c.get("phase"), c.path);
        std::vector<double> z = nums(c.get("zero_code"), c.path), wcal = nums(c.get("expect_cal"), c.path);
        std::vector<double> L = nums(c.get("levels_mv"), c.path), werr = nums(c.get("expect_trip_error_mv"), c.path);
        std::vector<double> wcodes = nums(c.get("expect_codes"), c.path);
        if (z.size() != 4 || wcal.size() != 4 || werr.size() != 4 || wcodes.size() != 4 || L.size() != 8)
            throw t::Failure(c.path + ": zero_code, expect_cal, expect_codes, expect_trip_error_mv need 4, levels_mv 8");
        std::array<double, kSlicers> off{};
        CalCodes cal{};
        for (int s = 0; s < kSlicers; ++s) {
            double zs = z[static_cast<size_t>(s)];
            int k = static_cast<int>(std::floor(zs));
            if (k < 0 || k >= kCodes - 1) throw t::Failure(c.path + ": zero_code outside the table");
            double d = tb.dac_mv[static_cast<size_t>(k)] +
                       (zs - k) * (tb.dac_mv[static_cast<size_t>(k + 1)] - tb.dac_mv[static_cast<size_t>(k)]);
            off[static_cast<size_t>(s)] = -d;
            cal[static_cast<size_t>(s)] = calibrate(tb, -d);
            if (cal[static_cast<size_t>(s)] != static_cast<int>(wcal[static_cast<size_t>(s)]))
                throw t::Failure(c.path + ": slicer " + std::to_string(s) + " calibrates to code " +
                                 std::to_string(cal[static_cast<size_t>(s)]) + ", hand-worked " + fmt("%.0f", wcal[static_cast<size_t>(s)]));
        }
        Placement pl = place_thresholds(std::vector<double>{L[0] / 1e3, L[1] / 1e3, L[2] / 1e3, L[3] / 1e3,
                                                            L[4] / 1e3, L[5] / 1e3, L[6] / 1e3, L[7] / 1e3}, 4);
        Mapping m = map_groups(phase, pl, cal, tb);
        long asgn = parse_long(c.get("expect_asgn"), c.path);
        if (m.asgn != asgn) throw t::Failure(c.path + ": assignment " + hex(m.asgn, 4) + ", hand-worked " + c.get("expect_asgn"));
        for (int s = 0; s < kSlicers; ++s) {
            const size_t u = static_cast<size_t>(s);
            const int code = m.dac_code[u];
            if (code != static_cast<int>(wcodes[u]))
                throw t::Failure(c.path + ": slicer " + std::to_string(s) + " code " + std::to_string(code) + ", hand-worked " + fmt("%.0f", wcodes[u]));
            const double trip = tb.dac_mv[static_cast<size_t>(code)] + off[u];
            const double err = trip - m.placed_mv[u];   // the slicer's trip less the host's threshold
            const double half = (tb.dac_mv[static_cast<size_t>(cal[u] + 1)] - tb.dac_mv[static_cast<size_t>(cal[u])]) / 2;
            if (std::fabs(err - werr[u]) > 1e-9)
                throw t::Failure(c.path + ": slicer " + std::to_string(s) + " trip - threshold " + fmt("%.6f", err) +
                                 " mV, hand-worked " + fmt("%.6f", werr[u]));
            if (std::fabs(err) > half + 1e-9)
                throw t::Failure(c.path + ": slicer " + std::to_string(s) + " trip " + fmt("%.3f", err) + " mV from its threshold, over half a step");
        }
    });
}

// retry: the coarse sweep's retry preset (T5, U5) at a vref code, the comparator's tested range
// unless the case gives cm_lo and cm_hi: the scale taken, the codes, the assignment, and every
// slicer's common mode inside the range; or the refusal.
TEST(host_retry_cases) {
    run_cases("retry", 4, [](const HostCase& c) {
        Tables tb = case_tables(c);
        CalCodes cal = case_cal(c);
        int phase = num_int(c.get("phase"), c.path), vc = num_int(c.get("vref_code"), c.path);
        std::vector<double> L = nums(c.get("levels_mv"), c.path);
        if (L.size() != 8) throw t::Failure(c.path + ": levels_mv needs 8");
        std::array<double, kHist> lv{};
        std::copy(L.begin(), L.end(), lv.begin());
        const double lo = c.has("cm_lo") ? nums(c.get("cm_lo"), c.path).at(0) : kCmLo;
        const double hi = c.has("cm_hi") ? nums(c.get("cm_hi"), c.path).at(0) : kCmHi;
        if (c.has("expect_error")) {
            expect_refusal<PlaceFail>([&] { retry_preset(phase, lv, cal, vc, tb, kRetryScale, lo, hi); },
                                      c.get("expect_error"), c.path);
            return;
        }
        RetryPreset r = retry_preset(phase, lv, cal, vc, tb, kRetryScale, lo, hi);
        const double want_k = nums(c.get("expect_scale"), c.path).at(0);
        if (std::fabs(r.scale - want_k) > 1e-12)
            throw t::Failure(c.path + ": scale " + fmt("%.4f", r.scale) + ", hand-worked " + fmt("%.4f", want_k));
        std::vector<double> want = nums(c.get("expect_codes"), c.path);
        for (int s = 0; s < kSlicers; ++s) {
            const size_t u = static_cast<size_t>(s);
            if (r.map.dac_code[u] != static_cast<int>(want.at(u)))
                throw t::Failure(c.path + ": slicer " + std::to_string(s) + " code " + std::to_string(r.map.dac_code[u]) +
                                 ", hand-worked " + fmt("%.0f", want[u]));
            const double cm = tb.vref_v[static_cast<size_t>(vc)] + tb.dac_mv[static_cast<size_t>(r.map.dac_code[u])] / 1e3;
            if (std::fabs(cm - r.cm_v[u]) > 1e-12 || cm < lo || cm > hi)
                throw t::Failure(c.path + ": slicer " + std::to_string(s) + " common mode " + fmt("%.4f", r.cm_v[u]) + " V");
        }
        long asgn = parse_long(c.get("expect_asgn"), c.path);
        if (r.map.asgn != asgn) throw t::Failure(c.path + ": assignment " + hex(r.map.asgn, 4) + ", hand-worked " + c.get("expect_asgn"));
    });
}

// The retry at scale 1 within the range is the preset itself; arguments out of range are refused.
TEST(host_retry_full_scale_is_the_preset_and_refusals) {
    HostCase c = read_host_case(t::cases_dir + "/host/map_correction_order.txt");
    Tables tb = case_tables(c);
    CalCodes cal = case_cal(c);
    std::array<double, kHist> lv{-35.5, -20.5, -75.5, -60.5, 84.5, 99.5, 44.5, 59.5};
    Mapping p = preset(0, lv, cal, tb);
    RetryPreset r = retry_preset(0, lv, cal, 30, tb, 1.0, 0.0, 2.0);
    CHECK_EQ(r.scale, 1.0);
    CHECK(r.map.dac_code == p.dac_code);
    CHECK_EQ(r.map.asgn, p.asgn);
    expect_refusal<Error>([&] { retry_preset(0, lv, cal, 64, tb); }, "vref code 64 outside 0..63", "vref code 64");
    expect_refusal<Error>([&] { retry_preset(0, lv, cal, -1, tb); }, "vref code -1 outside 0..63", "vref code -1");
    expect_refusal<Error>([&] { retry_preset(0, lv, cal, 30, tb, 1.5); }, "scale 1.5000 outside 0..1", "scale 1.5");
    expect_refusal<Error>([&] { retry_preset(0, lv, cal, 30, tb, 0.5, 1.0, 0.9); }, "is not a range", "range");
}

TEST(host_scanlim_cases) {
    run_cases("scanlim", 3, [](const HostCase& c) {
        Tables tb = case_tables(c);
        double lo = nums(c.get("cm_lo"), c.path).at(0), hi = nums(c.get("cm_hi"), c.path).at(0);
        if (c.has("expect_error")) {
            expect_refusal<Error>([&] { scan_limits(tb, lo, hi); }, c.get("expect_error"), c.path);
            return;
        }
        ScanLimits l = scan_limits(tb, lo, hi);
        if (l.lo != num_int(c.get("expect_lo"), c.path) || l.hi != num_int(c.get("expect_hi"), c.path))
            throw t::Failure(c.path + ": limits " + std::to_string(l.lo) + " and " + std::to_string(l.hi));
    });
}

TEST(host_scanlim_defaults_are_the_tested_common_mode) {
    HostCase c = read_host_case(t::cases_dir + "/host/scanlim_ideal.txt");
    ScanLimits l = scan_limits(case_tables(c));   // cm_lo 0.61, cm_hi 1.07
    CHECK_EQ(l.lo, 25);
    CHECK_EQ(l.hi, 38);
    CHECK_EQ(encode_scanlim(l), 0x2619u);   // 38 = 0x26 at [13:8], 25 = 0x19 at [5:0]
}

// ---------------------------------------------------------------- registers

TEST(host_registers_bit_for_bit) {
    // SCAN: centre 42 = 0x2A at [5:0], edge 21 = 0x15 at [13:8], vref 63 = 0x3F at [21:16],
    // slicer 2 at [25:24] = 0x02000000, in reach [28], measured [29], clipped high [31]:
    // 0x80000000 + 0x20000000 + 0x10000000 + 0x02000000 + 0x003F0000 + 0x1500 + 0x2A = 0xB23F152A
    ScanWord s;
    s.centre = 42;
    s.edge = 21;
    s.vref_code = 63;
    s.slicer = 2;
    s.in_reach = s.measured = s.clipped_high = true;
    CHECK_EQ(encode_scan(s), 0xB23F152Au);
    ScanWord d = decode_scan(0xB23F152Au);
    CHECK(d.centre == 42 && d.edge == 21 && d.vref_code == 63 && d.slicer == 2);
    CHECK(d.in_reach && d.measured && !d.clipped_low && d.clipped_high);
    // clipped low alone is bit 30
    ScanWord lo = decode_scan(0x40000000u);
    CHECK(lo.clipped_low && !lo.clipped_high && !lo.in_reach && !lo.measured && lo.centre == 0);
    // every bit outside the fields: [7:6], [15:14], [23:22], [27:26]
    expect_refusal<Error>([] { decode_scan(0x0CC0C0C0u); }, "SCAN: word 0x0CC0C0C0 has bits 0x0CC0C0C0 set outside its fields", "SCAN");
    expect_refusal<Error>([] { decode_scan(0x04000000u); }, "outside its fields", "SCAN bit 26");
    s.slicer = 4;
    expect_refusal<Error>([&] { encode_scan(s); }, "SCAN: slicer 4 is outside 0..3", "SCAN slicer");

    // CALRES: code 5 with the outside flag [8]: 0x105
    CHECK_EQ(encode_calres(CalWord{5, true}), 0x105u);
    CalWord cw = decode_calres(0x105u);
    CHECK(cw.code == 5 && cw.outside);
    expect_refusal<Error>([] { decode_calres(0x80u); }, "CALRES", "CALRES bit 7");

    // VREF, DAC: [5:0]
    CHECK_EQ(encode_vref(34), 34u);
    CHECK_EQ(decode_vref(34u), 34);
    CHECK_EQ(encode_dac(63), 63u);
    expect_refusal<Error>([] { encode_dac(64); }, "DAC: code 64 is outside 0..63", "DAC 64");
    expect_refusal<Error>([] { decode_dac(0x40u); }, "DAC", "DAC bit 6");
    expect_refusal<Error>([] { encode_vref(-1); }, "VREF: code -1", "VREF -1");

    // ASGN: [15:0]; the reset 0xE4E4 gives histories 0..3 to slicers 0..3, 4..7 again
    CHECK_EQ(encode_asgn(0xE4E4), 0xE4E4u);
    uint16_t a = decode_asgn(0xE4E4u);
    for (int h = 0; h < 8; ++h) CHECK_EQ((a >> (2 * h)) & 3, h & 3);
    expect_refusal<Error>([] { decode_asgn(0x1E4E4u); }, "ASGN", "ASGN bit 16");

    // SCANLIM: the reset 22 and 42 read as 0x2A16
    ScanLimits l = decode_scanlim(0x2A16u);
    CHECK(l.lo == 22 && l.hi == 42);
    expect_refusal<Error>([] { decode_scanlim(0x40u); }, "SCANLIM", "SCANLIM bit 6");
    expect_refusal<Error>([] { encode_scanlim(ScanLimits{40, 30}); }, "lowest code 40 is above the highest", "SCANLIM order");
}

TEST(host_register_addresses) {
    CHECK_EQ(addr_vref(7), 0x017u);
    CHECK_EQ(addr_dac(3, 0, 1), 0x059u);        // 0x40 + 24 + 0 + 1
    CHECK_EQ(addr_asgn(5, 1), 0x0CBu);          // 0xC0 + 10 + 1
    CHECK_EQ(addr_calres(1, 1, 2), 0x08Eu);     // 0x80 + 8 + 4 + 2
    CHECK_EQ(addr_calres(7, 1, 3), 0x0BFu);     // the last, under ASGN at 0x0C0
    CHECK_EQ(addr_scan(2, 1, 5), 0x155u);       // 0x100 + 64 + 16 + 5
    CHECK_EQ(addr_scan(7, 1, 15), 0x1FFu);
    expect_refusal<Error>([] { addr_scan(8, 0, 0); }, "SCAN: bit 8 is outside 0..7", "addr bit 8");
    expect_refusal<Error>([] { addr_dac(0, 2, 0); }, "DAC: phase 2", "addr phase 2");

    // no address holds two registers
    std::map<uint32_t, std::string> at;
    int shared = 0;
    std::string first;
    auto put = [&](uint32_t a, const std::string& name) {
        auto it = at.find(a);
        if (it == at.end()) at[a] = name;
        else if (shared++ == 0) first = it->second + " and " + name + " at " + hex(a, 3);
    };
    put(kAddrScanlim, "SCANLIM");
    for (int i = 0; i < kBits; ++i) {
        put(addr_vref(i), "VREF");
        for (int p = 0; p < 2; ++p) {
            put(addr_asgn(i, p), "ASGN");
            for (int s = 0; s < kSlicers; ++s) {
                put(addr_dac(i, p, s), "DAC[" + std::to_string(i) + "]");
                put(addr_calres(i, p, s), "CALRES[" + std::to_string(i) + "]");
            }
            for (int c = 0; c < kClouds; ++c) put(addr_scan(i, p, c), "SCAN[" + std::to_string(i) + "]");
        }
    }
    if (shared) throw t::Failure(std::to_string(shared) + " addresses hold two registers, first " + first);
}

// ---------------------------------------------------------------- tables

TEST(host_tables_read_and_refused) {
    HostCase c = read_host_case(t::cases_dir + "/host/fit_exact.txt");
    Tables tb = case_tables(c);
    CHECK_NEAR(tb.dac_mv[0], -189, 1e-12);
    CHECK_NEAR(tb.dac_mv[63], 189, 1e-12);
    CHECK_NEAR(tb.vref_v[25], 0.8, 1e-12);

    c.name = "tables_dip";
    c.dac_set = {"40 40"};   // code 40 at 40 mV, below code 39 (45)
    expect_refusal<Error>([&] { case_tables(c); }, "DAC table: code 40 (40.000 mV) is not above code 39 (45.000 mV)", "dip");

    std::array<double, kCodes> v{};
    for (int k = 0; k < kCodes; ++k) v[static_cast<size_t>(k)] = 0.7 + 0.0045 * k;
    v[10] = v[9];
    write_table(t::tmp("vref_flat.txt"), "code v", v);
    write_table(t::tmp("dac_ok.txt"), "code mv", linear("linear -189 6", "dac"));
    expect_refusal<Error>([] { read_tables(t::tmp("dac_ok.txt"), t::tmp("vref_flat.txt")); }, "vref table: code 10", "flat vref");

    {   // a table missing its last code
        std::ofstream o(t::tmp("dac_short.txt"));
        o << "code mv\n";
        for (int k = 0; k < 63; ++k) o << k << " " << -189 + 6 * k << "\n";
    }
    expect_refusal<Error>([] { read_tables(t::tmp("dac_short.txt"), t::tmp("vref_flat.txt")); }, "code 63 is missing", "short");
    expect_refusal<Error>([] { read_tables(t::tmp("no_such_dac.txt"), t::tmp("vref_flat.txt")); }, "cannot read", "no file");
}

// ---------------------------------------------------------------- typical levels

TEST(host_preset_file_read) {
    auto lv = read_preset(t::cases_dir + "/host/preset/typical.txt");
    const double p0[8] = {-35.5, -20.5, -75.5, -60.5, 84.5, 99.5, 44.5, 59.5};
    const double p1[8] = {-88, -73, -48, -33, 32, 47, 72, 87};
    for (size_t h = 0; h < 8; ++h) {
        CHECK_EQ(lv[0][h], p0[h]);
        CHECK_EQ(lv[1][h], p1[h]);
    }
    // phase 0's preset is map_correction_order's mapping
    HostCase c = read_host_case(t::cases_dir + "/host/map_correction_order.txt");
    Mapping m = preset(0, lv[0], CalCodes{33, 30, 32, 31}, case_tables(c));
    CHECK(m.dac_code == (std::array<int, 4>{22, 46, 28, 40}));
    CHECK_EQ(m.asgn, 0xF50A);
}

TEST(host_preset_garbled_files_refused) {
    int refused = 0;
    for (const auto& e : std::filesystem::directory_iterator(t::cases_dir + "/host/preset")) {
        std::string f = e.path().string();
        if (e.path().filename().string().rfind("garbled_", 0) != 0) continue;
        std::ifstream in(f);
        std::string line, want;
        while (std::getline(in, line))
            if (line.rfind("# expect_error = ", 0) == 0) want = line.substr(17);
        if (want.empty()) throw t::Failure(f + ": no '# expect_error = ' line");
        expect_refusal<Error>([&] { read_preset(f); }, want, f);
        ++refused;
    }
    CHECK(refused >= 8);
    expect_refusal<Error>([] { read_preset(t::cases_dir + "/host/preset/no_such_file.txt"); }, "cannot read", "no file");
}

// ---------------------------------------------------------------- refusals of the inputs

TEST(host_fit_refuses_garbled_scan_words_and_codes) {
    HostCase c = read_host_case(t::cases_dir + "/host/fit_exact.txt");
    Tables tb = case_tables(c);
    CalCodes cal = case_cal(c);
    PhaseScan scan = case_scan(c);
    PhaseScan bad = scan;
    bad[3].measured = false;
    expect_refusal<ScanFail>([&] { fit_taps(0, bad, cal, 30, tb); }, "phase 0 cloud 3 is marked in reach but not measured", "unmeasured");
    bad = scan;
    bad[15].centre = 63;
    expect_refusal<ScanFail>([&] { fit_taps(0, bad, cal, 30, tb); }, "cloud 15 is marked in reach with its centre at code 63", "centre 63");
    CalCodes cal0 = cal;
    cal0[2] = 0;
    expect_refusal<Error>([&] { fit_taps(0, scan, cal0, 30, tb); }, "calibration code 0 of slicer 2 is outside 1..62", "cal 0");
    expect_refusal<Error>([&] { fit_taps(0, scan, cal, 64, tb); }, "trained vref code 64", "vref 64");
    expect_refusal<Error>([&] { fit_taps(2, scan, cal, 30, tb); }, "phase 2", "phase 2");
    Placement three = place_thresholds({-0.1, -0.09, -0.02, -0.01, 0.01, 0.02, 0.18, 0.19}, 3);
    expect_refusal<Error>([&] { map_groups(0, three, cal, tb); }, "a placement of 3 groups", "M = 3");
}

// The whole place request on fit_exact: the ISI levels of its taps, their placement and map.
// T(h) = 6 + 36 (2d1-1) + 18 (2d2-1) + 12 (2d3-1) mV: h0 -60, h1 -36, h2 -24, h3 0, h4 12,
// h5 36, h6 48, h7 72 (already ascending), gaps 24 12 24 12 24 12 24. Groups of span 12 or
// less would need five ({-60} {-36,-24} {0,12} {36,48} {72}), so D(8,4) = 24 (the four pairs
// reach it, and so may other groupings). For any grouping of that span every level lies within
// 12 mV of its group's threshold, and the mapped trip within half a step (3 mV) of that.
TEST(host_place_phase_on_exact_levels) {
    HostCase c = read_host_case(t::cases_dir + "/host/fit_exact.txt");
    Tables tb = case_tables(c);
    CalCodes cal = case_cal(c);
    PhasePlace r = place_phase(0, case_scan(c), cal, 30, tb);
    std::array<double, kHist> L = isi_levels_mv(r.fit);
    const double want[8] = {-60, -36, -24, 0, 12, 36, 48, 72};
    for (size_t h = 0; h < 8; ++h) CHECK_NEAR(L[h], want[h], 1e-9);
    CHECK_NEAR(r.pl.max_span * 1e3, 24, 1e-9);
    for (int h = 0; h < kHist; ++h) {
        int s = r.map.slicer_of_h[static_cast<size_t>(h)];
        CHECK_NEAR(r.map.placed_mv[static_cast<size_t>(s)], want[h], 12 + 3 + 1e-9);
    }
}

// ---------------------------------------------------------------- through slicer offsets

// A slicer with input offset o (mV) decides 1 when din - vref > dac(code) + o. The calibration
// (din on vref) and the scan's centre both find the largest code whose trip lies below the
// input; this test makes both that way on an uneven DAC table (steps 5.87 mV +- about 1 mV), fits,
// places and maps, and checks what the equations promise:
//   each level read is off by less than a step: L_read - L = e_cal - e_centre, both in (0, step]
//   each slicer's trip dac(code) + o lies within one step of the threshold the host meant
//     (half a step from the nearest code, half a step from the middle of the calibration's
//     interval)
//   every noiseless cloud is decided right by its history's slicer.
static int largest_below(const Tables& t, double x) {
    int c = -1;
    for (int k = 0; k < kCodes; ++k)
        if (t.dac_mv[static_cast<size_t>(k)] < x) c = k;
    return c;
}

TEST(host_fit_and_place_through_offsets_on_an_uneven_table) {
    Tables tb;
    for (int k = 0; k < kCodes; ++k) {
        tb.dac_mv[static_cast<size_t>(k)] = -185 + 5.87 * k + 0.8 * std::sin(1.3 * k);
        tb.vref_v[static_cast<size_t>(k)] = 0.696 + 0.0045 * k;
    }
    check_tables(tb);
    double step = 0;
    for (int k = 1; k < kCodes; ++k) step = std::max(step, tb.dac_mv[static_cast<size_t>(k)] - tb.dac_mv[static_cast<size_t>(k - 1)]);
    const double off[4] = {12, -9, 4, -14};
    const double taps[5] = {5, 90, 40, 20, -9};   // dc, h0, h1, h2, h3 (mV)
    CalCodes cal{};
    for (int s = 0; s < 4; ++s) cal[static_cast<size_t>(s)] = largest_below(tb, -off[s]);
    PhaseScan scan{};
    double truth[16];
    for (int c = 0; c < kClouds; ++c) {
        int h = c >> 1, b = c & 1, s = h & 3;
        truth[c] = taps[0] + (2 * b - 1) * taps[1] + (2 * (h >> 2 & 1) - 1) * taps[2] + (2 * (h >> 1 & 1) - 1) * taps[3] +
                   (2 * (h & 1) - 1) * taps[4];
        int centre = largest_below(tb, truth[c] - off[s]);
        CHECK(centre >= 1 && centre <= 62);
        ScanWord w;
        w.centre = w.edge = centre;
        w.vref_code = 30;
        w.slicer = s;
        w.in_reach = w.measured = true;
        scan[static_cast<size_t>(c)] = w;
    }
    PhasePlace r = place_phase(1, scan, cal, 30, tb);
    CHECK_EQ(r.fit.clouds.size(), 16u);
    for (const Cloud& k : r.fit.clouds) CHECK_NEAR(k.level_mv, truth[k.c], step);
    // with all 16 clouds each tap is a mean of +-levels, so off by less than a step as well
    for (int i = 0; i < kTaps; ++i) CHECK_NEAR(r.fit.taps_mv[static_cast<size_t>(i)], taps[i], step);
    CHECK(r.fit.rms_mv < step);
    for (int g = 0; g < kSlicers; ++g) {
        int s = r.map.slicer_of_group[static_cast<size_t>(g)];
        double trip = tb.dac_mv[static_cast<size_t>(r.map.dac_code[static_cast<size_t>(s)])] + off[s];
        CHECK_NEAR(trip, r.map.threshold_mv[static_cast<size_t>(g)], step);
    }
    for (int h = 0; h < kHist; ++h) {
        int s = r.map.slicer_of_h[static_cast<size_t>(h)];
        double trip = tb.dac_mv[static_cast<size_t>(r.map.dac_code[static_cast<size_t>(s)])] + off[s];
        CHECK(truth[2 * h] < trip && trip < truth[2 * h + 1]);
    }
    // The top group sits on the slicer with the most negative correction (the middle above
    // dac(cal)), which is about minus the offset: slicer 0 (offset +12 mV).
    int most_negative = 0;
    for (int s = 1; s < 4; ++s)
        if (tb.dac_mv[static_cast<size_t>(cal[static_cast<size_t>(s)])] < tb.dac_mv[static_cast<size_t>(cal[static_cast<size_t>(most_negative)])])
            most_negative = s;
    CHECK_EQ(most_negative, 0);
    CHECK_EQ(r.map.slicer_of_group[3], most_negative);
}

// ---------------------------------------------------------------- vref on the eye's middle

TEST(host_recentre_vref) {
    // scanlim_ideal's vref table: 0.650 V + 6 mV a code (its header). From code 34 (0.854 V), a
    // dc of +20 mV wants 0.874 V: code 37 (0.872 V) is 2 mV off, code 38 (0.878 V) 4 mV: code
    // 37, a shift of 3 codes = 18 mV. A dc of -4 mV wants 0.850 V: code 33 (0.848 V, 2 off)
    // rather than 34 (4 off), a shift of -6 mV. A dc past the table's end takes the end.
    HostCase c = read_host_case(t::cases_dir + "/host/scanlim_ideal.txt");
    Tables tb = case_tables(c);
    VrefMove m = recentre_vref(20.0, 34, tb);
    CHECK_EQ(m.code, 37);
    CHECK(std::fabs(m.shift_mv - 18.0) < 1e-6);
    m = recentre_vref(-4.0, 34, tb);
    CHECK_EQ(m.code, 33);
    CHECK(std::fabs(m.shift_mv + 6.0) < 1e-6);
    m = recentre_vref(500.0, 34, tb);
    CHECK_EQ(m.code, 63);
    expect_refusal<Error>([&] { recentre_vref(std::nan(""), 34, tb); }, "not finite", "recentre_vref nan");
    expect_refusal<Error>([&] { recentre_vref(0.0, 64, tb); }, "outside 0..63", "recentre_vref code 64");
}
