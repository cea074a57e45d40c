// bits: the lane's demultiplexed words against the DQ bits sent.
//
// At each falling crossing of clk150 (the middle of a word's stable window) the eight outputs
// are read (above vdd/2 = 1). A word holds eight bits, read in time order as the lane's demux4
// give them (each on its own phase's clock, phase 1's word one DQS cycle older than phase 0's):
//     q1_3 q0_3 q1_2 q0_2 q1_1 q0_1 q1_0 q0_0
// No other interleave is tried. After the words skipped, the received stream r is aligned with
// the sent bits s (r[i] against s[i + o]) at every offset o whose overlap holds at least min_bits.
// Alignment: among the offsets with fewer than 20% errors (a wrong one gives about half), the
// largest overlap, then the fewest errors; if none is under 20%, the fewest errors by fraction
// (a failing count, reported as it is). A PRBS7 repeats every 127 bits, so the largest overlap
// is the one that compares every bit the run holds.
#pragma once
#include <array>
#include <string>
#include <vector>

namespace chosel {

struct BitsResult {
    long errors = 0, compared = 0;
    long offset = 0;
};

// One word's outputs (q[0] = q0_3 .. q0_0, q[1] = q1_3 .. q1_0) in time order, phase 1's first.
std::vector<int> word_bits(const std::array<std::array<int, 4>, 2>& q);

// Aligns and counts; fewer than min_bits comparable is an Error.
BitsResult align_and_count(const std::vector<int>& rx, const std::vector<int>& sent, long min_bits);

// A run may be made of several windows of one stream (simulated side by side): each window is
// aligned on its own and must compare at least min_bits / windows bits; the errors and bits
// compared are summed, and the sum must reach min_bits.
struct BitsWindow {
    std::string wave, sent;
    long skip_words = 4;
};

struct BitsOptions {
    std::vector<BitsWindow> windows;
    double vdd = 0;
    long min_bits = 254;
};

BitsResult compute_bits(const BitsOptions& o);
int run_bits(const BitsOptions& o);

}  // namespace chosel
