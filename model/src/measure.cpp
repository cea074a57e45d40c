#include "measure.h"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <set>

#include "codes.h"
#include "util.h"

namespace chosel {

namespace {

constexpr double kTableSentinel = -999;   // tables.sp: each op point's result starts here
constexpr double kEdgeSentinel = -1;      // delays.sp: each clock edge starts here
constexpr double kGridTolS = 1e-15;       // pulsediff: times closer than this are one point

// A code as the decks echo it: a decimal integer, optionally signed, nothing else.
bool decimal_integer(const std::string& s, long* out) {
    size_t i = (!s.empty() && (s[0] == '-' || s[0] == '+')) ? 1 : 0;
    if (i == s.size() || s.size() - i > 9) return false;
    for (size_t j = i; j < s.size(); ++j)
        if (s[j] < '0' || s[j] > '9') return false;
    *out = std::stol(s);
    return true;
}

// A value token: a finite number, or the reason it is not one (empty when it is).
std::string not_finite_number(const std::string& tok, double* x) {
    try {
        *x = parse_double(tok, "value");
    } catch (const Error&) {
        return "'" + tok + "' is not a number";
    }
    if (!finite(*x)) return "'" + tok + "' is not finite";
    return "";
}

// Every problem found in a log, reported together (at most 12 named) as one Error.
struct Problems {
    std::string file;
    std::vector<std::string> list;
    void add(const std::string& what) { list.push_back(what); }
    void throw_if_any() const {
        if (list.empty()) return;
        std::string m = file + ": ";
        for (size_t i = 0; i < list.size() && i < 12; ++i) m += (i ? "; " : "") + list[i];
        if (list.size() > 12) m += "; and " + std::to_string(list.size() - 12) + " more";
        throw Error(m);
    }
};

std::FILE* open_out(const std::string& path, const char* mode) {
    std::FILE* f = std::fopen(path.c_str(), mode);
    if (!f) throw Error("cannot write " + path);
    return f;
}

void close_out(std::FILE* f, const std::string& path) {
    bool bad = std::ferror(f) != 0;
    if (std::fclose(f) != 0 || bad) throw Error("writing " + path + " failed");
}

}  // namespace

double delay_wrap(double d, double m) {
    d -= m * std::trunc(d / m);
    if (d < 0) d += m;
    if (d >= m) d -= m;   // only a rounding away from 0 gets here
    return d;
}

double delay_near(double d, double ui) {
    d = delay_wrap(d, 2 * ui);
    return d >= ui ? d - 2 * ui : d;
}

// ---------------------------------------------------------------------------------------------
// tables

CodeTables read_tables_log(const std::string& log) {
    std::ifstream in(log);
    if (!in) throw Error("cannot read " + log);
    const char* tags[2] = {"VREFTAB", "DACTAB"};
    const int ncodes[2] = {kVrefCodes, kDacCodes};
    std::vector<std::string> value[2];
    std::vector<long> line_of[2];
    for (int k = 0; k < 2; ++k) {
        value[k].assign(static_cast<size_t>(ncodes[k]), "");
        line_of[k].assign(static_cast<size_t>(ncodes[k]), 0);
    }
    Problems pr{log, {}};
    std::string line;
    long lineno = 0;
    while (std::getline(in, line)) {
        ++lineno;
        std::vector<std::string> w = split_ws(line);
        if (w.empty()) continue;
        int k = w[0] == tags[0] ? 0 : w[0] == tags[1] ? 1 : -1;
        if (k < 0) continue;
        std::string at = " (line " + std::to_string(lineno) + ")";
        long c = 0;
        if (w.size() < 2 || !decimal_integer(w[1], &c)) {
            pr.add(std::string(tags[k]) + " line without a code: '" + trim(line) + "'" + at);
            continue;
        }
        std::string name = std::string(tags[k]) + " code " + std::to_string(c);
        if (c < 0 || c >= ncodes[k]) {
            pr.add(name + " is outside 0.." + std::to_string(ncodes[k] - 1) + at);
            continue;
        }
        size_t ci = static_cast<size_t>(c);
        if (line_of[k][ci]) {
            pr.add(name + " appears twice (lines " + std::to_string(line_of[k][ci]) + " and " + std::to_string(lineno) + ")");
            continue;
        }
        line_of[k][ci] = lineno;
        if (w.size() != 3) {
            pr.add(name + ": '" + trim(line) + "' is not '" + tags[k] + " code value'" + at);
            continue;
        }
        double x = 0;
        std::string why = not_finite_number(w[2], &x);
        if (!why.empty()) pr.add(name + ": " + why + at);
        else if (x == kTableSentinel) pr.add(name + " has no result (left at the sentinel -999)" + at);
        else value[k][ci] = w[2];
    }
    for (int k = 0; k < 2; ++k)
        for (int c = 0; c < ncodes[k]; ++c)
            if (!line_of[k][static_cast<size_t>(c)]) pr.add(std::string(tags[k]) + " code " + std::to_string(c) + " is missing");
    pr.throw_if_any();
    return {value[0], value[1]};
}

void write_code_table(const std::string& path, const std::string& header, const std::vector<std::string>& values) {
    std::FILE* f = open_out(path, "w");
    std::fprintf(f, "%s\n", header.c_str());
    for (size_t c = 0; c < values.size(); ++c) std::fprintf(f, "%zu %s\n", c, values[c].c_str());
    close_out(f, path);
}

void run_tables(const std::string& log, const std::string& vref_out, const std::string& dac_out) {
    CodeTables t = read_tables_log(log);
    write_code_table(vref_out, "code v", t.vref);
    write_code_table(dac_out, "code mv", t.dac);
}

// ---------------------------------------------------------------------------------------------
// deltab

std::map<int, ClockEdges> read_delays_log(const std::string& log, const std::vector<int>& codes) {
    std::ifstream in(log);
    if (!in) throw Error("cannot read " + log);
    std::set<int> measured(codes.begin(), codes.end());
    std::map<int, ClockEdges> edges;
    std::map<int, long> line_of;
    Problems pr{log, {}};
    std::string line;
    long lineno = 0;
    while (std::getline(in, line)) {
        ++lineno;
        std::vector<std::string> w = split_ws(line);
        if (w.empty() || w[0] != "DELTAB") continue;
        std::string at = " (line " + std::to_string(lineno) + ")";
        long c = 0;
        if (w.size() < 2 || !decimal_integer(w[1], &c)) {
            pr.add("DELTAB line without a code: '" + trim(line) + "'" + at);
            continue;
        }
        std::string name = "code " + std::to_string(c);
        int ci = static_cast<int>(c);
        if (!measured.count(ci)) {
            pr.add(name + " was not among the measured codes (--codes)" + at);
            continue;
        }
        if (line_of.count(ci)) {
            pr.add(name + " appears twice (lines " + std::to_string(line_of[ci]) + " and " + std::to_string(lineno) + ")");
            continue;
        }
        line_of[ci] = lineno;
        if (w.size() != 4) {
            pr.add(name + ": '" + trim(line) + "' is not 'DELTAB code t_c0 t_c1'" + at);
            continue;
        }
        ClockEdges e;
        bool ok = true;
        const char* clk[2] = {"clk0", "clk1"};
        double* t[2] = {&e.t_c0, &e.t_c1};
        for (int j = 0; j < 2; ++j) {
            std::string why = not_finite_number(w[static_cast<size_t>(2 + j)], t[j]);
            if (!why.empty()) pr.add(name + ": " + clk[j] + "'s edge " + why + at);
            else if (*t[j] == kEdgeSentinel) pr.add(name + ": no " + clk[j] + " edge found (left at the sentinel -1)" + at);
            else if (*t[j] <= 0) pr.add(name + ": " + clk[j] + "'s edge at " + w[static_cast<size_t>(2 + j)] + " s is not after 0" + at);
            else continue;
            ok = false;
        }
        if (ok) edges[ci] = e;
    }
    for (int c : codes)
        if (!line_of.count(c)) pr.add("code " + std::to_string(c) + " is missing");
    pr.throw_if_any();
    return edges;
}

DelayTable compose_delays(const std::map<int, ClockEdges>& edges, double ui, double t0) {
    if (!(ui > 0) || !finite(ui)) throw Error("the UI must be a positive number of ps");
    if (!finite(t0)) throw Error("T0 must be finite");
    std::vector<int> need;
    for (int k = 0; k < 16; ++k) need.push_back(8 * k);
    for (int f = 1; f < 8; ++f) need.push_back(f);
    need.push_back(127);
    for (int c : need)
        if (!edges.count(c)) throw Error("the delay table needs the measured code " + std::to_string(c));
    const double two_ui = 2 * ui;
    std::map<int, double> d0, d1;
    for (const auto& e : edges) {
        d0[e.first] = delay_wrap(e.second.t_c0 * 1e12 - t0, two_ui);          // rising launches T0 + 2k UI
        d1[e.first] = delay_wrap(e.second.t_c1 * 1e12 - (t0 + ui), two_ui);   // falling T0 + (2k+1) UI
    }
    DelayTable t;
    t.e0 = delay_near(d0[120] + d0[7] - d0[0] - d0[127], ui);
    t.e1 = delay_near(d1[120] + d1[7] - d1[0] - d1[127], ui);
    for (int k = 0; k < 16; ++k)
        for (int f = 0; f < 8; ++f) {
            size_t c = static_cast<size_t>(8 * k + f);
            t.d0[c] = delay_wrap(d0[8 * k] + delay_near(d0[f] - d0[0], ui), two_ui);
            t.d1[c] = delay_wrap(d1[8 * k] + delay_near(d1[f] - d1[0], ui), two_ui);
        }
    return t;
}

void run_deltab(const DeltabOptions& o) {
    DelayTable t = compose_delays(read_delays_log(o.log, o.codes), o.ui, o.t0);
    std::string check = "delay table: code 127 measured against coarse 15 + fine 7: " + fmt("%.1f", t.e0) +
                        " ps (clk0), " + fmt("%.1f", t.e1) + " ps (clk1)\n";
    if (o.report_log.empty()) {
        std::fputs(check.c_str(), stdout);
    } else {
        std::FILE* f = open_out(o.report_log, "a");
        std::fputs(check.c_str(), f);
        close_out(f, o.report_log);
    }
    if (!(std::fabs(t.e0) <= kDelaySumTolPs) || !(std::fabs(t.e1) <= kDelaySumTolPs))
        throw Error(o.log + ": the coarse and fine parts do not add within 20 ps: code 127 measured less coarse 15 + fine 7 is " +
                    fmt("%.1f", t.e0) + " ps (clk0), " + fmt("%.1f", t.e1) + " ps (clk1)");
    std::FILE* f = open_out(o.out, "w");
    std::fprintf(f, "code d0_ps d1_ps\n");
    for (size_t c = 0; c < 128; ++c) std::fprintf(f, "%zu %.3f %.3f\n", c, t.d0[c], t.d1[c]);
    close_out(f, o.out);
}

// ---------------------------------------------------------------------------------------------
// pulsediff

Record read_record(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw Error("cannot read " + path);
    Record r;
    r.path = path;
    if (!std::getline(in, r.header)) throw Error(path + ": empty");
    std::vector<std::string> names = split_ws(r.header);
    if (names.size() != 2 || lower(names[0]) != "time")
        throw Error(path + ": the first line is not 'time' and one vector: '" + trim(r.header) + "'");
    std::string line;
    long lineno = 1;
    while (std::getline(in, line)) {
        ++lineno;
        std::vector<std::string> w = split_ws(line);
        if (w.empty()) continue;
        std::string at = path + " line " + std::to_string(lineno);
        if (w.size() != 2) throw Error(at + ": " + std::to_string(w.size()) + " fields for 2 columns");
        double t = 0, v = 0;
        std::string why = not_finite_number(w[0], &t);
        if (why.empty()) why = not_finite_number(w[1], &v);
        if (!why.empty()) throw Error(at + ": " + why);
        if (!r.t.empty() && t < r.t.back()) throw Error(at + ": time goes backwards");
        r.t.push_back(t);
        r.v.push_back(v);
    }
    if (r.t.size() < 2) throw Error(path + ": fewer than two rows");
    return r;
}

std::vector<double> pulse_difference(const Record& pulse, const Record& zero) {
    std::vector<std::string> np = split_ws(pulse.header), nz = split_ws(zero.header);
    if (lower(np[1]) != lower(nz[1]))
        throw Error(pulse.path + " records " + np[1] + " and " + zero.path + " " + nz[1] + ": not the same vector");
    if (pulse.t.size() != zero.t.size())
        throw Error("the two runs have other lengths: " + std::to_string(pulse.t.size()) + " rows in " + pulse.path + ", " +
                    std::to_string(zero.t.size()) + " in " + zero.path);
    double sum = 0;
    for (double v : zero.v) sum += v;
    const double mean = sum / static_cast<double>(zero.v.size());
    std::vector<double> out(pulse.v.size());
    for (size_t i = 0; i < pulse.t.size(); ++i) {
        if (!(std::fabs(pulse.t[i] - zero.t[i]) <= kGridTolS))
            throw Error("the two runs have other time grids: row " + std::to_string(i + 1) + " is at " + fmt("%.9e", pulse.t[i]) +
                        " s in " + pulse.path + " and " + fmt("%.9e", zero.t[i]) + " s in " + zero.path);
        out[i] = pulse.v[i] - zero.v[i] + mean;
    }
    return out;
}

void run_pulsediff(const std::string& pulse, const std::string& zero, const std::string& out) {
    Record p = read_record(pulse), z = read_record(zero);
    std::vector<double> d = pulse_difference(p, z);
    std::FILE* f = open_out(out, "w");
    std::fprintf(f, "%s\n", p.header.c_str());   // the pulse run's own first line, as written
    for (size_t i = 0; i < d.size(); ++i) std::fprintf(f, "%.9e %.9e\n", p.t[i], d[i]);
    close_out(f, out);
}

// ---------------------------------------------------------------------------------------------
// energy

EnergyLine read_energy_log(const std::string& log) {
    std::ifstream in(log);
    if (!in) throw Error("cannot read " + log);
    EnergyLine e;
    long found = 0;
    std::string line;
    long lineno = 0;
    while (std::getline(in, line)) {
        ++lineno;
        std::vector<std::string> w = split_ws(line);
        if (w.empty() || w[0] != "ENERGY") continue;
        std::string at = log + " line " + std::to_string(lineno);
        if (found) throw Error(at + ": a second ENERGY line (the first on line " + std::to_string(found) + ")");
        found = lineno;
        if (w.size() != 4) throw Error(at + ": '" + trim(line) + "' is not 'ENERGY e_vdd e_vddq bits'");
        const char* what[2] = {"e_vdd", "e_vddq"};
        double* x[2] = {&e.e_vdd, &e.e_vddq};
        for (int j = 0; j < 2; ++j) {
            std::string why = not_finite_number(w[static_cast<size_t>(1 + j)], x[j]);
            if (!why.empty()) throw Error(at + ": " + what[j] + " " + why);
            // the supplies' currents flow out of the sources' + ends: a sourcing supply integrates
            // negative, and the measure's sentinel is +1
            if (!(*x[j] < 0))
                throw Error(at + ": " + what[j] + " = " + w[static_cast<size_t>(1 + j)] +
                            " is not negative: the energy measure found nothing");
        }
        if (!decimal_integer(w[3], &e.bits) || e.bits <= 0)
            throw Error(at + ": the number of bits '" + w[3] + "' is not a positive integer");
    }
    if (!found) throw Error(log + ": no ENERGY line (the energy measure did not run)");
    return e;
}

double energy_per_bit_pj(const std::vector<EnergyLine>& lines, double vdd, double vddq) {
    if (!(vdd > 0) || !(vddq > 0) || !finite(vdd) || !finite(vddq)) throw Error("--vdd and --vddq must be positive");
    if (lines.empty()) throw Error("no log to take the energy from");
    double e = 0;
    long bits = 0;
    for (const EnergyLine& l : lines) {
        e += -(l.e_vdd * vdd + l.e_vddq * vddq);
        bits += l.bits;
    }
    return e / static_cast<double>(bits) * 1e12;
}

void run_energy(const std::vector<std::string>& logs, double vdd, double vddq) {
    std::vector<EnergyLine> lines;
    for (const std::string& l : logs) lines.push_back(read_energy_log(l));
    std::printf("energy_pj = %.4f\n", energy_per_bit_pj(lines, vdd, vddq));
}

}  // namespace chosel
