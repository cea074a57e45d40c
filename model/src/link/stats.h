// stats: the Gaussian tail, its inverse, and the link model's random numbers.
//
//   Q(x)      = P(N(0,1) > x) = erfc(x / sqrt 2) / 2
//   Q^-1(p)   the x with Q(x) = p (0 < p < 1): Q^-1(1e-12) = 7.034, Q^-1(1e-15) = 7.941
//   Rng       splitmix64 (a 64-bit counter through a fixed mixing function): one stream a DQ
//             bit, so that the order in which bits are simulated never changes a draw
//   gauss()   N(0,1) through its inverse distribution function: the top 10 bits of a draw pick
//             one of 1024 cells of equal probability, the low 53 bits the place inside it; the
//             1022 inner cells interpolate linearly between their exact end points (the density
//             inside a cell is flat: the variance comes out 2.5e-4 high, sigma 1.3e-4, summed over
//             the cells' ends); the two outer cells (|x| > 3.1) are computed exactly, Q^-1 of the
//             draw, so the tails are not cut
//   gauss2()  two such draws and a fair bit from one 64-bit draw: each half gives a cell (10 bits)
//             and its place (22 bits, 21 for the second, whose last bit is the fair one); a draw
//             that falls in an outer cell takes its place there from one more 64-bit draw
#pragma once
#include <cstdint>

namespace chosel::link {

double q_func(double x);
double inv_q(double p);   // 0 < p < 1, else an Error

class Rng {
public:
    explicit Rng(uint64_t seed = 0) : s_(seed) {}
    uint64_t next() {
        uint64_t z = (s_ += 0x9E3779B97F4A7C15ull);
        z = (z ^ (z >> 30)) * 0xBF58476D1CE4E5B9ull;
        z = (z ^ (z >> 27)) * 0x94D049BB133111EBull;
        return z ^ (z >> 31);
    }
    double uniform() { return static_cast<double>(next() >> 11) * 0x1.0p-53; }   // [0, 1)
    double gauss() {
        uint64_t r = next();
        return cell(static_cast<unsigned>(r >> 54), static_cast<double>(r & ((1ull << 53) - 1)) * 0x1.0p-53);
    }
    void gauss2(double* a, double* b, int* bit) {
        uint64_t r = next();
        uint32_t hi = static_cast<uint32_t>(r >> 32), lo = static_cast<uint32_t>(r);
        *a = draw_in(hi >> 22, static_cast<double>(hi & 0x3FFFFFu) * 0x1.0p-22);
        *b = draw_in(lo >> 22, static_cast<double>((lo >> 1) & 0x1FFFFFu) * 0x1.0p-21);
        *bit = static_cast<int>(lo & 1u);
    }

private:
    static constexpr unsigned kCells = 1024;
    static const double* const edge_;   // Phi^-1(i / 1024), i = 0 .. 1024
    // N(0,1) at place frac of cell c: inner cells interpolated, outer ones exact
    static double cell(unsigned c, double frac) {
        if (c - 1u < kCells - 2u) return edge_[c] + frac * (edge_[c + 1] - edge_[c]);
        return outer(c, frac);
    }
    double draw_in(unsigned c, double coarse) {
        if (c - 1u < kCells - 2u) return edge_[c] + coarse * (edge_[c + 1] - edge_[c]);
        return outer(c, static_cast<double>(next() >> 11) * 0x1.0p-53);
    }
    static double outer(unsigned c, double frac);

public:

private:
    uint64_t s_;
};

// A seed for stream `k` of a run's seed (distinct streams: offsets, each DQ bit's sampling).
uint64_t stream_seed(uint64_t seed, uint64_t k);

}  // namespace chosel::link
