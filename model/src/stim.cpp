#include "stim.h"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>

#include "prbs.h"
#include "util.h"

namespace chosel {

static constexpr double kPi = 3.14159265358979323846;

double s_curve(double x) { return 0.5 * (1.0 - std::cos(kPi * x)); }

// Time (fraction of T_r) at which the written edge, kEdgeSegments straight pieces of the
// S-curve, crosses level y.
static double pwl_edge_time(double y) {
    for (int k = 0; k < kEdgeSegments; ++k) {
        double x0 = static_cast<double>(k) / kEdgeSegments, x1 = static_cast<double>(k + 1) / kEdgeSegments;
        double y0 = s_curve(x0), y1 = s_curve(x1);
        if (y >= y0 && y <= y1) return x0 + (x1 - x0) * (y - y0) / (y1 - y0);
    }
    throw Error("level outside the edge");
}

EdgeShape edge_shape(double t2080_ps) {
    if (!(t2080_ps > 0) || !finite(t2080_ps)) throw Error("edge time must be a positive number of ps");
    EdgeShape e;
    e.t2080 = t2080_ps;
    e.full = t2080_ps / (pwl_edge_time(0.8) - pwl_edge_time(0.2));
    return e;
}

Pwl edges_to_pwl(double v0, const std::vector<std::pair<double, double>>& edges,
                 const EdgeShape& shape, double t_end, const std::string& what) {
    Pwl w;
    w.push_back({0.0, v0});
    double level = v0, last = 0.0;
    for (const auto& e : edges) {
        double start = e.first - shape.full / 2;
        if (start < 0) throw Error(what + ": the edge at " + fmt("%.1f", e.first) + " ps starts before t = 0");
        if (start < last)
            throw Error(what + ": the edge at " + fmt("%.1f", e.first) + " ps overlaps the one before (edge of " +
                        fmt("%.1f", shape.full) + " ps 0-100%)");
        for (int k = 0; k <= kEdgeSegments; ++k) {
            double x = static_cast<double>(k) / kEdgeSegments;
            double t = start + x * shape.full;
            if (k == 0 && t <= w.back().first) continue;   // shares the hold's last point
            w.push_back({t, level + (e.second - level) * s_curve(x)});
        }
        level = e.second;
        last = start + shape.full;
    }
    if (t_end <= last) throw Error(what + ": the record ends before the last edge does");
    w.push_back({t_end, level});
    return w;
}

Pwl nrz_pwl(const std::vector<int>& bits, double t0, double ui, const EdgeShape& shape,
            double t_end, const std::string& what) {
    std::vector<std::pair<double, double>> edges;
    int prev = 0;
    for (size_t m = 0; m <= bits.size(); ++m) {
        int b = m < bits.size() ? bits[m] : 0;     // back to 0 after the last bit
        if (b != prev) edges.push_back({t0 + static_cast<double>(m) * ui, static_cast<double>(b)});
        prev = b;
    }
    return edges_to_pwl(0.0, edges, shape, t_end, what);
}

Pwl dqs_pwl(bool complement, bool parked, int lead, int last_bit, double t0, double ui,
            const EdgeShape& shape, double t_end) {
    double lo = complement ? 1.0 : 0.0, hi = 1.0 - lo;
    std::vector<std::pair<double, double>> edges;
    if (!parked) {
        for (int m = -lead; m <= last_bit; ++m) {
            bool rise = (m % 2) == 0;   // dqs_t rises on even bits
            edges.push_back({t0 + m * ui, rise ? hi : lo});
        }
    }
    return edges_to_pwl(lo, edges, shape, t_end, complement ? "dqs_c" : "dqs_t");
}

double pwl_at(const Pwl& w, double t) {
    if (w.empty()) throw Error("empty PWL");
    if (t <= w.front().first) return w.front().second;
    for (size_t i = 1; i < w.size(); ++i) {
        if (t <= w[i].first) {
            double t0 = w[i - 1].first, t1 = w[i].first;
            return w[i - 1].second + (w[i].second - w[i - 1].second) * (t - t0) / (t1 - t0);
        }
    }
    return w.back().second;
}

void write_pwl_source(std::ostream& out, const std::string& name, const std::string& node, const Pwl& w) {
    out << name << ' ' << node << " 0 PWL(\n";
    char buf[64];
    for (size_t i = 0; i < w.size(); ++i) {
        if (i % 4 == 0) out << '+';
        std::snprintf(buf, sizeof buf, " %.9e %.6f", w[i].first * 1e-12, w[i].second);
        out << buf;
        if (i % 4 == 3 || i + 1 == w.size()) out << '\n';
    }
    out << "+ )\n";
}

Pwl read_pwl_source(const std::string& path, const std::string& name) {
    std::ifstream in(path);
    if (!in) throw Error("cannot read " + path);
    std::string line, body;
    bool inside = false;
    while (std::getline(in, line)) {
        std::vector<std::string> w = split_ws(line);
        if (!inside) {
            if (!w.empty() && w[0] == name) { inside = true; body += line.substr(line.find('(') + 1) + ' '; }
            continue;
        }
        if (line.empty() || line[0] != '+') break;
        body += line.substr(1) + ' ';
    }
    if (!inside) throw Error(path + ": no source " + name);
    size_t close = body.find(')');
    if (close == std::string::npos) throw Error(path + ": source " + name + " has no closing parenthesis");
    std::vector<std::string> nums = split_ws(body.substr(0, close));
    if (nums.size() % 2) throw Error(path + ": source " + name + " has an odd count of PWL numbers");
    Pwl out;
    for (size_t i = 0; i < nums.size(); i += 2)
        out.push_back({parse_double(nums[i], name) * 1e12, parse_double(nums[i + 1], name)});
    return out;
}

void write_sent(const std::string& path, const std::string& line, const std::string& pattern,
                const std::vector<int>& bits, double t0, double ui) {
    std::FILE* f = std::fopen(path.c_str(), "w");
    if (!f) throw Error("cannot write " + path);
    std::fprintf(f, "# bits sent on %s, written by chosel stim: pattern %s, ui_ps %.6f, t0_ps %.6f; m launch_ps bit\n",
                 line.c_str(), pattern.c_str(), ui, t0);
    for (size_t m = 0; m < bits.size(); ++m)
        std::fprintf(f, "%zu %.6f %d\n", m, t0 + static_cast<double>(m) * ui, bits[m]);
    std::fclose(f);
}

Sent read_sent(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw Error("cannot read the bits sent, " + path);
    std::string line;
    if (!std::getline(in, line)) throw Error(path + ": empty");
    std::vector<double> launch;
    Sent s;
    long lineno = 1;
    while (std::getline(in, line)) {
        ++lineno;
        std::vector<std::string> w = split_ws(line);
        if (w.empty()) continue;
        std::string where = path + " line " + std::to_string(lineno);
        if (w.size() != 3) throw Error(where + ": expected 'm launch_ps bit'");
        long m = parse_long(w[0], where);
        double t = parse_double(w[1], where);
        long b = parse_long(w[2], where);
        if (m != static_cast<long>(s.bits.size())) throw Error(where + ": bit " + std::to_string(m) + " out of order");
        if (b != 0 && b != 1) throw Error(where + ": bit value " + std::to_string(b) + " is not 0 or 1");
        if (!finite(t)) throw Error(where + ": launch time is not finite");
        s.bits.push_back(static_cast<int>(b));
        launch.push_back(t);
    }
    if (s.bits.size() < 2) throw Error(path + ": fewer than two bits");
    s.t0 = launch.front();
    s.ui = (launch.back() - launch.front()) / static_cast<double>(launch.size() - 1);
    if (!(s.ui > 0)) throw Error(path + ": launches do not advance");
    for (size_t m = 0; m < launch.size(); ++m)
        if (std::fabs(launch[m] - s.launch(static_cast<long>(m))) > 0.01)
            throw Error(path + ": bit " + std::to_string(m) + " is launched off the grid T0 + m UI");
    return s;
}

void run_stim(const StimOptions& o) {
    if (!(o.ui > 0) || !finite(o.ui)) throw Error("--ui-ps must be a positive number");
    if (!finite(o.t0)) throw Error("--t0-ps must be a number");
    if (o.bits < 1) throw Error("--bits must be at least 1");
    if (o.dqs_lead < 0 || o.dqs_lead % 2) throw Error("--dqs-lead-bits must be even and not negative (dqs_t rises on even bits)");
    if (o.dqs_tail < 0) throw Error("--dqs-tail-bits must not be negative");
    EdgeShape e = edge_shape(o.edge);
    if (e.full > o.ui)
        throw Error("an edge of " + fmt("%.1f", o.edge) + " ps 20-80% lasts " + fmt("%.1f", e.full) +
                    " ps, longer than the UI");
    if (o.skip < 0) throw Error("--skip-bits must not be negative");
    int stream = o.stream ? o.stream : o.skip + o.bits;
    if (stream < o.skip + o.bits)
        throw Error("--stream-bits " + std::to_string(stream) + " is shorter than the window's end, bit " + std::to_string(o.skip + o.bits));
    // A window of a longer stream: the patterns' bits skip .. skip + bits - 1 of a stream of
    // `stream` bits (an alternating tail stays at the end of the whole stream), sent from bit 0
    // of this record on.
    auto window = [&](const std::string& pat) {
        std::vector<int> all = pattern_bits(pat, stream);
        return std::vector<int>(all.begin() + o.skip, all.begin() + o.skip + o.bits);
    };
    std::vector<int> dq = window(o.dq);
    std::vector<int> aga = window(o.aga);
    std::vector<int> agb = window(o.agb);
    int last = o.bits - 1 + o.dqs_tail;
    double t_end = o.t0 + (last + 2) * o.ui;
    std::ofstream out(o.out);
    if (!out) throw Error("cannot write " + o.out);
    out << "* Stimulus written by chosel stim: normalised 0..1 PWL sources, scaled by VDDQ in the driver.\n"
        << "* ui_ps " << fmt("%.6f", o.ui) << ", t0_ps " << fmt("%.6f", o.t0) << ", bits " << o.bits
        << (o.skip || o.stream ? ", bits from " + std::to_string(o.skip) + " of a stream of " + std::to_string(stream) : std::string())
        << ", edge 20-80% " << fmt("%.3f", o.edge) << " ps (0-100% " << fmt("%.3f", e.full) << " ps)"
        << ", dq " << o.dq << ", aga " << o.aga << ", agb " << o.agb << ", dqs "
        << (o.dqs_clock ? "clock from " + std::to_string(o.dqs_lead) + " bits before bit 0" : std::string("low")) << "\n";
    write_pwl_source(out, "Vu_dq", "u_dq", nrz_pwl(dq, o.t0, o.ui, e, t_end, "dq"));
    write_pwl_source(out, "Vu_aga", "u_aga", nrz_pwl(aga, o.t0, o.ui, e, t_end, "aga"));
    write_pwl_source(out, "Vu_agb", "u_agb", nrz_pwl(agb, o.t0, o.ui, e, t_end, "agb"));
    write_pwl_source(out, "Vu_dqst", "u_dqst", dqs_pwl(false, !o.dqs_clock, o.dqs_lead, last, o.t0, o.ui, e, t_end));
    write_pwl_source(out, "Vu_dqsc", "u_dqsc", dqs_pwl(true, !o.dqs_clock, o.dqs_lead, last, o.t0, o.ui, e, t_end));
    if (!out) throw Error("failed writing " + o.out);
    write_sent(o.sent, "dq", o.dq, dq, o.t0, o.ui);
    if (!o.sent_aga.empty()) write_sent(o.sent_aga, "aga", o.aga, aga, o.t0, o.ui);
    if (!o.sent_agb.empty()) write_sent(o.sent_agb, "agb", o.agb, agb, o.t0, o.ui);
}

}  // namespace chosel
