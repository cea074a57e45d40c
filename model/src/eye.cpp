#include "eye.h"

#include <array>
#include <cmath>
#include <cstdio>
#include <iostream>
#include <map>

#include "codes.h"
#include "isi.h"
#include "stim.h"
#include "util.h"
#include "wave.h"

namespace chosel {

static double worst_margin(const std::vector<Instant>& in, const std::function<double(double)>& v,
                           double delta, const std::vector<double>& vth) {
    double w = 0;
    for (size_t i = 0; i < in.size(); ++i) {
        double s = in[i].d ? 1.0 : -1.0;
        double m = s * (v(in[i].t + delta) - vth[i]);
        if (i == 0 || m < w) w = m;
    }
    return w;
}

// Open end of the eye on one side: step 1 ps from 0 until the worst margin is no longer above
// 0, then interpolate between the last two steps. Capped at 1 UI.
static double scan_side(const std::vector<Instant>& in, const std::function<double(double)>& v,
                        const std::vector<double>& vth, double dir, double ui, bool* capped) {
    double prev = worst_margin(in, v, 0, vth);
    int cap = static_cast<int>(std::floor(ui));
    for (int k = 1; k <= cap; ++k) {
        double w = worst_margin(in, v, dir * k, vth);
        if (w <= 0) return (k - 1) + prev / (prev - w);
        prev = w;
    }
    *capped = true;
    return cap;
}

EyeFigure measure_eye(const std::vector<Instant>& in, const std::function<double(double)>& v, double ui) {
    if (in.size() < 2) throw Error("fewer than two sampled bits");
    std::vector<double> vth;
    bool one = false, zero = false;
    double min1 = 0, min0 = 0;
    for (const Instant& s : in) {
        vth.push_back(s.vth);
        double m = v(s.t) - s.vth;
        if (s.d) { min1 = one ? std::min(min1, m) : m; one = true; }
        else { min0 = zero ? std::min(min0, -m) : -m; zero = true; }
    }
    if (!one || !zero) throw Error("the sampled bits hold no " + std::string(one ? "0" : "1"));
    EyeFigure f;
    f.height_mv = (min1 + min0) * 1e3;
    if (worst_margin(in, v, 0, vth) <= 0) return f;   // a bit on the wrong side: width 0
    f.right_ps = scan_side(in, v, vth, +1, ui, &f.capped);
    f.left_ps = -scan_side(in, v, vth, -1, ui, &f.capped);
    f.width_ui = (f.right_ps - f.left_ps) / ui;
    return f;
}

// The model's waveform: v_lo + sum of the responses of the bits of each line sent.
struct ModelLine {
    Pulse resp;
    Sent sent;
};

static double model_v(const std::vector<ModelLine>& lines, double v_lo, double t) {
    double v = v_lo;
    for (const ModelLine& L : lines) {
        // bits j with t - T_j inside the response's window
        long j0 = static_cast<long>(std::ceil((t - L.resp.t_end - L.sent.t0) / L.sent.ui));
        long j1 = static_cast<long>(std::floor((t - L.resp.t_begin - L.sent.t0) / L.sent.ui));
        if (j0 < 0) j0 = 0;
        if (j1 >= static_cast<long>(L.sent.bits.size())) j1 = static_cast<long>(L.sent.bits.size()) - 1;
        for (long j = j0; j <= j1; ++j)
            if (L.sent.bits[static_cast<size_t>(j)]) v += L.resp.at(t - L.sent.launch(j));
    }
    return v;
}

// The lane record's columns that the eye reads.
struct LaneRecord {
    Signal din;
    Signal clk[2];
    std::vector<Signal> th;   // xs0..xs7: phase 0's slicers 0..3, then phase 1's
    explicit LaneRecord(const Table& tb)
        : din(tb.signal("v(xlane.din)")), clk{tb.signal("v(xlane.clk0)"), tb.signal("v(xlane.clk1)")} {
        for (int k = 0; k < 8; ++k) th.push_back(tb.signal("v(xlane.xs" + std::to_string(k) + ".th)"));
        tb.signal("v(xlane.vref)");   // required: the run must record the trained vref
    }
};

// Instants of both phases, each with its bit, the slicer its history is assigned to and that
// slicer's threshold in the run. Every bit from the first sampled to the last must have one
// instant, of alternating phases (R12: a missing crossing names the bit).
static std::vector<Instant> sample_instants(const LaneRecord& lane, const CodesReport& codes, const Sent& sent,
                                            const EyeWindow& w, const EyeOptions& o) {
    const double ui = sent.ui;
    std::vector<Instant> in;
    std::map<long, int> phase_of_bit;
    long outside = 0;
    for (int ph = 0; ph < 2; ++ph) {
        std::vector<double> xs = rising_crossings(lane.clk[ph], o.vdd / 2, 0.1 * o.vdd);
        if (xs.empty()) throw Error("no rising crossing of clk" + std::to_string(ph) + " at vdd/2 in " + w.wave);
        std::array<int, 8> slicer_of_h = codes.slicer_of_h(ph);
        double tau = codes.tau(ph);
        for (double t : xs) {
            double x = (t - tau - sent.t0) / ui;
            long m = std::lround(x);                       // m = round((t_s - tau_p - T0) / UI)
            if (m < w.skip || m >= static_cast<long>(sent.bits.size())) continue;
            if (!lane.din.covers(t - ui) || !lane.din.covers(t + ui)) { ++outside; continue; }
            if (std::fabs(x - static_cast<double>(m)) > 0.25)
                std::cerr << "chosel eye: note: clk" << ph << " at " << fmt("%.1f", t) << " ps is "
                          << fmt("%.2f", x - static_cast<double>(m)) << " UI from bit " << m << "'s phase\n";
            if (phase_of_bit.count(m))
                throw Error("bit " + std::to_string(m) + " is sampled twice (phases " + std::to_string(phase_of_bit[m]) +
                            " and " + std::to_string(ph) + ")");
            phase_of_bit[m] = ph;
            Instant s;
            s.t = t;
            s.bit = m;
            s.phase = ph;
            int h = 4 * sent.bit(m - 1) + 2 * sent.bit(m - 2) + sent.bit(m - 3);
            s.slicer = slicer_of_h[static_cast<size_t>(h)];
            s.d = sent.bit(m);
            s.vth = lane.th[static_cast<size_t>(4 * ph + s.slicer)].at(t);
            in.push_back(s);
        }
    }
    if (in.empty()) throw Error("no instant samples a sent bit after the first " + std::to_string(w.skip) + " in " + w.wave);
    long first = phase_of_bit.begin()->first, last = phase_of_bit.rbegin()->first;
    for (long m = first; m <= last; ++m)
        if (!phase_of_bit.count(m)) throw Error("no clock crossing samples bit " + std::to_string(m));
    for (long m = first + 1; m <= last; ++m)
        if (phase_of_bit[m] == phase_of_bit[m - 1])
            throw Error("bits " + std::to_string(m - 1) + " and " + std::to_string(m) + " are both sampled by phase " +
                        std::to_string(phase_of_bit[m]) + ": the phases do not alternate");
    if (static_cast<long>(in.size()) < o.min_bits)
        throw Error("only " + std::to_string(in.size()) + " bits sampled, fewer than " + std::to_string(o.min_bits));
    std::cerr << "chosel eye: " << w.wave << ": " << in.size() << " bits " << first << ".." << last << " sampled";
    if (outside) std::cerr << ", " << outside << " instants too near the record's ends left out";
    std::cerr << '\n';
    return in;
}

static void write_dump(const std::string& path, const std::vector<Instant>& in,
                       const std::function<double(double)>& din, double ui) {
    std::FILE* f = std::fopen(path.c_str(), "w");
    if (!f) throw Error("cannot write " + path);
    std::fprintf(f, "offset_ps,v_minus_vth_mv,bit,phase\n");
    for (const Instant& s : in)
        for (double d = -ui; d <= ui; d += 5.0)
            std::fprintf(f, "%.1f,%.4f,%d,%d\n", d, (din(s.t + d) - s.vth) * 1e3, s.d, s.phase);
    if (std::fclose(f) != 0) throw Error("failed writing " + path);
}

// Windows share one time axis, each shifted by k x kWindowGap (every record is far shorter).
static constexpr double kWindowGap = 1e7;   // ps
static size_t window_of(double t, size_t n) {
    long k = static_cast<long>(std::floor(t / kWindowGap));
    if (k < 0 || k >= static_cast<long>(n)) throw Error("an instant lies outside every window");
    return static_cast<size_t>(k);
}

// The model's noiseless eye at the same instants: v_model(t) from the pulse record's
// responses and the bits sent in each window, thresholds vref + DAC value of each assigned slicer.
static EyeFigure model_eye(std::vector<Instant> in, const CodesReport& codes, const std::vector<Sent>& sents,
                           const EyeOptions& o) {
    if (o.tp < 0) throw Error("--pulse needs --pulse-launch-ps");
    if (o.tb >= 0 && o.ta < 0) throw Error("--agb-launch-ps needs --aga-launch-ps");
    const double ui = sents[0].ui;
    Signal pdin = Table::read(o.pulse).signal("v(xlane.din)");
    Pulse dq = cut_pulse(pdin, o.tp, o.ta >= 0 ? o.ta : pdin.end(), ui);
    std::vector<std::vector<ModelLine>> lines(o.windows.size());
    for (size_t k = 0; k < o.windows.size(); ++k) {
        const EyeWindow& w = o.windows[k];
        if (!w.sent_aga.empty() && o.ta < 0) throw Error("--sent-aga needs --aga-launch-ps");
        if (!w.sent_agb.empty() && o.tb < 0) throw Error("--sent-agb needs --agb-launch-ps");
        lines[k].push_back({dq, sents[k]});
        if (!w.sent_aga.empty())
            lines[k].push_back({cut_pulse(pdin, o.ta, o.tb >= 0 ? o.tb : pdin.end(), ui), read_sent(w.sent_aga)});
        if (!w.sent_agb.empty()) lines[k].push_back({cut_pulse(pdin, o.tb, pdin.end(), ui), read_sent(w.sent_agb)});
        if (o.ta >= 0 && w.sent_aga.empty()) std::cerr << "chosel eye: note: no --sent-aga, the model leaves aggressor A out\n";
        if (o.tb >= 0 && w.sent_agb.empty()) std::cerr << "chosel eye: note: no --sent-agb, the model leaves aggressor B out\n";
    }
    double v_lo = dq.v_lo;
    double vref = codes.vref_v();
    std::array<double, kSlicers> dac[2] = {codes.dac_mv(0), codes.dac_mv(1)};
    for (Instant& s : in) s.vth = vref + dac[s.phase][static_cast<size_t>(s.slicer)] * 1e-3;
    return measure_eye(in, [&](double t) {
        size_t k = window_of(t, lines.size());
        return model_v(lines[k], v_lo, t - static_cast<double>(k) * kWindowGap);
    }, ui);
}

// Splits a comma-separated option into one entry a window (an empty option gives none).
std::vector<std::string> split_list(const std::string& s) {
    std::vector<std::string> out;
    if (s.empty()) return out;
    size_t a = 0;
    while (true) {
        size_t b = s.find(',', a);
        out.push_back(s.substr(a, b == std::string::npos ? std::string::npos : b - a));
        if (b == std::string::npos) break;
        a = b + 1;
    }
    for (const std::string& x : out)
        if (x.empty()) throw Error("an empty entry in the list '" + s + "'");
    return out;
}

EyeResult compute_eye(const EyeOptions& o) {
    if (!(o.vdd > 0) || !finite(o.vdd)) throw Error("--vdd must be a positive number");
    if (o.windows.empty()) throw Error("no window to measure");
    CodesReport codes = CodesReport::read(o.codes);
    std::vector<Sent> sents;
    std::vector<LaneRecord> lanes;
    std::vector<Instant> in;
    for (size_t k = 0; k < o.windows.size(); ++k) {
        const EyeWindow& w = o.windows[k];
        if (w.skip < 0) throw Error("--skip-bits must not be negative");
        sents.push_back(read_sent(w.sent));
        const Sent& sent = sents.back();
        if (std::fabs(codes.ui() - sent.ui) > 0.01)
            throw Error("the codes report's UI " + fmt("%.4f", codes.ui()) + " ps differs from the bits sent in " + w.sent +
                        ", " + fmt("%.4f", sent.ui) + " ps");
        lanes.emplace_back(Table::read(w.wave));
        EyeOptions one = o;
        one.min_bits = 2;
        std::vector<Instant> ink = sample_instants(lanes.back(), codes, sent, w, one);
        for (Instant& s : ink) s.t += static_cast<double>(k) * kWindowGap;
        in.insert(in.end(), ink.begin(), ink.end());
    }
    if (static_cast<long>(in.size()) < o.min_bits)
        throw Error("only " + std::to_string(in.size()) + " bits sampled in all, fewer than " + std::to_string(o.min_bits));
    auto din = [&](double t) {
        size_t k = window_of(t, lanes.size());
        return lanes[k].din.at(t - static_cast<double>(k) * kWindowGap);
    };
    EyeResult r;
    r.bits = static_cast<long>(in.size());
    r.lane = measure_eye(in, din, sents[0].ui);
    if (!o.dump.empty()) write_dump(o.dump, in, din, sents[0].ui);
    if (o.pulse.empty()) return r;
    r.model = model_eye(in, codes, sents, o);
    r.with_model = true;
    return r;
}

int run_eye(const EyeOptions& o) {
    EyeResult r = compute_eye(o);
    std::printf("eye_height_mv = %.3f\n", r.lane.height_mv);
    std::printf("eye_width_ui = %.4f\n", r.lane.width_ui);
    if (r.lane.capped) std::cerr << "chosel eye: note: the lane's eye reached the 1 UI scan limit on a side\n";
    if (!r.with_model) return 0;
    std::printf("model_height_mv = %.3f\n", r.model.height_mv);
    std::printf("model_width_ui = %.4f\n", r.model.width_ui);
    int status = 0;
    if (r.lane.height_mv != 0)
        std::printf("height_error_pct = %.3f\n", std::fabs(r.model.height_mv - r.lane.height_mv) / std::fabs(r.lane.height_mv) * 100);
    else { std::cerr << "chosel eye: height_error_pct is undefined: the lane's eye height is 0\n"; status = 1; }
    if (r.lane.width_ui != 0)
        std::printf("width_error_pct = %.3f\n", std::fabs(r.model.width_ui - r.lane.width_ui) / std::fabs(r.lane.width_ui) * 100);
    else { std::cerr << "chosel eye: width_error_pct is undefined: the lane's eye is closed (width 0)\n"; status = 1; }
    return status;
}

}  // namespace chosel
