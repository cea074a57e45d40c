// eye: the composite eye at the slicer inputs, each bit against the threshold of the slicer
// its history is assigned to, from the lane's transistor run and from the model.
//
//   instants  t_s: rising crossings of clk0 (phase 0) and clk1 (phase 1) at vdd/2
//   bit       m = round((t_s - tau_p - T0) / UI)
//   margin    s_m (v(din)(t_s + delta) - vth_m),   s_m = +1 for a 1, -1 for a 0
//   height    min over 1-bits + min over 0-bits of the margin at delta = 0
//   width     the widest interval of common offsets delta containing 0 in which every margin
//             stays above 0: scanned in 1 ps steps, its ends placed by linear interpolation of
//             the worst margin between the last step inside and the first outside; 0 when a bit
//             is on the wrong side at delta = 0
//   model     v(t) = v_lo + sum_j d_j p(t - T_j) (+ the aggressors' bits through their
//             crosstalk responses), against vth = vref + DAC value of the assigned slicer
#pragma once
#include <functional>
#include <string>
#include <vector>

namespace chosel {

struct Instant {
    double t = 0;        // sampling instant (ps)
    long bit = 0;        // m
    int phase = 0;
    int slicer = 0;      // assigned slicer of the bit's history
    int d = 0;           // the bit sent
    double vth = 0;      // threshold of the run (V)
};

struct EyeFigure {
    double height_mv = 0;
    double width_ui = 0;
    double left_ps = 0, right_ps = 0;   // ends of the open interval (left <= 0 <= right)
    bool capped = false;                // the scan reached +-1 UI without closing
};

// Eye of the instants with the waveform v(t) (V), t in ps. Fewer than two instants, or no 1 or
// no 0 among them, is an Error.
EyeFigure measure_eye(const std::vector<Instant>& in, const std::function<double(double)>& v, double ui);

// A run may be made of several windows of one stream, each its own record (simulated side by
// side); each window lists its record, its bits sent (and the aggressors') and how many of its
// first bits are skipped. The eye is taken over the instants of all windows together.
struct EyeWindow {
    std::string wave, sent, sent_aga, sent_agb;
    long skip = 3;
};

struct EyeOptions {
    std::vector<EyeWindow> windows;
    std::string codes, dump;
    double vdd = 0;
    long min_bits = 16;     // over all windows
    std::string pulse;
    double tp = -1, ta = -1, tb = -1;
};

struct EyeResult {
    EyeFigure lane, model;
    bool with_model = false;
    long bits = 0;
};

// Splits a comma-separated option into one entry a window (an empty option gives none).
std::vector<std::string> split_list(const std::string& s);

EyeResult compute_eye(const EyeOptions& o);
// Prints the figures on stdout; returns the exit status (1 when an error ratio is undefined).
int run_eye(const EyeOptions& o);

}  // namespace chosel
