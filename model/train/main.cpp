// chosel_link: training on the model, for the link and lane benches.
//
//   chosel_link margin DIR PRESET [--arrivals N] [--phase-err-ps X] [--log FILE]
//       The Verilated rx_byte trains the 8 DQ bits of the link model of DIR (model.txt and the
//       bench's tables, model/src/link/params.h) with the host, once for every DQ-DQS arrival
//       phase a/N of one delay step (a = 0 .. N-1, S3) and, when X > 0, with phase 1's clock
//       displaced by +X and by -X beyond the table's nominal phase error (L5); after each
//       training, the margin from the BER expression (model/src/link/margin.h). Prints the worst
//       case's figures: margin_ui, margin_1e15_ui, window_ui, left_ui, right_ui, and
//       trainings_done (how many of the trainings ended in done). A training that fails gives
//       that case a margin of 0. Each case's line goes to the log.
//   chosel_link codes DIR PRESET --spice FILE --report FILE [--bit B] [--log FILE]
//       One training; writes DQ bit B's trained codes as the lane's code sources (FILE.spice,
//       the format of `chosel codes`) and as a report (`key = value`: the keys that `chosel
//       eye` reads, and the trained codes). A training that fails is an error (exit 1).
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <fstream>
#include <string>
#include <vector>

#include "host.h"
#include "link/link.h"
#include "link/margin.h"
#include "link/params.h"
#include "trainer.h"
#include "util.h"

using namespace chosel;
using namespace chosel::train;

