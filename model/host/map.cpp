// From four placed thresholds to DAC codes and an assignment, through the slicers' offsets
// (the design review, R7: a threshold beyond the DAC's reach is refused, never wrapped).
#include <algorithm>
#include <cmath>
#include <numeric>

#include "host.h"

namespace chosel {
namespace host {

// The calibration keeps a trial bit when the slicer decides 1 with din on vref, that is when the
// trial code's threshold lies below vref: it ends at the largest such code, cal. The DAC value
// that puts the trip on vref lies between dac(cal) and dac(cal + 1); the host takes the middle,
// half a step above dac(cal), so the error is within half a step either way (the design
// review, U3). cal is in 1..62 (check_cal), so cal + 1 is a code.
double offset_mv(int cal, const Tables& t) {
    if (cal < 1 || cal > 62) throw Error("offset_mv: code " + std::to_string(cal) + " outside 1..62");
    return (t.dac_mv[static_cast<size_t>(cal)] + t.dac_mv[static_cast<size_t>(cal + 1)]) / 2;
}

Mapping map_groups(int phase, const Placement& pl, const CalCodes& cal, const Tables& t) {
    if (phase < 0 || phase > 1) throw Error("phase " + std::to_string(phase) + " is not 0 or 1");
    check_tables(t);
    check_cal(phase, cal);
    const std::string ph = "phase " + std::to_string(phase);
    if (pl.M != kSlicers || pl.threshold.size() != static_cast<size_t>(kSlicers) ||
        pl.group_of.size() != static_cast<size_t>(kHist))
        throw Error(ph + ": a placement of " + std::to_string(pl.M) + " groups; the mapping needs 4 of 8 histories");
    for (int h = 0; h < kHist; ++h)
        if (pl.group_of[static_cast<size_t>(h)] < 0 || pl.group_of[static_cast<size_t>(h)] >= kSlicers)
            throw Error(ph + ": history " + std::to_string(h) + " has no group");

    // The correction of slicer s is its zero-offset DAC value, the middle of the interval that
    // the calibration ends in (offset_mv): its threshold at code c is dac(c) - that.
    // Slicers in ascending correction (equal corrections by slicer number); group g (ascending
    // thresholds) takes the (3 - g)-th, so the top group gets the most negative correction.
    // Pairing ascending thresholds with descending corrections gives the least largest and the
    // greatest smallest T + dac(cal_s) of any pairing, so no other pairing stays in reach when
    // this one does not.
    std::array<double, kSlicers> corr{};
    for (int s = 0; s < kSlicers; ++s) corr[static_cast<size_t>(s)] = offset_mv(cal[static_cast<size_t>(s)], t);
    std::array<int, kSlicers> by_corr{};
    std::iota(by_corr.begin(), by_corr.end(), 0);
    std::stable_sort(by_corr.begin(), by_corr.end(),
                     [&](int a, int b) { return corr[static_cast<size_t>(a)] < corr[static_cast<size_t>(b)]; });

    // a code's reach ends half a step past code 0 and past code 63
    const double lo = t.dac_mv[0] - (t.dac_mv[1] - t.dac_mv[0]) / 2;
    const double hi = t.dac_mv[kCodes - 1] + (t.dac_mv[kCodes - 1] - t.dac_mv[kCodes - 2]) / 2;

    Mapping m;
    for (int g = 0; g < kSlicers; ++g) {
        const int s = by_corr[static_cast<size_t>(kSlicers - 1 - g)];
        const double c_s = corr[static_cast<size_t>(s)];
        const double T = pl.threshold[static_cast<size_t>(g)] * 1e3;
        if (!finite(T)) throw Error(ph + " group " + std::to_string(g) + ": threshold is not finite");
        const double target = T + c_s;   // the DAC value that puts slicer s's trip at T
        if (target < lo || target > hi)
            throw PlaceFail(ph + " group " + std::to_string(g) + " threshold " + fmt("%.2f", T) +
                            " mV is beyond the reach of slicer " + std::to_string(s) + " (calibration code " +
                            std::to_string(cal[static_cast<size_t>(s)]) + ", correction " + fmt("%.2f", c_s) +
                            " mV): " + fmt("%.2f", lo - c_s) + " to " + fmt("%.2f", hi - c_s) +
                            " mV, half a step past codes 0 and 63");
        int best = 0;   // nearest code; of two as near, the lower
        for (int c = 1; c < kCodes; ++c)
            if (std::fabs(t.dac_mv[static_cast<size_t>(c)] - target) < std::fabs(t.dac_mv[static_cast<size_t>(best)] - target))
                best = c;
        m.slicer_of_group[static_cast<size_t>(g)] = s;
        m.threshold_mv[static_cast<size_t>(g)] = T;
        m.dac_code[static_cast<size_t>(s)] = best;
        m.placed_mv[static_cast<size_t>(s)] = t.dac_mv[static_cast<size_t>(best)] - c_s;
    }
    for (int h = 0; h < kHist; ++h) {
        int s = m.slicer_of_group[static_cast<size_t>(pl.group_of[static_cast<size_t>(h)])];
        m.slicer_of_h[static_cast<size_t>(h)] = s;
        m.asgn = static_cast<uint16_t>(m.asgn | s << (2 * h));
    }
    return m;
}

static std::vector<double> volts(const std::array<double, kHist>& mv) {
    std::vector<double> v;
    for (double x : mv) v.push_back(x / 1e3);
    return v;
}

Mapping preset(int phase, const std::array<double, kHist>& levels_mv, const CalCodes& cal, const Tables& t) {
    return map_groups(phase, place_thresholds(volts(levels_mv), kSlicers), cal, t);
}

RetryPreset retry_preset(int phase, const std::array<double, kHist>& levels_mv, const CalCodes& cal,
                         int vref_code, const Tables& t, double scale, double cm_lo, double cm_hi) {
    if (vref_code < 0 || vref_code >= kCodes)
        throw Error("retry preset: vref code " + std::to_string(vref_code) + " outside 0..63");
    if (!finite(scale) || scale < 0 || scale > 1)
        throw Error("retry preset: scale " + fmt("%.4f", scale) + " outside 0..1");
    if (!finite(cm_lo) || !finite(cm_hi) || !(cm_lo < cm_hi))
        throw Error("retry preset: the common-mode range " + fmt("%.4f", cm_lo) + " to " + fmt("%.4f", cm_hi) +
                    " V is not a range");
    const Placement full = place_thresholds(volts(levels_mv), kSlicers);
    const double v = t.vref_v[static_cast<size_t>(vref_code)];
    std::string worst;
    for (int n = 8; n >= 0; --n) {
        RetryPreset r;
        r.scale = scale * n / 8;
        Placement pl = full;
        for (double& x : pl.threshold) x *= r.scale;
        r.map = map_groups(phase, pl, cal, t);
        bool inside = true;
        for (int s = 0; s < kSlicers; ++s) {
            const double cm = v + t.dac_mv[static_cast<size_t>(r.map.dac_code[static_cast<size_t>(s)])] / 1e3;
            r.cm_v[static_cast<size_t>(s)] = cm;
            if (cm < cm_lo || cm > cm_hi) {
                inside = false;
                worst = "slicer " + std::to_string(s) + " at code " + std::to_string(r.map.dac_code[static_cast<size_t>(s)]) +
                        " sits at " + fmt("%.4f", cm) + " V";
            }
        }
        if (inside) return r;
    }
    throw PlaceFail("phase " + std::to_string(phase) + ": retry at vref code " + std::to_string(vref_code) + " (" +
                    fmt("%.4f", v) + " V): with every threshold on vref, " + worst + ", outside the tested " +
                    fmt("%.2f", cm_lo) + " to " + fmt("%.2f", cm_hi) + " V");
}

PhasePlace place_phase(int phase, const PhaseScan& scan, const CalCodes& cal, int vref_trained, const Tables& t) {
    return place_phase(phase, scan, cal, vref_trained, t, 0.0);
}

PhasePlace place_phase(int phase, const PhaseScan& scan, const CalCodes& cal, int vref_trained, const Tables& t,
                       double vref_shift_mv) {
    if (!finite(vref_shift_mv)) throw Error("phase " + std::to_string(phase) + ": vref shift is not finite");
    PhasePlace r;
    r.fit = fit_taps(phase, scan, cal, vref_trained, t);
    std::array<double, kHist> L = isi_levels_mv(r.fit);
    for (double& x : L) x -= vref_shift_mv;
    try {
        r.pl = place_thresholds(volts(L), kSlicers);
    } catch (const Error& e) {
        throw ScanFail("phase " + std::to_string(phase) + ": the fitted ISI levels are refused: " + e.what());
    }
    r.map = map_groups(phase, r.pl, cal, t);
    return r;
}

VrefMove recentre_vref(double dc_mv, int vref_trained, const Tables& t) {
    if (!finite(dc_mv)) throw Error("recentre_vref: dc is not finite");
    if (vref_trained < 0 || vref_trained >= kCodes)
        throw Error("recentre_vref: vref code " + std::to_string(vref_trained) + " outside 0..63");
    const double want = t.vref_v[static_cast<size_t>(vref_trained)] + dc_mv * 1e-3;
    int best = 0;
    for (int c = 1; c < kCodes; ++c)
        if (std::fabs(t.vref_v[static_cast<size_t>(c)] - want) < std::fabs(t.vref_v[static_cast<size_t>(best)] - want)) best = c;
    VrefMove m;
    m.code = best;
    m.shift_mv = (t.vref_v[static_cast<size_t>(best)] - t.vref_v[static_cast<size_t>(vref_trained)]) * 1e3;
    return m;
}

}  // namespace host
}  // namespace chosel
