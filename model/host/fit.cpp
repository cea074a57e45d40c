// The least-squares fit of dc, h0, h1, h2, h3 to the clouds in reach of one phase (the second
// review, S1: the fit must determine every tap, or the phase is a scan_fail).
#include <cmath>

#include "host.h"

namespace chosel {
namespace host {

static const char* const kTapName[kTaps] = {"dc", "h0", "h1", "h2", "h3"};

// Row of the design matrix for cloud (h, b): the sign of each tap in its level.
static std::array<double, kTaps> signs(int h, int b) {
    int d1 = h >> 2 & 1, d2 = h >> 1 & 1, d3 = h & 1;
    return {1.0, 2.0 * b - 1, 2.0 * d1 - 1, 2.0 * d2 - 1, 2.0 * d3 - 1};
}

void check_cal(int phase, const CalCodes& cal) {
    for (int s = 0; s < kSlicers; ++s)
        if (cal[static_cast<size_t>(s)] < 1 || cal[static_cast<size_t>(s)] > 62)
            throw Error("phase " + std::to_string(phase) + ": calibration code " +
                        std::to_string(cal[static_cast<size_t>(s)]) + " of slicer " + std::to_string(s) +
                        " is outside 1..62 (a cal_fail): its offset is not known");
}

// The pivot threshold. The normal matrix N = A'A has integer entries (sums of products of +-1)
// and its diagonal is n, the number of clouds (at most 16). With diagonal pivoting the k-th
// pivot is the ratio of two leading principal minors of the permuted N: the upper one a
// positive integer (at least 1) when N has full rank, the lower one at most n^(k-1) (Hadamard).
// So every pivot of a full-rank N is at least n^-4, at least 16^-5 (about 1e-6) of the scale n,
// while a pivot that is zero in exact arithmetic comes out near 1e-15 of the scale. A pivot
// below 1e-9 of the scale (the largest diagonal entry) is taken as zero: three decades under
// the smallest true pivot and six over the rounding.
static constexpr double kPivotRel = 1e-9;

Fit fit_taps(int phase, const PhaseScan& scan, const CalCodes& cal, int vref_trained, const Tables& t) {
    if (phase < 0 || phase > 1) throw Error("phase " + std::to_string(phase) + " is not 0 or 1");
    check_tables(t);
    check_cal(phase, cal);
    if (vref_trained < 0 || vref_trained >= kCodes)
        throw Error("phase " + std::to_string(phase) + ": trained vref code " + std::to_string(vref_trained) +
                    " is outside 0..63");
    const std::string ph = "phase " + std::to_string(phase);

    // each cloud in reach becomes a level relative to the trained vref (mV):
    //   L = (vref(m) - vref(t)) + mid(centre) - mid(cal of the slicer that measured it)
    // mid(k) = (dac(k) + dac(k + 1)) / 2. The calibration code and the centre are both the largest
    // code whose threshold lies below the input (more than half of the decisions 1), so each
    // input lies in the interval above its code, taken at its middle (offset_mv); on an even
    // table the half steps cancel, and L = (vref(m) - vref(t)) + dac(centre) - dac(cal).
    Fit f;
    for (int c = 0; c < kClouds; ++c) {
        const ScanWord& w = scan[static_cast<size_t>(c)];
        if (!w.in_reach) continue;
        std::string cl = ph + " cloud " + std::to_string(c);
        if (!w.measured) throw ScanFail(cl + " is marked in reach but not measured");
        if (w.centre < 1 || w.centre > 62)
            throw ScanFail(cl + " is marked in reach with its centre at code " + std::to_string(w.centre) +
                           ", outside 1..62");
        if (w.slicer < 0 || w.slicer >= kSlicers || w.vref_code < 0 || w.vref_code >= kCodes)
            throw Error(cl + ": slicer or vref code out of range");
        Cloud k;
        k.c = c;
        k.h = c >> 1;
        k.b = c & 1;
        k.centre = w.centre;
        k.vref_code = w.vref_code;
        k.slicer = w.slicer;
        k.level_mv = (t.vref_v[static_cast<size_t>(w.vref_code)] - t.vref_v[static_cast<size_t>(vref_trained)]) * 1e3 +
                     offset_mv(w.centre, t) - offset_mv(cal[static_cast<size_t>(w.slicer)], t);
        f.clouds.push_back(k);
    }
    const int n = static_cast<int>(f.clouds.size());
    if (n < kTaps)
        throw ScanFail(ph + ": " + std::to_string(n) + " clouds in reach; the fit of dc, h0, h1, h2, h3 needs at least 5");

    // normal equations N x = r, N = A'A, r = A'L
    double N[kTaps][kTaps] = {}, r[kTaps] = {};
    for (const Cloud& k : f.clouds) {
        std::array<double, kTaps> a = signs(k.h, k.b);
        for (int i = 0; i < kTaps; ++i) {
            r[i] += a[static_cast<size_t>(i)] * k.level_mv;
            for (int j = 0; j < kTaps; ++j) N[i][j] += a[static_cast<size_t>(i)] * a[static_cast<size_t>(j)];
        }
    }
    double scale = 0;
    for (int i = 0; i < kTaps; ++i) scale = std::max(scale, N[i][i]);
    const double tol = kPivotRel * scale;

    // Gauss-Jordan with diagonal pivoting: each step takes the largest diagonal entry left (of
    // the remaining Schur complement, itself symmetric and positive semidefinite), normalises
    // its row and clears its column from every other row.
    bool pivot[kTaps] = {};
    int rank = 0;
    for (; rank < kTaps; ++rank) {
        int p = -1;
        for (int i = 0; i < kTaps; ++i)
            if (!pivot[i] && (p < 0 || N[i][i] > N[p][p])) p = i;
        if (!(N[p][p] > tol)) break;
        pivot[p] = true;
        double d = N[p][p];
        for (int j = 0; j < kTaps; ++j) N[p][j] /= d;
        r[p] /= d;
        for (int i = 0; i < kTaps; ++i) {
            if (i == p || N[i][p] == 0) continue;
            double m = N[i][p];
            for (int j = 0; j < kTaps; ++j) N[i][j] -= m * N[p][j];
            r[i] -= m * r[p];
        }
    }
    if (rank < kTaps) {
        // Each free tap gives a direction along which the levels do not change: v_free = 1,
        // v_pivot = -N[pivot][free]. A tap with a part in any such direction is undetermined.
        bool undet[kTaps] = {};
        std::string dirs;
        for (int fr = 0; fr < kTaps; ++fr) {
            if (pivot[fr]) continue;
            double v[kTaps], big = 0;
            for (int i = 0; i < kTaps; ++i) {
                v[i] = i == fr ? 1.0 : pivot[i] ? -N[i][fr] : 0.0;
                if (std::fabs(v[i]) > std::fabs(big)) big = v[i];
            }
            dirs += dirs.empty() ? "(" : ", (";
            for (int i = 0; i < kTaps; ++i) {
                v[i] /= big;
                if (std::fabs(v[i]) < 1e-9) v[i] = 0;
                if (v[i] != 0) undet[i] = true;
                dirs += (i ? " " : "") + fmt("%.3g", v[i]);
            }
            dirs += ")";
        }
        std::string names;
        for (int i = 0; i < kTaps; ++i)
            if (undet[i]) names += std::string(names.empty() ? "" : ", ") + kTapName[i];
        throw ScanFail(ph + ": the normal matrix of the fit has rank " + std::to_string(rank) + " of 5 over " +
                       std::to_string(n) + " clouds in reach; " + names +
                       " not determined (the levels do not change along (dc h0 h1 h2 h3) = " + dirs + ")");
    }
    for (int i = 0; i < kTaps; ++i) f.taps_mv[static_cast<size_t>(i)] = r[i];

    double ss = 0;
    for (const Cloud& k : f.clouds) {
        std::array<double, kTaps> a = signs(k.h, k.b);
        double model = 0;
        for (int i = 0; i < kTaps; ++i) model += a[static_cast<size_t>(i)] * f.taps_mv[static_cast<size_t>(i)];
        ss += (k.level_mv - model) * (k.level_mv - model);
    }
    f.rms_mv = std::sqrt(ss / n);
    return f;
}

std::array<double, kHist> isi_levels_mv(const Fit& f) {
    std::array<double, kHist> L{};
    for (int h = 0; h < kHist; ++h) {
        std::array<double, kTaps> a = signs(h, 0);
        L[static_cast<size_t>(h)] = f.taps_mv[0] + a[2] * f.taps_mv[2] + a[3] * f.taps_mv[3] + a[4] * f.taps_mv[4];
    }
    return L;
}

}  // namespace host
}  // namespace chosel
