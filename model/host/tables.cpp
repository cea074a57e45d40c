// The bench's tables, the scan's vref limits and the typical levels of the preset.
#include <cmath>
#include <fstream>

#include "codes.h"
#include "host.h"

namespace chosel {
namespace host {

void check_tables(const Tables& t) {
    for (int c = 0; c < kCodes; ++c) {
        if (!finite(t.dac_mv[static_cast<size_t>(c)]))
            throw Error("DAC table: code " + std::to_string(c) + " is not finite");
        if (!finite(t.vref_v[static_cast<size_t>(c)]))
            throw Error("vref table: code " + std::to_string(c) + " is not finite");
    }
    // The mapping takes the nearest code and the scan limits a run of codes: both need the
    // value to rise with the code.
    for (int c = 1; c < kCodes; ++c) {
        if (!(t.dac_mv[static_cast<size_t>(c)] > t.dac_mv[static_cast<size_t>(c - 1)]))
            throw Error("DAC table: code " + std::to_string(c) + " (" + fmt("%.3f", t.dac_mv[static_cast<size_t>(c)]) +
                        " mV) is not above code " + std::to_string(c - 1) + " (" +
                        fmt("%.3f", t.dac_mv[static_cast<size_t>(c - 1)]) + " mV)");
        if (!(t.vref_v[static_cast<size_t>(c)] > t.vref_v[static_cast<size_t>(c - 1)]))
            throw Error("vref table: code " + std::to_string(c) + " (" + fmt("%.6f", t.vref_v[static_cast<size_t>(c)]) +
                        " V) is not above code " + std::to_string(c - 1) + " (" +
                        fmt("%.6f", t.vref_v[static_cast<size_t>(c - 1)]) + " V)");
    }
}

Tables read_tables(const std::string& dac_path, const std::string& vref_path) {
    std::vector<std::vector<double>> dac = read_code_table(dac_path, kCodes, 1, "DAC");
    std::vector<std::vector<double>> vref = read_code_table(vref_path, kCodes, 1, "vref");
    Tables t;
    for (size_t c = 0; c < static_cast<size_t>(kCodes); ++c) {
        t.dac_mv[c] = dac[c][0];
        t.vref_v[c] = vref[c][0];
    }
    try {
        check_tables(t);
    } catch (const Error& e) {
        throw Error(dac_path + ", " + vref_path + ": " + e.what());
    }
    return t;
}

ScanLimits scan_limits(const Tables& t, double cm_lo, double cm_hi) {
    check_tables(t);
    if (!finite(cm_lo) || !finite(cm_hi) || !(cm_lo < cm_hi))
        throw Error("scan limits: the common-mode range " + fmt("%.4f", cm_lo) + " to " + fmt("%.4f", cm_hi) +
                    " V is not a range");
    const double lo_mv = t.dac_mv[0] / 1e3, hi_mv = t.dac_mv[kCodes - 1] / 1e3;
    int lo = -1, hi = -1;
    for (int c = 0; c < kCodes; ++c) {
        double v = t.vref_v[static_cast<size_t>(c)];
        if (v + lo_mv >= cm_lo && v + hi_mv <= cm_hi) {
            if (lo < 0) lo = c;
            hi = c;
        }
    }
    if (lo < 0)
        throw Error("scan limits: no vref code keeps the slicer's common mode inside " + fmt("%.3f", cm_lo) +
                    " to " + fmt("%.3f", cm_hi) + " V (code 0 needs vref >= " + fmt("%.4f", cm_lo - lo_mv) + " V, code 63 vref <= " +
                    fmt("%.4f", cm_hi - hi_mv) + " V; the table holds " + fmt("%.4f", t.vref_v[0]) + " to " +
                    fmt("%.4f", t.vref_v[kCodes - 1]) + " V)");
    return ScanLimits{lo, hi};
}

std::array<std::array<double, kHist>, 2> read_preset(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw Error("cannot read the typical levels " + path);
    std::array<std::array<double, kHist>, 2> out{};
    std::array<long, 2> seen{0, 0};   // line of each phase's key, 0 if not yet seen
    std::string line;
    long lineno = 0;
    while (std::getline(in, line)) {
        ++lineno;
        std::string where = path + " line " + std::to_string(lineno);
        size_t hash = line.find('#');
        if (hash != std::string::npos) line.erase(hash);
        line = trim(line);
        if (line.empty()) continue;
        size_t eq = line.find('=');
        if (eq == std::string::npos) throw Error(where + ": '" + line + "' is not 'key = value'");
        std::string key = trim(line.substr(0, eq));
        int p = key == "p0.levels_mv" ? 0 : key == "p1.levels_mv" ? 1 : -1;
        if (p < 0) throw Error(where + ": unknown key '" + key + "' (p0.levels_mv and p1.levels_mv only)");
        if (seen[static_cast<size_t>(p)])
            throw Error(where + ": " + key + " again (first on line " + std::to_string(seen[static_cast<size_t>(p)]) + ")");
        seen[static_cast<size_t>(p)] = lineno;
        std::vector<std::string> w = split_ws(line.substr(eq + 1));
        if (w.size() != static_cast<size_t>(kHist))
            throw Error(where + ": " + key + " has " + std::to_string(w.size()) + " levels, one a history needs 8");
        for (size_t h = 0; h < w.size(); ++h) {
            double x = parse_double(w[h], where + ": " + key + " level of history " + std::to_string(h));
            if (!finite(x))
                throw Error(where + ": " + key + " level of history " + std::to_string(h) + " is not finite");
            if (std::fabs(x) > kLevelRange * 1e3)
                throw Error(where + ": " + key + " level of history " + std::to_string(h) + " is " + fmt("%.1f", x) +
                            " mV from vref, beyond +-600 mV");
            out[static_cast<size_t>(p)][h] = x;
        }
    }
    for (int p = 0; p < 2; ++p)
        if (!seen[static_cast<size_t>(p)]) throw Error(path + ": p" + std::to_string(p) + ".levels_mv is missing");
    return out;
}

}  // namespace host
}  // namespace chosel