namespace {

constexpr double kTrainMaxPs = 70e9;   // the sum of the steps' time-outs (docs/logic.md), with room

struct Opts {
    std::string cmd, dir, preset, spice, report, log;
    int arrivals = 1, bit = 0;
    double phase_err = 0;
};

Opts parse(int argc, char** argv) {
    if (argc < 4) throw Error("usage: chosel_link margin|codes DIR PRESET [options]");
    Opts o;
    o.cmd = argv[1];
    o.dir = argv[2];
    o.preset = argv[3];
    if (o.cmd != "margin" && o.cmd != "codes") throw Error("unknown subcommand " + o.cmd);
    for (int i = 4; i < argc; ++i) {
        std::string k = argv[i];
        if (i + 1 >= argc) throw Error("option " + k + " needs a value");
        std::string v = argv[++i];
        if (k == "--arrivals") o.arrivals = static_cast<int>(parse_long(v, k));
        else if (k == "--phase-err-ps") o.phase_err = parse_double(v, k);
        else if (k == "--spice") o.spice = v;
        else if (k == "--report") o.report = v;
        else if (k == "--bit") o.bit = static_cast<int>(parse_long(v, k));
        else if (k == "--log") o.log = v;
        else throw Error("unknown option " + k);
    }
    if (o.arrivals < 1 || o.arrivals > 16) throw Error("--arrivals must be 1..16");
    if (!chosel::finite(o.phase_err) || o.phase_err < 0) throw Error("--phase-err-ps must be a finite number >= 0");
    if (o.bit < 0 || o.bit >= kBits) throw Error("--bit must be 0..7");
    if (o.cmd == "codes" && (o.spice.empty() || o.report.empty())) throw Error("codes needs --spice and --report");
    return o;
}

// The delay line's typical step: the median of the adjacent steps of phase 0's table, each taken
// modulo 2 UI into (-UI, UI] (the table is wrapped).
double median_step(const link::Params& p) {
    std::vector<double> d;
    for (int c = 1; c < link::kDelayCodes; ++c) {
        double x = std::fmod(p.d0[static_cast<size_t>(c)] - p.d0[static_cast<size_t>(c - 1)], 2 * p.ui);
        if (x > p.ui) x -= 2 * p.ui;
        if (x <= -p.ui) x += 2 * p.ui;
        d.push_back(std::fabs(x));
    }
    std::nth_element(d.begin(), d.begin() + static_cast<long>(d.size() / 2), d.end());
    return d[d.size() / 2];
}

struct Run {
    uint32_t status = 0;
    double ms = 0;
    link::Controls trained;
    Outputs out;
    std::string host;
};

Run train_once(const link::Params& p, const host::Tables& tables, const std::array<std::array<double, 8>, 2>& preset) {
    Trainer tr(p, link::Stimulus::typical(), tables, preset);
    tr.reset();
    Run r;
    r.status = tr.train(kTrainMaxPs);
    r.ms = (tr.now() - tr.t_start_ps) * 1e-9;
    r.out = tr.outputs();
    r.trained = tr.controls(tr.outputs());
    for (const HostLog& h : tr.host_log())
        if (h.result != 0) r.host += " host refused: " + h.note;
    return r;
}

std::string flags(uint32_t s) {
    std::string f;
    const char* names[] = {"done", "busy", "host_req", "cal_fail", "lock_fail", "vref_fail", "scan_fail",
                           "place_fail", "centre_fail", "dqs_fail", "timed_out", "ovf"};
    for (int b = 0; b < 12; ++b)
        if (s & (1u << b)) f += std::string(f.empty() ? "" : ",") + names[b];
    return f.empty() ? "none" : f;
}

std::string codes_line(const Outputs& o, int bit) {
    const size_t b = static_cast<size_t>(bit);
    char buf[256];
    std::snprintf(buf, sizeof buf, "dly %d vref %d p0 dac %d %d %d %d asgn 0x%04x p1 dac %d %d %d %d asgn 0x%04x",
                  o.dly_code, o.vref[b], o.dac[b][0][0], o.dac[b][0][1], o.dac[b][0][2], o.dac[b][0][3], o.asgn[b][0],
                  o.dac[b][1][0], o.dac[b][1][1], o.dac[b][1][2], o.dac[b][1][3], o.asgn[b][1]);
    return buf;
}

int run_margin(const Opts& o, const link::Params& base, const host::Tables& tables,
               const std::array<std::array<double, 8>, 2>& preset, std::FILE* log) {
    const double step = median_step(base);
    std::fprintf(log, "delay step (median of the table) %.2f ps; %d arrival phases; phase error displaced by +-%.1f ps\n",
                 step, o.arrivals, o.phase_err);
    struct Case { double arrival, perr; };
    std::vector<Case> cases;
    for (int a = 0; a < o.arrivals; ++a) {
        const double arr = step * a / o.arrivals;
        if (o.phase_err > 0) {
            cases.push_back({arr, +o.phase_err});
            cases.push_back({arr, -o.phase_err});
        } else {
            cases.push_back({arr, 0});
        }
    }
    int done = 0;
    bool have = false;
    link::MarginAt worst12, worst15;
    double worst_arr = 0, worst_perr = 0;
    std::string worst_codes;
    for (const Case& c : cases) {
        link::Params p = base;
        p.dqs_arrival_ps += c.arrival;
        p.phase_err_extra_ps += c.perr;
        Run r = train_once(p, tables, preset);
        link::MarginAt m12, m15;
        if (r.status & st::done) {
            ++done;
            link::MarginResult mr = link::compute_margin(p, r.trained);
            m12 = mr.at[0];
            m15 = mr.at[1];
        } else {
            m12.target = 1e-12;
            m15.target = 1e-15;
            m12.closed = m15.closed = true;
        }
        std::fprintf(log, "arrival %+.2f ps, phase error %+.1f ps: training %s after %.3f ms (%s)%s; margin %.4f UI "
                          "(left %.1f ps bit %d phase %d, right %.1f ps bit %d phase %d) at 1e-12, %.4f UI at 1e-15; %s\n",
                     c.arrival, c.perr, (r.status & st::done) ? "done" : "failed", r.ms, flags(r.status).c_str(),
                     r.host.c_str(), m12.margin_ui, m12.left_ps, m12.left_bit, m12.left_phase, m12.right_ps,
                     m12.right_bit, m12.right_phase, m15.margin_ui, codes_line(r.out, 0).c_str());
        std::fflush(log);
        if (!have || m12.margin_ui < worst12.margin_ui) {
            worst12 = m12;
            worst_arr = c.arrival;
            worst_perr = c.perr;
            worst_codes = codes_line(r.out, 0);
            have = true;
        }
        if (m15.margin_ui < worst15.margin_ui || worst15.target == 0) worst15 = m15;
    }
    std::fprintf(log, "worst at 1e-12: arrival %+.2f ps, phase error %+.1f ps; bit 0's codes there: %s\n", worst_arr,
                 worst_perr, worst_codes.c_str());
    const double ui = base.ui;
    std::printf("margin_ui = %.4f\n", worst12.margin_ui);
    std::printf("margin_1e15_ui = %.4f\n", worst15.margin_ui);
    std::printf("window_ui = %.4f\n", worst12.window_ps / ui);
    std::printf("left_ui = %.4f\n", worst12.left_ps / ui);
    std::printf("right_ui = %.4f\n", worst12.right_ps / ui);
    std::printf("trainings_done = %d\n", done);
    std::printf("trainings = %zu\n", cases.size());
    return 0;
}

void code_sources(std::ofstream& out, const std::string& prefix, int code, int width) {
    for (int b = width - 1; b >= 0; --b)
        out << 'V' << prefix << b << ' ' << prefix << b << " 0 " << (((code >> b) & 1) ? "{vdd}" : "0") << '\n';
}

int run_codes(const Opts& o, const link::Params& p, const host::Tables& tables,
              const std::array<std::array<double, 8>, 2>& preset, std::FILE* log) {
    Run r = train_once(p, tables, preset);
    std::fprintf(log, "training %s after %.3f ms (%s)%s\n", (r.status & st::done) ? "done" : "failed", r.ms,
                 flags(r.status).c_str(), r.host.c_str());
    if (!(r.status & st::done)) throw Error("the training on the model failed (" + flags(r.status) + ")");
    const size_t b = static_cast<size_t>(o.bit);
    const Outputs& out = r.out;
    link::MarginResult mr = link::compute_margin(p, r.trained);
    std::fprintf(log, "trained codes of DQ bit %d: %s; model margin %.4f UI at 1e-12\n", o.bit,
                 codes_line(out, o.bit).c_str(), mr.at[0].margin_ui);
    {
        std::ofstream s(o.spice);
        if (!s) throw Error("cannot write " + o.spice);
        s << "* Static codes of the lane: DQ bit " << o.bit << "'s codes as the logic (rx_byte) trained them on the\n"
          << "* model of " << o.dir << " (written by chosel_link codes, model/train/main.cpp). logic 1 = {vdd}.\n";
        code_sources(s, "vr", out.vref[b], 6);
        code_sources(s, "dl", out.dly_code, 7);
        for (int ph = 0; ph < 2; ++ph)
            for (int k = 0; k < 4; ++k)
                code_sources(s, "p" + std::to_string(ph) + "s" + std::to_string(k) + "_c",
                             out.dac[b][static_cast<size_t>(ph)][static_cast<size_t>(k)], 6);
        for (int ph = 0; ph < 2; ++ph) {
            const uint16_t a = out.asgn[b][static_cast<size_t>(ph)];
            for (int k = 15; k >= 0; --k)
                s << "Vp" << ph << 'a' << k << " p" << ph << 'a' << k << " 0 " << (((a >> k) & 1) ? "{vdd}" : "0") << '\n';
        }
        if (!s) throw Error("failed writing " + o.spice);
    }
    {
        std::ofstream s(o.report);
        if (!s) throw Error("cannot write " + o.report);
        s << "# The lane's codes: DQ bit " << o.bit << "'s codes as the logic trained them on the model (chosel_link\n"
          << "# codes). Voltages relative to vref unless named _v.\n";
        auto kv = [&](const std::string& k, const std::string& v) { s << k << " = " << v << '\n'; };
        kv("source", "trained on the model by rx_byte and the host");
        kv("ui_ps", fmt("%.6f", p.ui));
        kv("vref_code", std::to_string(out.vref[b]));
        kv("vref_v", fmt("%.6f", p.vref_v[static_cast<size_t>(out.vref[b])]));
        kv("delay_code", std::to_string(out.dly_code));
        kv("model_margin_ui", fmt("%.4f", mr.at[0].margin_ui));
        for (int ph = 0; ph < 2; ++ph) {
            const std::string P = "p" + std::to_string(ph) + ".";
            kv(P + "tau_ps", fmt("%.3f", mr.tau_ps[b][static_cast<size_t>(ph)]));
            std::string codes, mv, sl;
            for (int k = 0; k < 4; ++k) {
                const int c = out.dac[b][static_cast<size_t>(ph)][static_cast<size_t>(k)];
                codes += (k ? " " : "") + std::to_string(c);
                mv += (k ? " " : "") + fmt("%.4f", p.dac_mv[static_cast<size_t>(c)]);
            }
            const uint16_t a = out.asgn[b][static_cast<size_t>(ph)];
            for (int h = 0; h < 8; ++h) sl += (h ? " " : "") + std::to_string((a >> (2 * h)) & 3);
            kv(P + "dac_codes", codes);
            kv(P + "dac_mv", mv);
            kv(P + "slicer_of_h", sl);
            char as[8];
            std::snprintf(as, sizeof as, "0x%04x", a);
            kv(P + "asgn", as);
        }
        if (!s) throw Error("failed writing " + o.report);
    }
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        const Opts o = parse(argc, argv);
        std::FILE* log = stderr;
        if (!o.log.empty()) {
            log = std::fopen(o.log.c_str(), "a");
            if (!log) throw Error("cannot write " + o.log);
        }
        const link::Params p = link::Params::read(o.dir);
        const host::Tables tables = host::read_tables(o.dir + "/dac.txt", o.dir + "/vref.txt");
        const auto preset = host::read_preset(o.preset);
        int rc = o.cmd == "margin" ? run_margin(o, p, tables, preset, log) : run_codes(o, p, tables, preset, log);
        if (log != stderr) std::fclose(log);
        return rc;
    } catch (const std::exception& e) {
        std::fprintf(stderr, "chosel_link: error: %s\n", e.what());
        return 1;
    }
}
