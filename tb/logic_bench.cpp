// logic_bench: the logic's self-checking bench. The Verilated rx_byte trains 8 DQ bits closed
// around the link model (model/src/link) and the host (model/host), on the channel of a folder
// of model parameters (tests/cases/logic/tt). Each case must end in its own outcome within its
// time-out; every check that fails is counted and named.
//
//   clean      PRBS7 on every bit: `done`, no flag; then 100 us of traffic with no error on any
//              bit (ERR, NBITS); the trained codes inside the windows that the logic found
//   cal        one slicer's offset (bit 3, phase 0, slicer 2) beyond the DAC's reach: cal_fail,
//              that bit in FAILMASK, no done
//   inverted   bit 2 sends an inverted PRBS7: lock_fail (a flywheel never locks on it)
//   stuck0     bit 5 stuck at 0: lock_fail (lock needs ones and zeros)
//   nostrobe   no DQS at all: dqs_fail
//   stopstrobe the strobe stops 100 us into the coarse delay sweep: dqs_fail
//   halfswing  PRBS7 on every bit of the smaller-swing channel (--small-swing DIR: the same
//              channel at half its swing, design review T5, U5): `done`, with the checks of clean,
//              the coarse sweep locked at the retry a quarter of vref's range below the reset
//              code, and every slicer's common mode inside the comparator's tested 0.60 to
//              1.14 V while the retry sweeps
//
// Every failing case must also leave done low and no other step's flag, and end before the
// time-outs of the steps up to its own have run out (docs/logic.md, the table of steps); the two
// that end in lock_fail must have swept three times (two retry presets asked of the host) and
// left every bit's vref at the reset code.
//
// usage: logic_bench [--trace CSV] [--small-swing DIR] PARAMS_DIR PRESET_FILE [CASE ...]
//        prints one line a check, then "failures = N" (the figure of the logic bench) and
//        "checks = N"; exit 0 when it ran. --trace writes the clean case's training trace (DQ
//        bit 0) for benches/plot_training.py. The case halfswing needs --small-swing: without
//        it, asked for (or all cases asked for), the bench stops with an error.
#include <cstdio>
#include <algorithm>
#include <cstring>
#include <map>
#include <string>
#include <vector>

#include "host.h"
#include "link/link.h"
#include "trainer.h"
#include "util.h"

using namespace chosel;
using namespace chosel::train;

namespace {

int g_checks = 0, g_failures = 0;

void check(const std::string& cs, bool ok, const std::string& what) {
    ++g_checks;
    if (!ok) ++g_failures;
    std::printf("%s %s: %s\n", ok ? "ok  " : "FAIL", cs.c_str(), what.c_str());
}

std::string hex(uint32_t v) {
    char b[16];
    std::snprintf(b, sizeof b, "0x%05x", v);
    return b;
}

// Cumulative time-outs of the steps up to and including `step` (ps), with 1 ms for the host's
// part of each request and the strobe-alive time: the latest a failure of that step may come.
double deadline_ps(int step) {
    // time-outs by step (rtl/chosel_pkg.sv), in ms; step 3's covers its three sweeps
    const double to_ms[] = {0, 2, 1, 5, 4, 2, 1, 24, 1, 4, 24, 1, 4};
    double t = 0;
    for (int s = 1; s <= step && s <= 12; ++s) t += to_ms[s];
    return (t + 0.02) * 1e9;
}

struct Case {
    std::string name;
    uint32_t expect_flag = 0;         // 0: done expected
    int expect_step = 0;              // the step in which the flag must come
    bool small = false;               // on the smaller-swing channel
};

// the comparator's tested common mode (the architecture, strongarm), V
constexpr double kCmLo = 0.60, kCmHi = 1.14;
constexpr int kVrefReset = 34;

}  // namespace

