// params: the link model's parameters, read from the folder that the link bench writes.
//
//   pulse.txt   the bench's din record with three launches (the DQ bit, then aggressor A, then
//               aggressor B): the pulse response p(t) and the crosstalk responses xa(t), xb(t),
//               each cut by cut_pulse (isi.h) from its launch to the next launch
//   vref.txt    vref (V) of codes 0..63;  dac.txt  the DAC (mV from vref) of codes 0..63
//   delays.txt  code d0_ps d1_ps: clk0 after a rising DQS launch, clk1 after a falling one,
//               each wrapped into [0, 2 UI); d1 is then unwrapped to within 1 UI of d0 (both
//               clocks come from one DQS through one line)
//   model.txt   key = value ('#' starts a comment), every key below required, an unknown key,
//               a repeated key or a value that is not a finite number an Error naming the key
//
// Derived here: each slicer's input offset, drawn N(0, offset_sigma_mv) from the seed (bit,
// phase, slicer in that order) unless offset_mv.I.P.S sets it; each DQ bit's skew, spread evenly
// over the byte, skew_i = -pp/2 + i pp/7.
#pragma once
#include <array>
#include <cstdint>
#include <string>

#include "codes.h"
#include "isi.h"

namespace chosel::link {

constexpr int kBits = 8;        // DQ bits of the byte
constexpr int kPhases = 2;
constexpr int kSlicers = chosel::kSlicers;
constexpr int kVrefCodes = chosel::kVrefCodes;
constexpr int kDacCodes = chosel::kDacCodes;
constexpr int kDelayCodes = chosel::kDelayCodes;

struct Params {
    std::string dir;
    // model.txt
    double ui = 0;                  // ps
    double t0 = 0;                  // DQ bit 0's launch in the link's own time base (ps)
    double pulse_launch = 0, aga_launch = 0, agb_launch = 0;   // launches in pulse.txt (ps)
    double noise_mv = 0;            // slicer input noise, rms
    double offset_sigma_mv = 0;
    uint64_t seed = 0;
    double rj_ps = 0;               // rms
    double dj_pp_ps = 0;            // dual Dirac, +-dj_pp/2 with equal odds
    double skew_pp_ps = 0;          // DQ-DQS skew spread over the 8 bits
    double dqs_arrival_ps = 0;      // the strobe's arrival moved against all DQ (S3)
    double phase_err_extra_ps = 0;  // phase 1's clock beyond the table's nominal (L5)
    double tau_vref_us = 0, tau_dac_us = 0, tau_cal_us = 0;   // first-order settling (S4)

    // tables
    Pulse dq, xa, xb;                           // V against ps from each launch
    std::array<double, kVrefCodes> vref_v{};
    std::array<double, kDacCodes> dac_mv{};
    std::array<double, kDelayCodes> d0{}, d1{};   // ps; d1 unwrapped

    // derived
    double offset_v[kBits][kPhases][kSlicers] = {};
    double skew_ps[kBits] = {};

    double v_lo() const { return dq.v_lo; }
    // Nominal instant of phase p after the DQS launch t0 + 2k UI of its cycle (ps): phase 0 at
    // d0(code), phase 1 at 1 UI + d1(code) + phase_err_extra, both moved by dqs_arrival.
    double instant(int code, int phase) const;

    static Params read(const std::string& dir);
};

}  // namespace chosel::link
