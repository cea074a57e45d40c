#include "trainer.h"

#include <algorithm>
#include <cstdio>

#include "util.h"

namespace chosel::train {

namespace {
constexpr double kCtlPs = 10000;          // ctl_clk period
constexpr uint16_t A_CTRL = 0x000, A_SCANLIM = 0x004;
}  // namespace

Trainer::Trainer(const link::Params& p, const link::Stimulus& s, const host::Tables& tables,
                 const std::array<std::array<double, 8>, 2>& preset_levels_mv)
    : link_(p, s, link::Controls::reset()), tables_(tables), preset_(preset_levels_mv) {}

link::Controls Trainer::controls(const Outputs& o) const {
    link::Controls c;
    c.dly_code = o.dly_code;
    c.cal = o.cal;
    c.dqs_en = o.dqs_en;
    c.dly_en = o.dly_en;
    c.clk_rst_b = o.clk_rst_b;   // odt_en_b: the model's channel has the ODT on
    for (int i = 0; i < kBits; ++i) {
        auto& l = c.bit[static_cast<size_t>(i)];
        l.vref_code = o.vref[static_cast<size_t>(i)];
        for (int p = 0; p < 2; ++p) {
            for (int k = 0; k < 4; ++k)
                l.dac[static_cast<size_t>(p)][static_cast<size_t>(k)] =
                    o.dac[static_cast<size_t>(i)][static_cast<size_t>(p)][static_cast<size_t>(k)];
            l.asgn[static_cast<size_t>(p)] = o.asgn[static_cast<size_t>(i)][static_cast<size_t>(p)];
        }
    }
    return c;
}

void Trainer::cycle() {
    link::Word w;
    while (link_.next_word(t_ctl_, &w)) {
        Words ws;
        for (int i = 0; i < kBits; ++i) {
            ws.q0[static_cast<size_t>(i)] = w.q0[static_cast<size_t>(i)];
            ws.q1[static_cast<size_t>(i)] = w.q1[static_cast<size_t>(i)];
        }
        byte_.clk150_edge(ws);
    }
    t_ = t_ctl_;
    t_ctl_ += kCtlPs;
    byte_.ctl_edge();
    Outputs o = byte_.outputs();
    const bool moved = first_ || o != last_;
    if (moved) link_.apply(t_, controls(o));
    if (moved || st::step(o.status) != st::step(last_.status) || (o.status & st::host_req) != (last_.status & st::host_req))
        trace_.push_back({t_, o});
    first_ = false;
    last_ = o;
    if (on_cycle) on_cycle(*this);
    // the host answers each request once: on host_req's rise (it stays high for a few cycles
    // after the acknowledgement, until seq takes it)
    const bool req = (o.status & st::host_req) != 0;
    const bool rose = req && !req_prev_;
    req_prev_ = req;
    if (!in_host_ && rose) serve_host();
}

uint32_t Trainer::read(uint16_t addr) {
    byte_.set_port(addr, 0, false);
    cycle();                      // rdata takes the register at addr on this edge
    uint32_t v = byte_.rdata();
    return v;
}

void Trainer::write(uint16_t addr, uint32_t data) {
    byte_.set_port(addr, data, true);
    cycle();
    byte_.set_port(addr, 0, false);
}

void Trainer::reset() {
    byte_.set_reset(true);
    double t_end = t_ + 1e6;
    while (t_ < t_end) cycle();
    byte_.set_reset(false);
    t_end = t_ + 1e6;
    while (t_ < t_end) cycle();
}

void Trainer::serve_host() {
    in_host_ = true;
    const uint32_t s = byte_.status();
    const int kind = st::host_kind(s);
    HostLog log;
    log.kind = kind;
    int result = 0;
    try {
        if (kind == 1) {
            for (int i = 0; i < kBits; ++i)
                for (int p = 0; p < 2; ++p) {
                    host::CalCodes cal{};
                    for (int k = 0; k < 4; ++k)
                        cal[static_cast<size_t>(k)] = host::decode_calres(read(static_cast<uint16_t>(host::addr_calres(i, p, k)))).code;
                    host::Mapping m = host::preset(p, preset_[static_cast<size_t>(p)], cal, tables_);
                    for (int k = 0; k < 4; ++k)
                        write(static_cast<uint16_t>(host::addr_dac(i, p, k)), host::encode_dac(m.dac_code[static_cast<size_t>(k)]));
                    write(static_cast<uint16_t>(host::addr_asgn(i, p)), host::encode_asgn(m.asgn));
                }
            log.note = "preset written";
        } else if (kind == 3) {
            // the coarse sweep's retry: the preset at the vref that the logic moved each bit to,
            // its thresholds scaled toward vref (host::retry_preset)
            double cm_lo = 1e9, cm_hi = -1e9, k_lo = 1e9, k_hi = -1e9;
            std::string codes;
            for (int i = 0; i < kBits; ++i) {
                const int vc = host::decode_vref(read(static_cast<uint16_t>(host::addr_vref(i))));
                if (codes.find(" " + std::to_string(vc) + ",") == std::string::npos) codes += " " + std::to_string(vc) + ",";
                for (int p = 0; p < 2; ++p) {
                    host::CalCodes cal{};
                    for (int k = 0; k < 4; ++k)
                        cal[static_cast<size_t>(k)] = host::decode_calres(read(static_cast<uint16_t>(host::addr_calres(i, p, k)))).code;
                    const host::RetryPreset r = host::retry_preset(p, preset_[static_cast<size_t>(p)], cal, vc, tables_);
                    for (int k = 0; k < 4; ++k) {
                        write(static_cast<uint16_t>(host::addr_dac(i, p, k)), host::encode_dac(r.map.dac_code[static_cast<size_t>(k)]));
                        cm_lo = std::min(cm_lo, r.cm_v[static_cast<size_t>(k)]);
                        cm_hi = std::max(cm_hi, r.cm_v[static_cast<size_t>(k)]);
                    }
                    k_lo = std::min(k_lo, r.scale);
                    k_hi = std::max(k_hi, r.scale);
                    write(static_cast<uint16_t>(host::addr_asgn(i, p)), host::encode_asgn(r.map.asgn));
                }
            }
            if (!codes.empty()) codes.pop_back();
            char buf[200];
            std::snprintf(buf, sizeof buf, "retry preset written at vref code%s, scale %.4f to %.4f, slicers' common mode %.4f to %.4f V",
                          codes.c_str(), k_lo, k_hi, cm_lo, cm_hi);
            log.note = buf;
        } else if (kind == 2) {
            // per bit: both phases fitted, vref moved to the eye's middle (the mean of the two
            // phases' dc, host::recentre_vref), then each phase placed and mapped about it
            std::string taps;
            for (int i = 0; i < kBits; ++i) {
                const int vref_trained = host::decode_vref(read(static_cast<uint16_t>(host::addr_vref(i))));
                host::CalCodes cal[2]{};
                host::PhaseScan scan[2]{};
                host::Fit fit[2];
                for (int p = 0; p < 2; ++p) {
                    for (int k = 0; k < 4; ++k)
                        cal[p][static_cast<size_t>(k)] = host::decode_calres(read(static_cast<uint16_t>(host::addr_calres(i, p, k)))).code;
                    for (int c = 0; c < 16; ++c)
                        scan[p][static_cast<size_t>(c)] = host::decode_scan(read(static_cast<uint16_t>(host::addr_scan(i, p, c))));
                }
                host::PhasePlace pp[2];
                try {
                    for (int p = 0; p < 2; ++p) fit[p] = host::fit_taps(p, scan[p], cal[p], vref_trained, tables_);
                    const host::VrefMove mv =
                        host::recentre_vref(0.5 * (fit[0].taps_mv[0] + fit[1].taps_mv[0]), vref_trained, tables_);
                    for (int p = 0; p < 2; ++p)
                        pp[p] = host::place_phase(p, scan[p], cal[p], vref_trained, tables_, mv.shift_mv);
                    if (mv.code != vref_trained) write(static_cast<uint16_t>(host::addr_vref(i)), host::encode_vref(mv.code));
                    char buf[64];
                    std::snprintf(buf, sizeof buf, " b%d: vref %d -> %d;", i, vref_trained, mv.code);
                    taps += buf;
                } catch (const host::ScanFail& e) {
                    throw host::ScanFail("bit " + std::to_string(i) + ": " + e.what());
                } catch (const host::PlaceFail& e) {
                    throw host::PlaceFail("bit " + std::to_string(i) + ": " + e.what());
                }
                for (int p = 0; p < 2; ++p) {
                    for (int k = 0; k < 4; ++k)
                        write(static_cast<uint16_t>(host::addr_dac(i, p, k)), host::encode_dac(pp[p].map.dac_code[static_cast<size_t>(k)]));
                    write(static_cast<uint16_t>(host::addr_asgn(i, p)), host::encode_asgn(pp[p].map.asgn));
                    char buf[160];
                    std::snprintf(buf, sizeof buf, " p%d %.1f/%.1f/%.1f/%.1f/%.1f (%zu, %.1f)", p,
                                  pp[p].fit.taps_mv[0], pp[p].fit.taps_mv[1], pp[p].fit.taps_mv[2], pp[p].fit.taps_mv[3],
                                  pp[p].fit.taps_mv[4], pp[p].fit.clouds.size(), pp[p].fit.rms_mv);
                    taps += buf;
                }
            }
            log.note = "fit dc/h0/h1/h2/h3 mV (clouds, rms):" + taps;
        } else {
            throw Error("host_req with an unknown kind " + std::to_string(kind));
        }
    } catch (const host::ScanFail& e) {
        result = 1;
        log.note = e.what();
    } catch (const host::PlaceFail& e) {
        result = 2;
        log.note = e.what();
    }
    log.t_ps = t_;
    log.result = result;
    host_log_.push_back(log);
    write(A_CTRL, (1u << 2) | (static_cast<uint32_t>(result) << 4));
    in_host_ = false;
}

void Trainer::start() {
    host::ScanLimits lim = host::scan_limits(tables_);
    write(A_SCANLIM, host::encode_scanlim(lim));
    t_start_ps = t_;
    write(A_CTRL, 1u);
}

uint32_t Trainer::train(double t_max_ps) {
    start();
    const double t_end = t_ + t_max_ps;
    bool seen_busy = false;
    while (t_ < t_end) {
        cycle();
        uint32_t s = byte_.status();
        if (s & st::busy) seen_busy = true;
        else if (seen_busy || (s & (st::done | st::any_fail))) break;
    }
    return byte_.status();
}

void Trainer::write_trace(const std::string& path, int bit) const {
    std::FILE* f = std::fopen(path.c_str(), "w");
    if (!f) throw Error("cannot write " + path);
    std::fprintf(f, "t_us,step,status,dly_code,cal,vref,p0s0,p0s1,p0s2,p0s3,p0asgn,p1s0,p1s1,p1s2,p1s3,p1asgn\n");
    const size_t b = static_cast<size_t>(bit);
    for (const TraceRow& r : trace_) {
        const Outputs& o = r.out;
        std::fprintf(f, "%.4f,%d,0x%05x,%d,%d,%d", r.t_ps * 1e-6, st::step(o.status), o.status, o.dly_code,
                     o.cal ? 1 : 0, o.vref[b]);
        for (int p = 0; p < 2; ++p) {
            for (int k = 0; k < 4; ++k) std::fprintf(f, ",%d", o.dac[b][static_cast<size_t>(p)][static_cast<size_t>(k)]);
            std::fprintf(f, ",0x%04x", o.asgn[b][static_cast<size_t>(p)]);
        }
        std::fprintf(f, "\n");
    }
    if (std::fclose(f) != 0) throw Error("failed writing " + path);
}

void Trainer::run_for(double dt_ps) {
    const double t_end = t_ + dt_ps;
    while (t_ < t_end) cycle();
}

}  // namespace chosel::train