int main(int argc, char** argv) {
    std::string trace_csv, small_dir;
    int a0 = 1;
    while (argc > a0 + 1 && (std::strcmp(argv[a0], "--trace") == 0 || std::strcmp(argv[a0], "--small-swing") == 0)) {
        (std::strcmp(argv[a0], "--trace") == 0 ? trace_csv : small_dir) = argv[a0 + 1];
        a0 += 2;
    }
    if (argc < a0 + 2) {
        std::fprintf(stderr, "usage: logic_bench [--trace CSV] [--small-swing DIR] PARAMS_DIR PRESET_FILE [CASE ...]\n");
        return 2;
    }
    const std::string dir = argv[a0];
    const std::string preset_file = argv[a0 + 1];
    std::vector<std::string> want;
    for (int i = a0 + 2; i < argc; ++i) want.push_back(argv[i]);
    try {
        const link::Params base = link::Params::read(dir);
        const host::Tables base_tables = host::read_tables(dir + "/dac.txt", dir + "/vref.txt");
        const auto preset = host::read_preset(preset_file);

        const std::vector<Case> cases = {
            {"clean", 0, 0},
            {"cal", st::cal_fail, 1},
            {"inverted", st::lock_fail, 3},
            {"stuck0", st::lock_fail, 3},
            {"nostrobe", st::dqs_fail, 1},
            {"stopstrobe", st::dqs_fail, 3},
            {"halfswing", 0, 0, true},
        };
        for (const Case& c : cases) {
            if (!want.empty() && std::find(want.begin(), want.end(), c.name) == want.end()) continue;
            if (c.small && small_dir.empty())
                throw Error("case " + c.name + " needs the smaller-swing channel (--small-swing DIR)");
            link::Params p = c.small ? link::Params::read(small_dir) : base;
            const host::Tables tables =
                c.small ? host::read_tables(small_dir + "/dac.txt", small_dir + "/vref.txt") : base_tables;
            link::Stimulus s = link::Stimulus::typical();
            if (c.name == "cal") p.offset_v[3][0][2] = 0.300;
            if (c.name == "inverted") s.dq[2].kind = link::LinePattern::Kind::Prbs7Inverted;
            if (c.name == "stuck0") s.dq[5].kind = link::LinePattern::Kind::Zero;
            if (c.name == "nostrobe") s.strobe.kind = link::Strobe::Kind::Absent;
            if (c.name == "stopstrobe") {
                // the strobe stops 100 us after the coarse sweep begins: the instant is found by
                // a first run of the same (seeded) training up to that step
                Trainer pre(p, s, tables, preset);
                pre.reset();
                double t_lock = -1;
                pre.on_cycle = [&t_lock](Trainer& t) {
                    if (t_lock < 0 && st::step(t.status()) == 3) t_lock = t.now();
                };
                pre.start();
                while (t_lock < 0 && pre.now() - pre.t_start_ps < deadline_ps(3) && !(pre.status() & (st::done | st::any_fail)))
                    pre.run_for(1e6);
                if (t_lock < 0) throw Error("stopstrobe: the clean training never reached the coarse sweep");
                s.strobe.kind = link::Strobe::Kind::Stops;
                s.strobe.t_stop_ps = t_lock + 100e6;
                std::printf("case stopstrobe: the strobe stops at %.3f us (the sweep began at %.3f us)\n",
                            s.strobe.t_stop_ps * 1e-6, t_lock * 1e-6);
            }
            Trainer tr(p, s, tables, preset);
            tr.reset();
            // every slicer's common mode, vref + its DAC value, while a retry's sweep runs: from
            // the host's answer to the retry preset to the end of step 3 (the VREF writes come
            // before the host's DAC writes, and no decision is read in between)
            double cm_lo = 1e9, cm_hi = -1e9;
            bool armed = false;   // a retry preset was asked: its sweep follows the host's answer
            int seen_retry = 0;
            tr.on_cycle = [&](Trainer& t) {
                const uint32_t so = t.status();
                const int r = st::lock_retry(so);
                if (st::step(so) != 3 || !(so & st::busy) || r == 0 || r != seen_retry) {
                    armed = false;
                    seen_retry = st::step(so) == 3 ? r : 0;
                    return;
                }
                if (so & st::host_req) {
                    armed = true;
                    return;
                }
                if (!armed) return;
                const Outputs& o = t.outputs();
                for (int i = 0; i < kBits; ++i)
                    for (int ph = 0; ph < 2; ++ph)
                        for (int k = 0; k < 4; ++k) {
                            const double cm = p.vref_v[static_cast<size_t>(o.vref[static_cast<size_t>(i)])] +
                                              p.dac_mv[static_cast<size_t>(o.dac[static_cast<size_t>(i)][static_cast<size_t>(ph)][static_cast<size_t>(k)])] / 1e3;
                            cm_lo = std::min(cm_lo, cm);
                            cm_hi = std::max(cm_hi, cm);
                        }
            };
            const uint32_t s_end = tr.train(deadline_ps(12) + 5e9);
            tr.on_cycle = nullptr;
            int retries = 0;
            for (const HostLog& h : tr.host_log()) retries += h.kind == 3;
            const double t_used = tr.now() - tr.t_start_ps;
            char took[64];
            std::snprintf(took, sizeof took, "%.3f ms", t_used * 1e-9);
            std::printf("case %s: STATUS %s after %s, step %d\n", c.name.c_str(), hex(s_end).c_str(), took,
                        st::step(s_end));
            for (const HostLog& h : tr.host_log())
                std::printf("  host at %.3f ms: kind %d result %d: %s\n", h.t_ps * 1e-9, h.kind, h.result, h.note.c_str());
            check(c.name, !(s_end & st::busy), "training ended (busy low)");
            if (c.expect_flag == 0) {
                if (!trace_csv.empty() && c.name == "clean") tr.write_trace(trace_csv, 0);
                check(c.name, (s_end & st::done) != 0, "done");
                check(c.name, (s_end & st::any_fail) == 0, "no failure flag");
                check(c.name, t_used <= deadline_ps(12), std::string("within the sum of the time-outs (") + took + ")");
                if (c.small) {
                    check(c.name, st::lock_retry(s_end) == 1 && retries == 1,
                          "the coarse sweep locked at the retry below the reset vref (retry field " +
                              std::to_string(st::lock_retry(s_end)) + ", " + std::to_string(retries) + " retry preset)");
                    char b[160];
                    std::snprintf(b, sizeof b, "slicers' common mode in the retry's sweep %.4f to %.4f V, inside %.2f to %.2f V",
                                  cm_lo, cm_hi, kCmLo, kCmHi);
                    check(c.name, cm_lo <= cm_hi && cm_lo >= kCmLo && cm_hi <= kCmHi, b);
                } else {
                    check(c.name, st::lock_retry(s_end) == 0 && retries == 0,
                          "the coarse sweep locked at the reset vref (retry field " + std::to_string(st::lock_retry(s_end)) + ")");
                }
                if (s_end & st::done) {
                    // the trained link carries traffic with no error
                    tr.write(0x300, 0);
                    tr.run_for(100e6);
                    const uint32_t nbits = tr.read(0x308);
                    check(c.name, nbits >= 100000, "100 us of traffic counted (" + std::to_string(nbits) + " bits a DQ bit)");
                    for (int i = 0; i < kBits; ++i) {
                        const uint32_t e = tr.read(static_cast<uint16_t>(0x300 + i));
                        check(c.name, e == 0, "bit " + std::to_string(i) + " errors after training: " + std::to_string(e));
                    }
                    // the codes lie inside the windows found
                    const uint32_t c1 = tr.read(0x009);
                    const int chosen = static_cast<int>(c1 & 127u), first = static_cast<int>((c1 >> 8) & 127u),
                              last = static_cast<int>((c1 >> 16) & 127u);
                    const int dly = tr.outputs().dly_code;
                    const uint32_t c2 = tr.read(0x00A);
                    const int final_code = c2 ? static_cast<int>(c2 & 127u) : chosen;
                    check(c.name, dly == final_code, "delay code " + std::to_string(dly) + " is the centring's " + std::to_string(final_code));
                    check(c.name, first <= chosen && chosen <= last && last - first >= 4,
                          "centring window " + std::to_string(first) + ".." + std::to_string(last) + " holds its code " + std::to_string(chosen));
                    for (int i = 0; i < kBits; ++i) {
                        const uint32_t vw = tr.read(static_cast<uint16_t>(0x018 + i));
                        const int lo = static_cast<int>(vw & 63u), hi = static_cast<int>((vw >> 8) & 63u);
                        const int v = tr.outputs().vref[static_cast<size_t>(i)];
                        check(c.name, lo <= v && v <= hi, "bit " + std::to_string(i) + " vref code " + std::to_string(v) +
                                                              " in its window " + std::to_string(lo) + ".." + std::to_string(hi));
                    }
                }
            } else {
                check(c.name, (s_end & c.expect_flag) != 0, "its flag " + hex(c.expect_flag));
                check(c.name, (s_end & st::any_fail & ~c.expect_flag) == 0, "no other step's flag");
                check(c.name, (s_end & st::done) == 0, "no done");
                check(c.name, st::step(s_end) == c.expect_step, "failed in step " + std::to_string(c.expect_step));
                check(c.name, t_used <= deadline_ps(c.expect_step),
                      std::string("within the time-outs of its steps (") + took + ")");
                if (c.name == "cal") check(c.name, (tr.read(0x00B) & 0xFFu) == (1u << 3), "FAILMASK names bit 3 alone");
                if (c.expect_flag == st::lock_fail) {
                    check(c.name, retries == 2 && st::lock_retry(s_end) == 2,
                          "three sweeps: " + std::to_string(retries) + " retry presets, retry field " + std::to_string(st::lock_retry(s_end)));
                    bool back = true;
                    for (int i = 0; i < kBits; ++i) back = back && tr.outputs().vref[static_cast<size_t>(i)] == kVrefReset;
                    check(c.name, back, "every bit's vref back at the reset code");
                }
            }
        }
    } catch (const std::exception& e) {
        std::fprintf(stderr, "error: %s\n", e.what());
        return 1;
    }
    std::printf("failures = %d\nchecks = %d\n", g_failures, g_checks);
    return 0;
}
