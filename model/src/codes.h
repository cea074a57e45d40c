// codes: from the corner's pulse response and block tables to the lane's static codes.
//
//   v_mid  = v_lo + (sum of all cursors)/2     (the mean of the all-0 and all-1 levels)
//   vref code: the one whose vref table value is nearest v_mid
//   for each delay code c and phase P:  tau_P = d_P(c) reduced modulo UI into the UI centred
//     on the peak of p; the cursors there; the 8 levels relative to vref; the placement
//     (4 slicers); the predicted eye h_0 - D(8,4) - sum |h_k| (k<0, k>3)
//   delay code: the largest mean over c-2..c+2 (codes that exist) of the worse phase's
//     predicted eye; among equal means (within 1 uV) the middle of the longest run of codes
//   per phase: slicer g takes group g (ascending), its DAC code the nearest to the group's
//     threshold in the DAC table; a threshold beyond code 0 or 63 is refused (place_fail);
//     history h takes the slicer of its group: a[2h+1:2h] = g(h)
#pragma once
#include <array>
#include <map>
#include <string>
#include <vector>

#include "dp.h"
#include "isi.h"

namespace chosel {

constexpr int kSlicers = 4;        // M, slicers a phase
constexpr int kDelayCodes = 128;
constexpr int kDacCodes = 64;
constexpr int kVrefCodes = 64;

// A table file: a header line, then "code v1 v2 ..." rows for every code 0..ncodes-1 exactly
// once. A missing, repeated or out-of-range code and a non-finite value are Errors naming the
// code. Returns rows[code][column].
std::vector<std::vector<double>> read_code_table(const std::string& path, int ncodes, int ncols,
                                                 const std::string& what);

struct PhaseCodes {
    double tau = 0;
    Cursors cur;
    std::array<double, 8> level{};           // V relative to vref, index = history
    Placement pl;
    double eye = 0;                          // predicted (V)
    std::array<int, kSlicers> dac_code{};
    std::array<double, kSlicers> dac_mv{};
    std::array<int, 8> slicer_of_h{};
    std::string assign_bits() const;         // a15..a0
};

struct CodesOptions {
    double ui = 0, tp = 0, ta = -1, tb = -1;   // ta, tb < 0: not given
    std::string pulse, delays, dac, vref, out, report;
};

struct ScanRow { double tau0, tau1, eye0, eye1, smooth; };

struct CodesResult {
    double ui = 0, tp = 0, v_lo = 0, t_peak = 0, v_mid = 0;
    double tail_mv = 0;                      // largest |p| in the window's last ns
    int vref_code = 0;
    double vref_v = 0;
    bool v_mid_in_reach = true;             // v_mid within the vref table's range
    int delay_code = 0;
    double d0 = 0, d1 = 0;
    std::vector<ScanRow> scan;
    PhaseCodes ph[2];
    double xtalk_peak_mv[2] = {-1, -1};     // |x| peak of aggressor A and B, -1 if not given
};

// The whole computation on files; throws Error (place_fail names the phase, group and level).
CodesResult compute_codes(const CodesOptions& o);
void write_codes_spice(const std::string& path, const CodesResult& r, const CodesOptions& o);
void write_codes_report(const std::string& path, const CodesResult& r, const CodesOptions& o);
void run_codes(const CodesOptions& o);

// codes.txt read back by the other subcommands.
struct CodesReport {
    std::map<std::string, std::string> kv;
    std::string path;
    static CodesReport read(const std::string& path);
    const std::string& get(const std::string& key) const;   // missing key: Error
    double num(const std::string& key) const;
    std::vector<double> nums(const std::string& key, size_t n) const;
    // what eye needs
    double ui() const { return num("ui_ps"); }
    double tau(int phase) const { return num("p" + std::to_string(phase) + ".tau_ps"); }
    double vref_v() const { return num("vref_v"); }
    std::array<int, 8> slicer_of_h(int phase) const;
    std::array<double, kSlicers> dac_mv(int phase) const;
};

}  // namespace chosel
