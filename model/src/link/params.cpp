#include "params.h"

#include <cctype>
#include <cmath>
#include <fstream>
#include <map>
#include <vector>

#include "stats.h"
#include "util.h"
#include "wave.h"

namespace chosel::link {

namespace {

// The keys of model.txt, each required.
const char* const kKeys[] = {
    "ui_ps", "t0_ps", "pulse_launch_ps", "aga_launch_ps", "agb_launch_ps", "noise_mv", "offset_sigma_mv",
    "seed", "rj_ps", "dj_pp_ps", "skew_pp_ps", "dqs_arrival_ps", "phase_err_extra_ps", "tau_vref_us",
    "tau_dac_us", "tau_cal_us",
};

bool known(const std::string& k) {
    for (const char* x : kKeys)
        if (k == x) return true;
    return false;
}

struct Entry {
    std::string value;
    long line = 0;
};

// offset_mv.I.P.S: true and the indices if the key has that form and they are in range.
bool offset_key(const std::string& k, int* i, int* p, int* s) {
    const std::string head = "offset_mv.";
    if (k.compare(0, head.size(), head) != 0) return false;
    std::vector<std::string> f = split(k.substr(head.size()), '.');
    if (f.size() != 3) return false;
    int v[3];
    const int lim[3] = {kBits, kPhases, kSlicers};
    for (int j = 0; j < 3; ++j) {
        if (f[static_cast<size_t>(j)].size() != 1 || !std::isdigit(static_cast<unsigned char>(f[static_cast<size_t>(j)][0])))
            return false;
        v[j] = f[static_cast<size_t>(j)][0] - '0';
        if (v[j] >= lim[j]) return false;
    }
    *i = v[0];
    *p = v[1];
    *s = v[2];
    return true;
}

double wrap(double d, double m) {
    d = std::fmod(d, m);
    return d < 0 ? d + m : d;
}

}  // namespace

double Params::instant(int code, int phase) const {
    size_t c = static_cast<size_t>(code);
    return dqs_arrival_ps + (phase == 0 ? d0[c] : ui + d1[c] + phase_err_extra_ps);
}

Params Params::read(const std::string& dir) {
    Params P;
    P.dir = dir;
    const std::string mpath = dir + "/model.txt";
    std::ifstream in(mpath);
    if (!in) throw Error("cannot read " + mpath);
    std::map<std::string, Entry> kv;
    std::string line;
    long lineno = 0;
    while (std::getline(in, line)) {
        ++lineno;
        size_t hash = line.find('#');
        if (hash != std::string::npos) line = line.substr(0, hash);
        line = trim(line);
        if (line.empty()) continue;
        std::string where = mpath + " line " + std::to_string(lineno);
        size_t eq = line.find('=');
        if (eq == std::string::npos) throw Error(where + ": '" + line + "' is not key = value");
        std::string k = trim(line.substr(0, eq)), v = trim(line.substr(eq + 1));
        int i, p, s;
        if (!known(k) && !offset_key(k, &i, &p, &s)) throw Error(where + ": unknown key '" + k + "'");
        if (kv.count(k)) throw Error(where + ": key '" + k + "' is repeated (first on line " + std::to_string(kv[k].line) + ")");
        kv[k] = {v, lineno};
    }
    for (const char* k : kKeys)
        if (!kv.count(k)) throw Error(mpath + ": key '" + std::string(k) + "' is missing");
    auto num = [&](const std::string& k) {
        const Entry& e = kv.at(k);
        std::string what = mpath + " line " + std::to_string(e.line) + ": key '" + k + "'";
        double x = parse_double(e.value, what);
        if (!finite(x)) throw Error(what + ": '" + e.value + "' is not finite");
        return x;
    };
    auto nonneg = [&](const std::string& k) {
        double x = num(k);
        if (x < 0) throw Error(mpath + " line " + std::to_string(kv.at(k).line) + ": key '" + k + "' must not be negative");
        return x;
    };
    P.ui = num("ui_ps");
    if (!(P.ui > 0)) throw Error(mpath + ": key 'ui_ps' must be positive");
    P.t0 = num("t0_ps");
    P.pulse_launch = num("pulse_launch_ps");
    P.aga_launch = num("aga_launch_ps");
    P.agb_launch = num("agb_launch_ps");
    if (!(P.aga_launch > P.pulse_launch)) throw Error(mpath + ": key 'aga_launch_ps' must come after pulse_launch_ps");
    if (!(P.agb_launch > P.aga_launch)) throw Error(mpath + ": key 'agb_launch_ps' must come after aga_launch_ps");
    P.noise_mv = nonneg("noise_mv");
    P.offset_sigma_mv = nonneg("offset_sigma_mv");
    {
        const Entry& e = kv.at("seed");
        long s = parse_long(e.value, mpath + " line " + std::to_string(e.line) + ": key 'seed'");
        if (s < 0) throw Error(mpath + " line " + std::to_string(e.line) + ": key 'seed' must not be negative");
        P.seed = static_cast<uint64_t>(s);
    }
    P.rj_ps = nonneg("rj_ps");
    P.dj_pp_ps = nonneg("dj_pp_ps");
    P.skew_pp_ps = nonneg("skew_pp_ps");
    P.dqs_arrival_ps = num("dqs_arrival_ps");
    P.phase_err_extra_ps = num("phase_err_extra_ps");
    P.tau_vref_us = nonneg("tau_vref_us");
    P.tau_dac_us = nonneg("tau_dac_us");
    P.tau_cal_us = nonneg("tau_cal_us");

    // the responses
    Signal din = Table::read(dir + "/pulse.txt").signal("v(xlane.din)");
    P.dq = cut_pulse(din, P.pulse_launch, P.aga_launch, P.ui);
    P.xa = cut_pulse(din, P.aga_launch, P.agb_launch, P.ui);
    P.xb = cut_pulse(din, P.agb_launch, din.end(), P.ui);

    // the tables
    std::vector<std::vector<double>> vr = read_code_table(dir + "/vref.txt", kVrefCodes, 1, "vref");
    std::vector<std::vector<double>> dr = read_code_table(dir + "/dac.txt", kDacCodes, 1, "DAC");
    std::vector<std::vector<double>> dl = read_code_table(dir + "/delays.txt", kDelayCodes, 2, "delay");
    for (int c = 0; c < kVrefCodes; ++c) P.vref_v[static_cast<size_t>(c)] = vr[static_cast<size_t>(c)][0];
    for (int c = 0; c < kDacCodes; ++c) P.dac_mv[static_cast<size_t>(c)] = dr[static_cast<size_t>(c)][0];
    const double two_ui = 2 * P.ui;
    for (int c = 0; c < kDelayCodes; ++c) {
        double a = wrap(dl[static_cast<size_t>(c)][0], two_ui);
        double b = wrap(dl[static_cast<size_t>(c)][1], two_ui);
        b += two_ui * std::round((a - b) / two_ui);   // |b - a| <= UI
        P.d0[static_cast<size_t>(c)] = a;
        P.d1[static_cast<size_t>(c)] = b;
    }

    // offsets: drawn, then the overrides
    Rng r(stream_seed(P.seed, 0));
    for (int i = 0; i < kBits; ++i)
        for (int p = 0; p < kPhases; ++p)
            for (int s = 0; s < kSlicers; ++s) P.offset_v[i][p][s] = r.gauss() * P.offset_sigma_mv * 1e-3;
    for (const auto& e : kv) {
        int i, p, s;
        if (offset_key(e.first, &i, &p, &s)) P.offset_v[i][p][s] = num(e.first) * 1e-3;
    }
    for (int i = 0; i < kBits; ++i) P.skew_ps[i] = -P.skew_pp_ps / 2 + i * P.skew_pp_ps / (kBits - 1);
    return P;
}

}  // namespace chosel::link
