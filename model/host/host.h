// host: the host code of Chosel's training. On the logic's requests it reads the registers,
// fits the taps of each phase to the scanned clouds, places the four thresholds by the
// min-max-span dynamic program and maps them through the slicers' offsets to DAC codes and an
// assignment (the logic design, "The host"; the design review, R1, R7; the second review, S1).
//
//   level of a cloud (mV, relative to the trained vref):
//       L = (vref(m) - vref(t)) + offset_mv(centre) - offset_mv(cal)
//         m the vref code of the measurement, t the trained code, cal the calibration code of
//         the slicer that measured the cloud, offset_mv(k) = (dac(k) + dac(k + 1)) / 2 (below)
//   the fit (least squares over the clouds in reach, d1 = bit 2 of h, d2 bit 1, d3 bit 0):
//       L(h, b) = dc + (2b - 1) h0 + (2 d1 - 1) h1 + (2 d2 - 1) h2 + (2 d3 - 1) h3
//   the ISI level (threshold) of history h:
//       T(h) = dc + (2 d1 - 1) h1 + (2 d2 - 1) h2 + (2 d3 - 1) h3
//   the mapping: slicer s corrects by the middle of the interval that its calibration ends in,
//   offset_mv(cal_s) = (dac(cal_s) + dac(cal_s + 1)) / 2, half a step above dac(cal_s) (the
//   design review, U3); the top group goes to the most negative correction; a threshold T
//   becomes the code c with dac(c) - offset_mv(cal_s) nearest T.
//   (The fit's level takes the centre and the calibration code at their middles alike; on an
//   even table L = (vref(m) - vref(t)) + dac(centre) - dac(cal), as before.)
#pragma once
#include <array>
#include <cstdint>
#include <string>
#include <vector>

#include "dp.h"
#include "util.h"

