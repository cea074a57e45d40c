// Synthetic waveforms for the tests: written as ngspice wrdata tables (time in seconds).
#pragma once
#include <cmath>
#include <functional>
#include <string>
#include <vector>

#include "wave.h"

namespace t {

struct Synth {
    std::vector<double> t_ps;
    std::vector<std::string> names{"time"};
    std::vector<std::vector<double>> cols{{}};

    void grid(double t0, double t1, double step) {
        for (double x = t0; x <= t1 + 1e-9; x += step) t_ps.push_back(x);
        cols[0].clear();
        for (double x : t_ps) cols[0].push_back(x * 1e-12);
    }
    void add(const std::string& name, const std::function<double(double)>& f) {
        names.push_back(name);
        cols.emplace_back();
        for (double x : t_ps) cols.back().push_back(f(x));
    }
    void write(const std::string& path) const { chosel::write_table(path, names, cols); }
};

// Linear ramp between two levels: a before t_a, b after t_b.
inline double ramp(double t, double t_a, double t_b, double a, double b) {
    if (t <= t_a) return a;
    if (t >= t_b) return b;
    return a + (b - a) * (t - t_a) / (t_b - t_a);
}

// A half-rate clock rising at t_first + 2k UI and falling UI later, 20 ps linear edges.
inline double half_rate_clock(double t, double t_first, double ui, double vdd) {
    double x = std::fmod(t - t_first + 4 * ui, 2 * ui);   // phase within the period
    if (t < t_first - 10) return 0;
    if (x < 10) return vdd * (0.5 + x / 20);
    if (x < ui - 10) return vdd;
    if (x < ui + 10) return vdd * (0.5 - (x - ui) / 20);
    if (x < 2 * ui - 10) return 0;
    return vdd * ((x - 2 * ui) / 20 + 0.5);
}

}  // namespace t
