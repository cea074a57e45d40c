// isi: the pulse response, its cursors at a sampling phase, the ISI levels of the eight
// histories and the predicted worst-case eye.
//
//   p(t)  = v(din)(T_p + t) - v_lo       for a single 1 bit launched at T_p in a stream of 0s,
//                                        v_lo the all-0 level just before T_p
//   h_k   = p(tau + k UI),               k = -2 .. K  (K up to the window's end, at most 40)
//   L_h   = v_lo + h_0/2 + d1 h_1 + d2 h_2 + d3 h_3 + (sum of h_k over k<0 and k>3)/2
//   eye   = h_0 - D(8, M) - sum over k<0 and k>3 of |h_k|
#pragma once
#include <array>
#include <vector>

#include "wave.h"

namespace chosel {

constexpr int kPre = 2;         // precursors h_-2, h_-1
constexpr int kMaxPost = 40;    // last cursor kept
constexpr int kTaps = 3;        // h_1..h_3 are cancelled by the loop-unrolled DFE

// A pulse (or crosstalk pulse) response cut from a record: p(t) on [t_begin, t_end], t in ps
// from the launch, zero outside. Held resampled on a uniform grid of kPulseStep ps (the
// record interpolated linearly), so that the model's sums over many bits look it up directly.
constexpr double kPulseStep = 0.25;

struct Pulse {
    double launch = 0;          // T_p in the record (ps)
    double v_lo = 0;            // all-0 level (V)
    double t_begin = 0, t_end = 0;
    double t_peak = 0;          // time of the largest p (ps from launch)
    std::vector<double> s;      // p(t_begin + i kPulseStep)
    double at(double t) const;  // p(t), 0 outside [t_begin, t_end]
    double tail() const;        // largest |p| over the window's last ns (V): has it decayed?
};

// Cuts a response from `din`: v_lo is the mean over the second UI before the launch (the
// driver's edge starts at most half a UI before it, and a channel of no delay would show it
// at once, so the UI just before is not all-0). The window opens 4 UI before the launch (or
// at the record's start) and closes at `window_end` (ps in the record: the next launch in the
// same record, or the record's end) or 41.5 UI after the peak, whichever comes first: the
// model uses p as far as its last cursor, h_40, and a little beyond.
Pulse cut_pulse(const Signal& din, double launch, double window_end, double ui);

struct Cursors {
    double tau = 0;             // sampling phase after the launch (ps)
    std::vector<double> h;      // h[k + kPre] = h_k, k = -2 .. K (V)
    int K() const { return static_cast<int>(h.size()) - kPre - 1; }
    double at(int k) const { return h[static_cast<size_t>(k + kPre)]; }
    double sum() const;                 // sum of all h_k
    double residual() const;            // sum of h_k over k<0 and k>3
    double residual_abs() const;        // sum of |h_k| over k<0 and k>3
};

// h_k = p(tau + k UI) for k = -2 .. K, K = min(40, the last k inside the window). Fewer than
// three post-cursors, or a precursor before the window, is an Error.
Cursors sample_cursors(const Pulse& p, double tau, double ui);

// L_h for h = 0..7 (absolute volts).
std::array<double, 8> isi_levels(const Cursors& c, double v_lo);

// Reduces a delay d (ps from a launch) modulo UI into [t_peak - UI/2, t_peak + UI/2).
double tau_in_window(double d, double ui, double t_peak);

// Predicted worst-case noiseless eye (V): h_0 - largest span - sum of |h_k|, k<0 and k>3.
double predicted_eye(const Cursors& c, double max_span);

}  // namespace chosel
