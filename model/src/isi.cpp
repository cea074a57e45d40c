#include "isi.h"

#include <algorithm>
#include <cmath>

#include "util.h"

namespace chosel {

double Pulse::at(double t) const {
    if (t < t_begin || t > t_end) return 0.0;
    double x = (t - t_begin) / kPulseStep;
    size_t i = static_cast<size_t>(x);
    if (i + 1 >= s.size()) return s.back();
    double f = x - static_cast<double>(i);
    return s[i] + (s[i + 1] - s[i]) * f;
}

// Time of the largest v - v_lo among the record's own points in [a, b] (ps in the record).
static double peak_time(const Signal& din, double v_lo, double a, double b) {
    bool seen = false;
    double best = 0, at = 0;
    for (size_t i = 0; i < din.t.size(); ++i) {
        if (din.t[i] < a || din.t[i] > b) continue;
        if (!seen || din.v[i] - v_lo > best) { best = din.v[i] - v_lo; at = din.t[i]; seen = true; }
    }
    if (!seen) throw Error("no points of " + din.name + " after the launch at " + fmt("%.1f", a) + " ps");
    return at;
}

Pulse cut_pulse(const Signal& din, double launch, double window_end, double ui) {
    if (!(ui > 0)) throw Error("UI must be positive");
    if (launch - 2 * ui < din.begin())
        throw Error("launch at " + fmt("%.1f", launch) + " ps leaves less than 2 UI before it in " + din.name +
                    " to measure the all-0 level");
    if (window_end > din.end()) window_end = din.end();
    if (!(window_end > launch + ui)) throw Error("no room after the launch at " + fmt("%.1f", launch) + " ps");
    Pulse p;
    p.launch = launch;
    p.v_lo = din.mean(launch - 2 * ui, launch - ui);   // before the edge can start (T_r <= 1 UI)
    p.t_peak = peak_time(din, p.v_lo, launch, window_end) - launch;
    // the response is kept to one UI past the last cursor that can be taken, h_40
    window_end = std::min(window_end, launch + p.t_peak + (kMaxPost + 1.5) * ui);
    p.t_begin = std::max(-4.0 * ui, din.begin() - launch);
    size_t n = static_cast<size_t>(std::floor((window_end - launch - p.t_begin) / kPulseStep)) + 1;
    p.t_end = p.t_begin + static_cast<double>(n - 1) * kPulseStep;
    p.s.reserve(n);
    for (size_t i = 0; i < n; ++i) p.s.push_back(din.at(launch + p.t_begin + static_cast<double>(i) * kPulseStep) - p.v_lo);
    return p;
}

double Pulse::tail() const {
    double m = 0;
    for (double t = std::max(t_begin, t_end - 1000.0); t <= t_end; t += kPulseStep) m = std::max(m, std::fabs(at(t)));
    return m;
}

double Cursors::sum() const {
    double s = 0;
    for (double x : h) s += x;
    return s;
}

double Cursors::residual() const {
    double s = 0;
    for (int k = -kPre; k <= K(); ++k)
        if (k < 0 || k > kTaps) s += at(k);
    return s;
}

double Cursors::residual_abs() const {
    double s = 0;
    for (int k = -kPre; k <= K(); ++k)
        if (k < 0 || k > kTaps) s += std::fabs(at(k));
    return s;
}

Cursors sample_cursors(const Pulse& p, double tau, double ui) {
    Cursors c;
    c.tau = tau;
    if (tau - kPre * ui < p.t_begin)
        throw Error("precursor h_-2 at " + fmt("%.1f", tau - kPre * ui) + " ps is before the pulse window");
    int K = static_cast<int>(std::floor((p.t_end - tau) / ui));
    if (K > kMaxPost) K = kMaxPost;
    if (K < kTaps)
        throw Error("the pulse window holds only " + std::to_string(K) + " post-cursors after tau = " +
                    fmt("%.1f", tau) + " ps; at least 3 are needed");
    for (int k = -kPre; k <= K; ++k) c.h.push_back(p.at(tau + k * ui));
    return c;
}

std::array<double, 8> isi_levels(const Cursors& c, double v_lo) {
    std::array<double, 8> L{};
    for (int h = 0; h < 8; ++h) {
        int d1 = (h >> 2) & 1, d2 = (h >> 1) & 1, d3 = h & 1;
        L[static_cast<size_t>(h)] = v_lo + c.at(0) / 2 + d1 * c.at(1) + d2 * c.at(2) + d3 * c.at(3) +
                                    c.residual() / 2;
    }
    return L;
}

double tau_in_window(double d, double ui, double t_peak) {
    double lo = t_peak - ui / 2;
    return d - ui * std::floor((d - lo) / ui);
}

double predicted_eye(const Cursors& c, double max_span) {
    return c.at(0) - max_span - c.residual_abs();
}

}  // namespace chosel
