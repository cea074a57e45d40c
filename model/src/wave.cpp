#include "wave.h"

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>

#include "util.h"

namespace chosel {

double Signal::at(double x) const {
    if (!covers(x))
        throw Error("time " + fmt("%.3f", x) + " ps is outside the record of " + name + " (" +
                    fmt("%.3f", t.empty() ? 0.0 : t.front()) + " to " +
                    fmt("%.3f", t.empty() ? 0.0 : t.back()) + " ps)");
    // first point strictly after x, so that a repeated time takes its later value
    size_t i = static_cast<size_t>(std::upper_bound(t.begin(), t.end(), x) - t.begin());
    if (i == t.size()) return v.back();
    if (i == 0) return v.front();
    double t0 = t[i - 1], t1 = t[i];
    if (t1 == t0) return v[i];
    return v[i - 1] + (v[i] - v[i - 1]) * (x - t0) / (t1 - t0);
}

double Signal::mean(double a, double b) const {
    if (!(b > a)) throw Error("empty averaging window on " + name);
    // trapezoids on [a, b] with the record's own points inside
    double area = 0, tp = a, vp = at(a);
    size_t i = static_cast<size_t>(std::upper_bound(t.begin(), t.end(), a) - t.begin());
    for (; i < t.size() && t[i] < b; ++i) {
        area += 0.5 * (vp + v[i]) * (t[i] - tp);
        tp = t[i];
        vp = v[i];
    }
    double vb = at(b);
    area += 0.5 * (vp + vb) * (b - tp);
    return area / (b - a);
}

static std::string bare(const std::string& name) {
    std::string n = lower(trim(name));
    if (n.size() > 3 && n.compare(0, 2, "v(") == 0 && n.back() == ')') n = n.substr(2, n.size() - 3);
    return n;
}

int Table::find(const std::string& name) const {
    std::string want = bare(name);
    for (size_t i = 0; i < names_.size(); ++i)
        if (bare(names_[i]) == want) return static_cast<int>(i);
    return -1;
}

Table Table::read(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw Error("cannot read the table " + path);
    Table tb;
    tb.path_ = path;
    std::string line;
    size_t lineno = 0;
    while (std::getline(in, line)) {
        ++lineno;
        if (!trim(line).empty()) break;
    }
    tb.names_ = split_ws(line);
    if (tb.names_.empty()) throw Error(path + ": no line of vector names");
    int it = -1;
    for (size_t i = 0; i < tb.names_.size(); ++i)
        if (lower(tb.names_[i]) == "time") { it = static_cast<int>(i); break; }
    if (it < 0) throw Error(path + ": no column named time (write it with set wr_vecnames)");
    tb.cols_.assign(tb.names_.size(), {});
    std::vector<double> row;
    while (std::getline(in, line)) {
        ++lineno;
        // numbers read in place (strtod), the width and every value checked
        row.clear();
        const char* p = line.c_str();
        for (;;) {
            while (*p == ' ' || *p == '\t' || *p == '\r') ++p;
            if (!*p) break;
            char* end = nullptr;
            double x = std::strtod(p, &end);
            if (end == p || (*end && *end != ' ' && *end != '\t' && *end != '\r'))
                throw Error(path + " line " + std::to_string(lineno) + ": '" + trim(line) + "' holds a non-number");
            row.push_back(x);
            p = end;
        }
        if (row.empty()) continue;
        if (row.size() != tb.names_.size())
            throw Error(path + " line " + std::to_string(lineno) + ": " + std::to_string(row.size()) +
                        " numbers for " + std::to_string(tb.names_.size()) + " columns");
        for (size_t i = 0; i < row.size(); ++i) {
            if (!finite(row[i]))
                throw Error(path + " line " + std::to_string(lineno) + ": " + tb.names_[i] + " is not finite");
            tb.cols_[i].push_back(row[i]);
        }
    }
    const std::vector<double>& ts = tb.cols_[static_cast<size_t>(it)];
    if (ts.size() < 2) throw Error(path + ": fewer than two rows");
    tb.time_ps_.reserve(ts.size());
    for (size_t r = 0; r < ts.size(); ++r) {
        if (r && ts[r] < ts[r - 1])
            throw Error(path + ": time goes backwards at row " + std::to_string(r + 1));
        tb.time_ps_.push_back(ts[r] * 1e12);
    }
    return tb;
}

Signal Table::signal(const std::string& name) const {
    int i = find(name);
    if (i < 0) throw Error(path_ + ": missing column " + name);
    Signal s;
    s.name = name;
    s.t = time_ps_;
    s.v = cols_[static_cast<size_t>(i)];
    return s;
}

static std::vector<double> crossings(const Signal& s, double level, double hyst, int dir) {
    std::vector<double> out;
    // armed once the waveform has been on the far side of the level by hyst
    bool armed = false;
    for (size_t i = 0; i < s.v.size(); ++i) {
        double x = dir * (s.v[i] - level);   // > 0 on the side after the crossing
        if (x <= -hyst) armed = true;
        if (armed && i > 0 && x >= 0) {
            double xp = dir * (s.v[i - 1] - level);
            if (xp < 0) {
                double f = -xp / (x - xp);
                out.push_back(s.t[i - 1] + f * (s.t[i] - s.t[i - 1]));
                armed = false;
            }
        }
    }
    return out;
}

std::vector<double> rising_crossings(const Signal& s, double level, double hyst) {
    return crossings(s, level, hyst, +1);
}

std::vector<double> falling_crossings(const Signal& s, double level, double hyst) {
    return crossings(s, level, hyst, -1);
}

void write_table(const std::string& path, const std::vector<std::string>& names,
                 const std::vector<std::vector<double>>& cols) {
    std::FILE* f = std::fopen(path.c_str(), "w");
    if (!f) throw Error("cannot write " + path);
    for (const std::string& n : names) std::fprintf(f, " %-16s", n.c_str());
    std::fprintf(f, "\n");
    size_t rows = cols.empty() ? 0 : cols[0].size();
    for (size_t r = 0; r < rows; ++r) {
        for (const auto& c : cols) std::fprintf(f, " %.10e", c[r]);
        std::fprintf(f, "\n");
    }
    std::fclose(f);
}

}  // namespace chosel
