// margin: the timing margin of a trained state from the BER expression of "Equalizer Design and
// Performance Trade-Offs in ADC-Based Serial Links" (Section II-B, equation 2), with the jitter
// folded in, and the noiseless composite eye of a trained bit.
//
// For DQ bit i and phase p, with the sampling instant moved by delta from the trained one
// (T_m + tau, tau the trained instant less bit m's launch, in the UI around the pulse's peak):
//   h_k = p(tau + delta + k UI)   (k = 0 the bit decided, 1..3 the DFE's taps)
//   residual r = sum over k < 0 and k > 3 of d_{m-k} h_k  +  sum_n a_n xa(.) + sum_n b_n xb(.)
//              (precursors, post-cursors past the third, both aggressors' crosstalk at the
//              same instant), every bit 0 or 1 with equal odds and independent
//   cloud (h, b), h = 4 d1 + 2 d2 + d3:  L(h, b) = v_lo + b h_0 + d1 h_1 + d2 h_2 + d3 h_3
//   threshold of history h:  T_h = vref(code) + dac(code of slicer s(h)) + offset(i, p, s(h))
//   equation 2, the average over the bits of the pattern of the Gaussian tail of each bit's
//   distance to its history's threshold over the noise sigma:
//     BER_v(delta) = 1/16 sum over (h, b) of  E_r[ Q( (2b - 1) (L(h, b) + r - T_h) / sigma_n ) ]
//   jitter:  BER(delta) = E_J[ BER_v(delta + J) ],  J = RJ N(0, rj) + DJ (+-dj_pp/2, equal odds)
// The left and right sides run from delta = 0 to where BER reaches the target, log10 BER
// interpolated linearly in time between the points of the grid. The byte's left is the smallest
// left over bits and phases, its right likewise; margin_ui = 2 min(left, right) / UI (R4), the
// window = left + right. Phase 1's instant carries the phase error (phase_err_extra).
//
// Numerics: the residual's distribution on a voltage grid of sigma_n / 8 (each cursor's two
// outcomes convolved in turn, a value between grid points split linearly between its two
// neighbours, which keeps the mean and moves no probability by more than one step); BER_v is set
// to 0 where every cloud lies more than 12 sigma_n beyond its threshold for every residual
// (Q(12) = 1.8e-33); the time grid is dt (0.5 ps, or a little less so that dj_pp/2 is a whole
// number of steps), BER_v taken constant over each step and each step's probability of RJ exact
// (differences of Q), RJ cut at 9 rj (Q(9) = 1.1e-19).
#pragma once
#include <vector>

#include "eye.h"
#include "link.h"
#include "params.h"

namespace chosel::link {

struct MarginOptions {
    std::vector<double> targets{1e-12, 1e-15};
    double dt_ps = 0.5;
};

struct MarginAt {
    double target = 0;
    double left_ps = 0, right_ps = 0;   // the byte's
    int left_bit = -1, left_phase = -1, right_bit = -1, right_phase = -1;
    double window_ps = 0;               // left + right
    double margin_ui = 0;               // 2 min(left, right) / UI
    double left[kBits][kPhases] = {}, right[kBits][kPhases] = {};
    bool closed = false;   // some bit and phase is at or above the target at the trained instant
    bool capped = false;   // some side reached the search's end, 1 UI, below the target
};

struct MarginResult {
    std::vector<MarginAt> at;           // one a target
    double ber_trained[kBits][kPhases] = {};
    double tau_ps[kBits][kPhases] = {}; // trained instant less the decided bit's launch
};

// The BER of one bit and phase against delta, memoised on the grid.
class BerCurve {
public:
    BerCurve(const Params& P, const Controls& trained, int bit, int phase, double dt_ps);
    double dt() const { return dt_; }
    double tau() const { return tau_; }
    double voltage_ber(double delta_ps) const;   // BER_v, computed afresh
    double ber(long i);                          // BER at delta = i dt
    // Distance from delta = 0 to the target on the side dir (+1 right, -1 left); 0 if the
    // trained instant is at or above it; *capped if 1 UI is reached below it.
    double side(double target, int dir, bool* capped);

private:
    double vber(long i);   // BER_v at i dt, memoised
    const Params& P_;
    int bit_, phase_;
    double tau_ = 0, dt_ = 0;
    long dj_steps_ = 0, kmax_ = 0, span_ = 0;
    std::vector<double> w_;         // RJ step probabilities, k = -kmax .. kmax
    std::vector<double> memo_;      // BER_v at (i + span) dt; NaN until computed
    double thr_[8] = {};            // T_h
};

MarginResult compute_margin(const Params& P, const Controls& trained, const MarginOptions& o = MarginOptions());

// The noiseless composite eye of DQ bit `bit` as the lane's eye figures define it: at the trained
// instants of both phases (no jitter), over the bits skip .. nbits - 1 of its pattern with its
// aggressors, each bit against the threshold of the slicer that its history (the bits sent) is
// assigned to: vref + DAC value, and the slicer's offset when with_offsets.
EyeFigure trained_eye(const Params& P, const Controls& trained, const Stimulus& s, int bit, long nbits = 2 * 127 + 16,
                      long skip = 3, bool with_offsets = false);

}  // namespace chosel::link