namespace chosel {
namespace host {

constexpr int kCodes = 64;     // DAC and vref codes
constexpr int kSlicers = 4;    // slicers a phase
constexpr int kHist = 8;       // histories h = 4 d[n-1] + 2 d[n-2] + d[n-3]
constexpr int kClouds = 16;    // clouds c = 2h + b a phase
constexpr int kTaps = 5;       // dc, h0, h1, h2, h3
constexpr int kBits = 8;       // DQ bits of the byte (NB)

// The fit cannot determine every tap, or too few clouds are in reach: HOST_RESULT scan_fail.
struct ScanFail : Error {
    explicit ScanFail(const std::string& what) : Error("scan_fail: " + what) {}
};
// A threshold is beyond the reach of its slicer's DAC: HOST_RESULT place_fail.
struct PlaceFail : Error {
    explicit PlaceFail(const std::string& what) : Error("place_fail: " + what) {}
};
// Any other Error is a garbled input (a table, a file, a register word, an argument): the
// host has no answer for it, and the caller must not turn it into a result.

// ---------------------------------------------------------------- tables
// The bench's tables: the DAC's threshold relative to vref by code (mV) and vref by code (V).
struct Tables {
    std::array<double, kCodes> dac_mv{};
    std::array<double, kCodes> vref_v{};
};
// Reads dac.txt ("code mv") and vref.txt ("code v"), the format of read_code_table: a header,
// then every code 0..63 once. Refuses what read_code_table refuses and a table that does not
// rise strictly with the code.
Tables read_tables(const std::string& dac_path, const std::string& vref_path);
// The checks of read_tables on tables built otherwise (finite, strictly rising).
void check_tables(const Tables& t);

// ---------------------------------------------------------------- registers
// Word addresses of the register map (i bit 0..7, p phase 0..1, s slicer 0..3, c cloud 0..15):
// VREF 0x010 + i, DAC 0x040 + 8i + 4p + s, CALRES 0x080 + 8i + 4p + s, ASGN 0x0C0 + 2i + p,
// SCAN 0x100 + 32i + 16p + c. (CALRES moved from 0x0E0, where its bits 4..7 fell on SCAN of
// bit 0.)
constexpr uint32_t kAddrScanlim = 0x004;
uint32_t addr_vref(int i);
uint32_t addr_dac(int i, int p, int s);
uint32_t addr_asgn(int i, int p);
uint32_t addr_calres(int i, int p, int s);
uint32_t addr_scan(int i, int p, int c);

// SCAN[i][p][c], cloud c = 2h + b.
struct ScanWord {
    int centre = 0;          // [5:0]   centre code
    int edge = 0;            // [13:8]  inner-edge code
    int vref_code = 0;       // [21:16] vref code of the measurement
    int slicer = 0;          // [25:24] slicer that measured it
    bool in_reach = false;   // [28]
    bool measured = false;   // [29]
    bool clipped_low = false;   // [30]
    bool clipped_high = false;  // [31]
};
// CALRES[i][p][s].
struct CalWord {
    int code = 0;            // [5:0] the calibration's trip code
    bool outside = false;    // [8]   outside 1..62
};
struct ScanLimits {
    int lo = 0;              // [5:0]  lowest vref code the scan may move to
    int hi = 0;              // [13:8] highest
};

// Decoders refuse (Error naming the register) a word with bits set outside its fields;
// encoders refuse a field out of its range.
ScanWord decode_scan(uint32_t w);
uint32_t encode_scan(const ScanWord& s);
CalWord decode_calres(uint32_t w);
uint32_t encode_calres(const CalWord& c);
int decode_vref(uint32_t w);
uint32_t encode_vref(int code);
int decode_dac(uint32_t w);
uint32_t encode_dac(int code);
uint16_t decode_asgn(uint32_t w);
uint32_t encode_asgn(uint16_t a);
ScanLimits decode_scanlim(uint32_t w);
uint32_t encode_scanlim(const ScanLimits& l);

// ---------------------------------------------------------------- the fit
using PhaseScan = std::array<ScanWord, kClouds>;   // index c = 2h + b
using CalCodes = std::array<int, kSlicers>;         // calibration code by slicer
// Refuses (Error) a calibration code outside 1..62: the logic calls it cal_fail, and the
// slicer's offset is then not known.
void check_cal(int phase, const CalCodes& cal);

struct Cloud {
    int c = 0, h = 0, b = 0;
    int centre = 0, vref_code = 0, slicer = 0;
    double level_mv = 0;     // relative to the trained vref
};
struct Fit {
    std::array<double, kTaps> taps_mv{};   // dc, h0, h1, h2, h3
    std::vector<Cloud> clouds;             // the clouds in reach, in cloud order
    double rms_mv = 0;                     // rms of level - fitted level over them
};
// Fits dc, h0..h3 of one phase to its clouds in reach. Throws ScanFail when fewer than 5 clouds
// are in reach or the normal matrix has rank below 5 (the message names the taps left
// undetermined), and when a word marked in reach has no measurement or a centre outside 1..62;
// Error on a calibration code outside 1..62 or a code out of range.
Fit fit_taps(int phase, const PhaseScan& scan, const CalCodes& cal, int vref_trained, const Tables& t);
// T(h) of the fitted taps, mV relative to the trained vref, index h.
std::array<double, kHist> isi_levels_mv(const Fit& f);

// ---------------------------------------------------------------- placement and mapping
// The DAC value (mV) at which a slicer whose calibration (or a cloud whose centre) ended at code
// k trips on its input: the calibration keeps a trial bit when the slicer decides 1, so it ends
// at the largest code whose threshold lies below the input, and the input lies between dac(k)
// and dac(k + 1); the middle, (dac(k) + dac(k + 1)) / 2. Error for k outside 1..62.
double offset_mv(int k, const Tables& t);

struct Mapping {
    std::array<int, kSlicers> dac_code{};            // by slicer
    std::array<double, kSlicers> placed_mv{};        // dac(code) - offset_mv(cal), by slicer
    std::array<int, kSlicers> slicer_of_group{};     // groups ascending by threshold
    std::array<double, kSlicers> threshold_mv{};     // by group
    std::array<int, kHist> slicer_of_h{};
    uint16_t asgn = 0;                               // a[2h+1:2h] = slicer of history h
};
// Maps a placement of 4 groups to slicers and codes (see the top of this file). Throws
// PlaceFail naming the phase, group, threshold and the slicer's reach when a threshold lies
// beyond half a step past code 0 or 63; Error on a placement that is not of 4 groups or a
// calibration code outside 1..62.
Mapping map_groups(int phase, const Placement& pl, const CalCodes& cal, const Tables& t);
// The preset DFE (R1): place_thresholds(levels, 4) on the typical levels of a phase (mV
// relative to vref, index h), then map_groups.
Mapping preset(int phase, const std::array<double, kHist>& levels_mv, const CalCodes& cal, const Tables& t);

// The coarse sweep's retry (the design review, T5 and U5): with no lock at the reset vref the
// logic moves every bit's vref a quarter of its range below, then above, the reset code and asks
// for this preset (host_req kind 3). A far end with a smaller swing has proportionally less ISI,
// so the preset's thresholds are taken toward vref by `scale` (a half), and further, in steps of
// an eighth of `scale`, until every slicer's common mode, vref(vref_code) + dac(its code) with
// its trim, lies inside the comparator's tested range cm_lo..cm_hi (V; the architecture's
// strongarm row). The grouping and the slicers are the full preset's. PlaceFail when even the
// thresholds on vref (scale 0) leave a slicer outside; Error on a vref code outside 0..63, a
// scale outside 0..1 or a range that is not one.
constexpr double kCmLo = 0.60;       // the comparator's tested common mode (V)
constexpr double kCmHi = 1.14;
constexpr double kRetryScale = 0.5;
struct RetryPreset {
    Mapping map;
    double scale = 0;                              // the scale taken
    std::array<double, kSlicers> cm_v{};           // each slicer's common mode (V), by slicer
};
RetryPreset retry_preset(int phase, const std::array<double, kHist>& levels_mv, const CalCodes& cal,
                         int vref_code, const Tables& t, double scale = kRetryScale,
                         double cm_lo = kCmLo, double cm_hi = kCmHi);

// The whole answer to a place request for one phase: the fit, the placement of its ISI levels,
// the mapping. A fitted level that place_thresholds refuses (beyond +-600 mV) is a ScanFail.
struct PhasePlace {
    Fit fit;
    Placement pl;
    Mapping map;
};
PhasePlace place_phase(int phase, const PhaseScan& scan, const CalCodes& cal, int vref_trained,
                       const Tables& t);
// The same with vref moved by shift_mv after the fit: each ISI level is taken relative to the
// moved vref, T(h) - shift_mv, before it is placed and mapped.
PhasePlace place_phase(int phase, const PhaseScan& scan, const CalCodes& cal, int vref_trained,
                       const Tables& t, double vref_shift_mv);

// ---------------------------------------------------------------- vref on the eye's middle
// vref's centring (step 4) keeps the middle of the run of vref codes that pass with the preset
// DFE; where that run reaches code 0 or 63 it is cut short, and its middle is not the eye's
// (R7: the DAC's reach is then spent on the difference). The fit's dc is the eye's middle
// measured from the trained vref, so at the placement each bit's vref moves to the code whose
// vref is nearest vref(trained) + dc, dc the mean of the two phases' fitted dc (mV); `shift_mv`
// is what that move makes, vref(code) - vref(trained), which place_phase takes off the levels.
struct VrefMove {
    int code = 0;
    double shift_mv = 0;
};
VrefMove recentre_vref(double dc_mv, int vref_trained, const Tables& t);

// ---------------------------------------------------------------- scan limits
// SCANLIM: the lowest and highest vref codes with vref + dac(0) >= cm_lo and
// vref + dac(63) <= cm_hi (V), so the slicer's common mode stays inside the range its bench
// tests (S1). Error if no code fits.
ScanLimits scan_limits(const Tables& t, double cm_lo = 0.61, double cm_hi = 1.07);

// ---------------------------------------------------------------- typical levels
// model/host/preset.txt: "p0.levels_mv = L0 .. L7" and "p1.levels_mv = ..." (mV relative to
// vref, index h), '#' to the end of a line a comment. Refuses a missing, repeated or unknown
// key, a line without '=', a count other than 8, a word that is not a number, a level that is
// not finite or beyond +-600 mV; each message names the file and line.
std::array<std::array<double, kHist>, 2> read_preset(const std::string& path);

}  // namespace host
}  // namespace chosel
