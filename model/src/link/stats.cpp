#include "stats.h"

#include <array>
#include <cmath>
#include <limits>

#include "util.h"

namespace chosel::link {

static constexpr double kPi = 3.14159265358979323846;

double q_func(double x) { return 0.5 * std::erfc(x / std::sqrt(2.0)); }

// Q^-1 by Newton's method on ln Q(x) - ln p, which converges in the far tail as well as in the
// middle; the start is the rational approximation of Abramowitz and Stegun, 26.2.23 (error
// under 4.5e-4).
double inv_q(double p) {
    if (!(p > 0 && p < 1)) throw Error("Q^-1 of " + fmt("%g", p) + ": the probability must lie in (0, 1)");
    if (p > 0.5) return -inv_q(1.0 - p);
    if (p == 0.5) return 0.0;
    double t = std::sqrt(-2.0 * std::log(p));
    double x = t - (2.515517 + 0.802853 * t + 0.010328 * t * t) /
                       (1.0 + 1.432788 * t + 0.189269 * t * t + 0.001308 * t * t * t);
    const double lnp = std::log(p);
    for (int i = 0; i < 50; ++i) {
        double q = q_func(x);
        double phi = std::exp(-0.5 * x * x) / std::sqrt(2.0 * kPi);
        double step = (std::log(q) - lnp) * q / phi;
        x += step;
        if (std::fabs(step) < 1e-13 * (1.0 + std::fabs(x))) break;
    }
    return x;
}

namespace {

// Exact cell ends: edge[i] = Phi^-1(i / 1024) = -Q^-1(i / 1024), i = 1 .. 1023 (0 and 1024 unused).
struct GaussTable {
    std::array<double, 1025> edge{};
    GaussTable() {
        for (int i = 1; i < 1024; ++i) edge[static_cast<size_t>(i)] = -inv_q(static_cast<double>(i) / 1024);
    }
};
const GaussTable g_table;

}  // namespace

const double* const Rng::edge_ = g_table.edge.data();

// The exact quantile of u = (c + frac) / 1024 in an outer cell, kept off 0 and 1.
double Rng::outer(unsigned c, double frac) {
    double u = (static_cast<double>(c) + frac) / kCells;
    if (u < 0x1.0p-63) u = 0x1.0p-63;
    if (u > 1.0 - 0x1.0p-53) u = 1.0 - 0x1.0p-53;
    return -inv_q(u);
}

uint64_t stream_seed(uint64_t seed, uint64_t k) {
    Rng r(seed ^ (0xD1B54A32D192ED03ull * (k + 1)));
    r.next();
    return r.next();
}

}  // namespace chosel::link
