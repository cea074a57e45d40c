// trainer: the Verilated rx_byte closed around the link model and the host.
//
// Time runs in ps. ctl_clk is 100 MHz and free-running (a rising edge every 10 ns); between two
// of its edges every clk150 word that the link model makes is clocked into rx_byte. After each
// ctl_clk edge the outputs are read, and any change of a code or control is applied to the link
// model from that instant (its references settle from there, S4). The host answers rx_byte's
// requests through the register port, a read or write a cycle, as a controller would: kind 1
// (preset) maps the typical levels through the calibration codes, kind 2 (place) fits, places
// and maps, kind 3 (the coarse sweep's retry) maps the typical levels scaled toward the vref that
// the logic set (host::retry_preset); a ScanFail or PlaceFail is acknowledged as HOST_RESULT
// scan_fail or place_fail.
#pragma once
#include <array>
#include <cstdint>
#include <functional>
#include <string>
#include <vector>

#include "host.h"
#include "link/link.h"
#include "vbyte.h"

namespace chosel::train {

// STATUS bits (docs/logic.md "Register map").
namespace st {
constexpr uint32_t done = 1u << 0, busy = 1u << 1, host_req = 1u << 2, cal_fail = 1u << 3,
                   lock_fail = 1u << 4, vref_fail = 1u << 5, scan_fail = 1u << 6,
                   place_fail = 1u << 7, centre_fail = 1u << 8, dqs_fail = 1u << 9,
                   timed_out = 1u << 10, ovf = 1u << 11;
constexpr uint32_t any_fail = cal_fail | lock_fail | vref_fail | scan_fail | place_fail |
                              centre_fail | dqs_fail;
inline int step(uint32_t s) { return static_cast<int>((s >> 12) & 15u); }
inline int host_kind(uint32_t s) { return static_cast<int>((s >> 16) & 3u); }
inline int lock_retry(uint32_t s) { return static_cast<int>((s >> 18) & 3u); }
}  // namespace st

// One line of the training trace: written at every change of the outputs.
struct TraceRow {
    double t_ps = 0;
    Outputs out;
};

struct HostLog {
    double t_ps = 0;
    int kind = 0;
    int result = 0;          // HOST_RESULT
    std::string note;        // the refusal's message, or the fitted taps
};

class Trainer {
public:
    Trainer(const link::Params& p, const link::Stimulus& s, const host::Tables& tables,
            const std::array<std::array<double, 8>, 2>& preset_levels_mv);

    // Resets rx_byte for 1 us (both clocks running), then 1 us more.
    void reset();
    // Writes SCANLIM from the tables, then START; runs until busy falls after the start, or
    // until t_max_ps. Returns the final STATUS.
    uint32_t train(double t_max_ps);
    // Writes SCANLIM and START only (train() does this, then runs).
    void start();
    // Runs for dt_ps more (the host still answering).
    void run_for(double dt_ps);

    uint32_t read(uint16_t addr);              // a register, through the port (two cycles)
    void write(uint16_t addr, uint32_t data);  // through the port (one cycle)

    double now() const { return t_; }
    uint32_t status() const { return byte_.status(); }
    const Outputs& outputs() const { return last_; }
    link::Link& link() { return link_; }
    const std::vector<TraceRow>& trace() const { return trace_; }
    const std::vector<HostLog>& host_log() const { return host_log_; }
    // The trace as CSV (one row at every change of the outputs): t_us, step, status, dly_code,
    // cal, and of DQ bit `bit`: vref code, phase 0's and phase 1's four DAC codes and assignment.
    void write_trace(const std::string& path, int bit) const;
    // Called after every ctl_clk edge (a test case's hook: stop the strobe in a given step).
    std::function<void(Trainer&)> on_cycle;
    double t_start_ps = 0;        // when START was written

    // The link model's controls of a set of rx_byte's outputs (the trained state, for the margin).
    link::Controls controls(const Outputs& o) const;

private:
    void cycle();                 // to and through the next ctl_clk edge
    void serve_host();

    link::Link link_;
    Byte byte_;
    host::Tables tables_;
    std::array<std::array<double, 8>, 2> preset_;
    double t_ = 0, t_ctl_ = 5000;
    Outputs last_;
    bool first_ = true, in_host_ = false, req_prev_ = false;
    std::vector<TraceRow> trace_;
    std::vector<HostLog> host_log_;
};

}  // namespace chosel::train
