#include "margin.h"

#include <algorithm>
#include <cmath>
#include <limits>

#include "stats.h"
#include "util.h"

namespace chosel::link {

namespace {

constexpr double kOpenSigmas = 12;    // BER_v = 0 beyond this distance of every cloud
constexpr double kRjCut = 9;          // RJ kept to +-9 rj
constexpr double kGridPerSigma = 8;   // voltage steps a noise sigma
constexpr double kTail = 1e-35;       // each end of the residual's distribution dropped below this

int slicer_of(const BitControls& b, int p, int h) { return (b.asgn[static_cast<size_t>(p)] >> (2 * h)) & 3; }

// Cursors of response R at instant x after a launch, x + n UI for every n inside its window.
void cursors(const Pulse& R, double x, double ui, std::vector<double>* out, bool skip_dfe, double* h) {
    long n0 = static_cast<long>(std::ceil((R.t_begin - x) / ui));
    long n1 = static_cast<long>(std::floor((R.t_end - x) / ui));
    for (long n = n0; n <= n1; ++n) {
        double v = R.at(x + static_cast<double>(n) * ui);
        if (skip_dfe && n >= 0 && n <= 3) h[n] = v;
        else out->push_back(v);
    }
}

}  // namespace

BerCurve::BerCurve(const Params& P, const Controls& trained, int bit, int phase, double dt_ps)
    : P_(P), bit_(bit), phase_(phase) {
    if (!(dt_ps > 0)) throw Error("the margin's time step must be positive");
    const BitControls& b = trained.bit[static_cast<size_t>(bit)];
    double base = P.instant(trained.dly_code, phase) - P.skew_ps[bit];
    tau_ = tau_in_window(base, P.ui, P.dq.t_peak);
    // dj_pp/2 a whole number of steps
    double dj2 = P.dj_pp_ps / 2;
    dt_ = dt_ps;
    if (dj2 > 0) {
        dj_steps_ = static_cast<long>(std::ceil(dj2 / dt_ps - 1e-9));
        dt_ = dj2 / static_cast<double>(dj_steps_);
    }
    // RJ: probability of each step [k - 1/2, k + 1/2) dt
    if (P.rj_ps > 0) {
        kmax_ = static_cast<long>(std::ceil(kRjCut * P.rj_ps / dt_));
        for (long k = -kmax_; k <= kmax_; ++k) {
            double a = (static_cast<double>(k) - 0.5) * dt_ / P.rj_ps, c = (static_cast<double>(k) + 0.5) * dt_ / P.rj_ps;
            w_.push_back(a >= 0 ? q_func(a) - q_func(c) : (c <= 0 ? q_func(-c) - q_func(-a) : 1 - q_func(-a) - q_func(c)));
        }
    } else {
        w_.push_back(1.0);
    }
    span_ = static_cast<long>(std::ceil(P.ui / dt_)) + kmax_ + dj_steps_ + 2;
    memo_.assign(static_cast<size_t>(2 * span_ + 1), std::numeric_limits<double>::quiet_NaN());
    for (int h = 0; h < 8; ++h) {
        int s = slicer_of(b, phase, h);
        thr_[h] = P.vref_v[static_cast<size_t>(b.vref_code)] +
                  P.dac_mv[static_cast<size_t>(b.dac[static_cast<size_t>(phase)][static_cast<size_t>(s)])] * 1e-3 +
                  P.offset_v[bit][phase][s];
    }
}

double BerCurve::voltage_ber(double delta) const {
    const double ui = P_.ui;
    double h[4] = {0, 0, 0, 0};
    std::vector<double> res;
    cursors(P_.dq, tau_ + delta, ui, &res, true, h);
    double xa = tau_ + delta + P_.skew_ps[bit_];   // the aggressors' launches carry no skew
    cursors(P_.xa, xa, ui, &res, false, nullptr);
    cursors(P_.xb, xa, ui, &res, false, nullptr);
    double rmin = 0, rmax = 0;
    for (double c : res) {
        if (c < 0) rmin += c;
        else rmax += c;
    }
    const double sn = P_.noise_mv * 1e-3;
    // each cloud's distance to its threshold: (2b - 1)(L + r - T) over r; the worst of all
    double L[16], worst = std::numeric_limits<double>::infinity();
    for (int c = 0; c < 16; ++c) {
        int hh = c >> 1, b = c & 1;
        L[c] = P_.v_lo() + b * h[0] + ((hh >> 2) & 1) * h[1] + ((hh >> 1) & 1) * h[2] + (hh & 1) * h[3] - thr_[hh];
        worst = std::min(worst, b ? L[c] + rmin : -(L[c] + rmax));
    }
    if (sn > 0 ? worst > kOpenSigmas * sn : worst > 0) return 0.0;

    // the grid: sigma_n / 8, or 1/4096 of the residual's span without noise
    double dv = sn > 0 ? sn / kGridPerSigma : std::max((rmax - rmin) / 4096, 1e-7);
    if ((rmax - rmin) / dv > 200000) dv = (rmax - rmin) / 200000;
    // cursors under a step enter by their mean and variance: the shift sum c/2, and sum c^2/4
    // added to the noise's variance (their sum is near Gaussian); split onto the grid, each
    // would add f(1 - f) dv^2 > c^2/4 of spread
    double shift = 0, var = sn * sn;
    std::vector<double> big;
    for (double c : res) {
        if (std::fabs(c) < dv) {
            shift += c / 2;
            var += c * c / 4;
        } else {
            big.push_back(c);
        }
    }
    std::sort(big.begin(), big.end(), [](double x, double y) { return std::fabs(x) < std::fabs(y); });
    const double se = std::sqrt(var);
    double bmin = 0, bmax = 0;
    for (double c : big) {
        if (c < 0) bmin += c;
        else bmax += c;
    }
    // the large cursors' distribution on r = shift + (j + lo) dv, smallest first so that the
    // support grows late; a split value may land a step beyond its cursor, so the grid reaches
    // one step a cursor past the extremes
    const long nbig = static_cast<long>(big.size());
    long lo = static_cast<long>(std::floor(bmin / dv)) - nbig - 1;
    long M = static_cast<long>(std::ceil(bmax / dv)) + nbig + 2 - lo;
    std::vector<double> pr(static_cast<size_t>(M), 0.0), nx(static_cast<size_t>(M), 0.0);   // nx: all 0
    long a = -lo, z = -lo;   // support of pr
    pr[static_cast<size_t>(a)] = 1.0;
    for (double c : big) {
        double s = c / dv;
        long i0 = static_cast<long>(std::floor(s));
        double f = s - static_cast<double>(i0);
        for (long j = a; j <= z; ++j) {
            double p = pr[static_cast<size_t>(j)];
            if (p == 0) continue;
            nx[static_cast<size_t>(j)] += 0.5 * p;
            nx[static_cast<size_t>(j + i0)] += 0.5 * (1 - f) * p;
            nx[static_cast<size_t>(j + i0 + 1)] += 0.5 * f * p;
            pr[static_cast<size_t>(j)] = 0;
        }
        std::swap(pr, nx);   // nx is all 0 again
        a = std::min(a, a + i0);
        z = std::max(z, z + i0 + 1);
        // the ends below kTail in all are dropped: they cannot reach the targets
        double cut = 0;
        while (a < z && cut + pr[static_cast<size_t>(a)] < kTail) cut += pr[static_cast<size_t>(a)], pr[static_cast<size_t>(a++)] = 0;
        cut = 0;
        while (z > a && cut + pr[static_cast<size_t>(z)] < kTail) cut += pr[static_cast<size_t>(z)], pr[static_cast<size_t>(z--)] = 0;
    }
    // equation 2
    double sum = 0;
    for (int c = 0; c < 16; ++c) {
        double sg = (c & 1) ? 1.0 : -1.0;
        double e = 0;
        for (long j = a; j <= z; ++j) {
            double p = pr[static_cast<size_t>(j)];
            if (p == 0) continue;
            double x = sg * (L[c] + shift + static_cast<double>(j + lo) * dv);
            if (se > 0) {
                double arg = x / se;
                if (arg > 38) continue;   // Q < 3e-316
                e += p * q_func(arg);
            } else {
                e += p * (x < 0 ? 1.0 : x == 0 ? 0.5 : 0.0);
            }
        }
        sum += e;
    }
    return sum / 16;
}

double BerCurve::vber(long i) {
    if (i < -span_ || i > span_) throw Error("the margin's search left its grid");
    double& m = memo_[static_cast<size_t>(i + span_)];
    if (std::isnan(m)) m = voltage_ber(static_cast<double>(i) * dt_);
    return m;
}

double BerCurve::ber(long i) {
    double s = 0;
    for (long d : {-dj_steps_, dj_steps_}) {
        for (long k = -kmax_; k <= kmax_; ++k) {
            double w = w_[static_cast<size_t>(k + kmax_)];
            if (w == 0) continue;
            s += 0.5 * w * vber(i + d + k);
        }
        if (dj_steps_ == 0) { s *= 2; break; }
    }
    return s;
}

double BerCurve::side(double target, int dir, bool* capped) {
    double prev = ber(0);
    if (prev >= target) return 0.0;
    long imax = static_cast<long>(std::ceil(P_.ui / dt_));
    for (long i = 1; i <= imax; ++i) {
        double b = ber(dir * i);
        if (b >= target) {
            double lp = std::log10(std::max(prev, 1e-300)), lb = std::log10(b), lt = std::log10(target);
            double f = lb > lp ? (lt - lp) / (lb - lp) : 1.0;
            return (static_cast<double>(i - 1) + f) * dt_;
        }
        prev = b;
    }
    *capped = true;
    return static_cast<double>(imax) * dt_;
}

MarginResult compute_margin(const Params& P, const Controls& trained, const MarginOptions& o) {
    if (trained.dly_code < 0 || trained.dly_code >= kDelayCodes) throw Error("margin: delay code outside 0..127");
    for (double t : o.targets)
        if (!(t > 0 && t < 0.5)) throw Error("margin: a BER target must lie in (0, 0.5)");
    MarginResult r;
    for (double t : o.targets) {
        MarginAt a;
        a.target = t;
        r.at.push_back(a);
    }
    for (int i = 0; i < kBits; ++i)
        for (int p = 0; p < kPhases; ++p) {
            BerCurve c(P, trained, i, p, o.dt_ps);
            r.tau_ps[i][p] = c.tau();
            r.ber_trained[i][p] = c.ber(0);
            for (MarginAt& a : r.at) {
                bool cap = false;
                a.left[i][p] = c.side(a.target, -1, &cap);
                a.right[i][p] = c.side(a.target, +1, &cap);
                if (cap) a.capped = true;
                if (r.ber_trained[i][p] >= a.target) a.closed = true;
                if (a.left_bit < 0 || a.left[i][p] < a.left_ps) { a.left_ps = a.left[i][p]; a.left_bit = i; a.left_phase = p; }
                if (a.right_bit < 0 || a.right[i][p] < a.right_ps) { a.right_ps = a.right[i][p]; a.right_bit = i; a.right_phase = p; }
            }
        }
    for (MarginAt& a : r.at) {
        a.window_ps = a.left_ps + a.right_ps;
        a.margin_ui = 2 * std::min(a.left_ps, a.right_ps) / P.ui;
    }
    return r;
}

EyeFigure trained_eye(const Params& P, const Controls& trained, const Stimulus& s, int bit, long nbits, long skip,
                      bool with_offsets) {
    if (bit < 0 || bit >= kBits) throw Error("eye: bit " + std::to_string(bit) + " is outside 0..7");
    if (skip < 3 || nbits <= skip + 2) throw Error("eye: too few bits (skip at least 3, and some after it)");
    const double ui = P.ui;
    const BitControls& bc = trained.bit[static_cast<size_t>(bit)];
    // the bits of the three lines, to nbits + 8 (the last decided bits' precursors)
    long nall = nbits + 8;
    std::vector<int> d = pattern_bits(s.dq[static_cast<size_t>(bit)], nall);
    std::vector<int> a = pattern_bits(s.agg[static_cast<size_t>(bit)][0], nall);
    std::vector<int> b = pattern_bits(s.agg[static_cast<size_t>(bit)][1], nall);
    const double skew = P.skew_ps[bit];
    auto line = [&](const Pulse& R, const std::vector<int>& bits, double t0, double t) {
        long j0 = static_cast<long>(std::ceil((t - R.t_end - t0) / ui));
        long j1 = static_cast<long>(std::floor((t - R.t_begin - t0) / ui));
        j0 = std::max(j0, 0L);
        j1 = std::min(j1, nall - 1);
        double v = 0;
        for (long j = j0; j <= j1; ++j)
            if (bits[static_cast<size_t>(j)]) v += R.at(t - t0 - static_cast<double>(j) * ui);
        return v;
    };
    auto v = [&](double t) {
        return P.v_lo() + line(P.dq, d, P.t0 + skew, t) + line(P.xa, a, P.t0, t) + line(P.xb, b, P.t0, t);
    };
    std::vector<Instant> in;
    for (int p = 0; p < kPhases; ++p) {
        double inst = P.instant(trained.dly_code, p);
        double base = inst - skew;
        double tau = tau_in_window(base, ui, P.dq.t_peak);
        long off = std::lround((base - tau) / ui);   // decided bit = 2k + off
        for (long k = (skip - off) / 2 - 1; 2 * k + off < nbits; ++k) {
            long m = 2 * k + off;
            if (m < skip) continue;
            Instant x;
            x.t = P.t0 + 2 * ui * static_cast<double>(k) + inst;
            x.bit = m;
            x.phase = p;
            int h = 4 * d[static_cast<size_t>(m - 1)] + 2 * d[static_cast<size_t>(m - 2)] + d[static_cast<size_t>(m - 3)];
            x.slicer = slicer_of(bc, p, h);
            x.d = d[static_cast<size_t>(m)];
            x.vth = P.vref_v[static_cast<size_t>(bc.vref_code)] +
                    P.dac_mv[static_cast<size_t>(bc.dac[static_cast<size_t>(p)][static_cast<size_t>(x.slicer)])] * 1e-3 +
                    (with_offsets ? P.offset_v[bit][p][x.slicer] : 0.0);
            in.push_back(x);
        }
    }
    return measure_eye(in, v, ui);
}

}  // namespace chosel::link
